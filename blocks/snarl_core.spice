* =============================================================================
* snarl_core.spice  Bias, amplifier, comparator and reset switch
* =============================================================================

.include snarl_bias.spice
.include snarl_pdamp.spice
.include snarl_comp.spice
.include snarl_rstsw.spice

* vbp_amp and vbp stay separate ports so that the loop can be broken outside.
* voutp, the CG output, is a port so that benches can probe and load it on
* the extracted core, whose inner devices are renumbered.
.subckt snarl_core vdd vss vbp vbp_amp vr vint rst out vbp2 vbn voutp hold

Xbias vdd vss vbp vbn vx vr run snarl_bias
Xamp  vdd vss vbn vx vbp_amp hold run snarl_pdamp
Xcomp vdd vss vbp vbn vint out vbp2 voutp snarl_comp
Xrst  vint vss rst snarl_rstsw

.ends snarl_core
