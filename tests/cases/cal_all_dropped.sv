// =============================================================================
// cal_all_dropped.sv  Targets below code 1, every trial dropped
// =============================================================================

`timescale 1ns/1ps

module cal_all_dropped;

    localparam int FAIL_MARGIN = 6;      // counts, as in the logic

    cal_harness harness ();

    real offsets[3] = '{-400.0, 1500.0, 9000.0};

    int  cases    = 0;
    real worst_error = 0.0;
    real worst_done  = 0.0;

    initial begin
        // Counts at code 1 from just above the target to a part that even
        // code 0 leaves 3 % slow.
        for (real count = 489.0; count <= 516.0; count += 0.5)
            foreach (offsets[phase]) begin
                string name;
                int    best;
                real   miss;

                harness.calibrate(1, count, 2500.0, offsets[phase]);
                best = harness.best_code();
                miss = harness.count_error(best);
                name = $sformatf("count1_%0.1f_release_%0.0fns: code %0d (best %0d, %0.1f counts off), fail %b",
                                 count, offsets[phase], harness.code, best, miss, harness.fail);
                cases++;

                harness.check(harness.done === 1'b1, {name, ", done"});
                harness.check(harness.code <= 6'd1, {name, ", every trial dropped"});
                harness.check(harness.count_error(harness.code) <= miss + 2.0, {name, ", nearer code"});
                if (miss < FAIL_MARGIN - 2)
                    harness.check(harness.fail === 1'b0, {name, ", fail low"});
                if (miss > FAIL_MARGIN + 2)
                    harness.check(harness.fail === 1'b1, {name, ", fail high"});
                harness.check(harness.done_periods() <= 40.0, {name, ", done within 40 periods"});

                if (harness.count_at(0) <= harness.TARGET_COUNT
                        && $abs(harness.freq_error_pct(harness.code)) > worst_error)
                    worst_error = $abs(harness.freq_error_pct(harness.code));
                if (harness.done_periods() > worst_done)
                    worst_done = harness.done_periods();
            end

        $display("cases = %0d", cases);
        $display("worst_error_pct = %0.3f", worst_error);    // targets between codes 0 and 1
        $display("worst_done_periods = %0.2f", worst_done);
        $display("failures = %0d", harness.failures);
        $finish;
    end

endmodule
