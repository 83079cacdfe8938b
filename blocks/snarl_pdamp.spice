* =============================================================================
* snarl_pdamp.spice  pseudo-differential amplifier of the bias loop
* =============================================================================

.subckt snarl_pdamp vdd vss inp inn out hold run

* input pair
* Small inputs keep the capacitance on vx low, because it sets the loop
* crossover. During calibration they are still wider than the NMOS unit,
* because the amplifier must slew the compensation network within a period
* of a code step. Each input is split, and in hold only the always-on part
* conducts. That part is W=0.5, L=3 at 0.7 of its width, drawn as W=0.42 at
* the length that keeps I/3: L=3.6 carried 0.40*I, since the kit's NMOS
* threshold falls with L. With a reset pull-down on voutp tried during the
* scaling, the switched part at 0.7 of W=4 left the window 0.233 % off after
* the step from 32 to 16 at ss_cold_rclow on the extracted core, W=3.5
* 0.166 % and W=4.2 0.189 % with 42.7 degrees in hold there. Without the
* pull-down and with the compensation of snarl_bias, W=3.5 leaves 0.130 %.
XMa  out     inp     sa   vss  sky130_fd_pr__nfet_01v8  W=0.42 L=4.5 nf=1     $ I/3 in hold
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb  mirror  inn     sb   vss  sky130_fd_pr__nfet_01v8  W=0.42 L=4.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMas out     inp     sas  vss  sky130_fd_pr__nfet_01v8  W=3.5 L=3 nf=1       $ conducts in calibration only
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
XMbs mirror  inn     sbs  vss  sky130_fd_pr__nfet_01v8  W=3.5 L=3 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58

* hold switches
* In the source rather than the drain, so that neither the output nor the
* mirror node carries their capacitance.
XMsa sas     run     sa   vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1   $ least size: a switch in series with the current limit
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsb sbs     run     sb   vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1   $ as Msa
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* current limit
* While vx is still high during start-up, an unlimited input drew microamps
* and drove vbp up against the start-up, into a bias state near 1 nA that
* took 1.5 ms to leave. Each branch is limited by an NMOS on vbn. It sits in
* triode with its whole channel on vbn, so it is short: W=7, L=0.8 carried
* 8*I when saturated, as W=12, L=3 did with a sixth of the gate area, and it
* is drawn at 0.7 of that width. Shorter devices lose current to the kit's
* higher threshold at small L.
XMla sa      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=4.9 L=0.8 nf=1
+ ad=1.421 as=1.421 pd=10.38 ps=10.38
XMlb sb      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=4.9 L=0.8 nf=1
+ ad=1.421 as=1.421 pd=10.38 ps=10.38

* mirror load
* The load is not a scaled copy of the PMOS unit, whose gate capacitance would
* put a pole near crossover. W=0.42, L=8 at 0.7 of its width is drawn as the
* same W at L=11.4.
XMc  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=11.4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=11.4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold inverter
* Its output run also drives the hold switch of the compensation in snarl_bias.
XMhp run     hold    vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=0.5 nf=1   $ least W; L=0.5, as minimum-length devices leak
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhn run     hold    vss  vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1   $ as Mhp
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends snarl_pdamp
