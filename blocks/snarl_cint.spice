* =============================================================================
* snarl_cint.spice  Integration capacitor, MIM array
* =============================================================================

.subckt snarl_cint top bot

* Tune the value on the unit_side line only, so that the units stay identical.
* Each unit is 2 fF/um2 over (unit_side + 0.15 um)^2, 1.14 pF at tt. 23.73
* rather than 24.1 centres the code range between code 0 at ss_cold and code
* 63 at ff_hot once C0 has shrunk.
.param unit_side = 18.905

* nine units, bottom plate on bot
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
