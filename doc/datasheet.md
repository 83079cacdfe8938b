# Snarl 32.768 kHz sleep timer, datasheet

## 1. Description

Snarl is a 32.768 kHz relaxation oscillator for the always-on domain of a sensor chip in SKY130, built with 1.8 V devices. A subthreshold PTAT beta-multiplier (beta = 2) sets a current of about 11.5 nA at tt (branch table of Section 4) and a reference of about 22.6 mV (final Vr of the start-up bench, Section 5) across a 6-bit resistor DAC of generic and high-resistance poly. A mirrored copy of the current charges a 10.3 pF MIM capacitor (C_INT of Section 9), and a common-gate comparator that reuses the bias branches trips when the capacitor reaches the reference. A small common-source stage that switches at the common-gate output level cancels tau_SW, so the comparator adds a CTAT delay of about 0.37 of the period at tt on the extracted core (Section 4), which offsets the PTAT RC time (Jiang et al., "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability", Sections II and III). The common-gate output has a very high impedance, so the comparator integrates the ramp and its delay grows about as the square root of R·C·C0/VT. Its TC is therefore alpha_R - 1/(2T), and the balance is alpha_R = f_c/(2 T0) rather than f_c/T0 (Section II-B of the paper assumes kappa near 1). A starved buffer chain turns the trip into a reset pulse for the capacitor and a clock pulse.

After power-up, the calibration logic counts the chip's 4 MHz crystal clock over four oscillator periods and binary-searches the frequency code against a target of 488 counts. It raises done within about 32 periods and then stops its own clock. done also puts the bias loop's amplifier into hold, where each of its two branches carries about I/3 (Section 4). On request the logic then sets the TC bits from two readings of the chip's temperature sensor and searches the frequency code again (Section 8).

## 2. Ports

The ports of the timer, snarl_osc, are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| code0 to code5 | input | Frequency code, code5 is the MSB. A higher code gives a longer period. |
| tc0 to tc3 | input | TC-ratio bits, driven by tc[3:0] of snarl_cal. The design value is 5 (tc0 and tc2 high). |
| hold | input | Amplifier mode: low during calibration, high after it. Driven by done of snarl_cal through a buffer. |
| clk | output | One high pulse of 2.4 to 2.7 us each period |

The ports of the calibration logic, snarl_cal, are listed in the following table. Every flip-flop runs on clk_ref.

| Port | Direction | Description |
|---|---|---|
| clk_osc | input | From clk of snarl_osc, through a two-flop synchroniser |
| clk_ref | input | 4 MHz crystal clock |
| rst_n | input | Asynchronous assert, released two clk_ref cycles after it rises |
| code[5:0] | output | To code0 to code5 of snarl_osc. Reads 32 during reset. |
| done | output | High when calibration is finished. The logic's clock is gated off from then on. Drives hold of snarl_osc. |
| fail | output | High with done when the target lies outside the code range or clk_osc stopped |
| tc_in[3:0], temp[7:0], tc_sample | input | TC code loaded at reset, temperature reading and its sample pulse (Section 8) |
| tc[3:0], tc_done, tc_fail | output | TC bits to snarl_osc, and the end and failure of the TC search (Section 8) |

The following rules of use hold for every part.

- rst_n must stay low until 1 ms after the supply has ramped. The oscillator is established within that time at every corner (Section 5). If rst_n is released earlier on a part whose oscillator has not started, 2048 reference cycles without a clk_osc edge end the search, done and fail rise, and the code stays at 32.
- hold must be low while the code is searched and high after it, as done gives it. In hold the bias loop settles a code step too slowly for the search, and the benches that judge the search (cal, step) run with hold low until done. The period moves by -0.014 to +0.081 % when hold rises (Section 5); the calibrated frequency error of Section 4 is measured after done and includes it.
- tc_in must be set before rst_n is released. Any later change of the TC bits needs a new calibration, which the TC search makes by itself. A TC bit moves current between generic and high poly of equal resistance, so the resistance stays put only at nominal sheet resistances and 27 C. The two films have separate tolerances. At the ss_cold corner, setting the bits from 5 to 15 after calibration moves the DAC resistance by 3.25 % (Section 6) while done stays high.
- The supply must stay within 1.6 to 2.0 V and the reference clock must run until done is high, and from the first tc_sample until tc_done. A search that was interrupted is restarted with rst_n.

## 3. Operation

The supply ramps with code 32 applied, hold low and rst_n low. The start-up branch pulls the compensation node of vbp down until the bias runs and then turns itself off. Two clk_ref cycles after rst_n rises the search starts at code 32. Each step lets one oscillator period pass for settling and counts clk_ref cycles over the next four periods in a 10-bit saturating counter. A trial bit is kept when the count is 488 or less. The decision is taken right after the window's last edge, and the next trial code is applied at once. After six steps the logic compares the counts of the last kept and the last dropped trial, which belong to two adjacent codes, and applies the code whose count lies nearer 488. done then rises, the clock gate closes and the amplifier enters hold.

When every trial is dropped, code 0 is never measured, and code 1 is applied if its count lies within half a step (5.5 counts) above 488. fail rises with done when every trial was kept and the count at code 63 still lies more than 7 counts below 488, when every trial was dropped and the count at code 1 lies more than 18 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles. The clk_osc synchroniser resets high, so a clock pulse that is already high when rst_n is released is not taken for an edge.

In hold each amplifier input keeps only its always-on part (W = 0.5 of W = 4.5), so each branch carries about I/3, and three more segments of the compensation resistor (0.52 Mohm) enter the loop, which keeps its phase margin at the lower gm.

## 4. Characteristics

The figures below are simulated with the kit's device models. The extracted column simulates the drawn snarl_core with its capacitance extraction, and the DAC, the capacitor and the buffer as schematics with estimated wire loads between them (signoff run of signoff/snarl.toml, which continuous integration runs). The schematic column simulates the same netlists with the schematic of snarl_core (`make schematic`, which runs `signoff sim --schematic`). C0 is trimmed for the extracted core, which carries about 30 fF more on the CG output, and the loop is compensated for the extracted core, which carries more capacitance on the compensation node and on vbp (Snarl design notes, Section 6). The schematic is therefore shown for comparison only: it misses the CTAT share at tt and ff_hot and range_high at ff_hot, which the drawn core meets. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low). The supply, TC, jitter, comparator and model benches run with the amplifier in hold, as the timer runs after calibration; the step bench runs in calibration mode.

The characteristics are listed in the following table, as schematic / extracted.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.47 / 0.19 | 0.11 / 0.14 | 0.43 / 0.28 |
| Calibrated code | | 32 / 25 | 17 / 11 | 53 / 44 |
| Worst error over three mismatch samples (%) | 1.5 | not run / 1.01 | not run | not run |
| Periods from reset release to done | 40 | 31.5 / 29.1 | 32.1 / 32.1 | 28.1 / 28.9 |
| Power after done, reference clock stopped (nW) | 200 at tt (100 stretch) | 99.3 / 119.2 | 77.6 / 95.8 | 124.8 / 148.5 |
| Leakage of the routed logic after done, OpenROAD flow (nW) | | 5.4 | not run | not run |
| Clock pulse width (us) | 1.0 | 2.44 / 2.77 | 2.22 / 2.32 | 2.34 / 2.47 |
| Box TC over -20 to 70 C after trim at 27 C, TC bits 5 (ppm/C) | 300 (120 stretch at tt) | 165.5 / 39.9 | 197.6 / 51.0 | 113.4 / 77.1 |
| Frequency change across 1.6 to 2.0 V at 27 C, (max - min)/f(1.8 V) (%) | 3 | 1.94 / 1.40 | 1.71 / 1.50 | 1.95 / 1.32 |
| Period at code 28 (us) | | 28.78 / 31.92 | 36.00 / 40.10 | 22.54 / 24.88 |
| Comparator delay kappa·tau1 at code 28 (us) | | 7.05 / 10.57 | 9.50 / 14.17 | 5.28 / 7.91 |
| Reset time at code 28 (us) | | 0.67 / 1.01 | 0.71 / 1.11 | 0.61 / 0.88 |
| Rise of kappa·tau1 per fF more on the CG output (us/fF) | | 0.141 / 0.124 | 0.195 / 0.170 | 0.101 / 0.090 |
| CTAT share of the period | 0.29 to 0.53 | 0.28 / 0.37 | 0.29 / 0.39 | 0.27 / 0.36 |
| Period spread over 12 mismatch samples, sigma/mean | 0.015 (own row) | not run / 0.0287 | not run | not run |
| Period jitter, .noise estimate (ns rms) | reported | 21.9 / 19.2 | 26.9 / 24.1 | 17.8 / 15.1 |

The box TC and the supply figure are rows on the extracted core. The supply figure is the whole change across the range, the highest less the lowest of the frequencies at 1.6, 1.8 and 2.0 V over the frequency at 1.8 V. The power after done is within the 200 nW of the specification at tt and misses the 100 nW stretch (Snarl design notes, Section 9). The calibration logic adds its leakage, 5.4 nW at tt from the routed design (Section 7). The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench freezes the comparator at its trip point, refers the common-gate output noise above the oscillation frequency to time through the stage gain and the ramp slope, and adds the kT/C noise that the reset leaves on C. It also checks that the kit's poly resistors make their 4kTR noise in .noise.

The supply current is split by block in the following table, at code 28 and TC bits 5 with the amplifier in hold, averaged over ten whole periods after start-up, as schematic / extracted. The schematic figures come from `make power` (signoff sim of benches/power.toml with --schematic) and the extracted ones from `signoff sim signoff/snarl.toml power` at each corner. The deck gives the core, the buffer and the DAC's switch drivers each their own supply. The cal bench measures at the calibrated code, so its power differs from the power here.

| Current (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core | 51.98 / 57.30 | 37.55 / 41.80 | 70.90 / 77.45 |
| Buffer chain | 5.81 / 5.83 | 3.03 / 3.04 | 12.53 / 12.40 |
| DAC switch drivers | 0.03 / 0.03 | 0.02 / 0.02 | 0.05 / 0.05 |
| Total | 57.82 / 63.16 | 40.61 / 44.86 | 83.48 / 89.89 |
| Power (nW) | 104.1 / 113.7 | 65.0 / 71.8 | 167.0 / 179.8 |

The core's current is split by branch in the following table (`make power`, schematic core, device currents averaged over the same ten periods, amplifier in hold).

| Branch (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mirror M1 | 11.52 | 8.83 | 14.88 |
| Mirror M2 | 11.52 | 8.83 | 14.88 |
| C-branch M5 | 11.53 | 8.84 | 14.89 |
| Amplifier, output branch | 3.83 | 2.15 | 6.20 |
| Amplifier, mirror branch | 3.82 | 2.14 | 6.19 |
| Copy of vbp for the CS stage and the buffer | 3.24 | 2.38 | 4.36 |
| CS stage | 6.53 | 4.36 | 9.52 |
| Start-up branch | under 0.001 | under 0.001 | under 0.01 |
| Sum against the core supply (%) | -0.013 | -0.007 | -0.011 |

The frequency after the trim is plotted against temperature in doc/freq_vs_temp.png, and the calibration search at tt in doc/calibration_tt.png. The period against code from the model and the transistors is in doc/period_vs_code.png (Section 9), and the TC search on the worst mismatch sample in doc/tc_trim.png (Section 8). All four are made by doc/plots.py from the signoff run of signoff/snarl.toml, on the extracted core.

## 5. Start-up and stability

The start-up and loop figures are listed in the following table, as schematic / extracted. The loop bench breaks the loop between vbp_amp and vbp by two AC runs of double injection at codes 0, 31 and 63 in each amplifier mode, so the amplifier keeps its real load, and reports the worst margin of each mode.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias and clock established after a 10 us ramp (us) | 1000 | 125.9 / 150.1 | 153.7 / 224.3 | 96.0 / 137.8 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 / 0 | 0 / 0 | 0 / 0 |
| Final Vr after the 10 us ramp, and n·VT·ln 2 for n = 1.26 (mV), extracted | 17.9 to 26.9 at tt | 22.59, 22.59 | 19.29, 19.05 | 25.73, 25.83 |
| Final period over R·C of replicas at code 32, extracted | 1.34 to 2.23 | 1.582 | 1.590 | 1.583 |
| Bias loop phase margin in calibration, worst of codes 0, 31 and 63 (deg) | 45 | 48.3 / 57.8 | 52.6 / 59.8 | 45.5 / 54.9 |
| Bias loop phase margin in hold, worst of codes 0, 31 and 63 (deg) | 45 (own row) | 65.8 / 57.7 | 62.6 / 53.7 | 64.9 / 59.5 |
| Phase margin at codes 0, 31 and 63 in calibration, extracted (deg) | | 57.8, 61.9, 58.7 | 61.7, 64.1, 59.8 | 54.9, 59.2, 56.7 |
| Phase margin at codes 0, 31 and 63 in hold, extracted (deg) | | 67.9, 64.5, 57.7 | 67.5, 61.0, 53.7 | 66.6, 65.5, 59.5 |
| Crossover at codes 0, 31 and 63 in calibration, extracted (kHz) | 30 at code 31 | 103, 50, 31 | 83, 40, 25 | 124, 62, 39 |
| Crossover at codes 0, 31 and 63 in hold, extracted (kHz) | | 36, 18, 12 | 24, 12, 8 | 49, 26, 17 |
| Count-window error after a code step, worse of 32 to 16 and 32 to 48 (%) | 0.2 (own row) | 0.060 / 0.084 | 0.054 / 0.074 | 0.071 / 0.098 |
| Period change when the amplifier enters hold, code 28 (%) | ±0.1 (own row) | -0.014 / -0.014 | -0.025 / -0.007 | +0.093 / +0.081 |
| Period margin at code 0 below the target (%) | 19.5 (own row) | 42.9 / 36.5 | 28.1 / 19.9 | 55.3 / 50.6 |
| Period margin at code 63 above the target (%) | 19.5 (own row) | 40.5 / 55.5 | 75.4 / 95.3 | 9.8 / 20.8 |

The start-up branch holds the compensation node low until vbn has risen, and each amplifier branch is limited by an NMOS on vbn so that the amplifier cannot override it. On a 1 ms ramp the bias has settled before the ramp ends. Both start-up benches also judge the final state against the design, so that a bias resting in a wrong state for the whole record fails. The final Vr, averaged over the last three periods, must lie within n·VT·ln 2 for n of 1.0 to 1.5 at the corner's temperature, and the final period within 1.34 to 2.23 times R·C, from A_RC of 0.95 to 1.05 and the CTAT share of 0.29 to 0.53. R at code 32 and C are measured in the same run from a second DAC and a second capacitor array fed by 10 nA. The Vr window's lower end at tt is 17.9 mV, while the state near 1 nA once seen in the design (Snarl design notes, Section 1) leaves Vr near 2 mV. The loop is compensated by 0.69 Mohm and 9.7 pF from vbp to vdd during calibration and by 1.21 Mohm and 9.7 pF in hold. The DAC's generic poly carries its estimated capacitance to the substrate in every run (Section 6).

The period moves by at most 0.081 % when the amplifier enters hold, within the project's 0.1 %. The move is steady, not the tail of the switch. It comes from the kicks of the comparator and the buffer on vbn and vbp, which the loop smooths differently in each mode, so it follows the compensation: with the earlier compensation of 0.52 and 0.87 Mohm it was up to +0.31 % on the extracted core (Snarl design notes, Section 9). The buffer's starving NMOS take vbn through a filter for the same reason.

The code range is checked against the period spread at each corner in the following table: both margins must hold at least three times the period's sigma over the mean. The spread at ss_cold and ff_hot comes from `make spread` (signoff sim of the comparator bench with 12 samples and seed 1 at ss_cold and ff_hot); at tt it is the comparator_mismatch row of the signoff run.

| Corner | Period sigma/mean | Three sigma (%) | Margin at code 0 (%) | Margin at code 63 (%) | Both margins at least three sigma |
|---|---|---|---|---|---|
| tt | 0.0287 | 8.6 | 36.5 | 55.5 | yes |
| ss_cold | 0.0310 | 9.3 | 19.9 | 95.3 | yes |
| ff_hot | 0.0222 | 6.7 | 50.6 | 20.8 | yes |
| ss_cold_rclow (make crossings) | 0.0331 | 9.9 | 50.3 | 20.9 | yes |
| ff_hot_lowv (make crossings) | 0.0263 | 7.9 | 21.4 | 92.8 | yes |

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. Binary segments of 1 to 32 units of 0.9/63 R0 (28.0 kohm, R0 = 1.96 Mohm) sit at the top, each bypassed by an NMOS switch when its bit is low, and the base of 0.6 R0 sits at the ground end. So R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.1 of its resistance. The whole base is the TC-trim section: the TC bits move 1, 2, 4 and 8 fifteenths of it (78.4 kohm each) between the two films, so its generic share is a third at the design value 5. The netlist is generated by blocks/gen_rdac.py.

The kit's model of res_generic_po has no capacitance to the substrate, while res_high_po carries its own. Each generic piece therefore carries an estimate of 0.106 fF/um2 of area and 0.055 fF/um of edge (the kit's Magic extraction rules for poly over field), split over its two ends. The generic pieces are drawn at W = 0.5 um and carry 2.04 pF in all, 1.78 pF before the whole base became the trim section. At W = 1 um they carried 5.0 pF, which left the count window after a code step 0.35 % off at tt. At W = 0.35 um the width tolerance of the film moved R at the resistor corners far enough to cut the code-range margin at ss_cold to 19.3 % (Snarl design notes, Section 4). The trim section holds most of the generic poly, and at the ground end its capacitance sees only a small share of Vr, so it loads the bias loop least.

The DAC figures are listed in the following table (dac bench of the signoff run of signoff/snarl.toml; the DAC is a schematic).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R at code 28 (Mohm) | | 1.963 | 2.185 | 1.731 |
| Worst DNL (LSB) | 0.1 | 0.059 | 0.052 | 0.070 |
| Monotonic | yes | yes | yes | yes |
| TC of the string at code 28, TC bits 5 (ppm/C) | | 594 | 599 | 591 |
| TC range of the TC bits, code 0 to 15, at code 28 (ppm/C) | | 516 to 749 | 518 to 756 | 515 to 745 |
| Carry on-resistance, code 31 to 32 (units) | 0.1 | 0.068 | 0.060 | 0.080 |
| Off leakage of the open switches (pA) | 10 | 0.21 | 0.003 | 4.0 |
| R shift when the TC bits go from 5 to 15 at 27 C (%) | | 0.00 | 3.25 | -1.58 |

The last row is why the TC bits must be set before calibration. The kit's resistor corners move the two films by different amounts, and the generic pieces add the film's width tolerance, so a TC bit keeps the resistance only at nominal sheet resistance. At W = 1 um the shift was 1.6 % at ss_cold.

## 7. Calibration logic

snarl_cal is synthesisable SystemVerilog (rtl/snarl_cal.sv). All 129 flip-flops run on clk_ref. The search registers are clocked through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), which closes when done rises and opens again only for the counts of the TC search, so after calibration only the leakage of the logic remains. The frequency search and the TC search never run at once, so they share one count window, and the registers of the search that are idle during the TC search hold its readings. Every simulation of the logic, in ngspice through d_cosim and in Icarus, runs the kit's functional model of that cell, which rtl/kit_cells.py extracts from the kit at build time.

The logic is checked by a self-checking Icarus testbench around the period model of Section 9 (`signoff sim signoff/snarl.toml logic`, benches/logic_tb.sv). It has 321 cases with the present model, because the number of codes within the swept range follows the model's period against code. Starting periods from 0.75 to 1.25 times nominal are swept in 41 steps, and for every code within that range a part is placed just above and just below its keep threshold. The failure cases are a target below code 0 and above code 63, a clk_osc that never starts or stops within a count window, a missing clk_ref, rst_n asserted mid-search and released again, an oscillator that starts 100 us to 1 ms after reset release, and rst_n released at 41 phases around the clock pulse. The 26 cases of the TC search drive the model's temperature and a part's own period TC of -80 to +80 ppm/C with the readings in both orders, and check that the TC code lands within one step of the code that flattens the model between the readings and that the rerun calibrates within 1.5 % and 40 periods. They also cover a slow and a fast part, readings on the 30 C and midpoint limits and beyond them, corrections beyond the span at both ends and past 16 steps, a count that saturates, clk_osc stopping during a count, samples during the search, a count and the rerun, and rst_n reloading tc_in. A monitor checks every division against the formula in integers. A separate reset test (benches/logic_reset_tb.sv) samples code, tc, done, fail, tc_done and tc_fail at points during and after reset, clocked and unclocked and during a TC count, and counts unknown bits. The results are listed in the following table (logic bench of the signoff run of signoff/snarl.toml).

| Figure | Limit | Result |
|---|---|---|
| Failed checks | 0 | 0 |
| Worst calibrated error on the model (%) | 1.5 | 0.90 |
| Worst periods from reset release to done, in nominal periods | 40 | 32.1 |
| Unknown output bits after reset | 0 | 0 |

The logic goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (`signoff sim signoff/snarl.toml flow`, benches/flow.py). The flow repairs against the ss_n40C_1v60 and ff_n40C_1v95 views. The bench times the routed design with its extracted parasitics (the flow's SPEF, without which the bench fails) in OpenSTA with each view loaded alone, and with ss_100C_1v60 as well, so that the slow views bracket -20 to 70 C at 1.6 V. The kit has no fast view at 2.0 V, and the 5 % early derate covers the 50 mV between 1.95 V and 2.0 V. rst_n and clk_osc are asynchronous inputs behind synchronisers and are not timed. The flow's own LVS step fails as installed, so LVS of the logic is not checked. The results are listed in the following table (flow bench of the signoff run of signoff/snarl.toml). The hold slack at the fast view is small but positive, on top of 0.2 ns of clock uncertainty and the derate.

| Figure | Limit | Result |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst setup slack, slow and fast views, 5 % derate (ns) | 0 | 195.02 (ss_n40C_1v60) |
| Worst hold slack, slow and fast views, 5 % derate (ns) | 0 | 0.111 (ff_n40C_1v95) |
| Clock-gating cells in the netlist, latch cells | 1, 0 | 1, 0 |
| Standard cells (fill, tap and decap excluded) | | 1866 |
| Cell area (um2) | | 12359 |
| Leakage at tt, 25 C, 1.8 V (nW) | | 5.4 |

The leakage is OpenSTA's report_power on the routed design with the typical view. It adds to the simulated power of the timer after done (Section 4), because d_cosim adds no power to the benches.

## 8. TC search

Mismatch leaves each part with its own TC, mostly from the threshold offset of the matched NMOS units, which is a CTAT time against the PTAT ramp. Calibration at one temperature cannot remove it, so the logic can also set the four TC bits from two readings of the chip's temperature sensor. The whole base of the DAC, 0.6 R0, is the trim section (Section 6). A TC step swaps 0.04 R0 between generic and high poly of equal resistance at 27 C, which moves the period TC and not the frequency at nominal sheet resistance. Every part of the period scales with R, so the period TC of one step equals the string's TC step to first order, and that step falls as 70/(42 + code) because the trim section is a fixed share of a longer string. The ports of the TC search are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| tc_in[3:0] | input | TC code loaded at reset: the design value 5, or a code that the chip has stored. Must be static. |
| temp[7:0] | input | Reading of the chip's temperature sensor, signed, in degrees C. Must hold still from tc_sample rising for three clk_ref cycles. |
| tc_sample | input | Pulse of more than one clk_ref cycle that starts a measurement at the present temperature |
| tc[3:0] | output | TC bits to tc0 to tc3 of snarl_osc. tc_in until the first clk_ref edge after reset release. |
| tc_done | output | The TC search has ended |
| tc_fail | output | The readings were refused, a count saturated or clk_osc stopped (codes kept), or the correction lay beyond the span (code held at 0 or 15) |

After a frequency calibration that passed, the first tc_sample opens the clock gate and counts clk_ref cycles over 256 oscillator periods (about 31 250 counts in 16 bits), with the amplifier in hold as the timer runs. The count N_a is stored with the reading T_a, and the gate closes again. The second tc_sample, at another temperature, gives N_b and T_b. The logic then computes the correction delta = round((N_b − N_a)·(42 + code)·TC_SCALE/(N_a·(T_b − T_a))) by serial division, where TC_SCALE = 920 is 1/(70·K0) and K0 = 15.52 ppm/C is the period TC of one step at code 28 (tc_step_ppm of the dac bench at tt). The new TC code is the present one less delta. The logic then lowers done, which takes the amplifier out of hold, and runs the frequency search again from code 32 with the new TC bits, because a TC step moves R at the resistor corners. tc_done rises with done at its end. A correction beyond the span is held at code 0 or 15 and flagged by tc_fail, because the end code leaves the part nearer zero TC than the code it had (Snarl design notes, Section 10). The reference clock must run from the first tc_sample until tc_done.

A pair of readings less than 30 C apart, or with its midpoint outside 10 to 40 C, is refused at the second tc_sample, because the arch of the curve tilts a slope that is measured near one end of the range. A count that saturates, or 2048 clk_ref cycles without a clk_osc edge during a count, also ends the search. In each of these cases tc_done and tc_fail rise and the codes are kept. A tc_sample is ignored before the frequency calibration is done, while fail is high, during a count, during the rerun and after tc_done until the next rst_n. If the rerun itself fails, fail rises with done and tc_done, and tc_fail stays low.

The span from the design code reaches 5 steps below it and 10 above, because the TC balance at the design point needs only a third of the base in generic poly. The span at the codes where the cal bench calibrates at each corner is listed in the following table (dac bench of the signoff run of signoff/snarl.toml, tc_step_ppm at that code and corner, times the steps).

| Corner | Calibrated code | One step (ppm/C) | Span from the design code (ppm/C) |
|---|---|---|---|
| tt | 25 | 16.2 | −81 to +162 |
| ss_cold | 11 | 20.7 | −104 to +207 |
| ff_hot | 44 | 12.4 | −62 to +124 |

The trim bench (`signoff sim signoff/snarl.toml trim`, a command bench on the extracted core) calibrates the transistor timer at 27 C and 1.8 V, simulates it at the calibrated code at 0 and 50 C, and feeds those periods as clk_osc to the TC search of rtl/snarl_cal.sv in Icarus (benches/trim_tb.sv) with the readings 0 and 50. The codes that the frequency search visits there follow the DAC's nominal ratio from the period at the calibrated code. The bench applies the TC code that the logic returns, calibrates the transistor timer again at 27 C and measures the box TC at -20, 0, 27, 50 and 70 C. The box TC before the search is taken at the same five temperatures, so it differs a little from the tc bench's figure of Section 4, which is taken at -20, 2.5, 27, 47.5 and 70 C. The results at the three corners are listed in the following table (trim bench of the signoff run of signoff/snarl.toml; the rows trim_box_tc and trim_box_tc_samples hold the box TC after the search within 100 ppm/C).

| Corner | Period TC, 0 to 50 C (ppm/C) | TC code after | Box TC before (ppm/C) | Box TC after (ppm/C) |
|---|---|---|---|---|
| tt | −19.6 | 6 | 39.9 | 32.2 |
| ss_cold | +41.5 | 3 | 47.6 | 30.8 |
| ff_hot | −70.9 | 11 | 77.0 | 28.4 |

The six fixed-seed mismatch samples at tt, the parts of box_tc_samples, are listed in the following table (row trim_box_tc_samples of the same run). Two of them need more than the five steps below the design code and end at code 0 with tc_fail.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Calibrated code | 24 | 26 | 23 | 23 | 27 | 25 |
| Period TC, 0 to 50 C (ppm/C) | −38.9 | +102.6 | −132.3 | −83.3 | +108.3 | −28.3 |
| TC code after | 7 | 0, tc_fail | 13 | 10 | 0, tc_fail | 7 |
| Box TC before (ppm/C) | 55.9 | 96.5 | 136.2 | 89.4 | 105.8 | 48.1 |
| Box TC after (ppm/C) | 36.4 | 34.7 | 34.3 | 31.6 | 42.3 | 31.3 |

The same bench with six samples at ss_cold and at ff_hot gives 30.9 to 73.1 and 25.2 to 73.2 ppm/C after the search, with two and one samples held at the span's end (`signoff sim signoff/snarl.toml trim --corner ss_cold` and `--corner ff_hot`; the signoff run takes samples at tt only). The frequency against temperature before and after the search for the sample whose box TC after it is the worst is plotted in doc/tc_trim.png, made by doc/plots.py from the signoff run. The logic bench covers the TC search around the period model (Section 7).

## 9. Period model

model/snarl_period.sv is a real-number SystemVerilog model of the timer. It is used where a transistor run would be too long, and it is the oscillator of the logic bench (Section 7). The period is the sum of the ramp time, the comparator delay, the buffer delay and the reset pulse, each a line in the DAC resistance R with a fixed part.

    period(code, tc, T) = (A_RC·R·C + TAU_RC_FIXED
                         + K_CMP·R·sqrt(C0·C/VT) + TAU_CMP_FIXED
                         + K_BUF·R/T + TAU_BUF_FIXED
                         + K_RST·R/T + TAU_RST_FIXED)·(1 + tc_extra·dT)

    R(code, tc, T) = R_BASE·(1 + (TC_BASE + (tc − TC_FIT)·TC_BASE_STEP)·dT) + sum over bits k of
                     R_SEGk·(1 + TC_SEG·dT) when bit k is high, R_SWk·(1 + TC_SW·dT) when it is low

Here dT is the temperature less the fit temperature, tc is the TC code (TC_FIT = 5, the design value), tc_extra is a part's own period TC, zero for the design and set by the logic bench's TC cases, VT = kT/q, and T is in kelvin in the buffer and reset terms. The ramp and the reference both scale with the bias current, so the ramp time is R·C. The comparator delay is the time that the integrating common-gate stage takes to slew its output node C0 on a ramp of slope I/C, and I = Vr/R with Vr proportional to VT, which gives the R·sqrt(C0·C/VT) dependence. The buffer and the reset pulse run on mirrored PTAT currents. None of the four parts is exactly proportional to R. The reset pulse runs from 0.62 us at code 0 to 1.43 us at code 63 at tt, and a model that held it constant and scaled the rest from one code was 0.76 to 0.90 % off at codes 8 and 56 (Snarl design notes, Section 8). Each period takes the code present at the end of the reset pulse, and the clock pulse lasts the reset time at that code.

The parameters come from block benches run by the model bench at the same corner, on the extracted core (`signoff sim signoff/snarl.toml model`, a command bench, which continuous integration runs as part of the signoff run). The DAC is simulated alone at codes 0, 1, 2, 4, 8, 16, 32 and 63 at the corner temperature and 20 C above it, which gives the base, each segment, the closed-switch resistance and the TC of each. The base alone at TC codes 0 and 15 at both temperatures gives TC_BASE_STEP. The capacitor array is charged by a 10 nA ramp. The comparator deck is run in the timer at codes 0, 21, 42 and 63, each part averaged over four periods, and the four parts are fitted as lines in R over those codes. A second run at code 0 with 30 fF more on the common-gate output gives C0 from the square-root law. The model is then run in Icarus at codes 12, 40 and 56, none of which is a fit code, and compared with the transistor timer at the same codes. At tt the bench also fails when a default of the module differs from its fit by more than 0.1 %, because the logic bench runs the defaults.

The fitted parameters are listed in the following table (model bench of the signoff run of signoff/snarl.toml). The segment of bit k is 2^k times that of bit 0 within 0.1 %.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_BASE (Mohm) | 1.178 | 1.318 | 1.036 |
| R_SEG0 (kohm) | 27.97 | 30.89 | 24.74 |
| R_SW, each closed switch (ohm) | 382 | 368 | 395 |
| TC_BASE, TC_SEG, TC_SW (ppm/C) | 659, 562, 4536 | 581, 466, 5292 | 671, 619, 3966 |
| TC_BASE_STEP, base TC per TC step (ppm/C) | 25.3 | 29.3 | 22.1 |
| C_INT (pF) | 10.26 | 11.54 | 9.06 |
| A_RC, TAU_RC_FIXED (us) | 1.000, -0.012 | 0.962, 0.199 | 1.022, -0.026 |
| C0 (fF) | 33.7 | 33.1 | 34.2 |
| K_CMP, TAU_CMP_FIXED (us) | 1.413, 0.402 | 1.499, 0.436 | 1.334, 0.410 |
| K_BUF (s·K/ohm), TAU_BUF_FIXED (us) | 2.41e-11, 0.034 | 3.46e-11, 0.013 | -1.28e-12, 0.067 |
| K_RST (s·K/ohm), TAU_RST_FIXED (us) | 1.43e-10, 0.073 | 1.16e-10, 0.101 | 1.56e-10, 0.089 |

The model and the transistors are compared in the following table. The limit of the specification is 1 % at three codes at each corner.

| Corner | Model at codes 12, 40, 56 (us) | Transistors at codes 12, 40, 56 (us) | Worst error (%) |
|---|---|---|---|
| tt | 24.727, 37.263, 44.420 | 24.742, 37.286, 44.393 | 0.063 |
| ss_cold | 31.124, 46.672, 55.550 | 31.120, 46.829, 55.778 | 0.408 |
| ff_hot | 19.280, 29.016, 34.573 | 19.295, 29.047, 34.562 | 0.109 |

The transistor periods are measured from 0.6 ms, 0.4 ms after the amplifier enters hold; from 0.35 ms the bias at code 56 at ss_cold was still settling and the row read 1.16 % (Snarl design notes, Section 8). The buffer delay at ff_hot is nearly flat in R, so its fitted slope is small there. The period against code is plotted in doc/period_vs_code.png (doc/plots.py, from the model bench of the signoff run).

## 10. Layout

snarl_core (bias generator, amplifier, comparator and reset switch) is drawn in Magic by layout/snarl_core.tcl, which places the kit's device generators from one table of sizes, one of devices with their nets and one of bands, and wires them by coordinates. `make layout` builds the GDS from the script. The cell measures about 148 x 149 um (bounding box of 22 092 um2, the core_area figure of the signoff run of signoff/snarl.toml), and is shown in doc/snarl_core_layout.png (made by doc/layout_plot.py). The DAC, the capacitor array and the buffer are not drawn.

The three compensation MIMs form a row on top and drop their stubs through the first band. Below them lie three bands, each of two rows that face one routing channel, the upper row facing down and the lower row up. A channel holds one metal3 track per net, with the high-impedance nets (vx, the amplifier's mirror node, vbp_amp and voutp) next to their rows. Devices wider than 4 um are folded into equal fingers, and each compensation resistor of 175 um into two pieces of a serpentine. The rows are listed in the following table, left to right, with "|" between groups.

| Band, row | Devices |
|---|---|
| 1, upper (PMOS) | dummy, M5c, M2c, M1c, dummy \| Mbp, Mcsp0 to Mcsp6, Mcsp15 to Mcsp17 \| Mhp |
| 1, lower (PMOS) | dummy, M2b, M1b, M5b, dummy \| Mcsp7 to Mcsp14, Mcsp18, Mcsp19 \| Mlk |
| 2, upper (PMOS, right-aligned) | dummy, M1a, M5a, M2a, dummy \| Md, Mc |
| 2, lower (NMOS and C0, right-aligned) | Mla, Mlb \| Mhn, Msa, Msb \| Mcsn \| C0 \| dummy, M6a, M4a, M3, M4b, M6b, dummy \| dummy, Mbs, Mb, Ma, Mas, dummy |
| 3, upper (NMOS and resistors) | Mbn \| Mrst \| Msd1, Msd2, Msu \| Msh \| Rh1, Rh2, Rh3 |
| 3, lower | Rc1 to Rc4 \| Cs |

Both matched groups are common-centroid. The three L = 20 thirds of M1 (A), M5 (B) and M2 (C) form the rows ABC, CAB and BCA, a Latin square that puts each device's centroid on the array's centre, and their drain thirds face the NMOS row across the second channel. M3 sits between the units of M4 with M6 outside them, so that vx and voutp stay within one channel. The amplifier sits under its mirror load, its inputs mirrored about the group's centre (Mbs Mb Ma Mas) between dummies. Every unit is its own instance, and every dummy has all terminals on its rail, so LVS drops it. All ports and the inner net vx are labelled on metal3 in the top cell.

The sign-off of the drawn core is listed in the following table (signoff run of signoff/core.toml).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS against blocks/snarl_core.spice | match, 12 ports |
| Extraction | capacitance only |
| Bias loop phase margin on the extracted core | at least 45 degrees at tt, ss_cold and ff_hot |
| Planted layout fault (M4b wired as a third unit of M6) | caught by LVS |

## 11. Corner crossings and mismatch

The short benches were also run outside continuous integration at two corners where the specification's ranges cross, on the extracted core, by `make crossings` (signoff sim of benches/crossings.toml). ss_cold_rclow has slow transistors at 1.6 V and -20 C with low resistors and capacitors. ff_hot_lowv has fast transistors at 1.6 V and 70 C with high resistors and capacitors. `make crossings` ends with a failure, because the period spread misses comparator_mismatch there as it does at tt; every other row of those benches is met at both crossings. The hold bench, which `make crossings` does not run, was run at both crossings by `signoff sim benches/crossings.toml hold` and misses hold_shift there: the period moves by +0.63 and -0.21 % when the amplifier enters hold, against +0.56 and -0.19 % before the whole base of the DAC became the trim section (the same bench on that design). The code is found in calibration mode and kept in hold, so the shift is part of the calibrated error at those crossings, 0.31 and 0.30 %. It stands in signoff/pending. `make spread` ends with a failure for the same reason. The results are listed in the following table.

| Figure | Limit | ss_cold_rclow | ff_hot_lowv |
|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.31 | 0.30 |
| Worst error over three mismatch samples (%) | 1.5 | 0.58 | 0.93 |
| Periods from reset release to done | 40 | 28.7 | 31.6 |
| Power after done (nW) | 200 | 82.4 | 123.1 |
| Clock pulse width (us) | 1.0 | 2.37 | 2.14 |
| Start-up after a 10 us ramp (us) | 1000 | 158.5 | 109.3 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 | 0 |
| Bias loop phase margin, worst code, calibration and hold (deg) | 45 | 52.6, 47.3 | 53.6, 65.8 |
| Count-window error after a code step (%) | 0.2 | 0.136 | 0.062 |
| Period change when the amplifier enters hold, code 28 (%) | ±0.1 (own row) | +0.63 | -0.21 |
| Period margin at code 0 and code 63 (%) | 19.5 | 50.3, 20.9 | 21.4, 92.8 |
| CTAT share of the period | 0.29 to 0.53 | 0.43 | 0.32 |
| Period spread over 12 mismatch samples | 0.015 | 0.0331 | 0.0263 |
| Worst DNL (LSB) | 0.1 | 0.069 | 0.066 |
| Period jitter, .noise estimate (ns rms) | reported | 16.0 | 22.6 |

The period spread over fixed-seed mismatch samples is 2.87 % at tt, down from 6.5 % before vbn was freed and the NMOS unit doubled, against the 1.5 % that the plan's 0.5 mV offset budget allows. Calibration absorbs its effect on the frequency, but not its effect on the TC, because an offset against the PTAT ramp is a CTAT time. The box TC and trim code of six fixed-seed samples at tt are listed in the following table (row box_tc_samples of the signoff run of signoff/snarl.toml, the tc bench with six samples at 1.8 V; `make mismatch` runs the same).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Trim code | 24 | 26 | 23 | 23 | 27 | 25 |
| Box TC (ppm/C) | 56.6 | 96.5 | 136.2 | 87.1 | 105.8 | 48.1 |

Every sample lies within the 300 ppm/C of the specification before the TC trim, which the row box_tc_samples checks. The TC search brings all six within 31.3 to 42.3 ppm/C (Section 8).

## 12. Open items

Every row of the specification is built. The items that are not met stand in the sign-off's pending list (signoff/pending), each with its reason, and are listed in the following table.

| Item | Figure | Status |
|---|---|---|
| Period spread over 12 mismatch samples (comparator_mismatch) | 0.0287 sigma/mean against 0.015, signoff run | Out of reach in this topology after the ten attempts recorded in signoff/attempts and the Snarl design notes, Section 7 |
| Power stretch row | 119.2 nW at tt against 100 nW, signoff run | A stretch row, which gates nothing; four recorded steps (Snarl design notes, Section 9) |
| 4 MHz reference in the cal bench | a digital table that reaches only the logic | An analog clock through a bridge made each run about six times longer |
| Period change when the amplifier enters hold at the crossings (hold_shift) | +0.63 and -0.21 % against ±0.1 %, signoff sim of benches/crossings.toml hold | Met at the three corners of the signoff run; counting in the mode the timer runs in is not built yet |
| 1.2 V retention mode | not built | Later work of the specification |

`signoff run signoff/snarl.toml` ends in SIGNOFF OPEN in continuous integration. Every other row and the five planted faults pass, and comparator_mismatch stands as unmet and out of reach with its attempt records, so the timer is not signed off. The release run (`--release`) was not repeated on this design.

## 13. Continuous integration

Continuous integration runs `bash .ci/run` in a fresh clone: the Python packages, pytest, the build of the logic's simulation image and the core's GDS, then `signoff run` on signoff/core.toml and on signoff/snarl.toml, and the pending list. The planted faults are six [[fault]] entries. In the circuits, the start-up branch's gate is grounded (judged once on each start-up row) and a DAC segment is built of 15 units. In the logic, the nearer-code choice is reversed and the TC correction's sign is reversed (all five in signoff/snarl.toml). In the layout, M4b is wired as a third unit of M6 (signoff/core.toml). The time of each stage on a clean clone with 8 cores is listed in the following table (one run of .ci/run with an empty HOME and the shared folder beside the clone, times read from a timestamp on each line of its output).

| Stage | Time |
|---|---|
| Python packages and pytest (154 tests) | 18 s |
| Logic image, reference table and core GDS | 1 s |
| signoff run of signoff/core.toml | 6 s |
| signoff run of signoff/snarl.toml, rows | 11 min 37 s |
| signoff run of signoff/snarl.toml, planted faults | 26 s |
| Whole run | 12 min 28 s |

The trim bench is the longest command bench, 2.7 to 4.1 minutes for each of its nine runs (three corners and six samples at tt), and the flow bench takes about 3.7 minutes.
