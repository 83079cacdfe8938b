* =============================================================================
* snarl_pdamp.spice  pseudo-differential amplifier of the bias loop
* =============================================================================

.subckt snarl_pdamp vdd vss inp inn out

* input pair
* Small inputs keep the capacitance on vx low, because it sets the loop
* crossover. W/L is a third of the NMOS unit.
XMa  out     inp     sa   vss  sky130_fd_pr__nfet_01v8  W=0.5 L=3 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb  mirror  inn     sb   vss  sky130_fd_pr__nfet_01v8  W=0.5 L=3 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* current limit
* While vx is still high during start-up, an unlimited input drew microamps
* and drove vbp up against the start-up, into a bias state near 1 nA that
* took 1.5 ms to leave. Each branch is limited to about twice its current,
* at about 10 mV of headroom.
XMla sa      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=3 L=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ 6x the input W/L
XMlb sb      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=3 L=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load
* The load is not a scaled copy of the PMOS unit, whose gate capacitance would
* put a pole near crossover. The unequal drain voltages give about 2 mV of
* offset at vx, which moves the bias current by far less than 0.1 %.
XMc  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends snarl_pdamp
