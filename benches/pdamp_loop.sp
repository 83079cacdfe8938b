Snarl bias loop gain, broken between vbp_amp and vbp

.include ../blocks/snarl_osc.spice

* Middlebrook's double injection in two AC runs, as in Tian's method, so that
* the amplifier output keeps the vbp network as its load at the break.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(nx)/v(ny), Ti = -i(Vmx)/i(Vmy)

* supply
Vdd vdd 0 {vdd}

* code and TC bits from the supply through 1 kohm
Rc0 vdd code0 1k
Rc1 vdd code1 1k
Rc2 vdd code2 1k
Rc3 vdd code3 1k
Rc4 vdd code4 1k
Vc5 code5_src 0 0
Rc5 code5_src code5 1k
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
  * code 31: the resistance is 1.04 of nominal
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
  let pm_deg = 180 + phase_ugf
  let dc_gain_db = loop_db[0]
  echo pm_deg = $&pm_deg
  echo ugf_hz = $&ugf_hz
  echo dc_gain_db = $&dc_gain_db
.endc

.end
