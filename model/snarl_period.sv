// =============================================================================
// snarl_period.sv  Real-number period model of the Snarl timer
// =============================================================================

`timescale 1ns/1ps

module snarl_period #(
    // Defaults are the tt fit of the model bench on the extracted core
    // (signoff sim signoff/snarl.toml model --corner tt), pasted from the
    // "NAME = value" lines that it prints. At tt the bench fails when they
    // differ from its fit by more than 0.1 %.

    // resistor DAC at the fit temperature
    parameter real T_FIT_C       = 27,
    parameter real R_BASE        = 1681721,       // ohm, base, the TC trim section
    parameter real TC_BASE       = 0.0006574002,  // 1/C, at TC code TC_FIT
    parameter int  TC_FIT        = 5,             // TC code of the fit
    parameter real TC_BASE_STEP  = 2.521264e-05,  // 1/C, base TC change per TC code step
    parameter real R_SEG0        = 39973.19,      // ohm, segment of bit k
    parameter real R_SEG1        = 79973.2,
    parameter real R_SEG2        = 159973.2,
    parameter real R_SEG3        = 319963.2,
    parameter real R_SEG4        = 639963.2,
    parameter real R_SEG5        = 1279953,
    parameter real TC_SEG        = 0.000562718,   // 1/C
    parameter real R_SW0         = 383.195,       // ohm, closed switch of bit k
    parameter real R_SW1         = 383.196,
    parameter real R_SW2         = 383.197,
    parameter real R_SW3         = 383.199,
    parameter real R_SW4         = 383.2,
    parameter real R_SW5         = 383.201,
    parameter real TC_SW         = 0.004536241,   // 1/C

    // ramp
    parameter real C_INT         = 6.99272e-12,   // F
    parameter real A_RC          = 1.023463,      // slope of tau_rc in R, over C
    parameter real TAU_RC_FIXED  = -2.132848e-07, // s

    // comparator
    parameter real C0            = 2.209523e-14,  // F, CG output node
    parameter real K_CMP         = 1.431086,      // slope of kappa*tau1 in R, over sqrt(C0*C/VT)
    parameter real TAU_CMP_FIXED = 3.739185e-07,  // s

    // buffer and reset pulse
    parameter real K_BUF         = 2.553571e-11,  // s*K/ohm, slope of tau_buf in R, times T
    parameter real TAU_BUF_FIXED = 2.951447e-08,  // s
    parameter real K_RST         = 1.271125e-10,  // s*K/ohm, slope of tau_rst in R, times T
    parameter real TAU_RST_FIXED = 4.640866e-08   // s
) (
    input  logic [5:0] code,
    input  logic [3:0] tc,
    input  real        temp_c,
    input  real        tc_extra,          // 1/C, a part's own period TC, zero for the design
    input  real        r_scale,           // spread of the sheet resistance
    input  logic       run,
    output logic       clk
);

    localparam real K_OVER_Q = 8.617333e-5;   // V/K
    localparam real KELVIN   = 273.15;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    // The whole base is the TC trim section. A TC step swaps a fifteenth of it
    // between the two poly films of equal resistance at 27 C, so it moves the
    // base's TC and not its resistance.
    function automatic real resistance(input logic [5:0] value, input real temp, input real scale);
        real seg[6];
        real sw[6];
        real dt, total, base_tc;
        seg = '{R_SEG0, R_SEG1, R_SEG2, R_SEG3, R_SEG4, R_SEG5};
        sw  = '{R_SW0, R_SW1, R_SW2, R_SW3, R_SW4, R_SW5};
        dt = temp - T_FIT_C;
        base_tc = TC_BASE + (real'(tc) - real'(TC_FIT)) * TC_BASE_STEP;
        total = scale * R_BASE * (1.0 + base_tc * dt);
        for (int k = 0; k < 6; k++)
            total += value[k] ? scale * seg[k] * (1.0 + TC_SEG * dt)
                              : sw[k] * (1.0 + TC_SW * dt);
        return total;
    endfunction

    // No part of the period is proportional to R alone, so each is a line in R,
    // fitted over four codes, with a fixed part.
    function automatic real tau_rc(input logic [5:0] value, input real temp, input real scale);
        return A_RC * resistance(value, temp, scale) * C_INT + TAU_RC_FIXED;
    endfunction

    function automatic real kappa_tau1(input logic [5:0] value, input real temp, input real scale);
        real vt;
        vt = K_OVER_Q * (temp + KELVIN);
        return K_CMP * resistance(value, temp, scale) * $sqrt(C0 * C_INT / vt) + TAU_CMP_FIXED;
    endfunction

    function automatic real tau_buf(input logic [5:0] value, input real temp, input real scale);
        return K_BUF * resistance(value, temp, scale) / (temp + KELVIN) + TAU_BUF_FIXED;
    endfunction

    function automatic real tau_rst(input logic [5:0] value, input real temp, input real scale);
        return K_RST * resistance(value, temp, scale) / (temp + KELVIN) + TAU_RST_FIXED;
    endfunction

    function automatic real period_s(input logic [5:0] value, input real temp, input real scale);
        return (tau_rc(value, temp, scale) + kappa_tau1(value, temp, scale)
              + tau_buf(value, temp, scale) + tau_rst(value, temp, scale))
             * (1.0 + tc_extra * (temp - T_FIT_C));
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Each period takes the code present when the ramp starts, at the end of
    // the reset pulse; the logic changes the code within that pulse.
    real period_ns, pulse_ns;

    initial clk = 1'b0;

    always begin
        wait (run);
        period_ns = 1.0e9 * period_s(code, temp_c, r_scale);
        pulse_ns  = 1.0e9 * tau_rst(code, temp_c, r_scale);
        #(period_ns - pulse_ns);
        if (run) begin
            clk = 1'b1;
            #(pulse_ns);
            clk = 1'b0;
        end
    end

endmodule
