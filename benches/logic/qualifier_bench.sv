`timescale 1ps / 1ps

// Self-checking bench of clock_qualifier on the behavioural core, for Icarus and Verilator
module qualifier_bench;

    // times in ps
    localparam int SEED = 32'h6d2b79f5;
    localparam int EDGE_LIMIT = 3000;
    localparam int MESSAGE_LIMIT = 40;
    localparam int RUN_ON = 3;

    localparam int COUNT = 0;
    localparam int CHATTER = 1;
    localparam int LATE = 2;
    localparam int ABORT = 3;

    logic       en;
    logic       ready_request;
    logic       clk_raw;
    logic       ready;
    logic [2:0] count_select;
    logic       clk_out;
    logic       clk_ok;

    xtal_core_model #(.RUN_ON(RUN_ON)) core (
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

    int unsigned state = SEED;
    int          errors = 0;
    bit          checking = 1'b0;

    // scoreboard
    int     target = 16;
    int     edge_index = 0;
    int     ready_run = 0;
    int     sync_edge = -1;
    int     due_edge = -1;
    int     release_edge = -1;
    int     ok_edge = -1;
    int     pulses = 0;
    int     runts = 0;
    time    out_rise_ps = 0;

    function automatic string kind_name(input int kind);
        case (kind)
            COUNT:   return "count";
            CHATTER: return "chatter";
            LATE:    return "late";
            default: return "abort";
        endcase
    endfunction

    task automatic fail(input string message);
        errors = errors + 1;
        if (errors <= MESSAGE_LIMIT)
            $display("ERROR at %0d ps: %s", $time, message);
    endtask

    // uniform in [low, high], from the bench's own xorshift
    function automatic int pick(input int low, input int high);
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return low + int'(state % (high - low + 1));
    endfunction

    // edges and ready samples
    // A rising edge counts while en is high. The synchronised ready is high
    // after two high samples, and the count is complete once ready has been
    // sampled high 16 << count_select times in a row. The counter reaches its
    // target two edges after that last sample, the release flop sets on the
    // falling edge that follows, and clk_out rises on the third edge (target
    // + 1 edges after sync_edge).
    always @(posedge clk_raw) begin
        if (en === 1'b1) begin
            edge_index = edge_index + 1;
            ready_run = (ready === 1'b1) ? ready_run + 1 : 0;
            if (ready_run == 2 && release_edge < 0)
                sync_edge = edge_index;
            if (ready_run == target && due_edge < 0)
                due_edge = edge_index + 3;
            #1000;
            if (clk_out === 1'b1 && release_edge < 0) begin
                release_edge = edge_index;
                if (edge_index != due_edge)
                    fail($sformatf("clk_out first rose at edge %0d, due at edge %0d", edge_index, due_edge));
                if (ok_edge != edge_index - 1)
                    fail($sformatf("clk_ok rose before edge %0d, expected the low phase before edge %0d",
                                   ok_edge + 1, edge_index));
            end
        end
    end

    // whole pulses only
    always @(posedge clk_out) begin
        pulses = pulses + 1;
        out_rise_ps = $time;
        if (checking && (en !== 1'b1 || clk_ok !== 1'b1))
            fail($sformatf("clk_out rose with en=%b clk_ok=%b", en, clk_ok));
        if (checking && (clk_raw !== 1'b1 || out_rise_ps != core.rise_ps))
            fail("clk_out rose inside a clk_raw phase");
    end

    always @(negedge clk_out)
        if (checking && (clk_raw !== 1'b0 || $time != core.fall_ps || out_rise_ps != core.rise_ps)) begin
            runts = runts + 1;
            fail($sformatf("runt pulse on clk_out, high for %0d ps of a phase that began at %0d ps",
                           $time - out_rise_ps, core.rise_ps));
        end

    always @(posedge clk_ok) begin
        ok_edge = edge_index;
        if (checking && en !== 1'b1)
            fail("clk_ok rose with en low");
        if (checking && (clk_raw !== 1'b0 || $time != core.fall_ps))
            fail("clk_ok rose away from a falling edge of clk_raw");
    end

    always @(negedge clk_ok)
        if (checking && en !== 1'b0)
            fail("clk_ok fell while en is high");

    // stimulus
    task automatic next_edge();
        @(posedge clk_raw);
        #2000;
    endtask

    // ready moves at least 3 ns from any rising edge, so no sample races it
    task automatic set_ready(input logic value);
        #(pick(1000, 50000));
        ready_request = value;
    endtask

    task automatic wait_run(input int run, input string label);
        int count = 0;
        while (ready_run != run && count < EDGE_LIMIT) begin
            next_edge();
            count = count + 1;
        end
        if (ready_run != run)
            fail($sformatf("%s: ready never ran to %0d samples", label, run));
    endtask

    task automatic wait_release(input string label);
        int count = 0;
        while (release_edge < 0 && count < EDGE_LIMIT) begin
            next_edge();
            count = count + 1;
        end
        if (release_edge < 0)
            fail($sformatf("%s: clk_out never released", label));
        else if (release_edge - sync_edge != target + 1)
            fail($sformatf("%s: released %0d edges after synchronised ready, expected %0d",
                           label, release_edge - sync_edge, target + 1));
    endtask

    // en falls just after each edge of clk_raw, and within both phases
    task automatic drop_en(input int phase);
        case (phase)
            0: begin @(posedge clk_raw); #100; end
            1: begin @(posedge clk_raw); #5000; end
            2: begin @(posedge clk_raw); #20000; end
            3: begin @(negedge clk_raw); #100; end
            4: begin @(negedge clk_raw); #10000; end
            default: begin @(negedge clk_raw); #28000; end
        endcase
        en = 1'b0;
        #500;
        if (clk_ok !== 1'b0)
            fail($sformatf("en fell at phase %0d: clk_ok=%b 0.5 ns later", phase, clk_ok));

        // a pulse under way may finish, so clk_out is judged after the phase
        if (clk_raw === 1'b1)
            @(negedge clk_raw);
        #500;
        if (clk_out !== 1'b0)
            fail($sformatf("en fell at phase %0d: clk_out still high after the phase", phase));
    endtask

    task automatic scenario(input int kind, input int select, input int phase);
        string label;
        int    pulses_before;
        int    pulses_at_start;
        int    runts_at_start;
        begin
            label = $sformatf("%s at count_select %0d", kind_name(kind), select);
            count_select = select[2:0];
            target = 16 << select;
            edge_index = 0;
            ready_run = 0;
            sync_edge = -1;
            due_edge = -1;
            release_edge = -1;
            ok_edge = -1;
            pulses_at_start = pulses;
            runts_at_start = runts;
            #(pick(50000, 150000));
            en = 1'b1;

            repeat (pick(2, 7)) next_edge();
            set_ready(1'b1);

            case (kind)
                // ready drops for one to three samples mid-count, then for
                // less than a cycle between two samples (unseen), then on the
                // last sample that can still stop the count
                CHATTER: begin
                    wait_run(pick(3, target - 4), label);
                    set_ready(1'b0);
                    repeat (pick(1, 3)) next_edge();
                    set_ready(1'b1);
                    next_edge();
                    #8000 ready_request = 1'b0;
                    #15000 ready_request = 1'b1;
                    wait_run(target - 1, label);
                    set_ready(1'b0);
                    next_edge();
                    set_ready(1'b1);
                end
                // ready falls right after the last counted sample, which the
                // synchroniser has already passed on, so the release stands
                LATE: begin
                    wait_run(target, label);
                    set_ready(1'b0);
                end
                // en falls halfway through the count
                ABORT: begin
                    wait_run(target / 2, label);
                    drop_en(phase);
                end
                default: ;
            endcase

            if (kind != ABORT) begin
                wait_release(label);

                // the clock stays on and ignores ready
                pulses_before = pulses;
                repeat (4) next_edge();
                set_ready(1'b0);
                repeat (8) next_edge();
                if (pulses - pulses_before != 12 || clk_ok !== 1'b1)
                    fail($sformatf("%s: %0d clk_out pulses in 12 cycles after release, clk_ok=%b",
                                   label, pulses - pulses_before, clk_ok));
                drop_en(phase);
            end

            // the core's clock runs on, and the qualifier stays shut
            pulses_before = pulses;
            #((RUN_ON + 2) * 62500);
            if (pulses != pulses_before || clk_out !== 1'b0 || clk_ok !== 1'b0)
                fail($sformatf("%s: %0d clk_out pulses after en fell, clk_ok=%b",
                               label, pulses - pulses_before, clk_ok));
            ready_request = 1'b0;

            $display("trace %s select=%0d release_edges=%0d pulses=%0d runts=%0d en_phase=%0d",
                     kind_name(kind), select,
                     release_edge < 0 ? -1 : release_edge - sync_edge, pulses - pulses_at_start, runts - runts_at_start, phase);
        end
    endtask

    // power-up with en low, then every kind at every count_select
    initial begin
        #0;
        en = 1'b0;
        ready_request = 1'b0;
        count_select = 3'd0;
        #1000;
        if (clk_out !== 1'b0 || clk_ok !== 1'b0)
            fail($sformatf("power-up with en low: clk_out=%b clk_ok=%b", clk_out, clk_ok));
        checking = 1'b1;

        for (int select = 0; select < 8; select++)
            for (int kind = COUNT; kind <= ABORT; kind++)
                scenario(kind, select, (4 * select + kind) % 6);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
