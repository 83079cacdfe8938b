* =============================================================================
* snarl_osc.spice  Snarl sleep-timer oscillator, top level
* =============================================================================

.include snarl_core.spice
.include snarl_rdac.spice
.include snarl_cint.spice
.include snarl_buf.spice

.subckt snarl_osc vdd vss code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk

* core, amplifier output joined to the gate line
Xcore vdd vss vbp vbp vr vint rst out vbp2 vbn voutp hold snarl_core

* passives
Xdac  vdd vss vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint vss snarl_cint

* reset pulse and clock
Xbuf  vdd vss out vbp2 vbn rst clk snarl_buf

* wire load estimates between the leaves
Cw_vr   vr   vss 20f                           $ DAC string beside the core
Cw_vint vint vss 10f                           $ capacitor array beside the core
Cw_out  out  vss 5f
Cw_vbp2 vbp2 vss 5f
Cw_rst  rst  vss 5f
Cw_clk  clk  vss 10f                           $ clock leaves the IP

.ends snarl_osc
