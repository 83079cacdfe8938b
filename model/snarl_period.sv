// =============================================================================
// snarl_period.sv  Real-number period model of the Snarl timer
// =============================================================================

`timescale 1ns/1ps

module snarl_period #(
    // Defaults are the tt fit of the model bench on the extracted core
    // (signoff sim signoff/snarl.toml model --corner tt).
    // resistor DAC at the fit temperature
    parameter real T_FIT_C = 27.0,
    parameter real R_BASE  = 1.1777e6,    // ohm, base and TC trim section
    parameter real TC_BASE = 664.6e-6,    // 1/C
    parameter real R_SEG0  = 27.968e3,    // ohm, segment of bit k
    parameter real R_SEG1  = 55.968e3,
    parameter real R_SEG2  = 111.96e3,
    parameter real R_SEG3  = 223.94e3,
    parameter real R_SEG4  = 447.89e3,
    parameter real R_SEG5  = 895.78e3,
    parameter real TC_SEG  = 560.4e-6,    // 1/C
    parameter real R_SW0   = 378.2,       // ohm, closed switch of bit k
    parameter real R_SW1   = 378.2,
    parameter real R_SW2   = 378.2,
    parameter real R_SW3   = 378.2,
    parameter real R_SW4   = 378.2,
    parameter real R_SW5   = 378.2,
    parameter real TC_SW   = 4.529e-3,    // 1/C

    // capacitor array and comparator
    parameter real C_INT   = 10.585e-12,  // F
    parameter real A_RC    = 1.007,       // ramp time over R*C
    parameter real C0      = 31.66e-15,   // F, CG output node
    parameter real K_CMP   = 1.3765,      // kappa*tau1 over R*sqrt(C0*C/VT)

    // buffer and reset
    parameter real K_BUF   = 2.8751e-11,  // s*K/ohm, tau_buf*T/R
    parameter real TAU_RST = 0.9882e-6    // s, clock pulse
) (
    input  logic [5:0] code,
    input  real        temp_c,
    input  real        r_scale,           // spread of the sheet resistance
    input  logic       run,
    output logic       clk
);

    localparam real K_OVER_Q = 8.617333e-5;   // V/K
    localparam real KELVIN   = 273.15;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    function automatic real resistance(input logic [5:0] value, input real temp, input real scale);
        real seg[6];
        real sw[6];
        real dt, total;
        seg = '{R_SEG0, R_SEG1, R_SEG2, R_SEG3, R_SEG4, R_SEG5};
        sw  = '{R_SW0, R_SW1, R_SW2, R_SW3, R_SW4, R_SW5};
        dt = temp - T_FIT_C;
        total = scale * R_BASE * (1.0 + TC_BASE * dt);
        for (int k = 0; k < 6; k++)
            total += value[k] ? scale * seg[k] * (1.0 + TC_SEG * dt)
                              : sw[k] * (1.0 + TC_SW * dt);
        return total;
    endfunction

    function automatic real tau_rc(input logic [5:0] value, input real temp, input real scale);
        return A_RC * resistance(value, temp, scale) * C_INT;
    endfunction

    function automatic real kappa_tau1(input logic [5:0] value, input real temp, input real scale);
        real vt;
        vt = K_OVER_Q * (temp + KELVIN);
        return K_CMP * resistance(value, temp, scale) * $sqrt(C0 * C_INT / vt);
    endfunction

    function automatic real tau_buf(input logic [5:0] value, input real temp, input real scale);
        return K_BUF * resistance(value, temp, scale) / (temp + KELVIN);
    endfunction

    function automatic real period_s(input logic [5:0] value, input real temp, input real scale);
        return tau_rc(value, temp, scale) + kappa_tau1(value, temp, scale)
             + tau_buf(value, temp, scale) + TAU_RST;
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Each period takes the code present when the ramp starts, at the end of
    // the reset pulse; the logic changes the code within that pulse.
    real period_ns;

    initial clk = 1'b0;

    always begin
        wait (run);
        period_ns = 1.0e9 * period_s(code, temp_c, r_scale);
        #(period_ns - 1.0e9 * TAU_RST);
        if (run) begin
            clk = 1'b1;
            #(1.0e9 * TAU_RST);
            clk = 1'b0;
        end
    end

endmodule
