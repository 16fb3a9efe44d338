`timescale 1ns / 1ps

// Self-checking Icarus testbench for clock_qualifier, one case a run (+case=NAME +select=N)
module clock_qualifier_tb;

    localparam realtime HALF_PERIOD = 31.25;
    localparam integer  EDGE_LIMIT = 5000;
    localparam integer  MESSAGE_LIMIT = 20;

    logic       en;
    logic       clk_raw;
    logic       ready;
    logic [2:0] count_select;
    logic       clk_out;
    logic       clk_ok;

    clock_qualifier dut (
        .en          (en),
        .clk_raw     (clk_raw),
        .ready       (ready),
        .count_select(count_select),
        .clk_out     (clk_out),
        .clk_ok      (clk_ok)
    );

    string   test_case;
    integer  select = 0;
    integer  target;
    integer  errors = 0;
    integer  unknown_samples = 0;
    bit      check_known = 1'b0;
    bit      clock_running = 1'b0;

    integer  edge_index = 0;
    integer  sync_rise_edge = -1;
    integer  out_rise_edge = -1;
    integer  out_pulses = 0;
    bit      sync_previous = 1'b0;
    realtime out_rise_time = 0.0;
    realtime ok_rise_time = 0.0;

    task automatic fail(input string message);
        errors = errors + 1;
        if (errors <= MESSAGE_LIMIT)
            $display("ERROR at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic finish_run();
        $display("unknown_samples = %0d", unknown_samples);
        if (errors == 0)
            $display("PASS errors=0");
        else
            $display("FAIL errors=%0d", errors);
        $finish;
    endtask

    // Icarus 13 returns 1 from $isunknown on a concatenation, so each bit is
    // tested on its own.
    function automatic bit outputs_unknown();
        return !(clk_out === 1'b0 || clk_out === 1'b1) || !(clk_ok === 1'b0 || clk_ok === 1'b1);
    endfunction

    task automatic expect_outputs(input logic out_value, input logic ok_value, input string where);
        if (clk_out !== out_value || clk_ok !== ok_value)
            fail($sformatf("%s: clk_out=%b clk_ok=%b, expected %b %b",
                           where, clk_out, clk_ok, out_value, ok_value));
    endtask

    // 16 MHz clock, static until started
    initial begin
        #0 clk_raw = 1'b0;
        @(posedge clock_running);
        forever #(HALF_PERIOD) clk_raw = ~clk_raw;
    end

    // last pulse
    // A high phase of clk_raw in progress when en falls runs to its end on
    // clk_out, so that clk_out never gives a runt.
    bit last_pulse = 1'b0;

    always @(negedge en)
        last_pulse = (clk_raw === 1'b1);

    always @(negedge clk_raw)
        last_pulse = 1'b0;

    // edge bookkeeping, sampled 1 ns after each rising edge
    always @(posedge clk_raw) begin
        edge_index = edge_index + 1;
        #1;
        if (dut.ready_sync[1] === 1'b1 && !sync_previous)
            sync_rise_edge = edge_index;
        sync_previous = (dut.ready_sync[1] === 1'b1);
        if (clk_out === 1'b1 && out_rise_edge < 0 && !last_pulse)
            out_rise_edge = edge_index;
    end

    // unknowns and gating, on every output event
    always @(clk_out or clk_ok)
        if (check_known && outputs_unknown())
            fail($sformatf("unknown output, clk_out=%b clk_ok=%b", clk_out, clk_ok));

    // periodic sampler
    // Samples fall at .1 and .6 of each ns, which no stimulus or clock edge
    // does, so a sample never races an input change.
    initial begin
        #0.1;
        forever begin
            if (outputs_unknown()) begin
                unknown_samples = unknown_samples + 1;
                if (check_known)
                    fail($sformatf("unknown output sampled, clk_out=%b clk_ok=%b", clk_out, clk_ok));
            end
            if (check_known && en === 1'b0 && (clk_ok !== 1'b0 || (clk_out !== 1'b0 && !last_pulse)))
                fail("output high while en is low");
            if (check_known && clk_out === 1'b1 && clk_ok !== 1'b1 && !last_pulse)
                fail("clk_out high without clk_ok");
            #0.5;
        end
    end

    // whole pulses only
    always @(posedge clk_out) begin
        out_rise_time = $realtime;
        out_pulses = out_pulses + 1;
        if (check_known && clk_raw !== 1'b1)
            fail("clk_out rose while clk_raw is not high");
    end

    always @(negedge clk_out)
        if (check_known && en === 1'b1 && ($realtime - out_rise_time - HALF_PERIOD > 0.001
                                           || HALF_PERIOD - ($realtime - out_rise_time) > 0.001))
            fail($sformatf("clk_out pulse of %0.3f ns", $realtime - out_rise_time));

    always @(posedge clk_ok) begin
        ok_rise_time = $realtime;
        if (check_known && clk_raw !== 1'b0)
            fail("clk_ok rose while clk_raw is not low");
    end

    always @(negedge clk_ok)
        if (check_known && en !== 1'b0)
            fail("clk_ok fell while en is high");

    task automatic next_edge();
        @(posedge clk_raw);
        #2;
    endtask

    // power-up with the oscillator still off
    // en is driven after #0 so that the qualifier's processes already wait
    // on it, because an x-to-0 step at time zero is otherwise a race.
    task automatic power_up(input logic ready_at_start);
        #0;
        en = 1'b0;
        ready = ready_at_start;
        count_select = select[2:0];
        #0.05 check_known = 1'b1;
        #0.95 expect_outputs(1'b0, 1'b0, "1 ns after power-up");
        #49 expect_outputs(1'b0, 1'b0, "50 ns after power-up");
        #49.9 expect_outputs(1'b0, 1'b0, "end of the en low hold");
        #0.1 en = 1'b1;
        #150 clock_running = 1'b1;
    endtask

    // Waits for the first clk_out pulse and checks its edge. start_edge is
    // the number of rising edges before the last of ready and en rose.
    task automatic check_release(input integer start_edge, input string label);
        integer counted;
        begin
            repeat (EDGE_LIMIT) begin
                if (out_rise_edge >= 0)
                    break;
                next_edge();
            end
            if (out_rise_edge < 0) begin
                fail($sformatf("%s: clk_out never released", label));
                $display("release_edges = -1");
            end else begin
                // from the synchronised ready to clk_out
                counted = out_rise_edge - sync_rise_edge;
                $display("release_edges = %0d", counted);
                if (counted != target + 1)
                    fail($sformatf("%s: released %0d edges after synchronised ready, expected %0d",
                                   label, counted, target + 1));

                // from the asynchronous ready, two synchroniser edges earlier
                if (out_rise_edge - start_edge != target + 3)
                    fail($sformatf("%s: released %0d edges after ready, expected %0d",
                                   label, out_rise_edge - start_edge, target + 3));

                if (out_rise_time - ok_rise_time - HALF_PERIOD > 0.001
                    || HALF_PERIOD - (out_rise_time - ok_rise_time) > 0.001)
                    fail($sformatf("%s: clk_ok rose %0.3f ns before clk_out, expected one low phase",
                                   label, out_rise_time - ok_rise_time));
            end
        end
    endtask

    task automatic run_count();
        integer start_edge;
        integer pulses;
        begin
            power_up(1'b0);
            repeat (3) next_edge();
            #15.3 ready = 1'b1;
            start_edge = edge_index;
            check_release(start_edge, "count");

            // ready is ignored once released
            next_edge();
            #7.1 ready = 1'b0;
            pulses = out_pulses;
            repeat (8) next_edge();
            expect_outputs(1'b1, 1'b1, "8 cycles after ready fell");
            if (out_pulses - pulses != 8)
                fail($sformatf("%0d clk_out pulses in 8 cycles after ready fell", out_pulses - pulses));
        end
    endtask

    // Ready drops for exactly one sampled edge, at the last point where it
    // can still stop the count (the count reaches target - 1, then restarts).
    task automatic run_chatter();
        integer first_sync;
        integer start_edge;
        begin
            power_up(1'b0);
            repeat (3) next_edge();
            #21.9 ready = 1'b1;
            repeat (4) next_edge();
            first_sync = sync_rise_edge;
            if (first_sync < 0)
                fail("chatter: synchronised ready never rose");

            while (edge_index < first_sync + target - 3)
                next_edge();
            #8 ready = 1'b0;
            next_edge();
            #8 ready = 1'b1;
            start_edge = edge_index;
            check_release(start_edge, "chatter");
            if (sync_rise_edge != first_sync + target)
                fail($sformatf("chatter: synchronised ready rose again at edge %0d, expected %0d",
                               sync_rise_edge, first_sync + target));
        end
    endtask

    // en falls at several phases of clk_raw, each time after a release, and
    // the qualifier must count the whole target again.
    task automatic run_en_clear();
        realtime phases[5] = '{0.0, 5.0, 31.25, 40.0, 60.0};
        integer start_edge;
        begin
            power_up(1'b0);
            repeat (3) next_edge();
            #30.2 ready = 1'b1;
            start_edge = edge_index;
            check_release(start_edge, "first release");

            foreach (phases[i]) begin
                repeat (3) next_edge();
                @(posedge clk_raw);
                #(phases[i]) en = 1'b0;
                #0.01 expect_outputs(clk_raw, 1'b0, $sformatf("en fell %0.2f ns after the edge", phases[i]));
                out_rise_edge = -1;
                repeat (3) next_edge();
                expect_outputs(1'b0, 1'b0, "en held low");

                #11.7 en = 1'b1;
                start_edge = edge_index;
                check_release(start_edge, $sformatf("release after en fell at %0.2f ns", phases[i]));
            end
        end
    endtask

    task automatic run_powerup();
        begin
            power_up(1'b1);
            check_release(0, "power-up");
        end
    endtask

    // en high from time zero leaves the release flop unknown, which is why en
    // must be held low after power-up. Unknowns are the expected outcome here.
    task automatic run_no_clear();
        begin
            #0;
            en = 1'b1;
            ready = 1'b0;
            count_select = select[2:0];
            #250 clock_running = 1'b1;
            #1750;
            if (clk_ok !== 1'bx)
                fail($sformatf("no clear: clk_ok=%b at 2 us, expected unknown", clk_ok));
            if (unknown_samples == 0)
                fail("no clear: no unknown output sampled");
        end
    endtask

    // watchdog on simulated time
    initial begin
        #3_000_000;
        fail("watchdog");
        finish_run();
    end

    initial begin
        if (!$value$plusargs("case=%s", test_case))
            test_case = "";
        void'($value$plusargs("select=%d", select));
        target = 16 << select;
        $display("case = %s, count_select = %0d, target = %0d", test_case, select, target);

        if (select < 0 || select > 7)
            fail($sformatf("count_select %0d out of range", select));
        else if (test_case == "count")
            run_count();
        else if (test_case == "chatter")
            run_chatter();
        else if (test_case == "en_clear")
            run_en_clear();
        else if (test_case == "powerup")
            run_powerup();
        else if (test_case == "no_clear")
            run_no_clear();
        else
            fail($sformatf("unknown case '%s'", test_case));

        finish_run();
    end

endmodule
