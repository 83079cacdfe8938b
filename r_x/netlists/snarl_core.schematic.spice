* snarl_core
.subckt snarl_bias vdd vss vbp vbn vx vr
XM1a vbn vbp m1mid vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1b m1mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2a vx vbp m2mid vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2b m2mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4a vx vbn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4b vx vbn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRc1 vbp comp1 vss sky130_fd_pr__res_high_po_0p35 l=200
XRc2 comp1 comp2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRc3 comp2 comp vss sky130_fd_pr__res_high_po_0p35 l=200
XCc1 comp vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc2 comp vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCc3 comp vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCs start vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMlk start vbn vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsd1 start vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsu comp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_vbp  vbp   vss 4f
Cw_comp comp  vss 2f
.ends snarl_bias

.subckt snarl_pdamp vdd vss inp inn out
XMa out inp sa vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb mirror inn sb vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMla sa inp vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlb sb inp vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMc out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_mirror mirror vss 1f
.ends snarl_pdamp

.subckt snarl_comp vdd vss vbp vbn vint out vbp2 voutp
XM5a m5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b voutp vbp m5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6a voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6b voutp vbn vint vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0 voutp vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
XMcsn out voutp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsp0 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp1 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp2 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp3 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp4 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp5 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp6 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp7 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp8 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp9 out vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn vbp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_voutp voutp vss 2f
.ends snarl_comp

.subckt snarl_rstsw vint vss rst
XMrst vint rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends snarl_rstsw

.subckt snarl_core vdd vss vbp vbp_amp vr vint rst out vbp2 vbn voutp
Xbias vdd vss vbp vbn vx vr snarl_bias
Xamp vdd vss vbn vx vbp_amp snarl_pdamp
Xcomp vdd vss vbp vbn vint out vbp2 voutp snarl_comp
Xrst vint vss rst snarl_rstsw
Cw_vbn vbn vss 5f
Cw_vx  vx  vss 3f
.ends snarl_core
