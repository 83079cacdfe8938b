// =============================================================================
// cal_release_phase.sv  Reset release at every phase of the clock pulse
// =============================================================================

`timescale 1ns/1ps

module cal_release_phase;

    cal_harness harness ();

    // parts whose count at code 32 lies just above the target of 488
    real counts[5] = '{489.5, 491.0, 494.0, 497.0, 500.0};
    real pulses[3] = '{1200.0, 2200.0, 3000.0};

    int  cases    = 0;
    real worst_error = 0.0;
    real worst_done  = 0.0;

    initial begin
        foreach (counts[part])
            foreach (pulses[width])
                for (real offset = -500.0; offset <= pulses[width] + 500.0; offset += 100.0) begin
                    string name;
                    int    best;

                    harness.calibrate(32, counts[part], pulses[width], offset);
                    best = harness.best_code();
                    name = $sformatf("count32_%0.1f_pulse_%0.0fns_release_%0.0fns: code %0d (best %0d), fail %b",
                                     counts[part], pulses[width], offset, harness.code, best,
                                     harness.fail);
                    cases++;

                    harness.check(harness.done === 1'b1, {name, ", done"});
                    harness.check(harness.fail === 1'b0, {name, ", fail low"});
                    harness.check(harness.code <= 6'd32, {name, ", bit 5 dropped"});
                    harness.check(harness.count_error(harness.code) <= harness.count_error(best) + 2.0,
                          {name, ", nearer code"});
                    harness.check(harness.done_periods() <= 40.0, {name, ", done within 40 periods"});

                    if ($abs(harness.freq_error_pct(harness.code)) > worst_error)
                        worst_error = $abs(harness.freq_error_pct(harness.code));
                    if (harness.done_periods() > worst_done)
                        worst_done = harness.done_periods();
                end

        $display("cases = %0d", cases);
        $display("worst_error_pct = %0.3f", worst_error);
        $display("worst_done_periods = %0.2f", worst_done);
        $display("failures = %0d", harness.failures);
        $finish;
    end

endmodule
