Snarl bias loop gain at codes 0, 31 and 63 in both amplifier modes, broken between vbp_amp and vbp

.include ../blocks/snarl_osc.spice

* Middlebrook's double injection in two AC runs, as in Tian's method, so that
* the amplifier output keeps the vbp network as its load at the break.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(nx)/v(ny), Ti = -i(Vmx)/i(Vmy)

* supply
Vdd vdd 0 {vdd}

* code sources through 1 kohm, set for codes 0, 31 and 63 below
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

* TC bits 5
Rt0 vdd tc0 1k
Vt1 tc1_src 0 0
Rt1 tc1_src tc1 1k
Rt2 vdd tc2 1k
Vt3 tc3_src 0 0
Rt3 tc3_src tc3 1k

* core held in reset, with its real DAC, capacitor and buffer load
Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k
Xcore vdd 0 vbp vbp_amp vr vint rst out vbp2 vbn voutp hold snarl_core
Xdac  vdd 0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd 0 out vbp2 vbn rst_load clk snarl_buf
Cclk  clk 0 10f

* amplifier mode, calibration first, then hold
Vhold hold 0 0

* break: amplifier side nx, gate-line side ny
Vmx  vbp_amp nx  0
Vinj ny      nx  dc 0 ac 1
Vmy  ny      vbp 0
Iinj 0       nx  dc 0 ac 0

.control
  op
  set first = $curplot
  setplot new
  set keep = $curplot
  let high_level = {$first}.vdd
  let pm_all = vector(6)
  let index = 0

  foreach mode 0 1
  foreach code 0 31 63
    setplot $keep
    alter Vhold dc = $mode * high_level
    let bit0 = $code - 2 * floor($code / 2)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit2 = floor($code / 4) - 2 * floor($code / 8)
    let bit3 = floor($code / 8) - 2 * floor($code / 16)
    let bit4 = floor($code / 16) - 2 * floor($code / 32)
    let bit5 = floor($code / 32)
    alter Vc0 dc = bit0 * high_level
    alter Vc1 dc = bit1 * high_level
    alter Vc2 dc = bit2 * high_level
    alter Vc3 dc = bit3 * high_level
    alter Vc4 dc = bit4 * high_level
    alter Vc5 dc = bit5 * high_level
    if $mode = 1
      set tag = hold_code{$code}
    else
      set tag = code{$code}
    end

    * voltage injection, then current injection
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
    echo pm_{$tag}_deg = $&pm
    echo ugf_{$tag}_hz = $&ugf_hz
    echo dc_gain_{$tag}_db = $&dc_gain

    set last = $curplot
    setplot $keep
    let pm_all[index] = {$last}.pm
    let index = index + 1
  end
  end

  * worst of the three codes in each mode
  let pm_deg = vecmin(pm_all[0,2])
  let pm_hold_deg = vecmin(pm_all[3,5])
  echo pm_deg = $&pm_deg
  echo pm_hold_deg = $&pm_hold_deg
.endc

.end
