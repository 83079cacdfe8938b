Snarl bias start-up on a 1 ms supply ramp

.include ../blocks/snarl_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vdd    vdd    0 pwl(0 0 1m {vdd})
Vlogic vlogic 0 pwl(0 0 1m {vdd})

* code 32 and TC bits 6 from kit buffers
.include pins_code32.spice

* timer, clock loaded by a kit buffer
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 clk snarl_osc
Xload clk 0 0 vlogic vlogic clk_out sky130_fd_sc_hd__buf_1

.control
  * The record runs 1.2 ms past the ramp, so that a bias that never settles
  * is reported above the 1 ms limit rather than at it.
  save v(clk) v(xdut.vr)
  tran 100n 2.2m 0 1u
  wrdata bias_start.txt v(clk) v(xdut.vr)
.endc

.end
