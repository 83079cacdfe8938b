* The cells of bench pdamp_loop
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

* snarl_rdac
.subckt snarl_rdac vdd vss top code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3
XRGT3_0 top T3_1 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_1 T3_1 T3_2 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_2 T3_2 T3_3 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_3 T3_3 T3_4 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_4 T3_4 T3_5 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_5 T3_5 T3_6 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_6 T3_6 T3_7 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT3_7 T3_7 trim3m sky130_fd_pr__res_generic_po w=1 l=1175.1
XRHT3H_0 trim3m T3H_1 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_1 T3H_1 T3H_2 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_2 T3H_2 T3H_3 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_3 T3H_3 T3H_4 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_4 T3H_4 T3H_5 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_5 T3H_5 T3H_6 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_6 T3H_6 T3H_7 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT3H_7 T3H_7 trim3b vss sky130_fd_pr__res_high_po_0p69 l=126.28
XSWG3 top tc3_n trim3m vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWH3 trim3m tc3_p trim3b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT3A tc3_n tc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT3A tc3_n tc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3B tc3_p tc3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT3B tc3_p tc3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGT2_0 trim3b T2_1 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT2_1 T2_1 T2_2 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT2_2 T2_2 T2_3 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT2_3 T2_3 trim2m sky130_fd_pr__res_generic_po w=1 l=1175.1
XRHT2H_0 trim2m T2H_1 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT2H_1 T2H_1 T2H_2 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT2H_2 T2H_2 T2H_3 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT2H_3 T2H_3 trim2b vss sky130_fd_pr__res_high_po_0p69 l=126.28
XSWG2 trim3b tc2_n trim2m vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWH2 trim2m tc2_p trim2b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT2A tc2_n tc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2A tc2_n tc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2B tc2_p tc2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2B tc2_p tc2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGT1_0 trim2b T1_1 sky130_fd_pr__res_generic_po w=1 l=1175.1
XRGT1_1 T1_1 trim1m sky130_fd_pr__res_generic_po w=1 l=1175.1
XRHT1H_0 trim1m T1H_1 vss sky130_fd_pr__res_high_po_0p69 l=126.28
XRHT1H_1 T1H_1 trim1b vss sky130_fd_pr__res_high_po_0p69 l=126.28
XSWG1 trim2b tc1_n trim1m vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWH1 trim1m tc1_p trim1b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT1A tc1_n tc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1A tc1_n tc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1B tc1_p tc1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1B tc1_p tc1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGT0_0 trim1b trim0m sky130_fd_pr__res_generic_po w=1 l=1175.1
XRHT0H_0 trim0m trim0b vss sky130_fd_pr__res_high_po_0p69 l=126.28
XSWG0 trim1b tc0_n trim0m vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWH0 trim0m tc0_p trim0b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT0A tc0_n tc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0A tc0_n tc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT0B tc0_p tc0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0B tc0_p tc0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGB_0 trim0b B_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_0 B_0m B_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_1 B_1 B_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_1 B_1m B_2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_2 B_2 B_2m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_2 B_2m B_3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_3 B_3 B_3m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_3 B_3m B_4 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_4 B_4 B_4m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_4 B_4m B_5 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_5 B_5 B_5m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_5 B_5m B_6 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGB_6 B_6 B_6m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHB_6 B_6m seg5 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_0 seg5 C5_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_0 C5_0m C5_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_1 C5_1 C5_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_1 C5_1m C5_2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_2 C5_2 C5_2m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_2 C5_2m C5_3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_3 C5_3 C5_3m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_3 C5_3m C5_4 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_4 C5_4 C5_4m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_4 C5_4m C5_5 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_5 C5_5 C5_5m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_5 C5_5m C5_6 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_6 C5_6 C5_6m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_6 C5_6m C5_7 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_7 C5_7 C5_7m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_7 C5_7m C5_8 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_8 C5_8 C5_8m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_8 C5_8m C5_9 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_9 C5_9 C5_9m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_9 C5_9m C5_10 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_10 C5_10 C5_10m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_10 C5_10m C5_11 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_11 C5_11 C5_11m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_11 C5_11m C5_12 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_12 C5_12 C5_12m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_12 C5_12m C5_13 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_13 C5_13 C5_13m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_13 C5_13m C5_14 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_14 C5_14 C5_14m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_14 C5_14m C5_15 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_15 C5_15 C5_15m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_15 C5_15m C5_16 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_16 C5_16 C5_16m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_16 C5_16m C5_17 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_17 C5_17 C5_17m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_17 C5_17m C5_18 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_18 C5_18 C5_18m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_18 C5_18m C5_19 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_19 C5_19 C5_19m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_19 C5_19m C5_20 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_20 C5_20 C5_20m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_20 C5_20m C5_21 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_21 C5_21 C5_21m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_21 C5_21m C5_22 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_22 C5_22 C5_22m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_22 C5_22m C5_23 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_23 C5_23 C5_23m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_23 C5_23m C5_24 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_24 C5_24 C5_24m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_24 C5_24m C5_25 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_25 C5_25 C5_25m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_25 C5_25m C5_26 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_26 C5_26 C5_26m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_26 C5_26m C5_27 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_27 C5_27 C5_27m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_27 C5_27m C5_28 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_28 C5_28 C5_28m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_28 C5_28m C5_29 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_29 C5_29 C5_29m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_29 C5_29m C5_30 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_30 C5_30 C5_30m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_30 C5_30m C5_31 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC5_31 C5_31 C5_31m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC5_31 C5_31m seg4 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC5 seg5 code5_n seg4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC5 code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGC4_0 seg4 C4_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_0 C4_0m C4_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_1 C4_1 C4_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_1 C4_1m C4_2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_2 C4_2 C4_2m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_2 C4_2m C4_3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_3 C4_3 C4_3m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_3 C4_3m C4_4 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_4 C4_4 C4_4m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_4 C4_4m C4_5 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_5 C4_5 C4_5m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_5 C4_5m C4_6 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_6 C4_6 C4_6m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_6 C4_6m C4_7 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_7 C4_7 C4_7m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_7 C4_7m C4_8 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_8 C4_8 C4_8m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_8 C4_8m C4_9 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_9 C4_9 C4_9m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_9 C4_9m C4_10 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_10 C4_10 C4_10m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_10 C4_10m C4_11 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_11 C4_11 C4_11m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_11 C4_11m C4_12 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_12 C4_12 C4_12m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_12 C4_12m C4_13 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_13 C4_13 C4_13m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_13 C4_13m C4_14 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_14 C4_14 C4_14m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_14 C4_14m C4_15 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC4_15 C4_15 C4_15m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC4_15 C4_15m seg3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC4 seg4 code4_n seg3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC4 code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGC3_0 seg3 C3_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_0 C3_0m C3_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_1 C3_1 C3_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_1 C3_1m C3_2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_2 C3_2 C3_2m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_2 C3_2m C3_3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_3 C3_3 C3_3m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_3 C3_3m C3_4 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_4 C3_4 C3_4m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_4 C3_4m C3_5 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_5 C3_5 C3_5m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_5 C3_5m C3_6 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_6 C3_6 C3_6m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_6 C3_6m C3_7 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC3_7 C3_7 C3_7m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC3_7 C3_7m seg2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC3 seg3 code3_n seg2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC3 code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGC2_0 seg2 C2_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC2_0 C2_0m C2_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC2_1 C2_1 C2_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC2_1 C2_1m C2_2 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC2_2 C2_2 C2_2m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC2_2 C2_2m C2_3 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC2_3 C2_3 C2_3m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC2_3 C2_3m seg1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC2 seg2 code2_n seg1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGC1_0 seg1 C1_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC1_0 C1_0m C1_1 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XRGC1_1 C1_1 C1_1m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC1_1 C1_1m seg0 vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC1 seg1 code1_n seg0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRGC0_0 seg0 C0_0m sky130_fd_pr__res_generic_po w=1 l=50.36
XRHC0_0 C0_0m vss vss sky130_fd_pr__res_high_po_0p69 l=48.02
XSWC0 seg0 code0_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends snarl_rdac

* snarl_cint
.subckt snarl_cint top bot
.param unit_side = 24.1
XC0 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC5 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC6 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC7 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XC8 top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
.ends snarl_cint

* snarl_buf
.subckt snarl_buf vdd vss in vbp2 vbn rst clk
XP1s0 t1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a1 in t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 a1 in b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1s b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2w0 t2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2w1 t2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b0 t2b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b1 t2b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b2 t2b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b3 t2b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2e t2 a3 t2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 a2 a1 t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 a2 a1 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2e b2 a3 b2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2b b2b vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2w b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP5 rst a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5 rst a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP7 s a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN7 s a4 s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN7s s7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC7 s vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XP8w0 t8 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8w1 t8 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8b0 t8b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8b1 t8b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8b2 t8b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8b3 t8b vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8e t8 c9 t8b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP8 c8 s t8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN8 c8 s b8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN8e b8 c9 b8b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN8b b8b vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN8w b8 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP9 c9 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN9 c9 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP10 c10 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN10 c10 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP11 clk c10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN11 clk c10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a1  a1  vss 1f
Cw_a2  a2  vss 1f
Cw_s   s   vss 1f
.ends snarl_buf
