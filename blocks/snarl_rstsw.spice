* =============================================================================
* snarl_rstsw.spice  Reset switch across the integration capacitor
* =============================================================================

.subckt snarl_rstsw vint vss rst

* L of 0.5 um keeps the off leakage near 1 pA at ff_hot. W is 0.7 of W=1,
* as the array is 0.7 of 10.3 pF, so the reset's settling time stays.
XMrst vint rst vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends snarl_rstsw
