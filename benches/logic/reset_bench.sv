`timescale 1ps / 1ps

// Power-up of clock_qualifier with en low in Icarus: no output may be X or Z at any sample
module reset_bench;

    logic       en;
    logic       ready_request;
    logic       clk_raw;
    logic       ready;
    logic [2:0] count_select;
    logic       clk_out;
    logic       clk_ok;

    xtal_core_model core (
        .en           (en),
        .ready_request(ready_request),
        .clk_raw      (clk_raw),
        .ready        (ready)
    );

    clock_qualifier dut (
        .en          (en),
        .clk_raw     (clk_raw),
        .ready       (ready),
        .count_select(count_select),
        .clk_out     (clk_out),
        .clk_ok      (clk_ok)
    );

    int samples = 0;
    int unknowns = 0;

    function automatic int unknown_outputs();
        return int'(!(clk_out === 1'b0 || clk_out === 1'b1)) + int'(!(clk_ok === 1'b0 || clk_ok === 1'b1));
    endfunction

    // Samples fall every 500 ps from 100 ps on. Output events between them
    // are checked too, so a short unknown is not missed.
    initial begin
        #100;
        forever begin
            samples = samples + 1;
            unknowns = unknowns + unknown_outputs();
            #500;
        end
    end

    always @(clk_out or clk_ok)
        if ($time > 0)
            unknowns = unknowns + unknown_outputs();

    // Inputs take their reset state after #0, once the qualifier's processes
    // wait on en, because an x-to-0 step at time zero is otherwise a race.
    initial begin
        #0;
        en = 1'b0;
        ready_request = 1'b0;
        count_select = 3'd0;

        #200000 en = 1'b1;
        @(posedge clk_raw);
        repeat (3) @(posedge clk_raw);
        #10000 ready_request = 1'b1;
        repeat (40) @(posedge clk_raw);
        #20000 en = 1'b0;
        #500000;

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
