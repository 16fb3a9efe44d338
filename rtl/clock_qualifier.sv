`timescale 1ns / 1ps

// The qualifier holds the crystal clock back until the amplitude has been good for a
// programmed number of cycles. The asynchronous ready is synchronised to
// clk_raw, and a 12-bit counter counts clk_raw cycles while it is high,
// restarting from zero whenever it drops. After exactly 16 << count_select
// counted cycles a release flop clocked on the falling edge of clk_raw opens
// the gate, so clk_out starts with a whole high pulse and then runs until en
// falls. en low clears every register asynchronously.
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
    logic        released;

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

    // release on the low phase
    // The falling-edge flop changes only while clk_raw is low, so the AND
    // below cannot glitch. Once set it ignores ready until en falls.
    always_ff @(negedge clk_raw or negedge en) begin
        if (!en)
            released <= 1'b0;
        else if (reached)
            released <= 1'b1;
    end

    assign clk_out = released & clk_raw;
    assign clk_ok  = released;

endmodule
