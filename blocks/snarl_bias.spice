* =============================================================================
* snarl_bias.spice  PTAT beta-multiplier with start-up and compensation
* =============================================================================

.subckt snarl_bias vdd vss vbp vbn vx vr run

* PMOS mirror
* Each unit is W = 1, L = 60, drawn as three L = 20 thirds in series because
* the kit bins pfet_01v8 only up to L = 20.2. The longer unit cuts the current
* mismatch by about a third; a wider one put a pole of the vbp gate load near
* crossover.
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
* The unit is 17 um2, twice the former W=2, L=4, for the M4/M6 offset. Its
* W/L is 0.4 rather than 0.5 because the kit's NMOS threshold falls with L;
* at L=6.5 this width carries the current of the old unit at the same vbn, so
* the amplifier inputs and the buffer's vbn devices keep their currents. A
* longer unit slows the comparator's reset as the square of L.
XM3   vbn    vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XM4a  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XM4b  vx     vbn  vr     vss  sky130_fd_pr__nfet_01v8  W=1.82 L=6.5 nf=1
+ ad=0.5278 as=0.5278 pd=4.22 ps=4.22

* loop compensation, 0.69 Mohm and 9.7 pF during calibration
* The capacitor holds 45 degrees at code 0 at ff_hot, where the crossover is
* highest. The count window after a code step rings with it: 8.3 pF and
* 11.7 pF both left more than 0.15 %, 9.7 pF leaves under 0.08 %. Three
* segments (0.52 Mohm) left 45.9 degrees at code 63 at the ss_cold_rclow
* crossing, where the crossover lies nearest the zero; the fourth lowers the
* zero and still leaves 49.7 degrees at code 0 at ff_hot.
XRc1  vbp    comp1  vss  sky130_fd_pr__res_high_po_0p35  L=300
XRc2  comp1  comp2  vss  sky130_fd_pr__res_high_po_0p35  L=300
XRc3  comp2  comp5  vss  sky130_fd_pr__res_high_po_0p35  L=300
XRc4  comp5  comp3  vss  sky130_fd_pr__res_high_po_0p35  L=300

* hold: 1.21 Mohm
* In hold the amplifier's gm falls about fourfold, the crossover falls toward
* the zero and the margin with it (46 degrees at code 63 at tt, schematic).
* More segments raise gm*R, which lowers the zero and restores the mid-band
* gain: two left 42.4 degrees at code 63 at ss_cold_rclow, three leave 47.6.
* In calibration an NMOS shorts them: vbp lies near 0.65 V, too low for a
* PMOS switch to turn on from a 0 V gate.
XRh1  comp3  comp4  vss  sky130_fd_pr__res_high_po_0p35  L=500
XRh2  comp4  comp6  vss  sky130_fd_pr__res_high_po_0p35  L=500
XRh3  comp6  comp   vss  sky130_fd_pr__res_high_po_0p35  L=500
XMsh  comp3  run    comp   vss  sky130_fd_pr__nfet_01v8  W=1 L=0.5 nf=1   $ some 10 kohm against 0.52 Mohm
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCc1  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=35.1 L=35.1
XCc2  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=35.1 L=35.1
XCc3  comp   vdd    sky130_fd_pr__cap_mim_m3_1  W=35.1 L=35.1

* start-up
* The pull-up of the start node takes its source from vbp and its gate from
* vbn, so it conducts only while the bias is off and the circuit starts from a
* supply that is already up. The coupling capacitor covers fast ramps.
XCs   start  vdd    sky130_fd_pr__cap_mim_m3_1  W=10 L=10      $ about 5x the start node load
XMlk  start  vbn  vbp    vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=4 nf=1    $ pA once running
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsd1 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=0.7 L=1 nf=1       $ I each, least gate on vbn
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMsd2 start  vbn  vss    vss  sky130_fd_pr__nfet_01v8  W=0.7 L=1 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* The start-up sinks the capacitor node rather than vbp, so the network is
* charged at once and vbp follows through the resistor.
XMsu  comp   start  vss  vss  sky130_fd_pr__nfet_01v8  W=1 L=4 nf=1       $ long: low leakage at ff_hot
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends snarl_bias
