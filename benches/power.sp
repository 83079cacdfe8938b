Snarl supply current of the core, the buffer and the DAC drivers at code 28

* =============================================================================
* power.sp  Supply current by block over whole periods
* =============================================================================

.include ../blocks/snarl_osc.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vcore vdd_core 0 pwl(0 0 10u {vdd})
Vbuf  vdd_buf  0 pwl(0 0 10u {vdd})
Vdac  vdd_dac  0 pwl(0 0 10u {vdd})

* The code and TC pins stand for the logic's outputs, so their own source is
* left out of the timer's current.
Vpins vdd_pins 0 pwl(0 0 10u {vdd})

* -----------------------------------------------------------------------------
* Code 28 and TC bits 5 through 1 kohm
* -----------------------------------------------------------------------------
Vlow low 0 0
Rc0 low      code0 1k
Rc1 low      code1 1k
Rc2 vdd_pins code2 1k
Rc3 vdd_pins code3 1k
Rc4 vdd_pins code4 1k
Rc5 low      code5 1k
Rt0 vdd_pins tc0   1k
Rt1 low      tc1   1k
Rt2 vdd_pins tc2   1k
Rt3 low      tc3   1k

* -----------------------------------------------------------------------------
* Timer built from its leaves as in snarl_osc, one supply each
* -----------------------------------------------------------------------------
* amplifier in hold from 200 us, once the bias has started in calibration
* mode as after power-up
Vhold hold 0 pwl(0 0 200u 0 {200u+20n} {vdd})
Xcore vdd_core 0 vbp vbp vr vint rst out vbp2 vbn voutp hold snarl_core
Xdac  vdd_dac  0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd_buf  0 out vbp2 vbn rst clk snarl_buf

* wire load estimates of snarl_osc
Cw_vr   vr   0 20f
Cw_vint vint 0 10f
Cw_out  out  0 5f
Cw_vbp2 vbp2 0 5f
Cw_rst  rst  0 5f
Cw_clk  clk  0 10f

.control
  save v(clk) v(vdd_core) i(Vcore) i(Vbuf) i(Vdac)
  tran 20n 900u 0 100n
  let vdd_final = v(vdd_core)[length(v(vdd_core)) - 1]
  let half = vdd_final / 2
  set half = "$&half"

  * ten whole periods after start-up has settled
  meas tran t_first when v(clk)=$half rise=1 from=400u
  meas tran t_last  when v(clk)=$half rise=11 from=400u
  set first = "$&t_first"
  set last = "$&t_last"
  meas tran core_avg avg i(Vcore) from=$first to=$last
  meas tran buf_avg  avg i(Vbuf)  from=$first to=$last
  meas tran dac_avg  avg i(Vdac)  from=$first to=$last

  * source currents flow into the positive node, so they read negative
  let period_us = (t_last - t_first) / 10 * 1e6
  let core_na = -core_avg * 1e9
  let buffer_na = -buf_avg * 1e9
  let dac_na = -dac_avg * 1e9
  let total_na = core_na + buffer_na + dac_na
  let power_nw = total_na * vdd_final

  echo period_us = $&period_us
  echo core_na = $&core_na
  echo buffer_na = $&buffer_na
  echo dac_na = $&dac_na
  echo total_na = $&total_na
  echo power_nw = $&power_nw
.endc

.end
