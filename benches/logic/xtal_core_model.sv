`timescale 1ps / 1ps

// Behavioural stand-in for xtal_core as the qualifier sees it
module xtal_core_model #(
    parameter int unsigned SEED       = 32'h2545f491,
    parameter int          HALF_PS    = 31250,
    parameter int          JITTER_PS  = 150,
    parameter int          START_PS   = 250000,
    parameter int          RUN_ON     = 3
) (
    input  logic en,
    input  logic ready_request,
    output logic clk_raw,
    output logic ready
);

    // edge times, read by the bench's scoreboard
    time rise_ps = 0;
    time fall_ps = 0;
    int unsigned state = SEED;

    function automatic int unsigned xorshift(input int unsigned value);
        int unsigned next = value;
        next = next ^ (next << 13);
        next = next ^ (next >> 17);
        next = next ^ (next << 5);
        return next;
    endfunction

    task automatic wait_half();
        int half;
        state = xorshift(state);
        half = HALF_PS - JITTER_PS + int'(state % (2 * JITTER_PS + 1));
        #half;
    endtask

    task automatic cycle();
        rise_ps = $time;
        clk_raw = 1'b1;
        wait_half();
        fall_ps = $time;
        clk_raw = 1'b0;
        wait_half();
    endtask

    // ready goes low with en at once, because arm falls with it
    assign ready = ready_request & en;

    // Once en falls the squarer keeps toggling for RUN_ON whole cycles before
    // its supply is gone, and clk_raw then stays low. A cut pulse on clk_out
    // can therefore only come from the qualifier.
    initial begin
        #0 clk_raw = 1'b0;
        forever begin
            wait (en === 1'b1);
            #START_PS;
            while (en === 1'b1)
                cycle();
            repeat (RUN_ON) cycle();
        end
    end

endmodule
