`timescale 1ns / 1ps

module logic_bench;

    system sys ();

    // sequencer states, as numbered in the sequencer
    localparam int OFF = 0;
    localparam int BIAS = 1;
    localparam int FILL = 2;
    localparam int SEARCH = 3;
    localparam int CLOSED = 4;
    localparam int LOCKED = 5;
    localparam int FAILED = 6;

    localparam int LOCK_TIMEOUT = 128;
    localparam int START_CYCLES = 2600;
    localparam int SEARCH_CYCLES = 200;
    localparam real FREE_RUN_MS = 3.0;

    // case bookkeeping
    string   case_name = "";
    realtime case_start;
    int      errors;
    string   first_error;
    int      x_outputs = -1;
    bit      reusable = 1'b0;

    // the ring's frequency as a multiple of the nominal model's
    real scale = 1.0;

    function automatic void fail(input string message);
        errors++;
        if (errors == 1)
            first_error = message;
        if (errors <= 5)
            $display("error: %s: %s at %0.1f ns", case_name, message, $realtime);
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_start = $realtime;
        errors = 0;
        first_error = "";
        clear_history();
    endtask

    function automatic void end_case();
        $display("info: %s ran %0.1f us", case_name, ($realtime - case_start) / 1000.0);
        reusable = errors == 0 && scale == 1.0 && sys.core.enable === 1'b1
                   && sys.core.control.state == LOCKED && sys.core.lock === 1'b1;
        if (errors == 0)
            $display("case %s pass", case_name);
        else
            $display("case %s fail %0d: %s", case_name, errors, first_error);
        case_name = "";
    endfunction

    // a case whose set-up failed ends there, so that a broken logic does not run every wait out
    function automatic bit give_up();
        if (errors == 0)
            return 1'b0;
        end_case();
        return 1'b1;
    endfunction

    task automatic set_scale(input real value);
        scale = value;
        sys.set_scale(value);
    endtask

    task automatic start_fresh();
        set_scale(1.0);
        sys.set_clk_out_skew(0.0);
        sys.set_duty_offset(0.0);
        sys.apply_reset();
        reusable = 1'b0;
        clear_history();
    endtask

    // what the logic did, seen from outside the sequencer
    int searches;
    int search_ratio_log[64];
    int losses;

    task automatic clear_history();
        searches = 0;
        losses = 0;
    endtask

    always @(posedge sys.ref_clk)
        if (sys.reset_n === 1'b1) begin
            if (sys.core.search_start === 1'b1) begin
                if (searches < 64)
                    search_ratio_log[searches] = sys.core.search_ratio;
                searches++;
            end
            if (sys.core.lock_lost === 1'b1 || sys.core.control.timeout === 1'b1)
                losses++;
        end

    function logic [28:0] unknown_outputs();
        logic [28:0] outputs;
        logic [28:0] unknown;
        // bit by bit, since Icarus misreads $isunknown of a concatenation of nets
        outputs = {sys.duty_code, sys.duty_pol, sys.duty_en, sys.read_data, sys.mon_en, sys.s, sys.p, sys.band,
                   sys.cal, sys.en};
        for (int index = 0; index < 29; index++)
            unknown[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return unknown;
    endfunction

    // rules that hold in every case
    realtime last_fall = 0;
    realtime last_rise = 0;

    always @(negedge sys.ref_clk)
        last_fall = $realtime;

    always @(posedge sys.ref_clk)
        last_rise = $realtime;

    always @(sys.p or sys.s or sys.band or sys.duty_en)
        if (sys.reset_n === 1'b1 && $realtime != last_fall && case_name != "")
            fail("p, s, band or duty_en changed away from the falling edge of ref");

    always @(sys.duty_pol or sys.duty_code)
        if (sys.reset_n === 1'b1 && $realtime != last_rise && case_name != "")
            fail("duty_pol or duty_code changed away from the rising edge of ref");

    always @(posedge sys.ref_clk)
        if (sys.reset_n === 1'b1 && case_name != "") begin
            if (unknown_outputs() != '0)
                fail($sformatf("an output is unknown (en cal band p s mon_en read_data duty_en duty_pol duty_code: %b %b %b %b %b %b %b %b %b %b)",
                               sys.en, sys.cal, sys.band, sys.p, sys.s, sys.mon_en, sys.read_data,
                               sys.duty_en, sys.duty_pol, sys.duty_code));
            if (sys.core.search.active === 1'b1 && !(sys.cal === 1'b1 && sys.mon_en === 1'b1))
                fail("a search runs without cal and mon_en");
            if (sys.core.control.state == LOCKED && sys.core.busy !== 1'b0)
                fail("busy is high in lock");
            if (sys.duty_en === 1'b1 && sys.cal !== 1'b0)
                fail("duty_en high with cal high");
        end

    // Duty readings, seen from the pins and the monitor's state. A reading must span 76 cycles
    // of lock with DUTY_EN set, and a conversion runs 32 cycles on its first trial code and
    // then 6 decisions.
    localparam int CONVERSION_CYCLES = 38;
    localparam int READING_CYCLES = 76;
    localparam int FIRST_DECISION = 33;

    int duty_readings = 0;
    int duty_steady = 0;
    int duty_cycle = 0;
    int last_reading_cycle = -1;
    int last_pol_cycle = -1;
    int first_code_change = -1;
    logic sampled_pol = 1'b0;
    logic [5:0] sampled_code = '0;

    always @(posedge sys.ref_clk)
        if (sys.reset_n === 1'b1) begin
            duty_cycle++;
            duty_steady = (sys.core.lock === 1'b1 && sys.core.loop_closed === 1'b1 && sys.core.duty_enable === 1'b1)
                          ? duty_steady + 1 : 0;

            // the monitor's state before this edge: its last decision on pol low ends a reading
            if (sys.core.duty.active === 1'b1 && sys.core.duty.pol === 1'b0
                && sys.core.duty.timer == 6'(CONVERSION_CYCLES)) begin
                duty_readings++;
                last_reading_cycle = duty_cycle;
                if (duty_steady < READING_CYCLES && case_name != "")
                    fail($sformatf("a reading ended after only %0d cycles of lock with DUTY_EN set", duty_steady));
            end
        end else begin
            duty_steady = 0;
        end

    always @(negedge sys.ref_clk)
        if (sys.reset_n === 1'b1) begin
            if (sys.core.duty.active !== 1'b1) begin
                last_pol_cycle = -1;
            end else if (sys.duty_pol !== sampled_pol) begin
                if (last_pol_cycle >= 0 && case_name != "") begin
                    if (duty_cycle - last_pol_cycle != CONVERSION_CYCLES)
                        fail($sformatf("a conversion ran %0d cycles", duty_cycle - last_pol_cycle));
                    if (first_code_change != FIRST_DECISION)
                        fail($sformatf("the first decision came %0d cycles after pol changed", first_code_change));
                end
                last_pol_cycle = duty_cycle;
                first_code_change = -1;
            end else if (sys.duty_code !== sampled_code && first_code_change < 0 && last_pol_cycle >= 0) begin
                first_code_change = duty_cycle - last_pol_cycle;
            end
            sampled_pol = sys.duty_pol;
            sampled_code = sys.duty_code;
        end

    // The bench counts mon_clk itself over each of a search's last two windows, and checks
    // that the search keeps the band whose count is nearer 4N. Pairs whose distances differ by
    // one count or less are not judged, since a window edge can move a count by one.
    int mon_edges = 0;
    int mon_history[2];
    int pair_first;
    int trial_count;
    int trial_band;
    int other_count;
    int other_band;
    int nearer_band = -1;
    int nearer_judged = 0;
    int nearer_wrong = 0;
    int kept_other = 0;

    always @(posedge sys.mon_clk)
        mon_edges++;

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // the logic reads mon_clk two reference edges late, and so does mon_history[1]
    always @(posedge sys.ref_clk) begin
        if (sys.reset_n === 1'b1 && sys.core.search.done === 1'b1) begin
            if (nearer_band >= 0 && sys.core.search.band != nearer_band)
                nearer_wrong++;
            if (sys.core.search.band == other_band)
                kept_other++;
            nearer_band = -1;
        end
        if (sys.reset_n === 1'b1 && sys.core.search.active === 1'b1) begin
            int window;
            int target;
            window = (sys.core.search.step >= 3) ? 32 : 16;
            target = 4 * sys.core.search.target_ratio;
            if (sys.core.search.timer == 4)
                pair_first = mon_history[1];
            if (sys.core.search.timer == 4 + window && sys.core.search.step == 4) begin
                trial_count = mon_history[1] - pair_first;
                trial_band = sys.core.search.band;
            end
            if (sys.core.search.timer == 4 + window && sys.core.search.step == 5) begin
                other_count = mon_history[1] - pair_first;
                other_band = sys.core.search.band;
                if (distance(distance(trial_count, target), distance(other_count, target)) >= 2) begin
                    nearer_judged++;
                    nearer_band = distance(other_count, target) < distance(trial_count, target) ? other_band : trial_band;
                end
            end
        end
        mon_history[1] = mon_history[0];
        mon_history[0] = mon_edges;
    end

    // clk_out edges for frequency checks
    int clk_out_edges = 0;

    always @(posedge sys.clk_out)
        clk_out_edges++;

    task automatic check_frequency(input int ratio);
        int first;
        @(posedge sys.ref_clk);
        first = clk_out_edges;
        sys.wait_cycles(32);
        if (distance(clk_out_edges - first, 32 * ratio) > 1)
            fail($sformatf("clk_out gave %0d edges in 32 reference cycles at ratio %0d", clk_out_edges - first, ratio));
    endtask

    // helpers
    task automatic wait_search_step(input int step, input int timer);
        int cycles = 0;
        do begin
            @(posedge sys.ref_clk);
            cycles++;
        end while (!(sys.core.search.active === 1'b1 && sys.core.search.step == step && sys.core.search.timer == timer)
                   && cycles < SEARCH_CYCLES);
        if (cycles >= SEARCH_CYCLES)
            fail($sformatf("the search never reached step %0d", step));
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        sys.write_register(where, value);
    endtask

    task automatic read(input logic [3:0] where, output logic [7:0] value);
        sys.read_register(where, value);
    endtask

    task automatic wait_state(input int state, input int most, output int cycles);
        cycles = -1;
        for (int cycle = 1; cycle <= most; cycle++) begin
            @(posedge sys.ref_clk);
            if (sys.core.control.state == state) begin
                cycles = cycle;
                break;
            end
        end
    endtask

    // A case that needs lock takes over the loop that the previous case left locked, at scale
    // 1 and with the entry it needs, so that not every case pays for a cold start. Ratio 0
    // takes any ratio; full asks for every entry of the table.
    task automatic start_locked(input int ratio, input logic [7:0] control, input bit full = 1'b0);
        int cycles;
        if (reusable && (ratio == 0 || ratio == sys.core.applied_ratio || sys.core.band_store.valid[ratio - 10] === 1'b1)
            && (!full || sys.core.band_store.valid === 11'h7ff)) begin
            write(sys.CTRL, control | sys.ENABLE);
            sys.set_clk_out_skew(0.0);
            sys.set_duty_offset(0.0);
            write(sys.MON_TOL, 8'd6);
            write(sys.DUTY_TOL, 8'd6);
            write(sys.STATUS, 8'hff);
            if (ratio != 0 && ratio != sys.core.applied_ratio) begin
                write(sys.RATIO, 8'(ratio));
                sys.wait_lock(LOCK_TIMEOUT, cycles);
                if (cycles < 0)
                    fail($sformatf("no lock after the step to %0d", ratio));
            end
        end else begin
            if (ratio == 0)
                ratio = 16;
            start_fresh();
            write(sys.RATIO, 8'(ratio));
            write(sys.CTRL, control | sys.ENABLE);
            sys.wait_lock(START_CYCLES, cycles);
            if (cycles < 0)
                fail($sformatf("no lock within %0d cycles of enable at ratio %0d", START_CYCLES, ratio));
        end
        sys.wait_cycles(4);
        clear_history();
    endtask

    // writes a ratio with the loop closed and waits for lock; returns the cycles to lock or -1
    task automatic step_ratio(input int ratio, output int cycles);
        write(sys.RATIO, 8'(ratio));
        sys.wait_lock(START_CYCLES, cycles);
        if (cycles < 0)
            fail($sformatf("no lock after the step to %0d", ratio));
    endtask

    function automatic int entry(input int ratio);
        return sys.core.band_store.bands[ratio - 10];
    endfunction

    task automatic check_status(input logic [7:0] mask, input logic [7:0] expected, input string what);
        logic [7:0] status;
        read(sys.STATUS, status);
        if ((status & mask) !== expected)
            fail($sformatf("%s: STATUS reads %b", what, status));
    endtask

    task automatic check_band_register(input int ratio);
        logic [7:0] value;
        read(sys.BAND, value);
        if (value != entry(ratio) || sys.core.band_store.valid[ratio - 10] !== 1'b1)
            fail($sformatf("BAND reads %0d, entry %0d holds %0d", value, ratio, entry(ratio)));
    endtask

    // outputs known from the assertion of reset, with unknown inputs from the analog top
    task automatic case_reset();
        logic [28:0] unknown;
        begin_case("reset");

        force sys.core_late = 1'bx;
        force sys.core_mon_clk = 1'bx;
        force sys.core_duty_cmp = 1'bx;
        #1 unknown = unknown_outputs();
        sys.wait_cycles(4);
        unknown |= unknown_outputs();
        release sys.core_late;
        release sys.core_mon_clk;
        release sys.core_duty_cmp;
        sys.wait_cycles(2);
        @(negedge sys.ref_clk);
        sys.reset_n = 1'b1;
        sys.wait_cycles(8);
        unknown |= unknown_outputs();

        x_outputs = $countones(unknown);
        if (x_outputs != 0)
            fail($sformatf("%0d output bits unknown after reset", x_outputs));
        if (!(sys.en === 1'b0 && sys.cal === 1'b1 && sys.band === 5'd16 && sys.p === 4'd5 && sys.s === 1'b0
              && sys.mon_en === 1'b0 && sys.read_data === 8'h00
              && sys.duty_en === 1'b0 && sys.duty_pol === 1'b0 && sys.duty_code === 6'd0))
            fail("reset values of the outputs");
        end_case();
    endtask

    // DR-2: the start-up fill searches every ratio, then locks at the programmed one
    task automatic case_cold_start();
        int cycles;
        int bias_cycles;
        int previous;
        begin_case("cold_start");
        start_fresh();

        write(sys.RATIO, 8'd16);
        write(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL);
        check_status(8'h10, 8'h10, "busy after enable");
        wait_state(FILL, 100, bias_cycles);
        if (bias_cycles < 64 || bias_cycles > 68)
            fail($sformatf("search started %0d cycles after enable", bias_cycles));
        if (sys.en !== 1'b1)
            fail("bias not enabled");
        wait_state(CLOSED, START_CYCLES, cycles);
        if (cycles < 0)
            fail("the fill never closed the loop");
        if (give_up())
            return;
        $display("info: fill took %0d cycles", cycles);
        if (sys.core.band_store.valid !== 11'h7ff)
            fail($sformatf("table valid bits %b after the fill", sys.core.band_store.valid));
        if (searches != 11)
            fail($sformatf("%0d searches in the fill", searches));
        for (int index = 0; index < 11 && index < searches; index++)
            if (search_ratio_log[index] != 10 + index)
                fail($sformatf("search %0d was for ratio %0d", index, search_ratio_log[index]));

        // a faster ring needs a lower band code
        previous = 32;
        for (int ratio = 10; ratio <= 20; ratio++) begin
            if (entry(ratio) > previous)
                fail($sformatf("entry %0d holds band %0d, slower than entry %0d", ratio, entry(ratio), ratio - 1));
            previous = entry(ratio);
        end

        sys.wait_lock(LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no lock within the time-out after the fill");
        $display("info: lock %0d cycles after the loop closed", cycles);
        if (sys.p !== 4'd8 || sys.s !== 1'b0 || sys.cal !== 1'b0)
            fail("p, s or cal wrong in lock at 16");
        sys.wait_cycles(4);
        check_status(8'h3f, 8'h01, "status in lock");
        check_band_register(16);
        check_frequency(16);
        end_case();
    endtask

    // DR-1: steps 16, 20, 16, 20 and on through 10 relock from the table with loss of lock held off
    task automatic case_relock(input string name, input logic [7:0] control);
        int cycles;
        int late_run;
        int longest_late_run;
        logic dropped;
        int ratios[5] = '{20, 16, 20, 10, 20};
        begin_case(name);

        start_locked(16, control);
        if (give_up())
            return;
        longest_late_run = 0;
        foreach (ratios[index]) begin
            write(sys.RATIO, 8'(ratios[index]));
            cycles = -1;
            dropped = 1'b0;
            late_run = 0;
            for (int cycle = 1; cycle <= LOCK_TIMEOUT; cycle++) begin
                @(posedge sys.ref_clk);
                late_run = (sys.core.detector.late_synced === 1'b1) ? late_run + 1 : 0;
                if (late_run > longest_late_run)
                    longest_late_run = late_run;
                dropped |= sys.core.lock !== 1'b1;
                if (dropped && sys.core.lock === 1'b1) begin
                    cycles = cycle;
                    break;
                end
            end
            if (cycles < 0)
                fail($sformatf("no lock within the time-out after the step to %0d", ratios[index]));
            $display("info: %s: step to %0d locked in %0d cycles", name, ratios[index], cycles);
            sys.wait_cycles(4);
            check_band_register(ratios[index]);
            check_frequency(ratios[index]);
        end
        $display("info: %s: late held for up to %0d cycles in a row while loss of lock was held off", name, longest_late_run);
        if (longest_late_run < 4)
            fail($sformatf("late held for only %0d cycles in a row, so the hold-off was not exercised", longest_late_run));
        if (searches != 0)
            fail($sformatf("%0d searches on steps between table entries", searches));
        if (losses != 0)
            fail($sformatf("%0d losses of lock on steps between table entries", losses));
        check_status(8'h3f, 8'h01, "status after the steps");
        end_case();
    endtask

    // 10 to 20 with the table flushed: one search, not a refill
    task automatic case_flushed_search();
        int cycles;
        int search_start;
        begin_case("flushed_search");

        start_locked(10, sys.AUTO_RECAL);
        if (give_up())
            return;
        write(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL | sys.FLUSH);
        sys.wait_cycles(2);
        if (sys.core.band_store.valid !== 11'h000)
            fail("flush left valid entries");
        clear_history();
        write(sys.RATIO, 8'd20);
        wait_state(SEARCH, 4, search_start);
        if (search_start < 0)
            fail("no search for the flushed entry");
        sys.wait_lock(SEARCH_CYCLES + LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no lock after the search");
        $display("info: relock 10 to 20 with a search in %0d cycles", cycles);
        if (searches != 1 || search_ratio_log[0] != 20)
            fail($sformatf("%0d searches after the step", searches));
        if (sys.core.band_store.valid !== 11'h400)
            fail($sformatf("valid entries %b after one search", sys.core.band_store.valid));
        sys.wait_cycles(4);
        check_band_register(20);
        check_frequency(20);
        check_status(8'h3f, 8'h01, "status after the search");
        end_case();
    endtask

    // DR-5: a ring too slow for the ratio ends with cal_fail, cal held and busy low
    task automatic case_unreachable(input string name, input logic [7:0] control, input int fills);
        int cycles;
        int closed_at;
        int failed_at;
        begin_case(name);
        start_fresh();

        set_scale(0.4);
        write(sys.RATIO, 8'd20);
        write(sys.CTRL, control | sys.ENABLE);
        wait_state(CLOSED, START_CYCLES, closed_at);
        if (closed_at < 0)
            fail("the loop never closed");
        if (give_up())
            return;
        wait_state(FAILED, fills * START_CYCLES + 3 * LOCK_TIMEOUT, failed_at);
        if (failed_at < 0)
            fail("never reached the failed state");
        $display("info: %s: failed %0d cycles after the loop first closed, %0d searches", name, failed_at, searches);
        if (failed_at >= 0 && failed_at < 2 * LOCK_TIMEOUT)
            fail($sformatf("failed %0d cycles after closing, before a second time-out", failed_at));
        if (searches != 11 * fills)
            fail($sformatf("%0d searches, expected %0d", searches, 11 * fills));
        if (losses != 2)
            fail($sformatf("%0d losses of lock before failing", losses));

        clear_history();
        for (int cycle = 0; cycle < 300; cycle++) begin
            @(posedge sys.ref_clk);
            if (sys.cal !== 1'b1 || sys.core.busy !== 1'b0 || sys.core.lock !== 1'b0)
                fail("cal low, busy or lock high after the failure");
        end
        if (searches != 0)
            fail("a search after the failure");
        check_status(8'h17, 8'h06, "status after the failure");

        // a reachable ratio leaves the failed state
        write(sys.RATIO, 8'd10);
        sys.wait_lock(SEARCH_CYCLES + LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no lock at 10 after the failure");
        sys.wait_cycles(4);
        check_frequency(10);
        end_case();
    endtask

    // SR-1: a stale entry times out and is searched again
    task automatic case_stale_entry();
        int cycles;
        int searched_at;
        begin_case("stale_entry");

        start_locked(16, sys.AUTO_RECAL);
        if (give_up())
            return;
        sys.core.band_store.bands[20 - 10] = 5'd31;
        clear_history();
        write(sys.RATIO, 8'd20);
        wait_state(FILL, 2 * LOCK_TIMEOUT, searched_at);
        $display("info: stale entry searched %0d cycles after the step", searched_at);
        if (searched_at < LOCK_TIMEOUT || searched_at > LOCK_TIMEOUT + 4)
            fail($sformatf("search started %0d cycles after the step", searched_at));
        check_status(8'h02, 8'h02, "lol after the time-out");
        sys.wait_lock(START_CYCLES, cycles);
        if (cycles < 0)
            fail("no lock after the refill");
        if (searches != 11)
            fail($sformatf("%0d searches after the time-out", searches));
        sys.wait_cycles(4);
        if (entry(20) == 31)
            fail("entry 20 still holds the stale band");
        check_band_register(20);
        check_frequency(20);
        end_case();
    endtask

    // SR-2: a loss of lock with auto_recal refills every entry
    task automatic case_refill_on_recal();
        int cycles;
        int previous[11];
        begin_case("refill_on_recal");

        start_locked(16, sys.AUTO_RECAL, 1'b1);
        if (give_up())
            return;
        for (int ratio = 10; ratio <= 20; ratio++)
            previous[ratio - 10] = entry(ratio);
        clear_history();
        set_scale(0.75);
        wait_state(FILL, LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no refill after the ring slowed");
        check_status(8'h03, 8'h02, "lol after the loss of lock");
        sys.wait_lock(START_CYCLES, cycles);
        if (cycles < 0)
            fail("no lock after the refill");
        if (searches != 11)
            fail($sformatf("%0d searches in the refill", searches));
        for (int index = 0; index < 11 && index < searches; index++)
            if (search_ratio_log[index] != 10 + index)
                fail($sformatf("refill search %0d was for ratio %0d", index, search_ratio_log[index]));
        for (int ratio = 10; ratio <= 20; ratio++)
            if (entry(ratio) > previous[ratio - 10])
                fail($sformatf("entry %0d moved to a slower band after the ring slowed", ratio));
        if (entry(16) >= previous[16 - 10])
            fail("entry 16 unchanged after the ring slowed by a quarter");
        sys.wait_cycles(4);
        check_band_register(16);
        check_frequency(16);
        end_case();
    endtask

    // SR-3: a RATIO write during the fill only stores the ratio
    task automatic case_write_during_fill();
        int cycles;
        logic [7:0] value;
        begin_case("write_during_fill");
        start_fresh();

        write(sys.RATIO, 8'd16);
        write(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL);
        wait_state(FILL, 100, cycles);
        sys.wait_cycles(500 - 64);
        write(sys.RATIO, 8'd12);
        read(sys.RATIO, value);
        if (value != 8'd12)
            fail("RATIO did not store 12 during the fill");
        if (sys.core.control.state != FILL)
            fail("the write left the fill");
        sys.wait_lock(START_CYCLES, cycles);
        if (cycles < 0)
            fail("no lock after the fill");
        if (searches != 11)
            fail($sformatf("%0d searches", searches));
        for (int index = 0; index < 11 && index < searches; index++)
            if (search_ratio_log[index] != 10 + index)
                fail($sformatf("search %0d was for ratio %0d", index, search_ratio_log[index]));
        if (sys.core.band_store.valid !== 11'h7ff)
            fail("the fill left empty entries");
        if (sys.p !== 4'd6 || sys.s !== 1'b0)
            fail("the loop did not close at 12");
        sys.wait_cycles(4);
        check_band_register(12);
        check_frequency(12);
        end_case();
    endtask

    // SR-4: a search has mon_clk with the CTRL mon_en bit clear
    task automatic case_search_clock();
        int cycles;
        int edges;
        begin_case("search_clock");

        start_locked(0, 8'h00);
        if (give_up())
            return;
        if (sys.mon_en !== 1'b0)
            fail("mon_en pin high in lock with the bit clear");
        write(sys.CTRL, sys.ENABLE | sys.FLUSH);
        clear_history();
        write(sys.RATIO, 8'd18);
        wait_search_step(0, 1);
        if (sys.mon_en !== 1'b1)
            fail("mon_en pin low when the search started");
        edges = mon_edges;
        wait_search_step(0, 4);
        if (mon_edges - edges < 2)
            fail("mon_clk not running when the first window opened");
        sys.wait_lock(SEARCH_CYCLES + LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no lock after the search");
        sys.wait_cycles(2);
        if (sys.mon_en !== 1'b0)
            fail("mon_en pin still high after the search");
        check_status(8'h04, 8'h00, "cal_fail after a search with the bit clear");
        check_frequency(18);
        end_case();
    endtask

    // DR-7: MON_COUNT read across a window update, in both byte orders, with the count
    // moving across 512
    realtime bench_half_period = 5.0;
    logic    bench_mon_clk = 1'b0;
    logic    bench_mon_on = 1'b0;

    always
        if (bench_mon_on)
            #(bench_half_period) bench_mon_clk = ~bench_mon_clk;
        else
            @(posedge bench_mon_on);

    task automatic wait_update();
        int cycles = 0;
        do begin
            @(posedge sys.ref_clk);
            cycles++;
        end while (!(sys.core.monitor.counting === 1'b1 && sys.core.monitor.cycle == 8'd255) && cycles < 600);
        if (cycles >= 600)
            fail("no monitor window ended");
    endtask

    task automatic case_mon_count_read();
        logic [7:0] low;
        logic [7:0] high;
        logic [10:0] live;
        logic [10:0] after;
        begin_case("mon_count_read");

        start_locked(16, sys.MON_EN);
        if (give_up())
            return;

        // The noiseless loop counts exactly 512, so the monitor's input is replaced by a
        // clock that alternates 0.2% either side of it, one window each.
        bench_mon_on = 1'b1;
        force sys.core_mon_clk = bench_mon_clk;
        for (int window = 0; window < 3; window++) begin
            wait_update();
            bench_half_period = (window % 2) ? 5.01 : 4.99;
        end

        for (int order = 0; order < 2; order++) begin
            wait_update();
            bench_half_period = (bench_half_period > 5.0) ? 4.99 : 5.01;
            sys.wait_cycles(100);
            live = sys.core.mon_count;
            if (order == 0)
                read(sys.MON_COUNT_LOW, low);
            else
                read(sys.MON_COUNT_HIGH, high);
            wait_update();
            bench_half_period = (bench_half_period > 5.0) ? 4.99 : 5.01;
            sys.wait_cycles(4);
            after = sys.core.mon_count;
            if (order == 0)
                read(sys.MON_COUNT_HIGH, high);
            else
                read(sys.MON_COUNT_LOW, low);
            $display("info: %s first: counts %0d then %0d, read %0d", order ? "high" : "low", live, after, {high[2:0], low});
            if ((live < 512) == (after < 512))
                fail($sformatf("the update did not cross 512 (%0d to %0d)", live, after));
            if ({high[2:0], low} != live)
                fail($sformatf("%s byte first read %0d across the update from %0d to %0d",
                               order ? "high" : "low", {high[2:0], low}, live, after));
        end
        check_status(8'h08, 8'h00, "freq_fault with counts inside the tolerance");

        // the same windows judged with no tolerance
        write(sys.MON_TOL, 8'd0);
        wait_update();
        wait_update();
        sys.wait_cycles(2);
        check_status(8'h08, 8'h08, "freq_fault with no tolerance");
        write(sys.STATUS, 8'h08);
        write(sys.MON_TOL, 8'd6);
        check_status(8'h08, 8'h00, "freq_fault after a clear");

        release sys.core_mon_clk;
        bench_mon_on = 1'b0;
        end_case();
    endtask

    // DR-8: a ratio step inside a monitor window raises no freq_fault and relocks as fast
    task automatic case_mon_step();
        int quiet_cycles;
        int monitored_cycles;
        int cycles;
        int first_update;
        logic [10:0] count;
        begin_case("mon_step");

        start_locked(16, sys.AUTO_RECAL);
        if (give_up())
            return;
        sys.wait_cycles(300);
        step_ratio(20, quiet_cycles);
        sys.wait_cycles(300);
        step_ratio(16, cycles);
        sys.wait_cycles(300);
        write(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL | sys.MON_EN);
        wait_update();
        wait_update();
        sys.read_mon_count(count);
        if (distance(count, 512) > 1)
            fail($sformatf("MON_COUNT %0d in lock at 16", count));

        // the step lands 128 cycles into a window, which must be dropped
        wait_update();
        sys.wait_cycles(127);
        first_update = -1;
        fork
            begin
                step_ratio(20, monitored_cycles);
                wait_update();
                wait_update();
                sys.wait_cycles(2);
            end
            for (int cycle = 1; ; cycle++) begin
                @(posedge sys.ref_clk);
                if (first_update < 0 && sys.core.monitor.counting === 1'b1 && sys.core.monitor.cycle == 8'd255)
                    first_update = cycle;
                if (sys.core.freq_fault_set === 1'b1)
                    fail("freq_fault raised by the step");
            end
        join_any
        disable fork;

        $display("info: step 16 to 20 locked in %0d cycles without the monitor, %0d with it; first window ended %0d cycles after the step",
                 quiet_cycles, monitored_cycles, first_update);
        if (distance(quiet_cycles, monitored_cycles) > 2)
            fail("the monitor changed the relock time");
        if (first_update < 256)
            fail($sformatf("a window ended %0d cycles after the step, so it was not restarted", first_update));
        sys.read_mon_count(count);
        if (distance(count, 640) > 1)
            fail($sformatf("MON_COUNT %0d in lock at 20", count));
        check_status(8'h0b, 8'h01, "status after the step");
        end_case();
    endtask

    // refused writes set err and change nothing else
    logic [3:0] refused_addresses[8] = '{4'd1, 4'd1, 4'd1, 4'd3, 4'd4, 4'd7, 4'd9, 4'd15};
    logic [7:0] refused_values[8] = '{8'd9, 8'd21, 8'd255, 8'd20, 8'd1, 8'h81, 8'h05, 8'h05};

    logic [7:0] previous_values[9];
    logic [7:0] current_values[9];

    task automatic case_refused_writes();
        logic [7:0] value;
        logic [7:0] status;
        int state;
        int cycles;
        begin_case("refused_writes");

        start_locked(16, sys.AUTO_RECAL);
        if (give_up())
            return;
        write(sys.MON_TOL, 8'd9);
        for (int index = 0; index < 8; index++) begin
            for (int where = 0; where < 9; where++)
                if (where != 4 && where != 5)
                begin
                    read(4'(where), value);
                    previous_values[where] = value;
                end
            state = sys.core.control.state;
            write(refused_addresses[index], refused_values[index]);
            sys.wait_cycles(2);
            for (int where = 0; where < 9; where++)
                if (where != 4 && where != 5)
                begin
                    read(4'(where), value);
                    current_values[where] = value;
                end
            if (current_values[2][5] !== 1'b1)
                fail($sformatf("no err after writing %0d to address %0d", refused_values[index], refused_addresses[index]));
            current_values[2][5] = previous_values[2][5];
            for (int where = 0; where < 9; where++)
                if (where != 4 && where != 5 && current_values[where] !== previous_values[where])
                    fail($sformatf("writing %0d to address %0d changed address %0d", refused_values[index], refused_addresses[index], where));
            if (sys.core.control.state != state || sys.p !== 4'd8 || sys.s !== 1'b0)
                fail($sformatf("writing %0d to address %0d moved the sequencer", refused_values[index], refused_addresses[index]));
            write(sys.STATUS, 8'h20);
            check_status(8'h20, 8'h00, "err after a clear");
        end

        // accepted writes at the ends of the range
        step_ratio(10, cycles);
        step_ratio(20, cycles);
        check_status(8'h3f, 8'h01, "status after two accepted writes");
        end_case();
    endtask

    // DR-5: a RATIO write in mid-search restarts the search for the new ratio
    task automatic case_write_mid_search();
        int cycles;
        begin_case("write_mid_search");

        start_locked(0, sys.AUTO_RECAL);
        if (give_up())
            return;
        write(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL | sys.FLUSH);
        clear_history();
        write(sys.RATIO, 8'd20);
        wait_search_step(2, 1);
        write(sys.RATIO, 8'd12);
        sys.wait_lock(2 * SEARCH_CYCLES + LOCK_TIMEOUT, cycles);
        if (cycles < 0)
            fail("no lock after the restarted search");
        if (searches != 2 || search_ratio_log[0] != 20 || search_ratio_log[1] != 12)
            fail($sformatf("%0d searches", searches));
        if (sys.core.band_store.valid !== 11'h004)
            fail($sformatf("valid entries %b", sys.core.band_store.valid));
        if (sys.p !== 4'd6 || sys.s !== 1'b0)
            fail("the loop did not close at 12");
        sys.wait_cycles(4);
        check_band_register(12);
        check_frequency(12);
        check_status(8'h3f, 8'h01, "status after the restarted search");
        end_case();
    endtask

    // DR-3: each search keeps the nearer of its last two bands, judged over the whole run
    task automatic case_nearer_band();
        begin_case("nearer_band");
        $display("info: nearer band judged on %0d searches, %0d kept the other band, %0d wrong",
                 nearer_judged, kept_other, nearer_wrong);
        if (nearer_wrong != 0)
            fail($sformatf("%0d searches kept the farther band", nearer_wrong));
        if (nearer_judged < 20)
            fail($sformatf("only %0d searches judged", nearer_judged));
        if (kept_other == 0)
            fail("no search kept the other band");
        end_case();
    endtask

    // clk_out's own duty cycle over whole periods since the last clear
    realtime clk_out_rise = 0;
    realtime clk_out_fall = 0;
    real     clk_out_high_ns = 0.0;
    real     clk_out_span_ns = 0.0;

    always @(posedge sys.clk_out) begin
        if (clk_out_rise > 0 && clk_out_fall > clk_out_rise) begin
            clk_out_high_ns += clk_out_fall - clk_out_rise;
            clk_out_span_ns += $realtime - clk_out_rise;
        end
        clk_out_rise = $realtime;
    end

    always @(negedge sys.clk_out)
        clk_out_fall = $realtime;

    // a STATUS clear of DUTY_FAULT, and whether a new fault was raised in its cycle
    logic clear_met_fault = 1'b0;

    always @(posedge sys.ref_clk)
        if (sys.write_enable === 1'b1 && sys.address == sys.STATUS && sys.write_data[sys.DUTY_FAULT_BIT] === 1'b1)
            clear_met_fault = sys.core.duty_fault_set === 1'b1;

    // returns on the falling edge after the count of readings has grown by count
    task automatic wait_readings(input int count);
        int first;
        int cycles = 0;
        first = duty_readings;
        while (duty_readings - first < count && cycles < (count + 1) * READING_CYCLES) begin
            @(negedge sys.ref_clk);
            cycles++;
        end
        if (duty_readings - first < count)
            fail($sformatf("%0d of %0d readings in %0d cycles", duty_readings - first, count, cycles));
    endtask

    // returns on the rising edge that ends a reading, before the monitor's flops take it
    task automatic wait_reading_edge();
        int cycles = 0;
        do begin
            @(posedge sys.ref_clk);
            cycles++;
        end while (!(sys.core.duty.active === 1'b1 && sys.core.duty.pol === 1'b0
                     && sys.core.duty.timer == 6'(CONVERSION_CYCLES)) && cycles < 2 * READING_CYCLES);
        if (cycles >= 2 * READING_CYCLES)
            fail("no reading ended");
    endtask

    task automatic read_duty(output int reading);
        logic [7:0] value;
        read(sys.DUTY, value);
        if (value[7] !== 1'b1)
            fail($sformatf("DUTY reads %h without its valid bit", value));
        reading = value[6:0];
    endtask

    // clk_out's duty cycle at a ratio, set through the model's output skew
    task automatic set_duty(input int ratio, input real duty);
        sys.set_clk_out_skew((duty - 0.5) * 20.0e-9 / ratio);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // One step of quantisation, and the filter's ripple of up to 0.1 of a tap step, which can
    // tip a conversion whose input sits on a tap.
    localparam real READING_LIMIT = 1.1;

    // readings at 40, 50 and 60 % at 0.8, 0.5 and 1.0 GHz, the last two with a comparator offset
    // of about 2 taps either way, each held to the duty cycle that the bench measures on clk_out
    task automatic case_duty_reading();
        int ratios[3] = '{16, 10, 20};
        real offsets[3] = '{0.0, 0.04, -0.04};
        real duties[3] = '{0.4, 0.5, 0.6};
        int cycles;
        int reading;
        int previous_cycle;
        real truth;
        begin_case("duty_reading");

        start_locked(16, sys.DUTY_EN, 1'b1);
        if (give_up())
            return;
        write(sys.DUTY_TOL, 8'd127);
        foreach (ratios[point]) begin
            if (ratios[point] != 16)
                step_ratio(ratios[point], cycles);
            sys.set_duty_offset(offsets[point]);
            foreach (duties[index]) begin
                set_duty(ratios[point], duties[index]);
                wait_readings(1);
                clk_out_high_ns = 0.0;
                clk_out_span_ns = 0.0;
                previous_cycle = last_reading_cycle;
                wait_readings(1);
                truth = clk_out_high_ns / clk_out_span_ns;
                read_duty(reading);
                $display("info: ratio %0d, offset %0.0f mV: clk_out duty %0.3f %%, DUTY %0d (%0.2f %%)",
                         ratios[point], offsets[point] * 1e3, 100.0 * truth, reading, 100.0 * reading / 128.0);
                if (last_reading_cycle - previous_cycle != READING_CYCLES)
                    fail($sformatf("readings %0d cycles apart", last_reading_cycle - previous_cycle));
                if (magnitude(truth - duties[index]) > 0.01)
                    fail($sformatf("clk_out ran at %0.2f %% against %0.0f %% set", 100.0 * truth, 100.0 * duties[index]));
                if (magnitude(reading - 128.0 * truth) > READING_LIMIT)
                    fail($sformatf("DUTY %0d at a duty cycle of %0.3f %% (%0.3f steps)", reading, 100.0 * truth, 128.0 * truth));
            end
        end
        check_status(8'h40, 8'h00, "DUTY_FAULT with DUTY_TOL at 127");
        sys.set_clk_out_skew(0.0);
        sys.set_duty_offset(0.0);
        end_case();
    endtask

    // DUTY_FAULT against DUTY_TOL on both sides of 50 %: clear at the reading's own distance
    // from 64, set one below it, kept by a write of 0 and by a clear in the cycle of a new
    // fault, cleared by a write of 1
    task automatic case_duty_fault();
        real duties[2] = '{0.4, 0.6};
        int reading;
        int spread;
        begin_case("duty_fault");

        start_locked(16, sys.DUTY_EN, 1'b1);
        if (give_up())
            return;
        wait_readings(2);
        read_duty(reading);
        if (distance(reading, 64) > 1)
            fail($sformatf("DUTY %0d at 50 %%", reading));
        check_status(8'h40, 8'h00, "DUTY_FAULT at 50 % with DUTY_TOL at reset");

        foreach (duties[index]) begin
            set_duty(16, duties[index]);
            wait_readings(2);
            read_duty(reading);
            spread = distance(reading, 64);
            $display("info: duty_fault: DUTY %0d at %0.0f %%", reading, 100.0 * duties[index]);
            if (spread < 10)
                fail($sformatf("DUTY %0d at %0.0f %%", reading, 100.0 * duties[index]));

            write(sys.DUTY_TOL, 8'(spread));
            write(sys.STATUS, 8'h40);
            wait_readings(2);
            check_status(8'h40, 8'h00, $sformatf("DUTY_FAULT with DUTY %0d and DUTY_TOL %0d", reading, spread));

            write(sys.DUTY_TOL, 8'(spread - 1));
            wait_readings(1);
            check_status(8'h7f, 8'h41, $sformatf("STATUS with DUTY %0d and DUTY_TOL %0d", reading, spread - 1));

            wait_reading_edge();
            write(sys.STATUS, 8'h40);
            if (!clear_met_fault)
                fail("the clear did not meet a new fault");
            check_status(8'h40, 8'h40, "DUTY_FAULT after a clear in the cycle of a new fault");
            sys.wait_cycles(8);
            write(sys.STATUS, 8'h3f);
            check_status(8'h40, 8'h40, "DUTY_FAULT after a write of 0 to its bit");
            write(sys.STATUS, 8'h40);
            check_status(8'h40, 8'h00, "DUTY_FAULT after a write of 1");
        end
        sys.set_clk_out_skew(0.0);
        write(sys.DUTY_TOL, 8'd6);
        end_case();
    endtask

    // a RATIO write and the relock after it; duty_en must be low from the second cycle after the
    // write until lock
    task automatic step_watching_duty(input int ratio, output int cycles, output int cal_cycles);
        logic dropped;
        dropped = 1'b0;
        cycles = -1;
        cal_cycles = 0;
        write(sys.RATIO, 8'(ratio));
        for (int cycle = 1; cycle <= START_CYCLES; cycle++) begin
            @(posedge sys.ref_clk);
            if (cycle > 1 && sys.core.lock !== 1'b1 && sys.duty_en !== 1'b0)
                fail($sformatf("duty_en high without lock %0d cycles after the step to %0d", cycle, ratio));
            if (sys.cal === 1'b1)
                cal_cycles++;
            dropped |= sys.core.lock !== 1'b1;
            if (dropped && sys.core.lock === 1'b1) begin
                cycles = cycle;
                break;
            end
        end
        if (cycles < 0)
            fail($sformatf("no lock after the step to %0d", ratio));
    endtask

    // cycles from now to the end of the next reading
    task automatic cycles_to_reading(output int cycles);
        int first;
        first = duty_readings;
        for (cycles = 0; duty_readings == first && cycles < 2 * READING_CYCLES; cycles++)
            @(negedge sys.ref_clk);
        if (duty_readings == first)
            fail("no reading after lock");
    endtask

    // no conversion with DUTY_EN clear, while the loop relocks or while a search holds cal high;
    // the last reading is kept through both, and valid drops when DUTY_EN is cleared
    task automatic case_duty_idle();
        int cycles;
        int cal_cycles;
        int readings;
        logic [7:0] value;
        begin_case("duty_idle");

        start_locked(16, 8'h00, 1'b1);
        if (give_up())
            return;
        readings = duty_readings;
        for (int cycle = 0; cycle < 2 * READING_CYCLES; cycle++) begin
            @(posedge sys.ref_clk);
            if (sys.duty_en !== 1'b0 || sys.duty_pol !== 1'b0 || sys.duty_code !== 6'd0)
                fail("the monitor runs with DUTY_EN clear");
        end
        if (duty_readings != readings)
            fail("a reading with DUTY_EN clear");
        read(sys.DUTY, value);
        if (value[7] !== 1'b0)
            fail("DUTY valid with DUTY_EN clear");

        // relock from the table
        write(sys.CTRL, sys.ENABLE | sys.DUTY_EN);
        wait_readings(1);
        sys.wait_cycles(20);
        readings = duty_readings;
        step_watching_duty(20, cycles, cal_cycles);
        if (duty_readings != readings)
            fail("a reading ended during the relock");
        cycles_to_reading(cycles);
        $display("info: duty_idle: first reading %0d cycles after lock at 20", cycles);
        if (cycles < READING_CYCLES || cycles > READING_CYCLES + 2)
            fail($sformatf("first reading %0d cycles after lock", cycles));

        // a search for an entry dropped by the bench
        sys.core.band_store.valid[14 - 10] = 1'b0;
        readings = duty_readings;
        step_watching_duty(14, cycles, cal_cycles);
        $display("info: duty_idle: search and lock at 14 in %0d cycles, %0d with cal high", cycles, cal_cycles);
        if (cal_cycles < 100)
            fail($sformatf("cal high for only %0d cycles, so no search ran", cal_cycles));
        if (duty_readings != readings)
            fail("a reading ended during the search");
        if (sys.core.duty_valid !== 1'b1)
            fail("the search dropped the valid bit");
        cycles_to_reading(cycles);
        if (cycles < READING_CYCLES || cycles > READING_CYCLES + 2)
            fail($sformatf("first reading %0d cycles after lock", cycles));

        // DUTY_EN cleared
        write(sys.CTRL, sys.ENABLE);
        sys.wait_cycles(2);
        if (sys.duty_en !== 1'b0)
            fail("duty_en high after DUTY_EN was cleared");
        read(sys.DUTY, value);
        if (value[7] !== 1'b0)
            fail("DUTY still valid after DUTY_EN was cleared");
        readings = duty_readings;
        sys.wait_cycles(2 * READING_CYCLES);
        if (duty_readings != readings)
            fail("a reading after DUTY_EN was cleared");
        check_frequency(14);
        end_case();
    endtask

    initial begin
        case_reset();
        case_cold_start();
        case_relock("relock_auto_recal", sys.AUTO_RECAL);
        case_relock("relock_manual", 8'h00);
        case_mon_count_read();
        case_mon_step();
        case_refused_writes();
        case_duty_reading();
        case_duty_fault();
        case_duty_idle();
        case_stale_entry();
        case_refill_on_recal();
        case_flushed_search();
        case_search_clock();
        case_write_mid_search();
        case_write_during_fill();
        case_unreachable("unreachable_auto_recal", sys.AUTO_RECAL, 2);
        case_unreachable("unreachable_manual", 8'h00, 1);
        case_nearer_band();
        $display("x_outputs = %0d", x_outputs);
        $display("bench done");
        $finish;
    end

    // a case stuck past this prints no result line, which the runner counts as a failure
    initial begin
        #(FREE_RUN_MS * 1.0e6);
        $display("error: bench stopped after %0.1f ms of simulated time in case %s", FREE_RUN_MS, case_name);
        $finish;
    end

endmodule
