Snarl bias loop gain at codes 0, 31 and 63, broken between vbp_amp and vbp

.include ../blocks/snarl_osc.spice

* Middlebrook's double injection in two AC runs, as in Tian's method, so that
* the amplifier output keeps the vbp network as its load at the break.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(nx)/v(ny), Ti = -i(Vmx)/i(Vmy)

* supply
Vdd vdd 0 {vdd}

* code sources through 1 kohm, altered from code 0 to 31 and 63 below
Vc0 code0_src 0 0
Vc1 code1_src 0 0
Vc2 code2_src 0 0
Vc3 code3_src 0 0
Vc4 code4_src 0 0
Vc5 code5_src 0 0
Rc0 code0_src code0 1k
Rc1 code1_src code1 1k
Rc2 code2_src code2 1k
Rc3 code3_src code3 1k
Rc4 code4_src code4 1k
Rc5 code5_src code5 1k

* TC bits 6
Vt0 tc0_src 0 0
Rt0 tc0_src tc0 1k
Rt1 vdd tc1 1k
Rt2 vdd tc2 1k
Vt3 tc3_src 0 0
Rt3 tc3_src tc3 1k

* core held in reset, with its real DAC, capacitor and buffer load
Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k
Xcore vdd 0 vbp vbp_amp vr vint rst out vbp2 vbn voutp snarl_core
Xdac  vdd 0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd 0 out vbp2 vbn rst_load clk snarl_buf
Cclk  clk 0 10f

* break: amplifier side nx, gate-line side ny
Vmx  vbp_amp nx  0
Vinj ny      nx  dc 0 ac 1
Vmy  ny      vbp 0
Iinj 0       nx  dc 0 ac 0

.control
  op
  let high = v(vdd)
  set high = "$&high"

  * code 0
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1 100Meg
  let tv = -v(nx)/v(ny)
  set vplot = $curplot
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1 100Meg
  let ti = -i(Vmx)/i(Vmy)
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf_hz
  let pm = 180 + phase_ugf
  let dc_gain = loop_db[0]
  set pm0 = "$&pm"
  set ugf0 = "$&ugf_hz"
  set gain0 = "$&dc_gain"

  alter Vc0 dc = $high
  alter Vc1 dc = $high
  alter Vc2 dc = $high
  alter Vc3 dc = $high
  alter Vc4 dc = $high
  * code 31
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1 100Meg
  let tv = -v(nx)/v(ny)
  set vplot = $curplot
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1 100Meg
  let ti = -i(Vmx)/i(Vmy)
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf_hz
  let pm = 180 + phase_ugf
  let dc_gain = loop_db[0]
  set pm31 = "$&pm"
  set ugf31 = "$&ugf_hz"
  set gain31 = "$&dc_gain"

  alter Vc5 dc = $high
  * code 63
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1 100Meg
  let tv = -v(nx)/v(ny)
  set vplot = $curplot
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1 100Meg
  let ti = -i(Vmx)/i(Vmy)
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf_hz
  let pm = 180 + phase_ugf
  let dc_gain = loop_db[0]
  set pm63 = "$&pm"
  set ugf63 = "$&ugf_hz"
  set gain63 = "$&dc_gain"

  * worst of the three codes
  let pm_a = $pm0
  let pm_b = $pm31
  let pm_c = $pm63
  let pm_ab = (pm_a + pm_b - abs(pm_a - pm_b))/2
  let pm_deg = (pm_ab + pm_c - abs(pm_ab - pm_c))/2
  echo pm_deg = $&pm_deg
  echo pm_code0_deg = $pm0
  echo pm_code31_deg = $pm31
  echo pm_code63_deg = $pm63
  echo ugf_code0_hz = $ugf0
  echo ugf_code31_hz = $ugf31
  echo ugf_code63_hz = $ugf63
  echo dc_gain_code31_db = $gain31
.endc

.end
