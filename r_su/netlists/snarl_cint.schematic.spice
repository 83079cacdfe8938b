* snarl_cint
.subckt snarl_cint top bot
.param unit_side = 24.1
XC0 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC5 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC6 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC7 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC8 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
.ends snarl_cint
