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

    logic       clk_ref = 1'b0;
    logic       ref_run = 1'b1;
    logic       rst_n   = 1'b0;
    logic       run     = 1'b0;
    real        r_scale = 1.0;
    real        temp_c  = 27.0;
    logic       clk_osc;
    logic [5:0] code;
    logic       done, fail;

    snarl_period model (.code, .tc(4'd5), .temp_c, .tc_extra(0.0), .r_scale, .run, .clk(clk_osc));

    snarl_cal dut (.clk_ref, .rst_n, .clk_osc, .code, .done, .fail);

    always #(REF_NS / 2.0) clk_ref = ref_run & ~clk_ref;

    real release_time, done_time, fail_time;

    always @(posedge done) done_time = $realtime;
    always @(posedge fail) fail_time = $realtime;

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------
    int  cases       = 0;
    int  failures    = 0;
    real worst_error = 0.0;
    real worst_done  = 0.0;

    task automatic check(input bit ok, input string name, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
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
        rst_n   = 1'b0;
        run     = 1'b0;
        ref_run = 1'b1;
        #(IDLE_NS);
        done_time = -1.0;
        fail_time = -1.0;
        cases++;
    endtask

    task automatic release_reset();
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
    endtask

    // A hung case ends the run without figures, so the bench is seen to fail.
    initial begin
        #(2.0e9);
        $display("FAIL watchdog: no end after 2 s of simulated time");
        $finish;
    end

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

    initial begin
        real   scale, count, start_time, stop_time, period;
        string name;

        // starting period sweep
        for (int point = 0; point <= 40; point++) begin
            real ratio;
            ratio = 0.75 + 0.0125 * point;
            name  = $sformatf("sweep_%0.4f", ratio);
            start(scale_for(32, ratio * NOMINAL_NS));
            check_calibration(name, release_time, 1'b1);
        end

        // each code's keep threshold
        foreach (keep_counts[level])
            for (int value = 0; value < 64; value++)
                for (int side = 0; side < 2; side++) begin
                    real ratio;
                    count = keep_counts[level] + (side == 0 ? -COUNT_MARGIN : COUNT_MARGIN);
                    scale = scale_for(value, count * REF_NS / 4.0);
                    ratio = period_ns(32, scale) / NOMINAL_NS;
                    if (ratio >= 0.75 && ratio <= 1.25) begin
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
        wait (dut.bit_index == 3'd3 && dut.edges == 3'd2);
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
        check(done === 1'b0 && fail === 1'b0 && code === 6'd32, "ref_missing",
              $sformatf("done %b, fail %b, code %0d after 2 ms", done, fail, code));

        // rst_n asserted mid-search, then released
        foreach (reset_bits[step]) begin
            int bit_at;
            bit_at = reset_bits[step];
            name   = $sformatf("reset_mid_search_bit%0d", bit_at);
            start(scale_for(32, 1.10 * NOMINAL_NS));
            wait (dut.bit_index == 3'(bit_at) && dut.edges == 3'd3);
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

        idle();
        cases--;
        $display("cases = %0d", cases);
        $display("worst_error_pct = %0.3f", worst_error);
        $display("worst_done_periods = %0.2f", worst_done);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
