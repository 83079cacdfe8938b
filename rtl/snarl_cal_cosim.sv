// =============================================================================
// snarl_cal_cosim.sv  Vector wrapper of snarl_cal for d_cosim
// =============================================================================

// One input and one output vector keep the port order fixed in co-simulation.
module snarl_cal_cosim (
    input  logic [15:0] inputs,     // {tc_sample, temp[7:0], tc_in[3:0], clk_osc, rst_n, clk_ref}
    output logic [14:0] outputs     // {hold, tc_fail, tc_done, tc[3:0], fail, done, code[5:0]}
);

    snarl_cal cal (
        .clk_ref   (inputs[0]),
        .rst_n     (inputs[1]),
        .clk_osc   (inputs[2]),
        .tc_in     (inputs[6:3]),
        .temp      (inputs[14:7]),
        .tc_sample (inputs[15]),
        .code      (outputs[5:0]),
        .done      (outputs[6]),
        .fail      (outputs[7]),
        .tc        (outputs[11:8]),
        .tc_done   (outputs[12]),
        .tc_fail   (outputs[13]),
        .hold      (outputs[14])
    );

endmodule
