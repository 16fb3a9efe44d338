`timescale 1ns / 1ps

// The qualifier holds the crystal clock back until the amplitude has been good for a
// programmed number of cycles. The asynchronous ready is synchronised to
// clk_raw, and a 12-bit counter counts clk_raw cycles while it is high,
// restarting from zero whenever it drops. After exactly 16 << count_select
// counted cycles a release flop and a gate latch open the gate during a low
// phase, so clk_out starts with a whole high pulse and then runs until en
// falls. en low clears every register asynchronously, and the latch lets a
// high pulse in progress finish.
module clock_qualifier (
    input  logic       en,
    input  logic       clk_raw,
    input  logic       ready,
    input  logic [2:0] count_select,
    output logic       clk_out,
    output logic       clk_ok
);

    logic [1:0]  ready_sync;
    logic [11:0] count;
    logic [11:0] target;
    logic        reached;
    logic        reaching;
    logic        released;
    logic        gate;

    // ready synchroniser
    always_ff @(posedge clk_raw or negedge en) begin
        if (!en)
            ready_sync <= 2'b00;
        else
            ready_sync <= {ready_sync[0], ready};
    end

    // cycle counter
    // 2048 needs all 12 bits. The counter holds once it reaches the target,
    // so it never wraps, and >= also covers count_select being lowered
    // while counting.
    assign target  = 12'd16 << count_select;
    assign reached = count >= target;

    always_ff @(posedge clk_raw or negedge en) begin
        if (!en)
            count <= '0;
        else if (!ready_sync[1])
            count <= '0;
        else if (!reached)
            count <= count + 12'd1;
    end

    // release
    // The release flop sets on the rising edge that brings the count to its
    // target, and the gate latch passes it on when clk_raw falls, so clk_out
    // rises first at the next rising edge. The latch is open only while
    // clk_raw is low, as in a clock-gating cell. en falling in a high phase
    // therefore lets that pulse finish, and released is a whole half period
    // old when the latch opens, so no time is borrowed through it.
    assign reaching = reached || (ready_sync[1] && count + 12'd1 >= target);

    always_ff @(posedge clk_raw or negedge en) begin
        if (!en)
            released <= 1'b0;
        else if (reaching)
            released <= 1'b1;
    end

    always_latch begin
        if (!clk_raw)
            gate <= released;
    end

    assign clk_out = gate & clk_raw;
    assign clk_ok  = gate & released;

endmodule
