// =============================================================================
// snarl_cal_cosim.sv  Vector wrapper of snarl_cal for d_cosim
// =============================================================================

// One input and one output vector keep the port order fixed in co-simulation.
module snarl_cal_cosim (
    input  logic [2:0] inputs,     // {clk_osc, rst_n, clk_ref}
    output logic [7:0] outputs     // {fail, done, code[5:0]}
);

    snarl_cal cal (
        .clk_ref (inputs[0]),
        .rst_n   (inputs[1]),
        .clk_osc (inputs[2]),
        .code    (outputs[5:0]),
        .done    (outputs[6]),
        .fail    (outputs[7])
    );

endmodule
