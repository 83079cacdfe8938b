# Snarl 32.768 kHz sleep timer, datasheet

## 1. Description

Snarl is a 32.768 kHz relaxation oscillator for the always-on domain of a sensor chip in SKY130, built with 1.8 V devices. A subthreshold PTAT beta-multiplier (beta = 2) sets a current of about 12 nA at tt and a reference of about 22 mV across a 6-bit resistor DAC of generic and high-resistance poly. A mirrored copy of the current charges a 10.6 pF MIM capacitor, and a common-gate comparator that reuses the bias branches trips when the capacitor reaches the reference. A small common-source stage that switches at the common-gate output level cancels tau_SW, so the comparator adds a CTAT delay of about 0.34 of the period at tt on the extracted core, which offsets the PTAT RC time (Jiang et al., "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability", Sections II and III). The common-gate output has a very high impedance, so the comparator integrates the ramp and its delay grows about as the square root of R·C·C0/VT. Its TC is therefore alpha_R - 1/(2T), and the balance is alpha_R = f_c/(2 T0) rather than f_c/T0 (Section II-B of the paper assumes kappa near 1). A starved buffer chain turns the trip into a reset pulse for the capacitor and a clock pulse.

After power-up, the calibration logic counts the chip's 4 MHz crystal clock over four oscillator periods and binary-searches the frequency code against a target of 488 counts. It raises done within about 31 periods and then stops its own clock.

## 2. Ports

The ports of the timer, snarl_osc, are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| code0 to code5 | input | Frequency code, code5 is the MSB. A higher code gives a longer period. |
| tc0 to tc3 | input | TC-ratio bits. The design value is 6 (tc1 and tc2 high). |
| clk | output | One high pulse of 2.4 to 3.2 us each period |

The ports of the calibration logic, snarl_cal, are listed in the following table. Every flip-flop runs on clk_ref.

| Port | Direction | Description |
|---|---|---|
| clk_osc | input | From clk of snarl_osc, through a two-flop synchroniser |
| clk_ref | input | 4 MHz crystal clock |
| rst_n | input | Asynchronous assert, released two clk_ref cycles after it rises |
| code[5:0] | output | To code0 to code5 of snarl_osc. Reads 32 during reset. |
| done | output | High when calibration is finished. The logic's clock is gated off from then on. |
| fail | output | High with done when the target lies outside the code range or clk_osc stopped |

The following rules of use hold for every part.

- rst_n must stay low until 1 ms after the supply has ramped. The oscillator is established within that time at every corner (Section 5). If rst_n is released earlier on a part whose oscillator has not started, 2048 reference cycles without a clk_osc edge end the search, done and fail rise, and the code stays at 32.
- The TC bits must be set before rst_n is released. Any later change needs a new calibration. A TC bit moves current between generic and high poly of equal resistance, so the resistance stays put only at nominal sheet resistances and 27 C. The two films have separate tolerances. At the ss_cold corner, setting the bits from 6 to 15 after calibration moves the DAC resistance by 1.6 % (Section 6) while done stays high.

## 3. Operation

The supply ramps with code 32 applied and rst_n low. The start-up branch pulls the compensation node of vbp down until the bias runs and then turns itself off. Two clk_ref cycles after rst_n rises the search starts at code 32. Each step lets one oscillator period pass for settling and counts clk_ref cycles over the next four periods in a 10-bit saturating counter. A trial bit is kept when the count is 488 or less. The decision is taken right after the window's last edge, and the next trial code is applied at once. After six steps the logic compares the counts of the last kept and the last dropped trial, which belong to two adjacent codes, and applies the code whose count lies nearer 488. done then rises and the clock gate closes.

When every trial is dropped, code 0 is never measured, and code 1 is applied if its count lies within half a step (5.5 counts) above 488. fail rises with done when every trial was kept and the count at code 63 still lies more than 7 counts below 488, when every trial was dropped and the count at code 1 lies more than 18 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles. The clk_osc synchroniser resets high, so a clock pulse that is already high when rst_n is released is not taken for an edge.

## 4. Characteristics

The figures below are simulated with the kit's device models. The extracted column simulates the drawn snarl_core with its capacitance extraction, and the DAC, the capacitor and the buffer as schematics with estimated wire loads between them (signoff run of signoff/snarl.toml, which continuous integration runs). The schematic column simulates the same netlists with the schematic of snarl_core (`make schematic`, which runs `signoff sim --schematic`). Note that C0 is trimmed for the extracted core, which carries about 30 fF more on the CG output, so the schematic is shown for comparison only and misses rows that the drawn core meets. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low).

The characteristics are listed in the following table, as schematic / extracted.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.11 / 0.14 | 0.52 / 0.73 | 0.19 / 0.19 |
| Calibrated code | | 34 / 25 | 19 / 11 | 55 / 44 |
| Worst error over three mismatch samples (%) | 1.5 | not run / 0.72 | not run | not run |
| Periods from reset release to done | 40 | 31.4 / 29.4 | 30.8 / 30.8 | 27.8 / 29.2 |
| Power after done, reference clock stopped (nW) | 200 at tt (100 stretch) | 137.3 / 159.8 | 108.6 / 130.1 | 175.8 / 198.1 |
| Leakage of the routed logic after done, OpenROAD flow (nW) | | 2.2 | not run | not run |
| Clock pulse width (us) | 1.0 | 2.84 / 2.87 | 2.57 / 2.54 | 3.15 / 3.15 |
| Box TC over -20 to 70 C after trim at 27 C (ppm/C) | 300 (120 stretch at tt) | 202.3 / 41.9 | 216.8 / 49.4 | 180.1 / 69.6 |
| Frequency change over 1.6 to 2.0 V at 27 C (%) | 3 | 1.01 / 0.84 | 0.92 / 0.89 | 1.16 / 0.84 |
| Period at code 28 (us) | | 31.82 (extracted) | 39.79 (extracted) | 24.89 (extracted) |
| Comparator delay kappa·tau1 at code 28 (us) | | 5.82 / 9.72 | 8.09 / 13.22 | 4.18 / 7.14 |
| Rise of kappa·tau1 per fF more on the CG output (us/fF) | | 0.128 (extracted) | 0.175 (extracted) | 0.094 (extracted) |
| CTAT share of the period | 0.29 to 0.53 | 0.24 / 0.34 | 0.26 / 0.36 | 0.23 / 0.33 |
| Period spread over 12 mismatch samples, sigma/mean | 0.015 (own row) | not run / 0.065 | not run | not run |
| Period jitter, .noise estimate (ns rms) | reported | 28.8 / 21.0 | 33.7 / 26.0 | 24.7 / 16.9 |

The box TC and the supply figure are rows on the extracted core. The power after done rose from 119 nW to 160 nW at tt because the amplifier inputs were widened for code-step settling on the extracted core (Section 5). It is within the 200 nW of the specification at tt, and it misses the 100 nW stretch. The calibration logic adds its leakage, 2.2 nW at tt from the routed design (Section 7). The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench freezes the comparator at its trip point, refers the common-gate output noise above the oscillation frequency to time through the stage gain and the ramp slope, and adds the kT/C noise that the reset leaves on C. It also checks that the kit's poly resistors make their 4kTR noise in .noise.

The frequency after the trim is plotted against temperature in doc/freq_vs_temp.png, and the calibration search at tt in doc/calibration_tt.png. The period against code from the model and the transistors is in doc/period_vs_code.png (Section 8). All three are made by doc/plots.py from the signoff run of signoff/snarl.toml, on the extracted core.

## 5. Start-up and stability

The start-up and loop figures are listed in the following table, as schematic / extracted. The loop bench breaks the loop between vbp_amp and vbp by two AC runs of double injection at codes 0, 31 and 63, so the amplifier keeps its real load, and reports the worst margin.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias and clock established after a 10 us ramp (us) | 1000 | 99.7 / 129.5 | 115.5 / 195.0 | 67.7 / 115.5 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 / 0 | 0 / 0 | 0 / 0 |
| Bias loop phase margin, worst of codes 0, 31 and 63 (deg) | 45 | 40.7 / 52.3 | 41.9 / 53.6 | 40.2 / 51.4 |
| Bias loop phase margin at codes 0, 31 and 63, extracted (deg) | | 52.3, 59.4, 54.7 | 53.6, 61.0, 55.9 | 51.4, 57.3, 52.7 |
| Bias loop crossover at codes 0, 31 and 63, extracted (kHz) | 30 at code 31 | 107, 48, 30 | 94, 41, 25 | 121, 56, 36 |
| Count-window error after a code step, worse of 32 to 16 and 32 to 48 (%) | 0.2 | 0.035 / 0.098 | 0.047 / 0.093 | 0.015 / 0.096 |
| Period margin at code 0 below the target (%) | 19.5 (own row) | 44.5 / 36.9 | 30.3 / 20.9 | 56.3 / 50.5 |
| Period margin at code 63 above the target (%) | 19.5 (own row) | 37.7 / 55.4 | 71.9 / 94.5 | 7.9 / 21.0 |

The start-up branch holds the compensation node low until vbn has risen, and each amplifier branch is limited by an NMOS on vbn so that the amplifier cannot override it. On a 1 ms ramp the bias has settled before the ramp ends. The loop is compensated by 0.52 Mohm and 9.7 pF from vbp to vdd. The extracted core carries more capacitance on the compensation node and on vbp than the schematic, which moves the loop's zero and gives the drawn core its larger margin. The code-range margins are three times the measured period spread of 6.5 %, so that a part three sigma off still has a code on each side of the target.

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. A fixed base of 0.60 of the nominal resistance R0 = 1.96 Mohm holds the TC-trim section of half R0. Binary segments of 1 to 32 units of 0.9/63 R0 (28.0 kohm) follow, each bypassed by an NMOS switch when its bit is low, so R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.1 of its resistance. The TC bits move 1, 2, 4 and 8 fifteenths of the trim section between the two films, so the section's generic share is 0.4 at the design value 6. The netlist is generated by blocks/gen_rdac.py.

The DAC figures are listed in the following table (dac bench, signoff run of signoff/snarl.toml; the DAC is a schematic).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R at code 28 (Mohm) | | 1.963 | 2.171 | 1.741 |
| Worst DNL (LSB) | 0.1 | 0.059 | 0.051 | 0.066 |
| Monotonic | yes | yes | yes | yes |
| TC of the string at code 28, TC bits 6 (ppm/C) | | 597 | 601 | 596 |
| TC range of the TC bits, code 0 to 15 (ppm/C) | | 519 to 714 | 520 to 719 | 519 to 712 |
| Carry on-resistance, code 31 to 32 (units) | 0.1 | 0.068 | 0.059 | 0.079 |
| Off leakage of the open switches (pA) | 10 | 0.20 | 0.002 | 3.8 |
| R shift when the TC bits go from 6 to 15 at 27 C (%) | | 0.00 | 1.60 | -0.44 |

The last row is why the TC bits must be set before calibration. The kit's resistor corners move the two films by different amounts, so a TC bit keeps the resistance only at nominal sheet resistance.

## 7. Calibration logic

snarl_cal is synthesisable SystemVerilog (rtl/snarl_cal.sv). All 68 flip-flops run on clk_ref. The search registers are clocked through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), which closes when done rises, so after calibration only the leakage of the logic remains. Every simulation of the logic, in ngspice through d_cosim and in Icarus, runs the kit's functional model of that cell, which rtl/kit_cells.py extracts from the kit at build time.

The logic is checked by a self-checking Icarus testbench around the period model of Section 8 (`signoff sim signoff/snarl.toml logic`, benches/logic_tb.sv). It has 301 cases. Starting periods from 0.75 to 1.25 times nominal are swept in 41 steps, and for every code within that range a part is placed just above and just below its keep threshold. The failure cases are a target below code 0 and above code 63, a clk_osc that never starts or stops within a count window, a missing clk_ref, rst_n asserted mid-search and released again, an oscillator that starts 100 us to 1 ms after reset release, and rst_n released at 41 phases around the clock pulse. A separate reset test (benches/logic_reset_tb.sv) samples code, done and fail at 110 points during and after reset, clocked and unclocked, and counts unknown bits. The results are listed in the following table (logic bench of the signoff run of signoff/snarl.toml).

| Figure | Limit | Result |
|---|---|---|
| Failed checks | 0 | 0 |
| Worst calibrated error on the model (%) | 1.5 | 0.83 |
| Worst periods from reset release to done, in nominal periods | 40 | 32.2 |
| Unknown output bits after reset | 0 | 0 |

The logic goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (`signoff sim signoff/snarl.toml flow`, benches/flow.py). The flow repairs against the ss_n40C_1v60 and ff_n40C_1v95 views. The bench times the routed design with its extracted parasitics in OpenSTA with each view loaded alone, and with ss_100C_1v60 as well, so that the slow views bracket -20 to 70 C at 1.6 V. The kit has no fast view at 2.0 V, and the 5 % early derate covers the 50 mV between 1.95 V and 2.0 V. rst_n and clk_osc are asynchronous inputs behind synchronisers and are not timed. The flow's own LVS step fails as installed, so LVS of the logic is not checked. The results are listed in the following table (flow bench of the signoff run of signoff/snarl.toml). The hold slack at the fast view is small but positive, on top of 0.2 ns of clock uncertainty and the derate.

| Figure | Limit | Result |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst setup slack, slow and fast views, 5 % derate (ns) | 0 | 196.19 (ss_n40C_1v60) |
| Worst hold slack, slow and fast views, 5 % derate (ns) | 0 | 0.096 (ff_n40C_1v95) |
| Clock-gating cells in the netlist, latch cells | 1, 0 | 1, 0 |
| Standard cells (fill, tap and decap excluded) | | 541 |
| Cell area (um2) | | 4353 |
| Leakage at tt, 25 C, 1.8 V (nW) | | 2.2 |

The leakage is OpenSTA's report_power on the routed design with the typical view. It adds to the simulated power of the timer after done (Section 4), because d_cosim adds no power to the benches.

## 8. Period model

model/snarl_period.sv is a real-number SystemVerilog model of the timer. It is used where a transistor run would be too long, and it is the oscillator of the logic bench (Section 7). The period is the sum of the ramp time, the comparator delay, the buffer delay and the reset pulse.

    period(code, T) = A_RC·R·C + K_CMP·R·sqrt(C0·C/VT) + K_BUF·R/T + TAU_RST

    R(code, T) = R_BASE·(1 + TC_BASE·dT) + sum over bits k of
                 R_SEGk·(1 + TC_SEG·dT) when bit k is high, R_SWk·(1 + TC_SW·dT) when it is low

Here dT is the temperature less the fit temperature, VT = kT/q, and T is in kelvin in the buffer term. The ramp and the reference both scale with the bias current, so the ramp time is R·C. The comparator delay is the time that the integrating common-gate stage takes to slew its output node C0 on a ramp of slope I/C, and I = Vr/R with Vr proportional to VT, which gives the R·sqrt(C0·C/VT) dependence. The buffer runs on mirrored PTAT currents. The reset pulse changes little with the code or the corner and is taken as a constant. Each period takes the code present at the end of the reset pulse.

The parameters come from block benches run by the model bench at the same corner, on the extracted core (`signoff sim signoff/snarl.toml model`, a command bench, which continuous integration runs as part of the signoff run). The DAC is simulated alone at codes 0, 1, 2, 4, 8, 16, 32 and 63 at the corner temperature and 20 C above it, which gives the base, each segment, the closed-switch resistance and the TC of each. The capacitor array is charged by a 10 nA ramp. The comparator is run in the timer at code 28, with and without 30 fF more on the common-gate output, which gives kappa·tau1, C0 (from the square-root law), the buffer delay and the reset pulse. The model is then run in Icarus at codes 8, 28 and 56 and compared with the transistor timer at the same codes. Only code 28 enters the fit, so codes 8 and 56 test the model.

The fitted parameters are listed in the following table (model bench at each corner, `signoff sim signoff/snarl.toml model --corner CORNER`). The segment of bit k is 2^k times that of bit 0 within 0.1 %.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_BASE (Mohm) | 1.178 | 1.307 | 1.045 |
| R_SEG0 (kohm) | 27.97 | 30.80 | 24.80 |
| R_SW, each closed switch (ohm) | 378 | 363 | 392 |
| TC_BASE, TC_SEG, TC_SW (ppm/C) | 665, 560, 4529 | 585, 466, 5289 | 716, 564, 3959 |
| C_INT (pF) | 10.59 | 11.90 | 9.35 |
| A_RC | 1.007 | 0.980 | 1.029 |
| C0 (fF) | 31.7 | 31.4 | 31.9 |
| K_CMP | 1.377 | 1.471 | 1.292 |
| K_BUF (s·K/ohm) | 2.88e-11 | 3.37e-11 | 1.46e-11 |
| TAU_RST (us) | 0.988 | 0.984 | 0.926 |

The model and the transistors are compared in the following table. The limit of the specification is 1 % at three codes at each corner.

| Corner | Model at codes 8, 28, 56 (us) | Transistors at codes 8, 28, 56 (us) | Worst error (%) |
|---|---|---|---|
| tt | 23.038, 31.821, 44.134 | 22.863, 31.823, 44.321 | 0.76 |
| ss_cold | 28.788, 39.793, 55.218 | 28.623, 39.810, 55.459 | 0.58 |
| ff_hot | 18.069, 24.891, 34.456 | 17.917, 24.877, 34.564 | 0.85 |

The error has the same shape at every corner. The model is 0.7 to 0.9 % long at code 8 and 0.2 to 0.4 % short at code 56, so the transistor period grows slightly faster than R. The comparator delay and the buffer delay are taken at code 28 and scaled by R, and the margin to the limit is 0.15 % at ff_hot. The period against code is plotted in doc/period_vs_code.png (doc/plots.py, from the model bench of the signoff run).

## 9. Layout

snarl_core (bias generator, amplifier, comparator and reset switch) is drawn in Magic by layout/snarl_core.tcl, which places the kit's device generators from one size table and wires them by coordinates. `make layout` builds the GDS from the script. The cell measures about 298 x 84 um (bounding box of 25 071 um2, signoff run of signoff/core.toml), and is shown in doc/snarl_core_layout.png (made by doc/layout_plot.py). The DAC, the capacitor array and the buffer are not drawn.

A PMOS row in one n-well is placed at the top, inside an n-tap ring on vdd. A routing channel below it holds one metal3 track per net, with the high-impedance nets (vx, the amplifier's mirror node, vbp_amp and voutp) next to their rows. The NMOS row lies under the channel inside the only substrate tap ring, on vss. The MIM capacitors are placed to the right of the NMOS row, and the three compensation resistors run along the bottom. The rows are listed in the following table, left to right.

| Row | Devices |
|---|---|
| PMOS | Mbp, Mcsp0 to Mcsp9, Mlk, Md, Mc, dummy, M1a, M2a, M5a, M5b, M1b, M2b, M2c, M5c, M1c, dummy |
| NMOS | Mbn, Mrst, Msd1, Msd2, Msu, Mla, Mlb, dummy, Ma, Mb, dummy, dummy, M6a, M4a, M3, M4b, M6b, dummy, Mcsn |
| Capacitors | C0, Cs, Cc1, Cc2, Cc3 |

Both matched rows are common-centroid. The three L = 20 thirds of M1, M2 and M5 follow the pattern ABC CAB BCA, and M3 sits between the units of M4 with M6 outside them, so that vx stays short. The amplifier pair sits between its own dummies. Every unit is its own instance, and every dummy has all terminals on its rail, so LVS drops it. All ports and the inner net vx are labelled on metal3 in the top cell.

The sign-off of the drawn core is listed in the following table (signoff run of signoff/core.toml).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS against blocks/snarl_core.spice | match, 11 ports |
| Extraction | capacitance only |
| Bias loop phase margin on the extracted core | at least 45 degrees at tt, ss_cold and ff_hot |
| Planted layout fault (M4b wired as a third unit of M6) | caught by LVS |

## 10. Corner crossings and mismatch

The short benches were also run outside continuous integration at two corners where the specification's ranges cross, on the extracted core, by `make crossings` (signoff sim of benches/crossings.toml). ss_cold_rclow has slow transistors at 1.6 V and -20 C with low resistors and capacitors. ff_hot_lowv has fast transistors at 1.6 V and 70 C with high resistors and capacitors. The results are listed in the following table.

| Figure | Limit | ss_cold_rclow | ff_hot_lowv |
|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.59 | 0.92 |
| Worst error over three mismatch samples (%) | 1.5 | 0.45 | 0.51 |
| Periods from reset release to done | 40 | 28.2 | 30.6 |
| Power after done (nW) | 200 | 106.1 | 161.6 |
| Clock pulse width (us) | 1.0 | 2.56 | 2.45 |
| Start-up after a 10 us ramp (us) | 1000 | 136.8 | 152.2 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 | 0 |
| Bias loop phase margin, worst code (deg) | 45 | 48.3 | 53.3 |
| Count-window error after a code step (%) | 0.2 | 0.117 | 0.095 |
| Period margin at code 0 and code 63 (%) | 19.5 | 51.0, 19.6 | 21.1, 93.9 |
| CTAT share of the period | 0.29 to 0.53 | 0.40 | 0.30 |
| Period spread over 12 mismatch samples | 0.015 | 0.073 | 0.058 |
| Worst DNL (LSB) | 0.1 | 0.068 | 0.060 |
| Period jitter, .noise estimate (ns rms) | reported | 17.7 | 24.9 |

The period spread over fixed-seed mismatch samples is 6.5 % at tt, against the 1.5 % that the plan's 0.5 mV offset budget allows. Calibration absorbs its effect on the frequency, but not its effect on the TC, because an offset against the PTAT ramp is a CTAT time. The box TC and trim code of six fixed-seed samples at tt are listed in the following table (`make mismatch`, seed 1, run on the extracted core with R0 = 1.9 Mohm, before the last centring of the code range, which moves the codes but leaves the TC).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Trim code | 26 | 27 | 35 | 37 | 32 | 30 |
| Box TC (ppm/C) | 40.1 | 27.2 | 325.4 | 407.2 | 243.9 | 150.4 |

Two of the six samples exceed the 300 ppm/C of the specification before TC trim. The TC bits span about ±95 ppm/C, so they cannot bring such a part back. This stands on the pending list.

## 11. Open items

Every row of the specification is built. The items that are not met stand in the sign-off's pending list (signoff/pending), each with its reason, and are listed in the following table.

| Item | Figure | Status |
|---|---|---|
| Period spread over 12 mismatch samples (comparator_mismatch) | 0.065 sigma/mean against 0.015, signoff run | Out of reach in this topology after the attempts recorded in signoff/attempts and the Snarl design notes, Section 7 |
| Box TC of mismatch samples before TC trim | 325 and 407 ppm/C in two of six samples, make mismatch | The offset is a CTAT time and the TC bits span about ±95 ppm/C |
| Power stretch row | 159.8 nW at tt against 100 nW, signoff run | A stretch row, which gates nothing |
| 4 MHz reference in the cal bench | a digital table that reaches only the logic | An analog clock through a bridge made each run about six times longer |

`signoff run signoff/snarl.toml --release` ends in SIGNOFF OPEN. Every other row and the four planted faults pass, and comparator_mismatch stands as unmet and out of reach with its attempt records, so the timer is not signed off.
