// =============================================================================
// cal_harness.sv  Calibration logic around a behavioural oscillator
// =============================================================================

`timescale 1ns/1ps

module cal_harness;

    localparam real REF_NS       = 250.0;               // 4 MHz
    localparam real TARGET_NS    = 1.0e9 / 32768.0;
    localparam real TARGET_COUNT = 4.0 * TARGET_NS / REF_NS;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       enable  = 1'b0;
    logic       clk_osc = 1'b0;
    logic [5:0] code;
    logic       done, fail;

    real scale_ns = TARGET_NS;     // period at r = 1

    // failed checks, each printed by name
    int failures = 0;

    task automatic check(input bit ok, input string name);
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask
    real high_ns  = 2500.0;        // clock pulse
    real release_time, done_time;

    snarl_cal dut (.clk_ref, .rst_n, .clk_osc, .tc_in(4'd5), .temp(8'd27), .tc_sample(1'b0),
                   .code, .done, .fail, .tc(), .tc_done(), .tc_fail());

    always #(REF_NS / 2.0) clk_ref = ~clk_ref;

    // -------------------------------------------------------------------------
    // Oscillator
    // -------------------------------------------------------------------------
    function automatic real ratio(input int value);
        return 0.6 + 0.9 * value / 63.0;
    endfunction

    function automatic real count_at(input int value);
        return 4.0 * scale_ns * ratio(value) / REF_NS;
    endfunction

    // Each period takes the code in force at its falling edge, as the ramp of
    // the real part follows the DAC after the reset pulse.
    always begin
        wait (enable);
        clk_osc = 1'b1;
        #(high_ns);
        clk_osc = 1'b0;
        #(scale_ns * ratio(code) - high_ns);
    end

    always @(posedge done) done_time = $realtime;

    // -------------------------------------------------------------------------
    // Figures of a result
    // -------------------------------------------------------------------------
    function automatic real count_error(input int value);
        real error;
        error = count_at(value) - TARGET_COUNT;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic int best_code();
        best_code = 0;
        for (int value = 1; value < 64; value++)
            if (count_error(value) < count_error(best_code)) best_code = value;
    endfunction

    function automatic real freq_error_pct(input int value);
        return 100.0 * (TARGET_NS / (scale_ns * ratio(value)) - 1.0);
    endfunction

    function automatic real done_periods();
        return (done_time - release_time) / TARGET_NS;
    endfunction

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------
    // The part's count at code `at` is `count`. Reset is released `offset` ns
    // after a rising edge of the clock (before it, if negative).
    task automatic calibrate(input int at, input real count, input real pulse_ns,
                             input real offset);
        rst_n  = 1'b0;
        enable = 1'b0;
        wait (clk_osc == 1'b0);
        #(2.0 * scale_ns * ratio(63));

        scale_ns  = count * REF_NS / (4.0 * ratio(at));
        high_ns   = pulse_ns;
        done_time = -1.0;

        if (offset >= 0.0) begin
            enable = 1'b1;
            #(offset);
            rst_n = 1'b1;
        end else begin
            rst_n = 1'b1;
            #(-offset);
            enable = 1'b1;
        end
        release_time = $realtime;
        if (offset < 0.0) release_time = release_time + offset;

        while (!done && $realtime - release_time < 60.0 * TARGET_NS)
            #(REF_NS);
    endtask

endmodule
