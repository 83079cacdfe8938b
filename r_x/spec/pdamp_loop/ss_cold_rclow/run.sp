* run at ss, 1.6 V, -20 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 reltol=1e-4 method=gear
.temp -20
.param vdd=1.6
.include cells.spice
.subckt snarl_bias vdd vss vbp vbn vx vr
XM1a  vbn    vbp  m1mid  vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1b  m1mid  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2a  vx     vbp  m2mid  vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2b  m2mid  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   vbn    vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4a  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4b  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XRc1  vbp    comp1  vss  sky130_fd_pr__res_high_po_0p35  L=200
XRc2  comp1  comp2  vss  sky130_fd_pr__res_high_po_0p35  L=200
XRc3  comp2  comp   vss  sky130_fd_pr__res_high_po_0p35  L=200
XCc1  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=28.5 L=28.5
XCc2  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=28.5 L=28.5
XCc3  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=28.5 L=28.5
XCs   start  vdd    sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XMlk  start  vbn  vbp    vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=4 nf=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsd1 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd2 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsu  comp   start  vss  vss  sky130_fd_pr__nfet_01v8  W=1 L=4 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_vbp  vbp   vss 4f
Cw_comp comp  vss 2f
.ends snarl_bias
.subckt snarl_pdamp vdd vss inp inn out
XMa  out     inp     sa   vss  sky130_fd_pr__nfet_01v8  W=1 L=3 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb  mirror  inn     sb   vss  sky130_fd_pr__nfet_01v8  W=1 L=3 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMla sa      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=6 L=3 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlb sb      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=6 L=3 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
XMc  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_mirror mirror vss 1f
.ends snarl_pdamp
.subckt snarl_comp vdd vss vbp vbn vint out vbp2 voutp
XM5a  m5    vbp  vdd   vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b  voutp vbp  m5    vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6a  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6b  voutp vbn  vint  vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0   voutp vss  sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XMcsn out   voutp vss  vss sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsp0 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp1 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp2 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp3 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp4 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp5 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp6 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp7 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp8 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcsp9 out   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn  vbp2  vbn   vss  vss sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp  vbp2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_voutp voutp vss 2f
.ends snarl_comp
.subckt snarl_rstsw vint vss rst
XMrst vint rst vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends snarl_rstsw
.subckt snarl_osc vdd vss code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 clk
Xcore vdd vss vbp vbp vr vint rst out vbp2 vbn voutp snarl_core
Xdac  vdd vss vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint vss snarl_cint
Xbuf  vdd vss out vbp2 vbn rst clk snarl_buf
Cw_vr   vr   vss 20f
Cw_vint vint vss 10f
Cw_out  out  vss 5f
Cw_vbp2 vbp2 vss 5f
Cw_rst  rst  vss 5f
Cw_clk  clk  vss 10f
.ends snarl_osc
Vdd vdd 0 {vdd}
Rc0 vdd code0 1k
Rc1 vdd code1 1k
Rc2 vdd code2 1k
Rc3 vdd code3 1k
Rc4 vdd code4 1k
Vc5 code5_src 0 0
Rc5 code5_src code5 1k
Vt0 tc0_src 0 0
Rt0 tc0_src tc0 1k
Rt1 vdd tc1 1k
Rt2 vdd tc2 1k
Vt3 tc3_src 0 0
Rt3 tc3_src tc3 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k
Xcore vdd 0 vbp vbp_amp vr vint rst out vbp2 vbn voutp snarl_core
Xdac  vdd 0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd 0 out vbp2 vbn rst_load clk snarl_buf
Cclk  clk 0 10f
Vmx  vbp_amp nx  0
Vinj ny      nx  dc 0 ac 1
Vmy  ny      vbp 0
Iinj 0       nx  dc 0 ac 0
.control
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
let pm_deg = 180 + phase_ugf
let dc_gain_db = loop_db[0]
echo pm_deg = $&pm_deg
echo ugf_hz = $&ugf_hz
echo dc_gain_db = $&dc_gain_db
.endc
.param vdd=1.6
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
