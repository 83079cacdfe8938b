* =============================================================================
* snarl_pdamp.spice  pseudo-differential amplifier of the bias loop
* =============================================================================

.subckt snarl_pdamp vdd vss inp inn out

* input pair
* Small inputs keep the capacitance on vx low, because it sets the loop
* crossover. W/L of two thirds of the NMOS unit gives each branch about I/2
* rather than the plan's I/3, because the amplifier must slew the
* compensation network after a code step within a tenth of a period.
XMa  out     inp     sa   vss  sky130_fd_pr__nfet_01v8  W=1 L=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb  mirror  inn     sb   vss  sky130_fd_pr__nfet_01v8  W=1 L=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* current limit
* While vx is still high during start-up, an unlimited input drew microamps
* and drove vbp up against the start-up, into a bias state near 1 nA that
* took 1.5 ms to leave. Each branch is limited to about twice its current,
* at about 10 mV of headroom.
XMla sa      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=6 L=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                $ 6x the input W/L
XMlb sb      inp     vss  vss  sky130_fd_pr__nfet_01v8  W=6 L=3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load
* The load is not a scaled copy of the PMOS unit, whose gate capacitance would
* put a pole near crossover.
XMc  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends snarl_pdamp
