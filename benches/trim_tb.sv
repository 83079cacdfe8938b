// =============================================================================
// trim_tb.sv  TC search of the logic on measured transistor periods
// =============================================================================

`timescale 1ns/1ps

module trim_tb;

    // measured periods at the calibrated code and the readings
    parameter real P_CAL_NS = 30517.6;                   // 27 C
    parameter real P_A_NS   = 30517.6;
    parameter real P_B_NS   = 30517.6;
    parameter int  CODE_CAL = 28;
    parameter int  TEMP_A   = 0;                         // C
    parameter int  TEMP_B   = 50;
    parameter int  TC_START = 5;

    localparam real REF_NS   = 250.0;                    // 4 MHz
    localparam real PULSE_NS = 1000.0;
    localparam real STEP_NS  = 1000.0;

    logic              clk_ref   = 1'b0;
    logic              rst_n     = 1'b0;
    logic              clk_osc   = 1'b0;
    logic              tc_sample = 1'b0;
    logic signed [7:0] temp      = 8'sd27;
    logic        [3:0] tc_in     = 4'(TC_START);
    logic        [5:0] code;
    logic        [3:0] tc;
    logic              done, fail, tc_done, tc_fail;

    snarl_cal dut (.clk_ref, .rst_n, .clk_osc, .tc_in, .temp, .tc_sample,
                   .code, .tc, .done, .fail, .tc_done, .tc_fail);

    always #(REF_NS / 2.0) clk_ref = ~clk_ref;

    // -------------------------------------------------------------------------
    // Oscillator
    // -------------------------------------------------------------------------
    // Only the calibrated code was simulated on transistors. The search visits
    // other codes, whose periods follow the DAC's nominal ratio (42 + code)/70.
    real period_cal_ns = P_CAL_NS;

    function automatic real ratio(input int value);
        return (42.0 + real'(value)) / 70.0;
    endfunction

    always begin
        #(period_cal_ns * ratio(code) / ratio(CODE_CAL) - PULSE_NS);
        clk_osc = 1'b1;
        #(PULSE_NS);
        clk_osc = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic wait_until_done(input real limit_ns, input string what);
        real from;
        from = $realtime;
        while (done !== 1'b1 && $realtime - from < limit_ns)
            #(STEP_NS);
        if (done !== 1'b1) begin
            $display("trim_tb: %s did not end within %0.1f ms", what, limit_ns / 1.0e6);
            $finish;
        end
    endtask

    // A new period applies from the next oscillator period, so the sample
    // waits two of them and every counted period is at the new temperature.
    task automatic sample_at(input int reading, input real period_ns);
        period_cal_ns = period_ns;
        #(2.0 * period_ns);
        temp = 8'(reading);
        #(4.0 * REF_NS);
        tc_sample = 1'b1;
        #(4.0 * REF_NS);
        tc_sample = 1'b0;
    endtask

    real limit_ns;

    initial begin
        #(2.0 * STEP_NS);
        rst_n = 1'b1;
        wait_until_done(60.0 * P_CAL_NS, "frequency calibration");

        sample_at(TEMP_A, P_A_NS);
        #(300.0 * P_A_NS);
        sample_at(TEMP_B, P_B_NS);

        // The search restarts at 27 C once done falls.
        limit_ns = 400.0 * P_B_NS;
        while (tc_done !== 1'b1 && done === 1'b1 && limit_ns > 0.0) begin
            #(STEP_NS);
            limit_ns -= STEP_NS;
        end
        period_cal_ns = P_CAL_NS;
        limit_ns = 60.0 * P_CAL_NS;
        while (tc_done !== 1'b1 && limit_ns > 0.0) begin
            #(STEP_NS);
            limit_ns -= STEP_NS;
        end

        $display("tc_done = %0d", tc_done);
        $display("tc_fail = %0d", tc_fail);
        $display("tc_code = %0d", tc);
        $display("code = %0d", code);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $finish;
    end

endmodule
