// =============================================================================
// logic_reset_tb.sv  Calibration logic outputs after reset
// =============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real REF_NS     = 250.0;
    localparam real NOMINAL_NS = 1.0e9 / 32768.0;

    // rst_n starts unknown, so that its fall to 0 is an edge that the
    // asynchronous reset sees, as on the part at power-up.
    logic rst_n;
    logic run     = 1'b0;
    real  r_scale = 0.9;
    real  temp_c  = 27.0;

    // -------------------------------------------------------------------------
    // Three parts: the cold one gets clk_ref only after reset is asserted,
    // the unclocked one never
    // -------------------------------------------------------------------------
    logic       cold_ref = 1'b0, warm_ref = 1'b0, unclocked_ref = 1'b0;
    logic       cold_run = 1'b0;
    logic       cold_osc, warm_osc, unclocked_osc;
    logic [5:0] cold_code, warm_code, unclocked_code;
    logic       cold_done, warm_done, unclocked_done;
    logic       cold_fail, warm_fail, unclocked_fail;
    logic [3:0] cold_tc, warm_tc, unclocked_tc;
    logic       cold_tc_done, warm_tc_done, unclocked_tc_done;
    logic       cold_tc_fail, warm_tc_fail, unclocked_tc_fail;
    logic       cold_hold, warm_hold, unclocked_hold;

    // TC inputs driven as on the chip: the stored code, a reading, no sample
    logic [3:0] tc_in     = 4'd9;
    logic [7:0] temp      = 8'd27;
    logic       tc_sample = 1'b0;

    always #(REF_NS / 2.0) cold_ref = cold_run & ~cold_ref;
    always #(REF_NS / 2.0) warm_ref = ~warm_ref;

    snarl_period cold_model (.code(cold_code), .tc(cold_tc), .temp_c, .tc_extra(0.0), .r_scale, .run,
                             .clk(cold_osc));
    snarl_period warm_model (.code(warm_code), .tc(warm_tc), .temp_c, .tc_extra(0.0), .r_scale, .run,
                             .clk(warm_osc));
    snarl_period unclocked_model (.code(unclocked_code), .tc(unclocked_tc), .temp_c, .tc_extra(0.0),
                                  .r_scale, .run, .clk(unclocked_osc));

    snarl_cal cold (.clk_ref(cold_ref), .rst_n, .clk_osc(cold_osc), .tc_in, .temp, .tc_sample,
                    .code(cold_code), .done(cold_done), .fail(cold_fail),
                    .tc(cold_tc), .tc_done(cold_tc_done), .tc_fail(cold_tc_fail), .hold(cold_hold));
    snarl_cal warm (.clk_ref(warm_ref), .rst_n, .clk_osc(warm_osc), .tc_in, .temp, .tc_sample,
                    .code(warm_code), .done(warm_done), .fail(warm_fail),
                    .tc(warm_tc), .tc_done(warm_tc_done), .tc_fail(warm_tc_fail), .hold(warm_hold));
    snarl_cal unclocked (.clk_ref(unclocked_ref), .rst_n, .clk_osc(unclocked_osc), .tc_in, .temp,
                         .tc_sample, .code(unclocked_code), .done(unclocked_done),
                         .fail(unclocked_fail), .tc(unclocked_tc), .tc_done(unclocked_tc_done),
                         .tc_fail(unclocked_tc_fail), .hold(unclocked_hold));

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    int unknowns = 0;
    int failures = 0;

    function automatic int unknown_bits(input logic [14:0] value);
        unknown_bits = 0;
        foreach (value[k])
            if (value[k] !== 1'b0 && value[k] !== 1'b1) unknown_bits++;
    endfunction

    task automatic check(input bit ok, input string name);
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // Every sample counts the unknown output bits of the three parts and
    // checks that the unclocked part keeps its reset values, code 32 and
    // tc_in with every flag low and hold high. `expect_reset` checks them on
    // the other two parts too, whose hold stays high after release until the
    // first code step.
    task automatic sample(input string name, input bit expect_reset);
        logic [14:0] cold_bits, warm_bits, unclocked_bits, reset_bits;
        int found;
        cold_bits      = {cold_code, cold_done, cold_fail, cold_tc, cold_tc_done, cold_tc_fail,
                          cold_hold};
        warm_bits      = {warm_code, warm_done, warm_fail, warm_tc, warm_tc_done, warm_tc_fail,
                          warm_hold};
        unclocked_bits = {unclocked_code, unclocked_done, unclocked_fail, unclocked_tc,
                          unclocked_tc_done, unclocked_tc_fail, unclocked_hold};
        reset_bits     = {6'd32, 2'b00, tc_in, 2'b00, 1'b1};
        found = unknown_bits(cold_bits) + unknown_bits(warm_bits) + unknown_bits(unclocked_bits);
        unknowns += found;
        if (found != 0)
            $display("FAIL %s: %0d unknown bits, cold %b, warm %b, unclocked %b", name, found,
                     cold_bits, warm_bits, unclocked_bits);
        failures += found != 0;
        check(unclocked_bits === reset_bits,
              $sformatf("%s: unclocked part code %0d, done %b, fail %b, tc %0d, tc_done %b, tc_fail %b, hold %b",
                        name, unclocked_code, unclocked_done, unclocked_fail, unclocked_tc,
                        unclocked_tc_done, unclocked_tc_fail, unclocked_hold));
        if (expect_reset) begin
            check(cold_bits === reset_bits,
                  $sformatf("%s: cold part code %0d, done %b, fail %b, tc %0d, tc_done %b, tc_fail %b, hold %b",
                            name, cold_code, cold_done, cold_fail, cold_tc, cold_tc_done, cold_tc_fail,
                            cold_hold));
            check(warm_bits === reset_bits,
                  $sformatf("%s: warm part code %0d, done %b, fail %b, tc %0d, tc_done %b, tc_fail %b, hold %b",
                            name, warm_code, warm_done, warm_fail, warm_tc, warm_tc_done, warm_tc_fail,
                            warm_hold));
        end
    endtask

    // A hung case ends the run without figures, so the bench is seen to fail.
    initial begin
        #(50.0e6);
        $display("FAIL watchdog: no end after 50 ms of simulated time");
        $finish;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // reset asserted, cold part unclocked
        #(100.0);
        rst_n = 1'b0;
        #(10.0);
        sample("reset_asserted_10ns", 1'b1);
        #(10.0e3);
        sample("reset_asserted_10us", 1'b1);

        cold_run = 1'b1;
        #(20.0 * REF_NS);
        sample("reset_held_clocked", 1'b1);

        // release with clk_osc low
        rst_n = 1'b1;
        #(10.0);
        sample("released_10ns", 1'b1);
        #(1.0e3);
        sample("released_1us", 1'b1);
        #(100.0e3);
        sample("released_100us", 1'b1);
        #(300.0e3);
        sample("released_400us", 1'b1);

        // oscillator running
        run = 1'b1;
        repeat (100) begin
            #(20.0e3);
            sample($sformatf("running_%0.0fus", $realtime / 1.0e3), 1'b0);
        end
        check(cold_done === 1'b1 && cold_fail === 1'b0 && cold_hold === 1'b1,
              "running: cold part calibrated, hold high");
        check(warm_done === 1'b1 && warm_fail === 1'b0 && warm_hold === 1'b1,
              "running: warm part calibrated, hold high");
        check(cold_tc === tc_in && warm_tc === tc_in, "running: tc kept from tc_in");

        // reset asserted again with clk_ref running and the clock gate closed,
        // and another stored code
        tc_in = 4'd3;
        rst_n = 1'b0;
        #(10.0);
        sample("reset_after_done_10ns", 1'b1);
        #(10.0e3);
        sample("reset_after_done_10us", 1'b1);
        rst_n = 1'b1;
        #(2.0e6);
        sample("recalibrated", 1'b0);
        check(cold_done === 1'b1 && cold_fail === 1'b0, "recalibrated: cold part calibrated");
        check(warm_done === 1'b1 && warm_fail === 1'b0, "recalibrated: warm part calibrated");

        // reset asserted during a TC count, the clock gate open again
        tc_sample = 1'b1;
        #(1.0e3);
        tc_sample = 1'b0;
        #(2.0e6);
        sample("tc_count_running", 1'b0);
        check(cold.tc_state == 3'd1 && warm.tc_state == 3'd1, "tc_count_running: both parts counting");
        rst_n = 1'b0;
        #(10.0);
        sample("reset_in_tc_count_10ns", 1'b1);
        rst_n = 1'b1;
        #(2.0e6);
        sample("recalibrated_after_tc_count", 1'b0);
        check(cold_done === 1'b1 && cold_tc_done === 1'b0 && warm_done === 1'b1 && warm_tc_done === 1'b0,
              "recalibrated_after_tc_count: both parts calibrated, no TC result");

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
