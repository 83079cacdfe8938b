// =============================================================================
// logic_tb.sv  Calibration logic around the period model
// =============================================================================

`timescale 1ns/1ps

module logic_tb;

    localparam real REF_NS       = 250.0;                // 4 MHz
    localparam real NOMINAL_NS   = 1.0e9 / 32768.0;
    localparam real COUNT_MARGIN = 0.1;
    localparam real MAX_ERROR    = 1.5;                  // %
    localparam real MAX_PERIODS  = 40.0;                 // nominal periods to done
    localparam real STALL_NS     = 2048.0 * REF_NS;
    localparam real IDLE_NS      = 200.0e3;
    localparam real SETTLE_NS    = 100.0e3;              // model at a new temperature
    localparam real READING_NS   = 25.0e6;               // 256 periods of a part 2.3 times slow
    localparam int  TC_PINS      = 5;
    localparam real START_LOW    = 0.70;                 // period at code 32 over nominal
    localparam real START_HIGH   = 1.55;
    localparam real START_STEP   = 0.0125;

    // Period at code 32 at ss_cold, 1.386 times nominal, made slower by three
    // sigma of comparator_mismatch (2.87 %, signoff run). The range bench at
    // ss_cold (signoff sim signoff/snarl.toml range --corner ss_cold) gave
    // 24.434 and 59.587 us at codes 0 and 63, and code 32 lies at 0.508 of
    // that span in DAC resistance.
    localparam real SLOW_SS_COLD = 1.386 * (1.0 + 3.0 * 0.0287);

    logic       clk_ref   = 1'b0;
    logic       ref_run   = 1'b1;
    logic       rst_n     = 1'b0;
    logic       run       = 1'b0;
    real        r_scale   = 1.0;
    real        temp_c    = 27.0;
    real        tc_extra  = 0.0;
    logic [3:0] tc_in     = 4'(TC_PINS);
    logic [7:0] temp      = 8'd27;
    logic       tc_sample = 1'b0;
    logic       clk_osc;
    logic [5:0] code;
    logic [3:0] tc;
    logic       done, fail, tc_done, tc_fail, hold;

    snarl_period model (.code, .tc, .temp_c, .tc_extra, .r_scale, .run, .clk(clk_osc));

    snarl_cal dut (.clk_ref, .rst_n, .clk_osc, .tc_in, .temp, .tc_sample,
                   .code, .done, .fail, .tc, .tc_done, .tc_fail, .hold);

    // A second model, never run, gives the period at any TC code.
    logic [3:0] probe_tc = 4'd0;
    logic       probe_clk;

    snarl_period probe (.code, .tc(probe_tc), .temp_c, .tc_extra, .r_scale, .run(1'b0),
                        .clk(probe_clk));

    always #(REF_NS / 2.0) clk_ref = ref_run & ~clk_ref;

    real release_time, done_time, fail_time, restart_time, tc_done_time;

    always @(posedge done)    done_time    = $realtime;
    always @(posedge fail)    fail_time    = $realtime;
    always @(negedge done)    restart_time = $realtime;
    always @(posedge tc_done) tc_done_time = $realtime;

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------
    int  cases         = 0;
    int  failures      = 0;
    real worst_error   = 0.0;
    real worst_done    = 0.0;
    int  tc_cases      = 0;
    int  worst_tc_miss = 0;
    real worst_rerun   = 0.0;

    task automatic check(input bit ok, input string name, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Amplifier hold
    // -------------------------------------------------------------------------
    // Hold is high in reset and through the first window at code 32, low
    // from the first code step or a TC rerun's restart until done, and high
    // with done. It is sampled 1 ns after each falling reference edge, clear
    // of the bench's own steps, and judged at each case's next check.
    int    released_cycles = 0;
    int    hold_wrong      = 0;
    string hold_first      = "";
    bit    hold_seen_low   = 1'b0;

    function automatic void hold_missed(input string what);
        if (hold_wrong == 0)
            hold_first = $sformatf("%s at %0.1f us", what, $realtime / 1.0e3);
        hold_wrong++;
    endfunction

    function automatic bit hold_expected();
        return done | (dut.bit_index == 3'd5 && !dut.tc_applied);
    endfunction

    always @(negedge clk_ref) begin
        #(1.0);
        if (rst_n !== 1'b1) begin
            released_cycles = 0;
            if (hold !== 1'b1)
                hold_missed($sformatf("hold %b in reset", hold));
        end else begin
            released_cycles++;
            if (released_cycles >= 4 && hold !== hold_expected())
                hold_missed($sformatf("hold %b, done %b, bit %0d, rerun %b", hold, done,
                                      dut.bit_index, dut.tc_applied));
            if (released_cycles >= 4 && hold === 1'b0)
                hold_seen_low = 1'b1;
        end
    end

    // The first window at code 32 after release counts in hold.
    always @(posedge dut.counting)
        if (done === 1'b0 && dut.bit_index == 3'd5 && !dut.tc_applied && hold !== 1'b1)
            hold_missed($sformatf("first window opened with hold %b", hold));

    // Hold since the last check, and low at some time while searching if
    // the part searched
    task automatic check_hold(input string name, input bit searched);
        check(hold_wrong == 0, name, $sformatf("hold wrong %0d times, first %s", hold_wrong,
                                                hold_first));
        if (searched)
            check(hold_seen_low, name, "hold low while searching");
        hold_wrong    = 0;
        hold_seen_low = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Period model
    // -------------------------------------------------------------------------
    function automatic real period_ns(input int value, input real scale);
        return 1.0e9 * model.period_s(6'(value), temp_c, scale);
    endfunction

    function automatic real error_pct(input int value, input real scale);
        return 100.0 * (period_ns(value, scale) / NOMINAL_NS - 1.0);
    endfunction

    // The period rises with the scale at every code, so bisection converges.
    function automatic real scale_for(input int value, input real wanted_ns);
        real low, high, middle;
        low  = 0.1;
        high = 4.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (period_ns(value, middle) < wanted_ns) low = middle;
            else                                      high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic int best_code(input real scale);
        best_code = 0;
        for (int value = 1; value < 64; value++)
            if ($abs(error_pct(value, scale)) < $abs(error_pct(best_code, scale)))
                best_code = value;
    endfunction

    // -------------------------------------------------------------------------
    // Case steps
    // -------------------------------------------------------------------------
    // The idle time outlasts the longest period, so the model is left waiting
    // on run and the next start has a known phase.
    task automatic idle();
        rst_n     = 1'b0;
        run       = 1'b0;
        ref_run   = 1'b1;
        temp_c    = 27.0;
        temp      = 8'd27;
        tc_extra  = 0.0;
        tc_in     = 4'(TC_PINS);
        tc_sample = 1'b0;
        #(IDLE_NS);
        done_time = -1.0;
        fail_time = -1.0;
        cases++;
    endtask

    task automatic release_reset();
        if (hold !== 1'b1)
            hold_missed($sformatf("hold %b before release", hold));
        rst_n        = 1'b1;
        release_time = $realtime;
        done_time    = -1.0;
        fail_time    = -1.0;
    endtask

    task automatic wait_done(input real limit_ns);
        real from;
        from = $realtime;
        while (done !== 1'b1 && $realtime - from < limit_ns)
            #(1000.0);
    endtask

    task automatic start(input real scale);
        idle();
        r_scale = scale;
        run     = 1'b1;
        release_reset();
    endtask

    // A correct calibration, timed from `from`
    task automatic check_calibration(input string name, input real from, input bit timed);
        real error, periods;
        string what;

        wait_done(2.0e6);
        error   = error_pct(code, r_scale);
        periods = done_time < 0.0 ? 1.0e9 : (done_time - from) / NOMINAL_NS;
        what    = $sformatf("code %0d (best %0d), error %0.3f %%, done %b after %0.2f periods, fail %b",
                            code, best_code(r_scale), error, done, periods, fail);

        check(done === 1'b1, name, {what, ", done"});
        check(fail === 1'b0, name, {what, ", fail low"});
        check($abs(error) <= MAX_ERROR, name, {what, ", error within 1.5 %"});
        check(periods <= MAX_PERIODS, name, {what, ", done within 40 periods"});
        check(hold === 1'b1, name, {what, ", hold high after done"});
        check_hold(name, 1'b1);

        if ($abs(error) > worst_error) worst_error = $abs(error);
        if (timed && periods > worst_done) worst_done = periods;
    endtask

    // Done and fail together
    task automatic check_failed(input string name, input real limit_ns);
        string what;

        wait_done(limit_ns);
        #(1000.0);
        what = $sformatf("code %0d, done %b at %0.1f us, fail %b at %0.1f us after release",
                         code, done, (done_time - release_time) / 1.0e3, fail,
                         (fail_time - release_time) / 1.0e3);

        check(done === 1'b1, name, {what, ", done"});
        check(fail === 1'b1, name, {what, ", fail"});
        check(fail_time == done_time, name, {what, ", fail rises with done"});
        check(hold === 1'b1, name, {what, ", hold high after done"});
        check_hold(name, 1'b0);
    endtask

    // A hung case ends the run without figures, so the bench is seen to fail.
    initial begin
        #(5.0e9);
        $display("FAIL watchdog: no end after 5 s of simulated time");
        $finish;
    end

    // -------------------------------------------------------------------------
    // Division against the same formula in integers
    // -------------------------------------------------------------------------
    // The operands are taken as the division starts, and the rounded result
    // is compared once the division has ended and its result settled.
    longint slope_counts, first_counts, span_c, scale_value;
    int     divisions = 0;

    always @(dut.tc_state) begin
        longint twice, expected;
        if (dut.tc_state == 3'd2 && dut.periods == 8'd0) begin
            slope_counts = dut.count;
            first_counts = dut.first_count;
            span_c       = dut.temp_held;
            scale_value  = (42 + longint'(code)) * longint'(dut.TC_SCALE);
        end
        // a quotient past 13 bits skips the division
        if (dut.tc_state == 3'd5 && !dut.overflow) begin
            #(1.0);
            twice    = 2 * slope_counts * scale_value / (first_counts * span_c);
            expected = (twice + 1) / 2;
            divisions++;
            check(dut.quotient == 13'(twice) && (twice >= 32 || dut.delta == 5'(expected)), "division",
                  $sformatf("|N_b - N_a| %0d, N_a %0d, span %0d C, scale %0d: quotient %0d (expected %0d), delta %0d (expected %0d)",
                            slope_counts, first_counts, span_c, scale_value, dut.quotient, twice,
                            dut.delta, expected));
        end
    end

    // -------------------------------------------------------------------------
    // TC search steps
    // -------------------------------------------------------------------------
    // Period TC between two temperatures at the present code and the probe's TC code
    function automatic real period_tc(input real first_c, input real second_c);
        real first_ns, second_ns;
        first_ns  = 1.0e9 * probe.period_s(code, first_c, r_scale);
        second_ns = 1.0e9 * probe.period_s(code, second_c, r_scale);
        return (second_ns - first_ns) / (first_ns * (second_c - first_c));
    endfunction

    // The probe's tc port settles between calls, so each code gets a step.
    task automatic flattest_tc(input real first_c, input real second_c, output int best);
        real best_tc, here;
        best    = 0;
        best_tc = 1.0;
        for (int value = 0; value < 16; value++) begin
            probe_tc = 4'(value);
            #(0.001);
            here = period_tc(first_c, second_c);
            if ($abs(here) < best_tc) begin
                best_tc = $abs(here);
                best    = value;
            end
        end
    endtask

    // Sensor reading and model at `celsius`, then a tc_sample pulse
    task automatic sample_at(input real celsius);
        temp_c = celsius;
        temp   = 8'($rtoi(celsius));
        #(SETTLE_NS);
        tc_sample = 1'b1;
        #(4.0 * REF_NS);
        tc_sample = 1'b0;
        #(4.0 * REF_NS);
    endtask

    task automatic wait_reading();
        real from;
        from = $realtime;
        while ((dut.tc_state != 3'd0 || dut.tc_request) && $realtime - from < READING_NS)
            #(1000.0);
    endtask

    // A calibrated part at 27 C, ready for TC readings
    task automatic start_tc(input string name, input real ratio, input real extra);
        start(scale_for(32, ratio * NOMINAL_NS));
        tc_extra = extra;
        check_calibration(name, release_time, 1'b1);
        tc_cases++;
    endtask

    // Second reading taken: the search reruns and tc_done rises with done.
    // A correction beyond the span ends on the span's end with tc_fail.
    task automatic check_tc_search(input string name, input real first_c, input real second_c,
                                   input int best, input bit beyond);
        real   from, periods;
        int    miss;
        string what;

        from = $realtime;
        while (done === 1'b1 && tc_done !== 1'b1 && $realtime - from < READING_NS)
            #(1000.0);
        check(done === 1'b0, name, $sformatf("tc %0d, tc_done %b, tc_fail %b, done low for the rerun",
                                             tc, tc_done, tc_fail));
        check(tc_done === 1'b0, name, "tc_done low during the rerun");
        check(hold === 1'b0, name, "hold low during the rerun");

        check_calibration(name, restart_time, 1'b0);
        periods = done_time < 0.0 ? 1.0e9 : (done_time - restart_time) / NOMINAL_NS;
        miss    = tc > best ? tc - best : best - tc;
        what    = $sformatf("readings %0.0f and %0.0f C, tc %0d (flattest %0d), rerun done after %0.2f periods",
                            first_c, second_c, tc, best, periods);
        $display("tc search %s: %s, code %0d", name, what, code);
        check(tc_done === 1'b1 && tc_fail === beyond, name,
              {what, beyond ? ", tc_done and tc_fail" : ", tc_done without tc_fail"});
        check(tc_done_time == done_time, name, {what, ", tc_done rises with done"});
        check(miss <= 1, name, {what, ", within one step of the flattest code"});
        if (miss > worst_tc_miss) worst_tc_miss = miss;
        if (periods > worst_rerun) worst_rerun = periods;
    endtask

    // Failed search: tc_done and tc_fail, the frequency result left alone
    task automatic check_tc_failed(input string name, input int old_tc, input int old_code,
                                   input real since);
        real   from;
        string what;

        from = $realtime;
        while (tc_done !== 1'b1 && $realtime - from < READING_NS)
            #(1000.0);
        #(1000.0);
        what = $sformatf("tc %0d (was %0d), code %0d (was %0d), done %b, fail %b, tc_done %b, tc_fail %b",
                         tc, old_tc, code, old_code, done, fail, tc_done, tc_fail);
        $display("tc search %s: %s", name, what);
        check(tc_done === 1'b1 && tc_fail === 1'b1, name, {what, ", tc_done and tc_fail"});
        check(tc === 4'(old_tc) && code === 6'(old_code), name, {what, ", codes kept"});
        check(done === 1'b1 && fail === 1'b0 && restart_time < since, name,
              {what, ", done kept high"});
        check(hold === 1'b1, name, {what, ", hold kept high"});
        check_hold(name, 1'b0);
    endtask

    // A whole search from a calibrated part, readings at first_c then second_c
    task automatic tc_pass(input string name, input real ratio, input real extra,
                           input real first_c, input real second_c, input bit beyond);
        int best;
        start_tc(name, ratio, extra);
        flattest_tc(first_c, second_c, best);
        sample_at(first_c);
        wait_reading();
        sample_at(second_c);
        check_tc_search(name, first_c, second_c, best, beyond);
    endtask

    // A pair refused by its readings fails at the second sample.
    task automatic tc_refused(input string name, input real extra, input real first_c,
                              input real second_c);
        int  old_tc, old_code;
        real since, second;
        start_tc(name, 1.0, extra);
        old_tc   = tc;
        old_code = code;
        since    = $realtime;
        sample_at(first_c);
        wait_reading();
        sample_at(second_c);
        second = $realtime;
        check_tc_failed(name, old_tc, old_code, since);
        check(tc_done_time < second, name, "refused at the second sample");
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Four periods of 488.5 reference cycles are the keep threshold of a window
    // that counts every cycle. A window count cleared to 0 on its first edge
    // is one below that and moves the threshold a count higher, so both get cases.
    real keep_counts[2]  = '{488.5, 489.5};
    int  reset_bits[2]   = '{3, 1};
    real late_us[5]      = '{100.0, 300.0, 400.0, 600.0, 1000.0};
    real phase_starts[2] = '{1.02, 0.78};
    real tc_extras[5]    = '{-80.0e-6, -40.0e-6, 0.0, 40.0e-6, 80.0e-6};

    initial begin
        real   scale, count, start_time, stop_time, period;
        string name;

        // starting period sweep
        for (real ratio = START_LOW; ratio <= START_HIGH + 0.5 * START_STEP; ratio += START_STEP) begin
            name = $sformatf("sweep_%0.4f", ratio);
            scale = scale_for(32, ratio * NOMINAL_NS);
            start(scale);
            if ($abs(error_pct(best_code(scale), scale)) > MAX_ERROR) begin
                check_failed(name, 2.0e6);
                check((done_time - release_time) / NOMINAL_NS <= MAX_PERIODS, name,
                      "out of range, fail within 40 periods");
            end else begin
                check_calibration(name, release_time, 1'b1);
            end
        end

        // slow mismatch sample at ss_cold
        name = $sformatf("slow_mismatch_ss_cold_%0.4f", SLOW_SS_COLD);
        start(scale_for(32, SLOW_SS_COLD * NOMINAL_NS));
        check_calibration(name, release_time, 1'b1);
        $display("%s: code %0d, error %0.3f %%, done after %0.2f periods", name, code,
                 error_pct(code, r_scale), (done_time - release_time) / NOMINAL_NS);

        // each code's keep threshold
        foreach (keep_counts[level])
            for (int value = 0; value < 64; value++)
                for (int side = 0; side < 2; side++) begin
                    real ratio;
                    count = keep_counts[level] + (side == 0 ? -COUNT_MARGIN : COUNT_MARGIN);
                    scale = scale_for(value, count * REF_NS / 4.0);
                    ratio = period_ns(32, scale) / NOMINAL_NS;
                    if (ratio >= START_LOW && ratio <= START_HIGH) begin
                        name = $sformatf("threshold_%0.1f_code%0d_%s_start_%0.4f", keep_counts[level],
                                         value, side == 0 ? "below" : "above", ratio);
                        start(scale);
                        check_calibration(name, release_time, 1'b1);
                    end
                end

        // targets outside the code range
        start(scale_for(0, 1.10 * NOMINAL_NS));
        check_failed("target_below_code0", 3.0e6);
        start(scale_for(63, 0.90 * NOMINAL_NS));
        check_failed("target_above_code63", 3.0e6);

        // clk_osc never starts
        idle();
        r_scale = scale_for(32, NOMINAL_NS);
        release_reset();
        check_failed("osc_never_starts", 2.0e6);
        check($abs(done_time - release_time - STALL_NS) < 2.0e3, "osc_never_starts",
              $sformatf("done %0.1f us after release, stall limit", (done_time - release_time) / 1.0e3));

        // clk_osc stops within a count window of the third step
        start(scale_for(32, NOMINAL_NS));
        wait (dut.bit_index == 3'd3 && dut.counting && dut.periods == 8'd1);
        run       = 1'b0;
        stop_time = $realtime;
        check_failed("osc_stops_in_window", 2.0e6);
        check(done_time - stop_time < STALL_NS + 2.0 * NOMINAL_NS, "osc_stops_in_window",
              $sformatf("done %0.1f us after the stop", (done_time - stop_time) / 1.0e3));

        // clk_ref missing
        idle();
        ref_run = 1'b0;
        r_scale = scale_for(32, NOMINAL_NS);
        run     = 1'b1;
        release_reset();
        #(2.0e6);
        check(done === 1'b0 && fail === 1'b0 && code === 6'd32 && hold === 1'b1, "ref_missing",
              $sformatf("done %b, fail %b, code %0d, hold %b after 2 ms", done, fail, code, hold));
        check_hold("ref_missing", 1'b0);

        // rst_n asserted mid-search, then released
        foreach (reset_bits[step]) begin
            int bit_at;
            bit_at = reset_bits[step];
            name   = $sformatf("reset_mid_search_bit%0d", bit_at);
            start(scale_for(32, 1.10 * NOMINAL_NS));
            wait (dut.bit_index == 3'(bit_at) && dut.counting && dut.periods == 8'd2);
            rst_n = 1'b0;
            #(5000.0);
            check(code === 6'd32 && done === 1'b0, name,
                  $sformatf("code %0d, done %b in reset", code, done));
            release_reset();
            check_calibration(name, release_time, 1'b1);
        end

        // oscillator starting after rst_n release
        foreach (late_us[late]) begin
            real delay_us;
            delay_us = late_us[late];
            name = $sformatf("osc_starts_%0.0fus", delay_us);
            idle();
            r_scale = scale_for(32, 1.25 * NOMINAL_NS);
            release_reset();
            #(delay_us * 1.0e3);
            run        = 1'b1;
            start_time = $realtime;
            if (delay_us < 500.0)
                check_calibration(name, start_time, 1'b0);
            else
                check_failed(name, 2.0e6);
        end

        // rst_n released at every phase of the clock pulse
        foreach (phase_starts[part]) begin
            real ratio;
            ratio = phase_starts[part];
            for (real offset = -500.0; offset <= 1500.0; offset += 50.0) begin
                name = $sformatf("release_phase_start_%0.2f_offset_%0.0fns", ratio, offset);
                idle();
                r_scale = scale_for(32, ratio * NOMINAL_NS);
                period  = period_ns(32, r_scale);
                run     = 1'b1;
                @(posedge clk_osc);
                #(offset < 0.0 ? period + offset : offset);
                release_reset();
                check_calibration(name, release_time, 1'b1);
            end
        end

        // TC search over a part's own period TC, both orders of the readings
        foreach (tc_extras[part]) begin
            real extra;
            extra = tc_extras[part];
            tc_pass($sformatf("tc_extra_%0.0fppm_0_50C", extra * 1.0e6), 1.0, extra, 0.0, 50.0, 1'b0);
            tc_pass($sformatf("tc_extra_%0.0fppm_50_0C", extra * 1.0e6), 1.0, extra, 50.0, 0.0, 1'b0);
        end

        // slow and fast parts, so that the step's TC differs with the code
        tc_pass("tc_slow_part_extra_-60ppm", 1.20, -60.0e-6, 5.0, 45.0, 1'b0);
        tc_pass("tc_fast_part_extra_60ppm",  0.80,  60.0e-6, 40.0, -10.0, 1'b0);

        // readings on the limits, 30 C apart with the midpoint at 10 and 40 C
        tc_pass("tc_limits_span30_mid10", 1.0, -30.0e-6, -5.0, 25.0, 1'b0);
        tc_pass("tc_limits_span30_mid40", 1.0, -30.0e-6, 55.0, 25.0, 1'b0);

        // corrections beyond the span, held at its ends
        tc_pass("tc_code_below_0",        1.0,  200.0e-6,  0.0, 50.0, 1'b1);
        tc_pass("tc_code_above_15",       1.0, -160.0e-6,  0.0, 50.0, 1'b1);
        tc_pass("tc_correction_past_16",  1.0, -300.0e-6, 50.0,  0.0, 1'b1);

        // readings refused
        tc_refused("tc_too_close_29C",        0.0,       0.0,  29.0);
        tc_refused("tc_too_close_-25C",       0.0,      35.0,  10.0);
        tc_refused("tc_midpoint_50C",         0.0,      30.0,  70.0);
        tc_refused("tc_midpoint_5C",          0.0,     -20.0,  30.0);
        tc_refused("tc_midpoint_40.5C",       0.0,      25.0,  56.0);

        // a count that saturates its 16 bits, the part made 2.3 times slower
        begin
            int old_tc, old_code;
            start_tc("tc_count_saturates", 1.0, 0.0);
            old_tc   = tc;
            old_code = code;
            r_scale  = 2.3 * r_scale;
            sample_at(0.0);
            check_tc_failed("tc_count_saturates", old_tc, old_code, release_time + 1.0);
        end

        // clk_osc stops during the long count
        begin
            int  old_tc, old_code;
            real since;
            start_tc("tc_osc_stops_in_count", 1.0, 0.0);
            old_tc   = tc;
            old_code = code;
            since    = $realtime;
            sample_at(0.0);
            wait (dut.counting && dut.periods == 8'd100);
            run       = 1'b0;
            stop_time = $realtime;
            check_tc_failed("tc_osc_stops_in_count", old_tc, old_code, since);
            check(tc_done_time - stop_time < STALL_NS + 2.0 * NOMINAL_NS, "tc_osc_stops_in_count",
                  $sformatf("tc_fail %0.1f us after the stop", (tc_done_time - stop_time) / 1.0e3));
        end

        // Samples during the frequency search, during a count and during the
        // rerun are ignored. A sample at 27 C taken as a reading would make
        // the pair 0 and 50 C fail as too close or leave the count short.
        begin
            int best;
            name = "tc_samples_ignored";
            start(scale_for(32, 1.1 * NOMINAL_NS));
            tc_extra = -40.0e-6;
            tc_cases++;
            wait (dut.bit_index == 3'd3 && dut.counting && dut.periods == 8'd1);
            tc_sample = 1'b1;
            #(4.0 * REF_NS);
            tc_sample = 1'b0;
            check_calibration(name, release_time, 1'b1);
            check(dut.have_first === 1'b0 && dut.tc_state === 3'd0, name, "sample in the search ignored");

            flattest_tc(0.0, 50.0, best);
            sample_at(0.0);
            wait (dut.counting && dut.periods == 8'd50);
            temp      = 8'd50;
            tc_sample = 1'b1;
            #(4.0 * REF_NS);
            tc_sample = 1'b0;
            temp      = 8'd0;
            wait_reading();
            check(real'(dut.first_count) > 256.0 * 0.99 * NOMINAL_NS / REF_NS, name,
                  $sformatf("first count %0d over 256 periods", dut.first_count));

            sample_at(50.0);
            while (done === 1'b1 && $realtime - release_time < 100.0e6)
                #(1000.0);
            #(3.0 * NOMINAL_NS);
            tc_sample = 1'b1;
            #(4.0 * REF_NS);
            tc_sample = 1'b0;
            check_tc_search(name, 0.0, 50.0, best, 1'b0);

            // after tc_done, samples wait for rst_n
            sample_at(0.0);
            #(2.0e6);
            check(done === 1'b1 && tc_done === 1'b1 && dut.tc_state === 3'd0, name,
                  "sample after tc_done ignored");
        end

        // rst_n loads tc_in again, even when a search has changed the code
        begin
            name = "tc_reset_loads_tc_in";
            tc_pass(name, 1.0, -60.0e-6, 0.0, 50.0, 1'b0);
            check(tc !== 4'(TC_PINS), name, $sformatf("search left tc %0d", tc));
            rst_n = 1'b0;
            tc_in = 4'd9;
            #(10.0);
            check(tc === 4'd9 && tc_done === 1'b0 && tc_fail === 1'b0, name,
                  $sformatf("in reset tc %0d, tc_done %b, tc_fail %b", tc, tc_done, tc_fail));
            #(5000.0);
            release_reset();
            check_calibration(name, release_time, 1'b1);
            check(tc === 4'd9, name, $sformatf("tc %0d after the calibration", tc));
        end

        idle();
        check_hold("final_reset", 1'b0);
        cases--;
        $display("cases = %0d", cases);
        $display("worst_error_pct = %0.3f", worst_error);
        $display("worst_done_periods = %0.2f", worst_done);
        check(divisions >= 17, "division", $sformatf("%0d divisions checked", divisions));
        $display("tc_cases = %0d", tc_cases);
        $display("tc_worst_code_error = %0d", worst_tc_miss);
        $display("tc_worst_rerun_periods = %0.2f", worst_rerun);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
