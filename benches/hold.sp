Snarl period shift when the amplifier enters hold at code 28

.include ../blocks/snarl_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vdd    vdd    0 pwl(0 0 10u {vdd})
Vlogic vlogic 0 pwl(0 0 10u {vdd})

* done rises at 0.8 ms and reaches hold through a kit buffer, as in the cal
* bench
Vdone done_src 0 pwl(0 0 0.8m 0 {0.8m+20n} {vdd})
Rdone done_src done 1k
Xhold done 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1

* code 28 and TC bits 5
Rlow  low 0 1k
Xb0 low    0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
Xb1 low    0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xb2 vlogic 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xb3 vlogic 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xb4 vlogic 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
Xb5 low    0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2
Xt0 vlogic 0 0 vlogic vlogic tc0 sky130_fd_sc_hd__buf_1
Xt1 low    0 0 vlogic vlogic tc1 sky130_fd_sc_hd__buf_1
Xt2 vlogic 0 0 vlogic vlogic tc2 sky130_fd_sc_hd__buf_1
Xt3 low    0 0 vlogic vlogic tc3 sky130_fd_sc_hd__buf_1

* timer, clock loaded by a kit buffer
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk snarl_osc
Xclk clk 0 0 vlogic vlogic clk_buf sky130_fd_sc_hd__buf_1

.control
  save v(clk) v(vdd) v(hold)
  tran 50n 1.35m 0 200n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set half = "$&half"

  * eight periods in calibration mode, then eight in hold after 140 us
  * A window that runs past the switch fails its measure and voids the run.
  meas tran t_cal_a  when v(clk)=$half rise=1 from=350u to=800u
  meas tran t_cal_b  when v(clk)=$half rise=9 from=350u to=800u
  meas tran t_hold_a when v(clk)=$half rise=1 from=940u
  meas tran t_hold_b when v(clk)=$half rise=9 from=940u
  meas tran t_switch when v(hold)=$half rise=1
  let period_cal_us = (t_cal_b - t_cal_a) / 8 * 1e6
  let period_hold_us = (t_hold_b - t_hold_a) / 8 * 1e6
  let shift_pct = (period_hold_us - period_cal_us) / period_cal_us * 100
  let switch_us = t_switch * 1e6
  echo switch_us = $&switch_us
  echo period_cal_us = $&period_cal_us
  echo period_hold_us = $&period_hold_us
  echo shift_pct = $&shift_pct
.endc

.end
