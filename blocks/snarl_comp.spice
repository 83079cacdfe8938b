* =============================================================================
* snarl_comp.spice  CG comparator, CS stage and vbp2 copy
* =============================================================================

.subckt snarl_comp vdd vss vbp vbn vint out vbp2 voutp

* C-branch
* M5 repeats the W=0.7, L=60 mirror unit as three L=20 thirds in series.
* The CG output carries no trim capacitor. Its delay kappa*tau1 grows about
* as the root of the capacitance on voutp, which impedance scaling wants at
* 0.7 of the former 43 fF, but the drawn core's wiring and the CS gate alone
* carry about 34 fF. Without a trim the CTAT share is 0.37 at tt, where the
* poly mix balances it, as C0 of 1.6 um gave before the scaling.
XM5a   voutp  vbp  m5_1   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM5b   m5_1   vbp  m5_2   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM5c   m5_2   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM6a  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XM6b  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22

* CS stage
* W/L of six old M3 units (W=2, L=4) at a quarter of their length, matched to
* the 6*I load, at 0.7 of that width. A device of the matched unit's size
* would put 90 fF of gate on voutp.
* voutp is not pulled down during reset. A pull-down gated by rst turned the
* stage off at once, but voutp then held no charge at the end of the reset
* to start the ramp, a head start that shrinks as I grows, and the period TC
* at tt fell from -31 to -287 ppm/C, beyond the span of the TC bits.
XMcsn out   voutp vss  vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1
+ ad=0.609 as=0.609 pd=4.78 ps=4.78

* CS load, twenty copies of the vbp2 diode for 6*I
* The load is built of copies of the diode, because pfet_01v8 current does
* not scale with W at this level (W=9 gives only twice W=1). It was 3*I. The
* larger matched unit slows the fall of voutp after reset, and the faster
* rise of out wins that time back. Each copy is 0.7 of W=1, as the diode.
XMcsp0 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp1 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp2 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp3 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp4 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp5 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp6 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp7 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp8 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp9 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp10 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp11 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp12 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp13 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp14 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp15 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp16 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp17 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp18 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcsp19 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* vbp2 copy, 0.3*I
* At L=12 the kit's threshold gives 0.28*I at every corner, as the old W=2,
* L=20 did, with 40 % of its gate on vbn. W=0.7, L=5 drifted from 0.27*I at
* ss_cold to 0.35*I at ff_hot, which cost range margin through the buffer.
* Both devices are at 0.7 of W=1.3 and W=1.
XMbn  vbp2  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=0.91 L=12 nf=1
+ ad=0.2639 as=0.2639 pd=2.4 ps=2.4
XMbp  vbp2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends snarl_comp
