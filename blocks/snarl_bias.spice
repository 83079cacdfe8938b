* =============================================================================
* snarl_bias.spice  PTAT beta-multiplier with start-up and compensation
* =============================================================================

.subckt snarl_bias vdd vss vbp vbn vx vr run

* PMOS mirror
* Each unit is W = 0.7, L = 60, drawn as three L = 20 thirds in series because
* the kit bins pfet_01v8 only up to L = 20.2. The long unit cuts the current
* mismatch by about a third; a wider one put a pole of the vbp gate load near
* crossover. The width is 0.7 of the former W = 1, as for every device that
* carries a multiple of I, so each keeps its current density at 0.7 of the
* former I.
XM1a   vbn    vbp  m1_1   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM1b   m1_1   vbp  m1_2   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM1c   m1_2   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM2a   vx     vbp  m2_1   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM2b   m2_1   vbp  m2_2   vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XM2c   m2_2   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.7 L=20 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* NMOS diode and beta = 2 pair
* The unit is 0.7 of W=2.6, L=6.5, whose 17 um2 halved the M4/M6 offset of
* the W=2, L=4 unit before it; the mismatch now grows by about 1/sqrt(0.7).
* L stays at 6.5 because the kit's NMOS threshold falls with L, and a longer
* unit slows the comparator's reset as the square of L.
XM3   vbn    vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XM4a  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XM4b  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22

* loop compensation, 1.19 Mohm and 6.1 pF during calibration
* Scaled from 0.70 Mohm and 9.7 pF by 1/0.7 and 0.7, then retuned on the
* extracted core, whose wiring did not scale. 7.5 pF left the count window
* after a code step 0.18 % off at the ss_cold_rclow crossing, 6.1 pF leaves
* 0.13 %. The period change on entering hold falls by about 0.1 % at every
* corner for each 30 um of segment length: L=330 left -0.21 % at ss_cold,
* L=290 +0.10 % at ff_hot, and L=297 leaves -0.09 to +0.03 %.
XRc1  vbp    comp1  vss  sky130_fd_pr__res_high_po_0p35  L=297
XRc2  comp1  comp2  vss  sky130_fd_pr__res_high_po_0p35  L=297
XRc3  comp2  comp5  vss  sky130_fd_pr__res_high_po_0p35  L=297
XRc4  comp5  comp3  vss  sky130_fd_pr__res_high_po_0p35  L=297

* hold: 3.13 Mohm
* In hold the amplifier's gm falls about sevenfold, the crossover falls toward
* the zero and the margin with it. More resistance raises gm*R, which lowers
* the zero and restores the mid-band gain. Scaled by 1/0.7 alone the hold
* segments left 40.9 degrees at code 63 at ss_cold_rclow, where the hold
* crossover fell by 13 %; at L=650 it keeps 51.5.
* In calibration an NMOS shorts them: vbp lies near 0.65 V, too low for a
* PMOS switch to turn on from a 0 V gate.
XRh1  comp3  comp4  vss  sky130_fd_pr__res_high_po_0p35  L=650
XRh2  comp4  comp6  vss  sky130_fd_pr__res_high_po_0p35  L=650
XRh3  comp6  comp   vss  sky130_fd_pr__res_high_po_0p35  L=650
XMsh  comp3  run    comp   vss  sky130_fd_pr__nfet_01v8  W=1 L=0.5 nf=1   $ some 10 kohm against 1.9 Mohm
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCc1  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=31.7 L=31.7
XCc2  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=31.7 L=31.7
XCc3  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=31.7 L=31.7

* start-up
* The pull-up of the start node takes its source from vbp and its gate from
* vbn, so it conducts only while the bias is off and the circuit starts from a
* supply that is already up. The coupling capacitor covers fast ramps.
XCs   start  vdd    sky130_fd_pr__cap_mim_m3_1  W=10 L=10      $ about 5x the start node load
XMlk  start  vbn  vbp    vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=4 nf=1    $ pA once running
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsd1 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=0.7 L=1 nf=1     $ I each, least gate on vbn
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMsd2 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=0.7 L=1 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* The start-up sinks the capacitor node rather than vbp, so the network is
* charged at once and vbp follows through the resistor.
XMsu  comp   start  vss  vss  sky130_fd_pr__nfet_01v8  W=1 L=4 nf=1       $ long: low leakage at ff_hot
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends snarl_bias
