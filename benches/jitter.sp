Snarl period jitter, an estimate from .noise at the comparator trip point

.include ../blocks/snarl_osc.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter is estimated at a frozen operating point. The
* comparator input is held at its trip level, the CG output noise above the
* oscillation frequency is referred back through the stage gain and the ramp
* slope I/C, and the kT/C noise left on C by the reset is added.

* supply
Vdd vdd 0 {vdd}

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

* core with the reset open and the ramp frozen at the trip level
Vrst rst_src 0 0
Rrst rst_src rst 1k
Vint vint 0 dc 0.02 ac 1
* amplifier in hold, the mode after calibration
Xcore vdd 0 vbp vbp vr vint rst out vbp2 vbn voutp vdd snarl_core
Xdac  vdd 0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xbuf  vdd 0 out vbp2 vbn rst_load clk snarl_buf
Cclk  clk 0 10f

* a second capacitor array, measured for C
Vcap cap 0 dc 0 ac 1
Xcint cap 0 snarl_cint

* temperature as a node voltage, for kT/C
Btemp temp_now 0 V=temper

* lone poly resistors at 10 nA, to show that they make noise
Igen 0 gen dc 10n ac 1
Xgen gen 0 sky130_fd_pr__res_generic_po w=1 l=2000
Ihigh 0 high dc 10n ac 1
Xhigh high 0 0 sky130_fd_pr__res_high_po_0p69 l=300

.control
  * trip level: the CG output at the CS switching point
  dc Vint 0 0.06 0.0002
  let diff = v(voutp) - v(vbn)
  meas dc v_trip when diff=0 cross=1
  let v_trip_mv = v_trip * 1000
  set v_trip_mv = "$&v_trip_mv"
  alter Vint dc = v_trip
  op
  let i_ramp = abs(i(Vint))
  let r_gen = v(gen) / 10n
  let r_high = v(high) / 10n
  let kelvin = 273.15 + v(temp_now)
  set i_ramp = "$&i_ramp"
  set r_gen = "$&r_gen"
  set r_high = "$&r_high"
  set kelvin = "$&kelvin"

  * stage gain and capacitance at 1 Hz
  ac lin 1 1 1
  let gain = abs(v(voutp))
  let c_int = abs(i(Vcap)) / (2 * pi)
  set gain = "$&gain"
  set c_int = "$&c_int"

  * CG output noise above the oscillation frequency
  noise v(voutp) Vint dec 20 32k 100Meg
  let sigma_out = onoise_total
  set sigma_out = "$&sigma_out"
  noise v(gen) Igen dec 10 1 10
  let gen_total = onoise_total
  set gen_total = "$&gen_total"
  noise v(high) Ihigh dec 10 1 10
  let high_total = onoise_total

  * referred to time
  let boltzmann = 1.380649e-23
  let slope = $i_ramp / $c_int
  let jitter_comp_ns = $sigma_out / ($gain * slope) * 1e9
  let jitter_reset_ns = sqrt(boltzmann * $kelvin / $c_int) / slope * 1e9
  let rms_ns = sqrt(jitter_comp_ns^2 + jitter_reset_ns^2)

  * thermal noise of each resistor against 4kTR over the 9 Hz band
  let poly_generic_ratio = $gen_total^2 / (4 * boltzmann * $kelvin * $r_gen * 9)
  let poly_high_ratio = high_total^2 / (4 * boltzmann * $kelvin * $r_high * 9)

  echo v_trip_mv = $v_trip_mv
  echo rms_ns = $&rms_ns
  echo jitter_comp_ns = $&jitter_comp_ns
  echo jitter_reset_ns = $&jitter_reset_ns
  echo poly_generic_ratio = $&poly_generic_ratio
  echo poly_high_ratio = $&poly_high_ratio
.endc

.end
