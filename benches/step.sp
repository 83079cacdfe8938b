Snarl period settling after code steps from 32 to 16 and from 32 to 48

.include ../blocks/snarl_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vdd    vdd    0 pwl(0 0 10u {vdd})
Vlogic vlogic 0 pwl(0 0 10u {vdd})

* The step is clocked by the oscillator, as the calibration logic applies a
* new code just after an edge. A digital flip-flop stands in for the logic.
Varm  arm_src 0 pwl(0 0 0.8m 0 {0.8m+20n} {vdd})
Rarm  arm_src arm 1k
Xclk  clk 0 0 vlogic vlogic clk_buf sky130_fd_sc_hd__buf_1
aadc  [clk_buf arm] [d_clk d_arm] adc
.model adc adc_bridge(in_low=0.5 in_high=1.0)
aff   d_arm d_clk null null d_step null flop
.model flop d_dff
* The amplifier leaves hold with the step, as the logic drives it at the
* search's first step from code 32.
anot  d_step d_hold inv
.model inv d_inverter
adac  [d_step d_hold] [step hold_l] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* direction, high for the step down, altered to 0 for the step up
* The MSB follows the step only on the way down and stays high on the way up.
Vdown down 0 {vdd}
Bstep5 step5 0 v = v(step) * v(down) / {vdd}

* code 32 before the step, 16 or 48 after; TC bits 5
Rlow  low 0 1k
Xb0 low    0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
Xb1 low    0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xb2 low    0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xb3 low    0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xb4 step   0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
Xb5 step5  0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_2
Xt0 vlogic 0 0 vlogic vlogic tc0 sky130_fd_sc_hd__buf_1
Xt1 low    0 0 vlogic vlogic tc1 sky130_fd_sc_hd__buf_1
Xt2 vlogic 0 0 vlogic vlogic tc2 sky130_fd_sc_hd__buf_1
Xt3 low    0 0 vlogic vlogic tc3 sky130_fd_sc_hd__buf_1

* timer
Xhold hold_l 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk snarl_osc

.control
  save v(clk) v(step)

  * step down, 32 to 16
  tran 50n 1.55m 0 200n
  wrdata step_down.txt v(clk) v(step)

  * step up, 32 to 48
  alter Vdown dc = 0
  tran 50n 1.55m 0 200n
  wrdata step_up.txt v(clk) v(step)
.endc

.end
