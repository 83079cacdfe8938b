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
XM6a  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 nf=1
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XM6b  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 nf=1
+ ad=0.754 as=0.754 pd=5.78 ps=5.78

* output trim
* The CG output integrates, so kappa*tau1 grows about as the root of C0 and
* its TC is only -1/(2T) plus that of R. On the schematic 3.6 x 3.6 um gave
* a CTAT share of 0.33 and a box TC of 43 ppm/C at tt. The drawn core carries
* about 30 fF more on voutp, so the trim is smaller than the schematic wants.
* At 3.3 um the extracted share was 0.42 and the period at code 0 at ss_cold
* only 12.5 % under the target; at 1.6 um, with C at 0.97 of its former
* value, both code-range margins keep 20 % at the corners and crossings.
XC0   voutp vss  sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

* CS stage
* W/L of six old M3 units (W=2, L=4) at a quarter of their length, matched to
* the 6*I load. A device of the matched unit's size would put 90 fF of gate
* on voutp.
XMcsn out   voutp vss  vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* CS load, twenty copies of the vbp2 diode for 6*I
* The load is built of copies of the diode, because pfet_01v8 current does
* not scale with W at this level (W=9 gives only twice W=1). It was 3*I. The
* larger matched unit slows the fall of voutp after reset, and the faster
* rise of out wins that time back.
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
XMcsp10 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp11 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp12 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp13 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp14 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp15 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp16 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp17 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp18 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp19 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp2 copy, 0.3*I
* At L=12 the kit's threshold gives 0.28*I at every corner, as the old W=2,
* L=20 did, with 40 % of its gate on vbn. W=0.7, L=5 drifted from 0.27*I at
* ss_cold to 0.35*I at ff_hot, which cost range margin through the buffer.
XMbn  vbp2  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=1.3 L=12 nf=1
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMbp  vbp2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends snarl_comp
