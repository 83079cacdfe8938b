* =============================================================================
* snarl_cint.spice  Integration capacitor, MIM array
* =============================================================================

.subckt snarl_cint top bot

* Tune the value on the unit_side line only, so that the units stay identical.
* Each unit is 2 fF/um2 over (unit_side - 0.025 um)^2 and its edge, 0.78 pF
* at tt. Impedance scaling puts the array at 0.7 of its former 10.3 pF, and
* 19.56 rather than 19.83 centres the code range between code 0 at ss_cold
* and code 63 at ff_hot, since C0 has gone from the CG output (snarl_comp).
.param unit_side = 19.56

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
