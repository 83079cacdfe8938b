Snarl core supply current by branch at code 28, schematic core

* =============================================================================
* power_branches.sp  Core supply current split by branch
* =============================================================================

.include ../blocks/snarl_osc.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vcore vdd_core 0 pwl(0 0 10u {vdd})
Vbuf  vdd_buf  0 pwl(0 0 10u {vdd})
Vdac  vdd_dac  0 pwl(0 0 10u {vdd})
Vpins vdd_pins 0 pwl(0 0 10u {vdd})

* -----------------------------------------------------------------------------
* Code 28 and TC bits 5 through 1 kohm
* -----------------------------------------------------------------------------
Vlow low 0 0
Rc0 low      code0 1k
Rc1 low      code1 1k
Rc2 vdd_pins code2 1k
Rc3 vdd_pins code3 1k
Rc4 vdd_pins code4 1k
Rc5 low      code5 1k
Rt0 vdd_pins tc0   1k
Rt1 low      tc1   1k
Rt2 vdd_pins tc2   1k
Rt3 low      tc3   1k

* -----------------------------------------------------------------------------
* Timer built from its leaves as in snarl_osc, one supply each
* -----------------------------------------------------------------------------
* amplifier in hold from 200 us, once the bias has started in calibration
* mode as after power-up
Vhold hold 0 pwl(0 0 200u 0 {200u+20n} {vdd})
Xcore vdd_core 0 vbp vbp vr vint rst out vbp2 vbn voutp hold snarl_core
Xdac  vdd_dac  0 vr code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Xcint vint 0 snarl_cint
Xbuf  vdd_buf  0 out vbp2 vbn rst clk snarl_buf

* wire load estimates of snarl_osc
Cw_vr   vr   0 20f
Cw_vint vint 0 10f
Cw_out  out  0 5f
Cw_vbp2 vbp2 0 5f
Cw_rst  rst  0 5f
Cw_clk  clk  0 10f

* Device currents are read by instance name, which exists only in the
* schematic core, so this deck runs with --schematic. Every branch is read at
* the device whose source sits on the core supply, except the start-up, whose
* pull-up and sink draw from vbp and the compensation node, which the
* amplifier's output branch feeds.
.control
  save v(clk) v(vdd_core) i(Vcore)
  save @m.xcore.xbias.xm1c.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xbias.xm2c.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xm5c.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xamp.xmc.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xamp.xmd.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmbp.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp0.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp1.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp2.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp3.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp4.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp5.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp6.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp7.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp8.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp9.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp10.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp11.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp12.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp13.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp14.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp15.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp16.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp17.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp18.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xcomp.xmcsp19.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xbias.xmlk.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
  tran 20n 900u 0 100n
  let vdd_final = v(vdd_core)[length(v(vdd_core)) - 1]
  let half = vdd_final / 2
  set half = "$&half"

  * ten whole periods after start-up has settled
  meas tran t_first when v(clk)=$half rise=1 from=400u
  meas tran t_last  when v(clk)=$half rise=11 from=400u
  set first = "$&t_first"
  set last = "$&t_last"
  meas tran core_avg avg i(Vcore) from=$first to=$last
  meas tran m1_avg   avg @m.xcore.xbias.xm1c.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran m2_avg   avg @m.xcore.xbias.xm2c.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran m5_avg   avg @m.xcore.xcomp.xm5c.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran mc_avg   avg @m.xcore.xamp.xmc.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran md_avg   avg @m.xcore.xamp.xmd.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran mbp_avg  avg @m.xcore.xcomp.xmbp.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs0_avg  avg @m.xcore.xcomp.xmcsp0.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs1_avg  avg @m.xcore.xcomp.xmcsp1.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs2_avg  avg @m.xcore.xcomp.xmcsp2.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs3_avg  avg @m.xcore.xcomp.xmcsp3.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs4_avg  avg @m.xcore.xcomp.xmcsp4.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs5_avg  avg @m.xcore.xcomp.xmcsp5.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs6_avg  avg @m.xcore.xcomp.xmcsp6.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs7_avg  avg @m.xcore.xcomp.xmcsp7.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs8_avg  avg @m.xcore.xcomp.xmcsp8.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs9_avg  avg @m.xcore.xcomp.xmcsp9.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs10_avg avg @m.xcore.xcomp.xmcsp10.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs11_avg avg @m.xcore.xcomp.xmcsp11.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs12_avg avg @m.xcore.xcomp.xmcsp12.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs13_avg avg @m.xcore.xcomp.xmcsp13.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs14_avg avg @m.xcore.xcomp.xmcsp14.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs15_avg avg @m.xcore.xcomp.xmcsp15.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs16_avg avg @m.xcore.xcomp.xmcsp16.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs17_avg avg @m.xcore.xcomp.xmcsp17.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs18_avg avg @m.xcore.xcomp.xmcsp18.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran cs19_avg avg @m.xcore.xcomp.xmcsp19.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran mlk_avg  avg @m.xcore.xbias.xmlk.msky130_fd_pr__pfet_01v8[id] from=$first to=$last
  meas tran msu_avg  avg @m.xcore.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=$first to=$last

  * branch currents in nA, positive out of the supply
  * ngspice gives a PMOS id as the current from source to drain, and the
  * supply's own current as the current into its positive node.
  let period_us = (t_last - t_first) / 10 * 1e6
  let core_na = -core_avg * 1e9
  let m1_na = m1_avg * 1e9
  let m2_na = m2_avg * 1e9
  let m5_na = m5_avg * 1e9
  let startup_na = (mlk_avg + msu_avg) * 1e9
  let amp_output_na = mc_avg * 1e9 - startup_na
  let amp_mirror_na = md_avg * 1e9
  let vbp2_copy_na = mbp_avg * 1e9
  let cs_na = (cs0_avg + cs1_avg + cs2_avg + cs3_avg + cs4_avg + cs5_avg + cs6_avg + cs7_avg + cs8_avg + cs9_avg + cs10_avg + cs11_avg + cs12_avg + cs13_avg + cs14_avg + cs15_avg + cs16_avg + cs17_avg + cs18_avg + cs19_avg) * 1e9
  let amp_ratio = (amp_output_na + amp_mirror_na) / (2 * m1_na)

  * closure against the core supply
  let branch_sum_na = m1_na + m2_na + m5_na + amp_output_na + amp_mirror_na + vbp2_copy_na + cs_na + startup_na
  let sum_error_pct = 100 * (branch_sum_na - core_na) / core_na

  echo period_us = $&period_us
  echo m1_na = $&m1_na
  echo m2_na = $&m2_na
  echo m5_na = $&m5_na
  echo amp_output_na = $&amp_output_na
  echo amp_mirror_na = $&amp_mirror_na
  echo amp_ratio = $&amp_ratio
  echo vbp2_copy_na = $&vbp2_copy_na
  echo cs_na = $&cs_na
  echo startup_na = $&startup_na
  echo branch_sum_na = $&branch_sum_na
  echo core_na = $&core_na
  echo sum_error_pct = $&sum_error_pct
.endc

.end
