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
* its TC is only -1/(2T) plus that of R. On the schematic 3.6 x 3.6 um gives
* a CTAT share of 0.33 and a box TC of 43 ppm/C at tt. The drawn core carries
* about 30 fF more on voutp, so the trim must shrink once it is extracted.
XC0   voutp vss  sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6

* CS stage
* W/L of 4.5 old M3 units (W=2, L=4) at a quarter of their length, matched to
* the 4.5*I load. A device of the matched unit's size would put 90 fF of gate
* on voutp. The static switching point lies about 25 mV above vbn, and about
* 50 mV while voutp slews.
XMcsn out   voutp vss  vss sky130_fd_pr__nfet_01v8 W=2.25 L=1 nf=1
+ ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* CS load, fifteen copies of the vbp2 diode for 4.5*I
* The load is built of copies of the diode, because pfet_01v8 current does
* not scale with W at this level (W=9 gives only twice W=1). It was 3*I; the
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

* vbp2 copy, 0.3*I
* Mbn is short and narrow to keep its gate off vbn. At L=5 the kit's threshold
* gives 0.3*I at W/L = 0.14.
XMbn  vbp2  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=0.7 L=5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbp  vbp2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends snarl_comp
