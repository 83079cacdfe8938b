// =============================================================================
// snarl_period_defaults.sv  Parameter list for the defaults parser tests
// =============================================================================

module snarl_period_defaults #(
    // resistor DAC at the fit temperature
    parameter real T_FIT_C       = 27.0,
    parameter real R_BASE        = 1.2e6,       // ohm, fixed base
    parameter real TC_SEG        = 560.4e-6,    // 1/C
    parameter real R_SW0         = 380,

    // ramp
    parameter real TAU_RC_FIXED  = -1.5e-07,    // s
    parameter real K_CMP         = 1.3765       // kappa*tau1 over R*sqrt(C0*C/VT)
) (
    input  logic [5:0] code,
    output logic       clk
);

    localparam real KELVIN = 273.15;

endmodule
