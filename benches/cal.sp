Snarl calibration after a supply ramp and reset release, logic live

.include ../blocks/snarl_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_release = 1m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd   vdd   0 pwl(0 0 10u {vdd})
Vlogic vlogic 0 pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Reset, released 1 ms after the ramp
* ----------------------------------------------------------------------------
Vrst  rst_src 0 pwl(0 0 {t_release} 0 {t_release+20n} {vdd})
Rrst  rst_src rst_pad 10k
Xrstbuf rst_pad 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Calibration logic in Icarus
* ----------------------------------------------------------------------------
* The 4 MHz reference is a digital table that reaches only the logic. An
* analog clock through an adc_bridge forced about 70 time points a cycle and
* made each run six times longer. It stops once done rises, as the chip
* stops the crystal after calibration.
axtal [d_xtal] xtal
.model xtal d_source(input_file="$ROOT/build/rtl/xtal_4mhz.txt")
astop d_done d_run stop
.model stop d_inverter
agate [d_xtal d_run] d_ref gate
.model gate d_and

Xclkbuf clk 0 0 vlogic vlogic clk_osc sky130_fd_sc_hd__buf_1

* TC code 5 on tc_in, a reading of 27 C on temp, tc_sample low
Xtiehi vlogic  0 0 vlogic vlogic tie_hi sky130_fd_sc_hd__buf_1
Xtielo vss_tie 0 0 vlogic vlogic tie_lo sky130_fd_sc_hd__buf_1
Rtie vss_tie 0 1k

* The cosim vectors are listed from their top bit down to bit 0.
aadc [clk_osc rst_n tie_hi tie_lo] [d_osc d_rst d_hi d_lo] adc
.model adc adc_bridge(in_low=0.5 in_high=1.0)
acal [d_lo d_lo d_lo d_lo d_hi d_hi d_lo d_hi d_hi d_lo d_hi d_lo d_hi d_osc d_rst d_ref]
+    [d_hold d_tc_fail d_tc_done d_tc3 d_tc2 d_tc1 d_tc0 d_fail d_done d5 d4 d3 d2 d1 d0] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snarl_cal.vvp"]
adac [d_hold d_tc_fail d_tc_done d_tc3 d_tc2 d_tc1 d_tc0 d_fail d_done d5 d4 d3 d2 d1 d0]
+    [lhold tc_fail tc_done lt3 lt2 lt1 lt0 fail done l5 l4 l3 l2 l1 l0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* code through kit buffers
Xb0 l0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
Xb1 l1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xb2 l2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xb3 l3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xb4 l4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
Xb5 l5 0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2

* amplifier hold from the logic's hold flop
Xhold lhold 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1

* TC bits through kit buffers
Xt0 lt0 0 0 vlogic vlogic tc0 sky130_fd_sc_hd__buf_1
Xt1 lt1 0 0 vlogic vlogic tc1 sky130_fd_sc_hd__buf_1
Xt2 lt2 0 0 vlogic vlogic tc2 sky130_fd_sc_hd__buf_1
Xt3 lt3 0 0 vlogic vlogic tc3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Timer
* ----------------------------------------------------------------------------
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk snarl_osc

.control
  save v(vdd) v(clk) v(done) v(fail) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(Vdd)
  save v(tc0) v(tc1) v(tc2) v(tc3)
  tran 20n 2.7m 0 100n
  wrdata cal.txt v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set half = "$&half"
  meas tran t_rel  when v(rst_n)=$half rise=1
  meas tran t_done when v(done)=$half rise=1

  * five periods after done, reference clock stopped
  let t_start = t_done + 50u
  set start = "$&t_start"
  meas tran t_a      when v(clk)=$half rise=1 from=$start
  meas tran t_b      when v(clk)=$half rise=6 from=$start
  meas tran t_a_fall when v(clk)=$half fall=1 from=$start
  set ta = "$&t_a"
  set tb = "$&t_b"
  meas tran i_avg    avg i(Vdd) from=$ta to=$tb
  meas tran fail_level find v(fail) at=$tb
  meas tran c0 find v(code0) at=$tb
  meas tran c1 find v(code1) at=$tb
  meas tran c2 find v(code2) at=$tb
  meas tran c3 find v(code3) at=$tb
  meas tran c4 find v(code4) at=$tb
  meas tran c5 find v(code5) at=$tb
  meas tran k0 find v(tc0) at=$tb
  meas tran k1 find v(tc1) at=$tb
  meas tran k2 find v(tc2) at=$tb
  meas tran k3 find v(tc3) at=$tb

  let freq = 5 / (t_b - t_a)
  let freq_error_pct = 100 * abs(freq - 32768) / 32768
  let done_periods = (t_done - t_rel) * 32768
  let clk_high_us = (t_a_fall - t_a) * 1e6
  let power_nw = -i_avg * 1e9 * 2 * $half
  let code = (c0 gt $half) + 2*(c1 gt $half) + 4*(c2 gt $half) + 8*(c3 gt $half) + 16*(c4 gt $half) + 32*(c5 gt $half)
  let failed = fail_level gt $half
  let tc = (k0 gt $half) + 2*(k1 gt $half) + 4*(k2 gt $half) + 8*(k3 gt $half)

  echo freq_hz = $&freq
  echo freq_error_pct = $&freq_error_pct
  echo done_periods = $&done_periods
  echo power_nw = $&power_nw
  echo clk_high_us = $&clk_high_us
  echo code = $&code
  echo fail = $&failed
  echo tc = $&tc
.endc

.end
