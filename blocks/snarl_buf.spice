* =============================================================================
* snarl_buf.spice  Starved buffer chain for reset pulse and clock
* =============================================================================

.subckt snarl_buf vdd vss in vbp2 vbn rst clk

* filtered copy of vbn
* The starving NMOS below switch their drains rail to rail, and their
* gate-drain charge kicked vbn by some 15 mV at each edge. The bias loop
* rectifies the kicks differently in each amplifier mode, so the period moved
* by -0.18 % when the amplifier entered hold (hold bench, tt, schematic).
* Behind 0.35 Mohm and 0.2 pF the kicks reach vbn smoothed, and the move is
* -0.06 %. No DC current flows, so the copies keep their ratio to M3.
XRf1    vbn   vbnf1 vss   sky130_fd_pr__res_high_po_0p35 L=175
XRf2    vbnf1 vbnf  vss   sky130_fd_pr__res_high_po_0p35 L=175
XCf     vbnf  vss   sky130_fd_pr__cap_mim_m3_1 W=10 L=10     $ about the starving gates' own load

* starved inverter
* The PMOS on vbp2 is 0.7 of W=1, L=0.5, which passed 19 to 53 nA from
* ss_cold to ff_hot. Every starving device is at 0.7 of its former width,
* or at 1/0.7 of its length where the width is least, so the buffer's
* currents follow I.
XP1s0   t1    vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP1     a1    in    t1    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1     a1    in    b1    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1s    b1    vbnf  vss   vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1
+ ad=0.609 as=0.609 pd=4.78 ps=4.78

* starved Schmitt trigger, pulling with a third of its holding current
* The holding side carries the boost, and a3 moves the boost to the other
* side after the trip, so a rising a1 trips near vdd-|Vtp| and a falling one
* near Vtn.
* The NMOS copies on vbnf stay at L=1, where their current keeps its ratio to
* M3 at every corner. Copies of L=0.5 at half the area drift by a fifth, and
* that slowed the reset at ss_cold.
XP2w0   t2    vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2w1   t2    vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2b0   t2b   vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2b1   t2b   vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2b2   t2b   vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2b3   t2b   vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.5 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP2e    t2    a3    t2b   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2     a2    a1    t2    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2     a2    a1    b2    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2e    b2    a3    b2b   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2b    b2b   vbnf  vss   vss sky130_fd_pr__nfet_01v8 W=8.4 L=1 nf=1
+ ad=2.436 as=2.436 pd=17.38 ps=17.38
XN2w    b2    vbnf  vss   vss sky130_fd_pr__nfet_01v8 W=4.2 L=1 nf=1
+ ad=1.218 as=1.218 pd=8.98 ps=8.98

* long inverter
* Minimum W at L=1 limits the crowbar current while a2 slews. Shorter
* devices gain nothing, because their gate load slows a2 in proportion.
XP3     a3    a2    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3     a3    a2    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset driver
XP4     a4    a3    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4     a4    a3    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP5     rst   a4    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5     rst   a4    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock stretch
* s is emptied while rst is high and then charged slowly until the detector
* trips near Vtn, so clk stays high for the reset time and the ramp. The
* nodes after the detector stay at their rails until P7f snaps s to vdd, so
* no inverter draws crowbar current from the slow ramp.
XN7     s     rst   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1     $ least size: empties 4.5 fF within the reset
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP7s    s     vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.86 nf=1  $ least W at 2/0.7 of L=2: same current at every corner
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7f    s     c8    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1   $ snap: lifts s once c8 falls
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7     s     vss   sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5   $ 4.5 fF of area, sets the clk width

* clock detector
* The pull-up of c8 is a copy of the vbp2 diode, so N8 trips it as soon as s
* reaches Vtn. N8e opens the pull-down during reset, so P8r does not fight N8.
XP8s    t8    vbp2  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1       $ the vbp2 diode's size, so it mirrors its current
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XP8     c8    s     t8    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN8     c8    s     b8    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN8e    b8    a4    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1   $ least size: logic switch
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP8r    c8    a4    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1   $ least size: logic switch
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock driver
XP9     c9    c8    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN9     c9    c8    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP11    clk   c9    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN11    clk   c9    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load estimates
Cw_a1  a1  vss 1f                                  $ until the buffer is drawn
Cw_a2  a2  vss 1f                                  $ until the buffer is drawn
Cw_s   s   vss 1f                                  $ until the buffer is drawn

.ends snarl_buf
