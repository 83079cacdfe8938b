Snarl comparator delay and CTAT share of the period

.include ../blocks/snarl_osc.spice

* supply
Vdd vdd 0 pwl(0 0 10u {vdd})

* code 28 and TC bits 5 from the supply through 1 kohm
Vlow low 0 0
Rc0 low code0 1k
Rc1 low code1 1k
Rc2 vdd code2 1k
Rc3 vdd code3 1k
Rc4 vdd code4 1k
Rc5 low code5 1k
Rt0 vdd tc0 1k
Rt1 low tc1 1k
Rt2 vdd tc2 1k
Rt3 low tc3 1k

* timer built from its leaves as in snarl_osc, so that the bench can load
* the CG output (voutp) with a capacitor of its own
* amplifier in hold from 200 us, once the bias has started in calibration
* mode as after power-up
Vhold hold 0 pwl(0 0 200u 0 {200u+20n} {vdd})
Xcore vdd 0 vbp vbp vr vint rst out vbp2 vbn voutp hold snarl_core
Xdac  vdd 0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd 0 out vbp2 vbn rst clk snarl_buf
Cw_vr   vr   0 20f
Cw_vint vint 0 10f
Cw_out  out  0 5f
Cw_vbp2 vbp2 0 5f
Cw_rst  rst  0 5f
Cclk    clk  0 10f

* extra load on the CG output, 0 for the first run and 30 fF for the second
Cmore voutp 0 0

.control
  save v(vdd) v(vint) v(vr) v(out) v(rst)
  tran 20n 470u 0 100n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set half = "$&half"

  * one period after start-up: release, trip, CS output, reset, release
  meas tran t_release when v(rst)=$half fall=1 from=350u
  set from = "$&t_release"
  meas tran t_trip when v(vint)=v(vr) rise=1 from=$from
  set from = "$&t_trip"
  meas tran t_out when v(out)=$half fall=1 from=$from
  set from = "$&t_out"
  meas tran t_reset when v(rst)=$half rise=1 from=$from
  set from = "$&t_reset"
  meas tran t_next when v(rst)=$half fall=1 from=$from

  let period_us = (t_next - t_release) * 1e6
  let tau_rc_us = (t_trip - t_release) * 1e6
  let kappa_tau1_us = (t_out - t_trip) * 1e6
  let tau_buf_us = (t_reset - t_out) * 1e6
  let tau_rst_us = (t_next - t_reset) * 1e6
  let ctat_share = 1 - tau_rc_us / period_us

  echo period_us = $&period_us
  echo tau_rc_us = $&tau_rc_us
  echo kappa_tau1_us = $&kappa_tau1_us
  echo tau_buf_us = $&tau_buf_us
  echo tau_rst_us = $&tau_rst_us
  echo ctat_share = $&ctat_share

  * kappa*tau1 against 30 fF more on the CG output
  set kt1 = "$&kappa_tau1_us"
  alter Cmore = 30f
  tran 20n 470u 0 100n
  meas tran t_release2 when v(rst)=$half fall=1 from=350u
  set from = "$&t_release2"
  meas tran t_trip2 when v(vint)=v(vr) rise=1 from=$from
  set from = "$&t_trip2"
  meas tran t_out2 when v(out)=$half fall=1 from=$from
  let kappa_tau1_more_us = (t_out2 - t_trip2) * 1e6
  let kappa_tau1_per_ff = (kappa_tau1_more_us - $kt1) / 30
  echo kappa_tau1_more_us = $&kappa_tau1_more_us
  echo kappa_tau1_per_ff = $&kappa_tau1_per_ff
.endc

.end
