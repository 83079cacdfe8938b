* =============================================================================
* snarl_comp.spice  CG comparator, CS stage and vbp2 copy
* =============================================================================

.subckt snarl_comp vdd vss vbp vbn vint out vbp2 voutp

* C-branch
* M5 repeats the W=1, L=60 mirror unit as three L=20 thirds in series.
XM5a   voutp  vbp  m5_1   vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b   m5_1   vbp  m5_2   vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5c   m5_2   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6a  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6b  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output trim
* The CG output integrates, so kappa*tau1 grows about as the root of C0 and
* its TC is only -1/(2T) plus that of R. The drawn core carries about 30 fF
* more on voutp than the schematic, so the trim is 2 x 2 um (about 9 fF),
* which brings the CTAT share to about 0.35 and the box TC at tt to 45 ppm/C.
XC0   voutp vss  sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* CS stage
* W/L of three M3 units at a quarter of their length. The full W=6 L=4 would
* put 90 fF of gate on voutp, six times the C0 budget. The static switching
* point moves 25 mV above vbn for it, and about 50 mV while voutp slews.
XMcsn out   voutp vss  vss sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* CS load, ten copies of the vbp2 diode for 3*I
* The load is built of copies of the diode, because pfet_01v8 current does
* not scale with W at this level (W=9 gives only twice W=1).
XMcsp0 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp1 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp2 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp3 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp4 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp5 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp6 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp7 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp8 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp9 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp2 copy, 3 nA
XMbn  vbp2  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp  vbp2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends snarl_comp
