# Snarl 32.768 kHz sleep timer, datasheet

## 1. Description

Snarl is a 32.768 kHz relaxation oscillator for the always-on domain of a sensor chip in SKY130, built with 1.8 V devices. A subthreshold PTAT beta-multiplier (beta = 2) sets a current of about 8.1 nA at tt (branch table of Section 4) and a reference of about 22.6 mV (final Vr of the start-up bench, Section 5) across a 6-bit resistor DAC of generic and high-resistance poly. A mirrored copy of the current charges a 7.0 pF MIM capacitor (C_INT of Section 9), and a common-gate comparator that reuses the bias branches trips when the capacitor reaches the reference. A small common-source stage that switches at the common-gate output level cancels tau_SW, so the comparator adds a CTAT delay of about 0.37 of the period at tt on the extracted core (Section 4), which offsets the PTAT RC time (Jiang et al., "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability", Sections II and III). The common-gate output has a very high impedance, so the comparator integrates the ramp and its delay grows about as the square root of R·C·C0/VT. Its TC is therefore alpha_R - 1/(2T), and the balance is alpha_R = f_c/(2 T0) rather than f_c/T0 (Section II-B of the paper assumes kappa near 1). A starved buffer chain turns the trip into a reset pulse for the capacitor and a clock pulse.

After power-up, the calibration logic counts the chip's 4 MHz crystal clock over four oscillator periods and binary-searches the frequency code against a target of 488 counts. It raises done within about 34 periods and then stops its own clock. Its hold output keeps the bias loop's amplifier in hold, where each of its two branches carries about I/3, in reset, through the first count window and from done on, and in calibration mode, about 2.6·I a branch, for the rest of the search (Sections 3 and 4). On request the logic then sets the TC bits from two readings of the chip's temperature sensor and searches the frequency code again (Section 8).

## 2. Ports

The ports of the timer, snarl_osc, are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| code0 to code5 | input | Frequency code, code5 is the MSB. A higher code gives a longer period. |
| tc0 to tc3 | input | TC-ratio bits, driven by tc[3:0] of snarl_cal. The design value is 5 (tc0 and tc2 high). |
| hold | input | Amplifier mode: high in hold, low in calibration mode. Driven by hold of snarl_cal through a buffer. |
| clk | output | One high pulse each period. Its width follows the code and the corner (Section 4). |

The ports of the calibration logic, snarl_cal, are listed in the following table. Every flip-flop runs on clk_ref.

| Port | Direction | Description |
|---|---|---|
| clk_osc | input | From clk of snarl_osc, through a two-flop synchroniser |
| clk_ref | input | 4 MHz crystal clock |
| rst_n | input | Asynchronous assert, released two clk_ref cycles after it rises |
| code[5:0] | output | To code0 to code5 of snarl_osc. Reads 32 during reset. |
| done | output | High when calibration is finished. The logic's clock is gated off from then on. |
| hold | output | To hold of snarl_osc. High in reset and through the first count window at code 32, low from the first code step until done, high from done on; low again from a TC rerun's restart until its done. |
| fail | output | High with done when the target lies outside the code range or clk_osc stopped |
| tc_in[3:0], temp[7:0], tc_sample | input | TC code loaded at reset, temperature reading and its sample pulse (Section 8) |
| tc[3:0], tc_done, tc_fail | output | TC bits to snarl_osc, and the end and failure of the TC search (Section 8) |

The following rules of use hold for every part.

- rst_n must stay low until 1 ms after the supply has ramped. The oscillator is established within that time at every corner (Section 5). If rst_n is released earlier on a part whose oscillator has not started, 2048 reference cycles without a clk_osc edge end the search, done and fail rise, and the code stays at 32.
- hold must follow the logic's hold output. In hold the bias loop settles a code step too slowly for the search: counting in hold left the window 0.54 to 0.73 % off (Snarl design notes, Section 11). The search therefore counts in calibration mode after its first window, and the period after done differs from the count window at the final code by the amount of the row count_mode (Section 5), which is part of the calibrated frequency error of Section 4.
- tc_in must be set before rst_n is released. Any later change of the TC bits needs a new calibration, which the TC search makes by itself. A TC bit moves current between generic and high poly of equal resistance, so the resistance stays put only at nominal sheet resistances and 27 C. The two films have separate tolerances. At the ss_cold corner, setting the bits from 5 to 15 after calibration moves the DAC resistance by 3.25 % (Section 6) while done stays high.
- The supply must stay within 1.6 to 2.0 V and the reference clock must run until done is high, and from the first tc_sample until tc_done. A search that was interrupted is restarted with rst_n.

## 3. Operation

The supply ramps with code 32 applied, hold high and rst_n low. The start-up branch pulls the compensation node of vbp down until the bias runs and then turns itself off. Two clk_ref cycles after rst_n rises the search starts at code 32 and counts its first window in hold, the mode the part has kept since power-up. hold falls with the first code step. Each later step lets one oscillator period pass for settling, which also covers the change of mode at the first step, and counts clk_ref cycles over the next four periods in a 10-bit saturating counter. A trial bit is kept when the count is 488 or less. The decision is taken right after the window's last edge, and the next trial code is applied at once. After six steps the logic compares the counts of the last kept and the last dropped trial, which belong to two adjacent codes, and applies the code whose count lies nearer 488. done then rises, the clock gate closes and the amplifier enters hold.

When every trial is dropped, code 0 is never measured, and code 1 is applied if its count lies within half a step (5.5 counts) above 488. fail rises with done when every trial was kept and the count at code 63 still lies more than 6 counts below 488, when every trial was dropped and the count at code 1 lies more than 17 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles. The clk_osc synchroniser resets high, so a clock pulse that is already high when rst_n is released is not taken for an edge.

In hold each amplifier input keeps only its always-on part (W = 0.42, L = 4.5, beside a switched part of W = 3.5, L = 3), so each branch carries about I/3 against about 2.6·I in calibration mode, and three more segments of the compensation resistor (1.94 Mohm, 3.13 Mohm in all) enter the loop, which keeps its phase margin at the lower gm. The branch currents come from `make power` in hold and from the same deck with hold held low on a scratch copy: 0.337, 0.245 and 0.418·I in hold and 2.61, 2.32 and 2.83·I in calibration mode at tt, ss_cold and ff_hot on the schematic core.

## 4. Characteristics

The figures below are simulated with the kit's device models on the extracted core: the drawn snarl_core with its capacitance extraction, and the DAC, the capacitor and the buffer as schematics with estimated wire loads between them (signoff run of signoff/snarl.toml on a clean clone, which continuous integration runs). The timer is scaled in impedance by 0.7 against the design before it (Snarl design notes, Section 12); `make schematic` was not rerun on the scaled design, so the datasheet gives no schematic column. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low). The row count_mode adds the crossing fs_hot_rclow (fs, 2.0 V, 70 C, resistors and capacitors low), and the rows of the specification without a corner list run there too. The supply, TC, jitter, comparator and model benches run with the amplifier in hold, as the timer runs after calibration; the step bench runs with the amplifier leaving hold at the code step, as at the search's first step.

The characteristics are listed in the following table.

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot_rclow |
|---|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.50 | 0.19 | 0.39 | 0.31 |
| Calibrated code | | 26 | 12 | 45 | 43 |
| Worst error over three mismatch samples (%) | 1.5 | 0.64 | not run | not run | not run |
| Periods from reset release to done | 40 | 29.5 | 31.2 | 28.7 | 28.5 |
| Period after done against the count window at the final code (%) | ±0.1 (own row count_mode) | -0.064 | -0.490 | +0.112 | +0.289 |
| Power after done, reference clock stopped (nW) | 200 at tt (100 stretch) | 90.1 | 69.9 | 114.4 | 106.8 |
| Leakage of the routed logic after done, OpenROAD flow (nW) | | 5.5 | not run | not run | not run |
| Clock pulse width (us) | 1.0 | 4.78 | 4.39 | 4.59 | 5.20 |
| Box TC over -20 to 70 C after trim at 27 C, TC bits 5 (ppm/C) | 300 (120 stretch at tt) | 33.4 | 84.5 | 76.4 | 74.8 |
| Frequency change across 1.6 to 2.0 V at 27 C, (max - min)/f(1.8 V) (%) | 3 | 1.90 | 2.07 | 1.56 | 1.83 |
| Period at code 28 (us) | | 31.57 | 39.37 | 24.68 | |
| Comparator delay kappa·tau1 at code 28 (us) | | 10.20 | 13.43 | 7.73 | |
| Reset time at code 28 (us) | | 1.23 | 1.32 | 1.07 | |
| Rise of kappa·tau1 per fF more on the CG output (us/fF) | | 0.172 | 0.238 | 0.123 | |
| CTAT share of the period | 0.29 to 0.53 | 0.37 | 0.38 | 0.36 | |
| Period spread over 12 mismatch samples, sigma/mean | 0.015 (own row) | 0.0372 | not run | not run | |
| Period jitter, .noise estimate of the comparator and reset noise (ns rms) | reported | 22.8 | 28.7 | 17.9 | 17.6 |

The power at ss_cold, ff_hot and fs_hot_rclow and the count-window figures come from `signoff sim signoff/snarl.toml cal` at those corners on the same design; the signoff run judges power at tt only. The comparator figures come from the comp bench of the signoff run.

The box TC and the supply figure are rows on the extracted core. The supply figure is the whole change across the range, the highest less the lowest of the frequencies at 1.6, 1.8 and 2.0 V over the frequency at 1.8 V. The power after done is within the 200 nW of the specification at tt and within the 100 nW of its stretch row, down from 119.2 nW before the impedance scaling (Snarl design notes, Section 12). The calibration logic adds its leakage, 5.5 nW at tt from the routed design (Section 7). The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench freezes the comparator at its trip point, refers the common-gate output noise above the oscillation frequency to time through the stage gain and the ramp slope, and adds the kT/C noise that the reset leaves on C. The estimate covers the comparator's noise above the oscillation frequency and the kT/C noise of the reset. It leaves out the noise of the charging current and of Vr that C integrates over the ramp, so the period jitter is larger than this figure. The bench also checks that the kit's poly resistors make their 4kTR noise in .noise.

The supply current is split by block in the following table, at code 28 and TC bits 5 with the amplifier in hold, averaged over ten whole periods after start-up, on the extracted core (`signoff sim signoff/snarl.toml power` at each corner). The deck gives the core, the buffer and the DAC's switch drivers each their own supply. The cal bench measures at the calibrated code, so its power differs from the power here. The schematic core draws 37.1, 26.8 and 50.7 nA in the core and 6.31, 3.13 and 14.15 nA in the buffer, 78.2, 47.9 and 129.7 nW (`make power`, run on the scaling's last commit, whose blocks are those of this design).

| Current (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core | 42.04 | 30.64 | 56.58 |
| Buffer chain | 6.10 | 2.95 | 12.10 |
| DAC switch drivers | 0.03 | 0.02 | 0.05 |
| Total | 48.17 | 33.61 | 68.73 |
| Power (nW) | 86.7 | 53.8 | 137.5 |

The power at 1.2 V is listed beside that at 1.8 V in the following table, at each corner's process, temperature and passives (`signoff sim signoff/snarl.toml power --at vdd=1.2` and `--at vdd=1.8`, extracted core, code 28, amplifier in hold). The retention mode that would use it is not built (Section 12).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Power at 1.8 V (nW) | 86.7 | 63.7 | 117.1 |
| Power at 1.2 V (nW) | 50.3 | 37.4 | 67.9 |
| Period at 1.8 V and at 1.2 V (us) | 31.57, 30.82 | 39.79, 39.49 | 24.50, 23.82 |

The core's current is split by branch in the following table (branch deck of `make power`, schematic core, device currents averaged over the same ten periods, amplifier in hold). With the amplifier held in calibration mode, on a scratch copy of the same deck, each amplifier branch carries 21.2, 14.5 and 29.7 nA, 2.61, 2.32 and 2.83·I, against 0.337, 0.245 and 0.418·I in hold.

| Branch (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mirror M1 | 8.13 | 6.25 | 10.49 |
| Mirror M2 | 8.13 | 6.25 | 10.49 |
| C-branch M5 | 8.14 | 6.26 | 10.50 |
| Amplifier, output branch | 2.74 | 1.53 | 4.38 |
| Amplifier, mirror branch | 2.72 | 1.51 | 4.36 |
| Copy of vbp for the CS stage and the buffer | 2.27 | 1.67 | 3.05 |
| CS stage | 4.97 | 3.32 | 7.36 |
| Start-up branch | under 0.001 | under 0.001 | under 0.01 |
| Sum against the core supply (%) | -0.016 | -0.015 | -0.016 |

The frequency after the trim is plotted against temperature in doc/freq_vs_temp.png, and the calibration search at tt in doc/calibration_tt.png. The period against code from the model and the transistors is in doc/period_vs_code.png (Section 9), and the TC search on the worst mismatch sample in doc/tc_trim.png (Section 8). All four are made by doc/plots.py from the signoff run of signoff/snarl.toml, on the extracted core.

## 5. Start-up and stability

The start-up and loop figures are listed in the following table (signoff run, extracted core). The start-up benches run with the amplifier in hold from the supply ramp on, as the logic holds it in reset. The loop bench breaks the loop between vbp_amp and vbp by two AC runs of double injection at codes 0, 31 and 63 in each amplifier mode, so the amplifier keeps its real load, and reports the worst margin of each mode.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias and clock established after a 10 us ramp, in hold (us) | 1000 | 282.9 | 439.5 | 219.4 |
| Bias settled after a 1 ms ramp ends, in hold (us) | 1000 | 0.64 | 117.5 | 0 |
| Final Vr after the 10 us ramp, and n·VT·ln 2 for n = 1.26 (mV) | 17.9 to 26.9 at tt | 22.77, 22.59 | 19.46, 19.05 | 25.92, 25.83 |
| Final period over R·C of replicas at code 32 | 1.34 to 2.23 | 1.610 | 1.603 | 1.620 |
| Bias loop phase margin in calibration, worst of codes 0, 31 and 63 (deg) | 45 | 53.1 | 56.8 | 51.1 |
| Bias loop phase margin in hold, worst of codes 0, 31 and 63 (deg) | 45 (own row) | 60.4 | 59.0 | 59.0 |
| Phase margin at codes 0, 31 and 63 in calibration (deg) | | 53.1, 61.1, 57.4 | 56.8, 63.5, 58.6 | 51.1, 58.5, 55.4 |
| Phase margin at codes 0, 31 and 63 in hold (deg) | | 60.4, 64.0, 62.5 | 60.4, 62.8, 59.0 | 59.0, 62.7, 62.9 |
| Crossover at codes 0, 31 and 63 in calibration (kHz) | 30 at code 31 | 107, 49, 31 | 88, 39, 24 | 126, 60, 38 |
| Crossover at codes 0, 31 and 63 in hold (kHz) | | 37, 21, 13 | 25, 14, 9 | 51, 29, 18 |
| Count-window error after a code step, worse of 32 to 16 and 32 to 48 (%) | 0.2 (own row) | 0.093 | 0.089 | 0.105 |
| Period change when the amplifier enters hold, code 28 (%) | ±0.1 (own row) | -0.039 | -0.094 | +0.029 |
| Period margin at code 0 below the target (%) | 19.5 (own row) | 37.6 | 21.7 | 51.2 |
| Period margin at code 63 above the target (%) | 19.5 (own row) | 54.1 | 92.2 | 20.2 |

The start-up branch holds the compensation node low until vbn has risen, and each amplifier branch is limited by an NMOS on vbn so that the amplifier cannot override it. On a 1 ms ramp the bias has settled before the ramp ends. Both start-up benches also judge the final state against the design, so that a bias resting in a wrong state for the whole record fails. The final Vr, averaged over the last three periods, must lie within n·VT·ln 2 for n of 1.0 to 1.5 at the corner's temperature, and the final period within 1.34 to 2.23 times R·C, from A_RC of 0.95 to 1.05 and the CTAT share of 0.29 to 0.53. R at code 32 and C are measured in the same run from a second DAC and a second capacitor array fed by 10 nA. The Vr window's lower end at tt is 17.9 mV, while the state near 1 nA once seen in the design (Snarl design notes, Section 1) leaves Vr near 2 mV. The loop is compensated by 1.19 Mohm and 6.1 pF from vbp to vdd during calibration and by 3.13 Mohm and 6.1 pF in hold. The DAC's generic poly carries its estimated capacitance to the substrate in every run (Section 6).

The period moves by at most 0.094 % when the amplifier enters hold at code 28 at the three corners, within the project's 0.1 %, but by more at the crossings (Section 11) and at other codes: the period after done differs from the count window at the final code by -0.490 % at ss_cold and +0.289 % at fs_hot_rclow, against the ±0.1 % of the project's row count_mode. The cause is the channel charge of M6, about 7 fC drawn from vbn at each reset and returned over the ramp, which the loop answers differently in each mode (Snarl design notes, Section 11). The row stands in signoff/pending as out of reach after five recorded attempts.

The code range is checked against the period spread in the following table: both margins must hold at least three times the period's sigma over the mean. The spread at tt is the comparator_mismatch row of the signoff run, 0.0372 against 0.0287 before the impedance scaling, 1.30 times, against the 1/sqrt(0.7) = 1.20 that the smaller matched areas predict. `make spread` was not rerun on the scaled design, so the three-sigma column takes the tt spread at every corner; before the scaling the spread at ss_cold and ff_hot was 1.08 and 0.77 times that at tt.

| Corner | Three sigma of the tt spread (%) | Margin at code 0 (%) | Margin at code 63 (%) | Both margins at least three sigma |
|---|---|---|---|---|
| tt | 11.2 | 37.6 | 54.1 | yes |
| ss_cold | 11.2 | 21.7 | 92.2 | yes |
| ff_hot | 11.2 | 51.2 | 20.2 | yes |
| ss_cold_rclow (range bench at the crossing) | 11.2 | not rerun | 20.3 | yes at code 63 |
| ff_hot_lowv (range bench at the crossing) | 11.2 | 23.2 | not rerun | yes at code 0 |
| ss_hot_rclow (range bench at the crossing) | 11.2 | 49.4 | 22.9 | yes |
| fs_hot_rclow (range bench at the crossing) | 11.2 | 50.2 | 21.9 | yes |

The margins at ss_cold_rclow and ff_hot_lowv come from the range bench of the scaling's own runs at those crossings (Snarl design notes, Section 12), and those at ss_hot_rclow and fs_hot_rclow from `signoff sim benches/crossings.toml range` on this design.

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. Binary segments of 1 to 32 units of 0.9/63 R0 (40.0 kohm, R0 = 2.8 Mohm, 1.96 Mohm over 0.7) sit at the top, each bypassed by an NMOS switch when its bit is low, and the base of 0.6 R0 sits at the ground end. So R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.1 of its resistance. The whole base is the TC-trim section: the TC bits move 1, 2, 4 and 8 fifteenths of it (78.4 kohm each) between the two films (112 kohm each), so its generic share is a third at the design value 5. The netlist is generated by blocks/gen_rdac.py.

The kit's model of res_generic_po has no capacitance to the substrate, while res_high_po carries its own. Each generic piece therefore carries an estimate of 0.106 fF/um2 of area and 0.055 fF/um of edge (the kit's Magic extraction rules for poly over field), split over its two ends. The generic pieces are drawn at W = 0.5 um and carry 2.92 pF in all at R0 of 2.8 Mohm, 2.04 pF at 1.96 Mohm before the impedance scaling and 1.78 pF before the whole base became the trim section. At W = 1 um they carried 5.0 pF, which left the count window after a code step 0.35 % off at tt. At W = 0.35 um the width tolerance of the film moved R at the resistor corners far enough to cut the code-range margin at ss_cold to 19.3 % (Snarl design notes, Section 4). The trim section holds most of the generic poly, and at the ground end its capacitance sees only a small share of Vr, so it loads the bias loop least.

The DAC figures are listed in the following table (dac bench of the signoff run of signoff/snarl.toml; the DAC is a schematic).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R at code 28 (Mohm) | | 2.803 | 3.120 | 2.471 |
| Worst DNL (LSB) | 0.1 | 0.042 | 0.037 | 0.050 |
| Monotonic | yes | yes | yes | yes |
| TC of the string at code 28, TC bits 5 (ppm/C) | | 592 | 598 | 590 |
| TC range of the TC bits, code 0 to 15, at code 28 (ppm/C) | | 515 to 747 | 516 to 754 | 514 to 744 |
| Carry on-resistance, code 31 to 32 (units) | 0.1 | 0.048 | 0.042 | 0.056 |
| Off leakage of the open switches (pA) | 10 | 0.25 | 0.003 | 4.9 |
| R shift when the TC bits go from 5 to 15 at 27 C (%) | | 0.00 | 3.25 | -1.58 |

The last row is why the TC bits must be set before calibration. The kit's resistor corners move the two films by different amounts, and the generic pieces add the film's width tolerance, so a TC bit keeps the resistance only at nominal sheet resistance. At W = 1 um the shift was 1.6 % at ss_cold.

## 7. Calibration logic

snarl_cal is synthesisable SystemVerilog (rtl/snarl_cal.sv). All flip-flops run on clk_ref, among them the hold flop, which is high in reset. The search registers are clocked through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), which closes when done rises and opens again only for the counts of the TC search, so after calibration only the leakage of the logic remains. The frequency search and the TC search never run at once, so they share one count window, and the registers of the search that are idle during the TC search hold its readings. Every simulation of the logic, in ngspice through d_cosim and in Icarus, runs the kit's functional model of that cell, which rtl/kit_cells.py extracts from the kit at build time.

The logic is checked by a self-checking Icarus testbench around the period model of Section 9 (`signoff sim signoff/snarl.toml logic`, benches/logic_tb.sv). It has 422 cases with the present model, because the number of codes within the swept range follows the model's period against code. Starting periods from 0.70 to 1.55 times nominal at code 32 are swept in steps of 0.0125, points beyond the code range must end with fail, a slow mismatch sample at ss_cold starts at 1.505 times (the range bench's code-32 period at ss_cold, three sigma of comparator_mismatch slower), and for every code within that range a part is placed just above and just below its keep threshold. The failure cases are a target below code 0 and above code 63, a clk_osc that never starts or stops within a count window, a missing clk_ref, rst_n asserted mid-search and released again, an oscillator that starts 100 us to 1 ms after reset release, and rst_n released at 41 phases around the clock pulse. The 26 cases of the TC search drive the model's temperature and a part's own period TC of -80 to +80 ppm/C with the readings in both orders, and check that the TC code lands within one step of the code that flattens the model between the readings and that the rerun calibrates within 1.5 % and 40 periods. They also cover a slow and a fast part, readings on the 30 C and midpoint limits and beyond them, corrections beyond the span at both ends and past 16 steps, a count that saturates, clk_osc stopping during a count, samples during the search, a count and the rerun, and rst_n reloading tc_in. A monitor checks every division against the formula in integers. A monitor checks hold in every case: high in reset and through the first window at code 32, low from the first code step until done and during a TC rerun, high with done. A separate reset test (benches/logic_reset_tb.sv) samples code, tc, done, fail, tc_done, tc_fail and hold at points during and after reset, clocked and unclocked and during a TC count, and counts unknown bits. The results are listed in the following table (logic bench of the signoff run of signoff/snarl.toml).

| Figure | Limit | Result |
|---|---|---|
| Failed checks | 0 | 0 |
| Worst calibrated error on the model (%) | 1.5 | 1.23 |
| Worst periods from reset release to done, in nominal periods | 40 | 33.9 |
| Unknown output bits after reset | 0 | 0 |

The logic goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (`signoff sim signoff/snarl.toml flow`, benches/flow.py). The flow repairs against the ss_n40C_1v60 and ff_n40C_1v95 views. The bench times the routed design with its extracted parasitics (the flow's SPEF, without which the bench fails) in OpenSTA with each view loaded alone, and with ss_100C_1v60 as well, so that the slow views bracket -20 to 70 C at 1.6 V. The kit has no fast view at 2.0 V, and the 5 % early derate covers the 50 mV between 1.95 V and 2.0 V. rst_n and clk_osc are asynchronous inputs behind synchronisers and are not timed. The flow's own LVS step fails as installed, so LVS of the logic is not checked. The results are listed in the following table (flow bench of the signoff run of signoff/snarl.toml). The hold slack at the fast view is small but positive, on top of 0.2 ns of clock uncertainty and the derate.

| Figure | Limit | Result |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst setup slack, slow and fast views, 5 % derate (ns) | 0 | 194.94 (ss_n40C_1v60) |
| Worst hold slack, slow and fast views, 5 % derate (ns) | 0 | 0.095 (ff_n40C_1v95) |
| Clock-gating cells in the netlist, latch cells | 1, 0 | 1, 0 |
| Standard cells (fill, tap and decap excluded) | | 1899 |
| Cell area (um2) | | 12967 |
| Leakage at tt, 25 C, 1.8 V (nW) | | 5.5 |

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

After a frequency calibration that passed, the first tc_sample opens the clock gate and counts clk_ref cycles over 256 oscillator periods (about 31 250 counts in 16 bits), with the amplifier in hold as the timer runs. The count N_a is stored with the reading T_a, and the gate closes again. The second tc_sample, at another temperature, gives N_b and T_b. The logic then computes the correction delta = round((N_b − N_a)·(42 + code)·TC_SCALE/(N_a·(T_b − T_a))) by serial division, where TC_SCALE = 922 is 1/(70·K0) and K0 = 15.497 ppm/C is the period TC of one step at code 28 (tc_step_ppm of the dac bench at tt). The new TC code is the present one less delta. The logic then lowers done, which takes the amplifier out of hold, and runs the frequency search again from code 32 with the new TC bits, because a TC step moves R at the resistor corners. tc_done rises with done at its end. A correction beyond the span is held at code 0 or 15 and flagged by tc_fail, because the end code leaves the part nearer zero TC than the code it had (Snarl design notes, Section 10). The reference clock must run from the first tc_sample until tc_done.

A pair of readings less than 30 C apart, or with its midpoint outside 10 to 40 C, is refused at the second tc_sample, because the arch of the curve tilts a slope that is measured near one end of the range. A count that saturates, or 2048 clk_ref cycles without a clk_osc edge during a count, also ends the search. In each of these cases tc_done and tc_fail rise and the codes are kept. A tc_sample is ignored before the frequency calibration is done, while fail is high, during a count, during the rerun and after tc_done until the next rst_n. If the rerun itself fails, fail rises with done and tc_done, and tc_fail stays low.

The span from the design code reaches 5 steps below it and 10 above, because the TC balance at the design point needs only a third of the base in generic poly. The span at the codes where the cal bench calibrates at each corner is listed in the following table (dac bench of the signoff run of signoff/snarl.toml, tc_step_ppm at that code and corner, times the steps).

| Corner | Calibrated code | One step at the nearest code the bench prints (ppm/C) | Span from the design code (ppm/C) |
|---|---|---|---|
| tt | 26 | 16.2 at code 25 | −81 to +162 |
| ss_cold | 12 | 20.7 at code 11 | −103 to +207 |
| ff_hot | 45 | 12.4 at code 44 | −62 to +124 |

The trim bench (`signoff sim signoff/snarl.toml trim`, a command bench on the extracted core) calibrates the transistor timer at 27 C and 1.8 V, simulates it at the calibrated code at 0 and 50 C, and feeds those periods as clk_osc to the TC search of rtl/snarl_cal.sv in Icarus (benches/trim_tb.sv) with the readings 0 and 50. The codes that the frequency search visits there follow the DAC's nominal ratio from the period at the calibrated code. The bench applies the TC code that the logic returns, calibrates the transistor timer again at 27 C and measures the box TC at -20, 0, 27, 50 and 70 C. The box TC before the search is taken at the same five temperatures, so it differs a little from the tc bench's figure of Section 4, which is taken at -20, 2.5, 27, 47.5 and 70 C. The results at the three corners are listed in the following table (trim bench of the signoff run of signoff/snarl.toml; the rows trim_box_tc and trim_box_tc_samples hold the box TC after the search within 100 ppm/C).

| Corner | Period TC, 0 to 50 C (ppm/C) | TC code after | Box TC before (ppm/C) | Box TC after (ppm/C) |
|---|---|---|---|---|
| tt | +1.6 | 5 | 33.4 | 33.4 |
| ss_cold | +92.5 | 0 | 87.7 | 49.4 |
| ff_hot | −66.1 | 10 | 73.5 | 32.1 |

The six fixed-seed mismatch samples at tt, the parts of box_tc_samples, are listed in the following table (row trim_box_tc_samples of the same run). None of them needs more than the span.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Calibrated code | 21 | 26 | 24 | 24 | 23 | 28 |
| Period TC, 0 to 50 C (ppm/C) | −174.9 | −37.2 | −72.5 | −61.6 | −43.2 | +48.9 |
| TC code after | 15 | 7 | 9 | 9 | 8 | 2 |
| Box TC before (ppm/C) | 182.9 | 57.8 | 90.1 | 81.9 | 54.9 | 54.7 |
| Box TC after (ppm/C) | 40.1 | 39.7 | 45.9 | 43.0 | 33.3 | 29.7 |

Samples at ss_cold and ff_hot (`signoff sim signoff/snarl.toml trim` at those corners) were not rerun on the scaled design. The frequency against temperature before and after the search for the sample whose box TC after it is the worst is plotted in doc/tc_trim.png, made by doc/plots.py from the signoff run. The logic bench covers the TC search around the period model (Section 7).

## 9. Period model

model/snarl_period.sv is a real-number SystemVerilog model of the timer. It is used where a transistor run would be too long, and it is the oscillator of the logic bench (Section 7). The period is the sum of the ramp time, the comparator delay, the buffer delay and the reset pulse, each a line in the DAC resistance R with a fixed part.

    period(code, tc, T) = (A_RC·R·C + TAU_RC_FIXED
                         + K_CMP·R·sqrt(C0·C/VT) + TAU_CMP_FIXED
                         + K_BUF·R/T + TAU_BUF_FIXED
                         + K_RST·R/T + TAU_RST_FIXED)·(1 + tc_extra·dT)

    R(code, tc, T) = R_BASE·(1 + (TC_BASE + (tc − TC_FIT)·TC_BASE_STEP)·dT) + sum over bits k of
                     R_SEGk·(1 + TC_SEG·dT) when bit k is high, R_SWk·(1 + TC_SW·dT) when it is low

Here dT is the temperature less the fit temperature, tc is the TC code (TC_FIT = 5, the design value), tc_extra is a part's own period TC, zero for the design and set by the logic bench's TC cases, VT = kT/q, and T is in kelvin in the buffer and reset terms. The ramp and the reference both scale with the bias current, so the ramp time is R·C. The comparator delay is the time that the integrating common-gate stage takes to slew its output node C0 on a ramp of slope I/C, and I = Vr/R with Vr proportional to VT, which gives the R·sqrt(C0·C/VT) dependence. The buffer and the reset pulse run on mirrored PTAT currents. None of the four parts is exactly proportional to R. The reset pulse runs from about 0.8 us at code 0 to 1.9 us at code 63 (model bench, ss_cold), and a model of the design before the scaling that held it constant and scaled the rest from one code was 0.76 to 0.90 % off at codes 8 and 56 (Snarl design notes, Section 8). Each period takes the code present at the end of the reset pulse, and the clock pulse lasts the reset time at that code.

The parameters come from block benches run by the model bench at the same corner, on the extracted core (`signoff sim signoff/snarl.toml model`, a command bench, which continuous integration runs as part of the signoff run). The DAC is simulated alone at codes 0, 1, 2, 4, 8, 16, 32 and 63 at the corner temperature and 20 C above it, which gives the base, each segment, the closed-switch resistance and the TC of each. The base alone at TC codes 0 and 15 at both temperatures gives TC_BASE_STEP. The capacitor array is charged by a 10 nA ramp. The comparator deck is run in the timer at codes 0, 21, 42 and 63, each part averaged over four periods, and the four parts are fitted as lines in R over those codes. A second run at code 0 with 30 fF more on the common-gate output gives C0 from the square-root law. The model is then run in Icarus at codes 12, 40 and 56, none of which is a fit code, and compared with the transistor timer at the same codes. At tt the bench also fails when a default of the module differs from its fit by more than 0.1 %, because the logic bench runs the defaults.

The fitted parameters are listed in the following table (model bench of the signoff run of signoff/snarl.toml). The segment of bit k is 2^k times that of bit 0 within 0.1 %.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_BASE (Mohm) | 1.682 | 1.883 | 1.479 |
| R_SEG0 (kohm) | 39.97 | 44.13 | 35.36 |
| R_SW, each closed switch (ohm) | 383 | 370 | 396 |
| TC_BASE, TC_SEG, TC_SW (ppm/C) | 657, 563, 4539 | 580, 468, 5294 | 650, 614, 3968 |
| TC_BASE_STEP, base TC per TC step (ppm/C) | 25.2 | 29.3 | 22.2 |
| C_INT (pF) | 6.99 | 7.87 | 6.16 |
| A_RC, TAU_RC_FIXED (us) | 1.024, -0.213 | 0.995, -0.248 | 1.046, -0.181 |
| C0 (fF) | 22.1 | 21.2 | 23.1 |
| K_CMP, TAU_CMP_FIXED (us) | 1.431, 0.374 | 1.512, 0.388 | 1.356, 0.355 |
| K_BUF (s·K/ohm), TAU_BUF_FIXED (us) | 2.55e-11, 0.030 | 3.27e-11, -0.003 | 6.4e-12, 0.071 |
| K_RST (s·K/ohm), TAU_RST_FIXED (us) | 1.27e-10, 0.046 | 1.04e-10, 0.047 | 1.38e-10, 0.083 |

The model and the transistors are compared in the following table. The limit of the specification is 1 % at three codes at each corner.

| Corner | Model at codes 12, 40, 56 (us) | Transistors at codes 12, 40, 56 (us) | Worst error (%) |
|---|---|---|---|
| tt | 24.387, 36.891, 44.032 | 24.409, 36.911, 44.007 | 0.090 |
| ss_cold | 30.484, 46.003, 54.865 | 30.489, 46.018, 54.855 | 0.033 |
| ff_hot | 19.089, 28.844, 34.414 | 19.111, 28.855, 34.368 | 0.135 |

The transistor periods and the splits are measured from 1.0 ms, 0.8 ms after the amplifier enters hold: at code 63 and 56 at ss_cold the scaled timer's bias takes about 0.8 ms to recover from the first period, and with the earlier waits the row read 16.8 % there (Snarl design notes, Section 12). The row also runs at fs_hot_rclow, where it reads 0.114 %. The buffer delay at ff_hot is nearly flat in R, so its fitted slope is small there. The period against code is plotted in doc/period_vs_code.png (doc/plots.py, from the model bench of the signoff run).

## 10. Layout

snarl_core (bias generator, amplifier, comparator and reset switch) is drawn in Magic by layout/snarl_core.tcl, which places the kit's device generators from one table of sizes, one of devices with their nets and one of bands, and wires them by coordinates. `make layout` builds the GDS from the script. The cell measures about 148 x 174 um (bounding box of 25 863 um2, the core_area figure of the signoff run of signoff/snarl.toml, against 22 092 um2 before the impedance scaling, whose longer resistors and hold segments need more room), and is shown in doc/snarl_core_layout.png (made by doc/layout_plot.py). The DAC, the capacitor array and the buffer are not drawn.

The three compensation MIMs form a row on top and drop their stubs through the first band. Below them lie three bands, each of two rows that face one routing channel, the upper row facing down and the lower row up. A channel holds one metal3 track per net, with the high-impedance nets (vx, the amplifier's mirror node, vbp_amp and voutp) next to their rows. Devices wider than 4 um are folded into equal fingers, and each compensation resistor into equal pieces of at most 110 um in a serpentine. The rows are listed in the following table, left to right, with "|" between groups.

| Band, row | Devices |
|---|---|
| 1, upper (PMOS) | dummy, M5c, M2c, M1c, dummy \| Mbp, Mcsp0 to Mcsp6, Mcsp15 to Mcsp17 \| Mhp |
| 1, lower (PMOS) | dummy, M2b, M1b, M5b, dummy \| Mcsp7 to Mcsp14, Mcsp18, Mcsp19 \| Mlk |
| 2, upper (PMOS, right-aligned) | dummy, M1a, M5a, M2a, dummy \| Md, Mc |
| 2, lower (NMOS, right-aligned) | Mla, Mlb \| Mhn, Msa, Msb \| Mcsn \| dummy, M6a, M4a, M3, M4b, M6b, dummy \| dummy, Mbs, Mb, Ma, Mas, dummy |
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

`make crossings` runs the short benches outside continuous integration at four corners where the specification's ranges cross (benches/crossings.toml, with fs_hot_rclow from the timer's configuration): ss_cold_rclow has slow transistors at 1.6 V and -20 C with low resistors and capacitors, ff_hot_lowv fast transistors at 1.6 V and 70 C with high ones, and ss_hot_rclow and fs_hot_rclow slow and fast-slow transistors at 2.0 V and 70 C with low ones. `make crossings` was not run in full on the scaled design. The runs that were made on it are listed in the following table (`signoff sim benches/crossings.toml` of the named bench at each crossing, extracted core, and, where marked, the scaling's own runs).

| Figure | Limit | ss_cold_rclow | ff_hot_lowv | ss_hot_rclow | fs_hot_rclow |
|---|---|---|---|---|---|
| Period change when the amplifier enters hold, code 28 (%) | ±0.1 (own row) | +0.642 | -0.136 | +0.428 | +0.386 |
| Period margin at code 0 and code 63 (%) | 19.5 | see Section 5 | see Section 5 | 49.4, 22.9 | 50.2, 21.9 |
| Bias loop phase margin, worst code, calibration and hold (deg), scaling's runs | 45 | 51.4, 51.5 | 46.9, 59.7 | not run | 54.8 in calibration (signoff run) |
| Count-window error after a code step (%), scaling's run | 0.2 | 0.130 | not run | not run | not run |
| Calibrated error, count_mode, power (signoff run) | 1.5, ±0.1, 200 | not run | not run | not run | 0.31 %, +0.289 %, 106.8 nW |

The hold bench misses its ±0.1 % at three crossings, for the cause given in Section 5; it stands in signoff/pending with the row count_mode.

The period spread over fixed-seed mismatch samples is 3.72 % at tt, up from 2.87 % before the impedance scaling, against the 1.5 % that the plan's 0.5 mV offset budget allows. Calibration absorbs its effect on the frequency, but not its effect on the TC, because an offset against the PTAT ramp is a CTAT time. The box TC and trim code of six fixed-seed samples at tt are listed in the following table (row box_tc_samples of the signoff run of signoff/snarl.toml, the tc bench with six samples at 1.8 V; `make mismatch` runs the same and was not run separately).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Box TC (ppm/C) | 182.8 | 57.8 | 89.0 | 86.1 | 54.9 | 55.0 |

Every sample lies within the 300 ppm/C of the specification before the TC trim, which the row box_tc_samples checks; the worst rose from 136.2 to 182.8 ppm/C with the scaling. The TC search brings all six within 29.7 to 45.9 ppm/C (Section 8).

## 12. Open items

Every row of the specification is built. The items that are not met stand in the sign-off's pending list (signoff/pending), each with its reason, and are listed in the following table.

| Item | Figure | Status |
|---|---|---|
| Period spread over 12 mismatch samples (comparator_mismatch) | 0.0372 sigma/mean against 0.015, signoff run | Out of reach in this topology after the ten attempts recorded in signoff/attempts and the Snarl design notes, Section 7; the scaling raised it from 0.0287 |
| Period after done against the count window at the final code (count_mode) | -0.064, -0.490, +0.112 and +0.289 % at tt, ss_cold, ff_hot and fs_hot_rclow against ±0.1 %, signoff run | Out of reach after five recorded attempts (Snarl design notes, Section 11) |
| Period change when the amplifier enters hold at the crossings | +0.642, -0.136, +0.428 and +0.386 % against ±0.1 %, hold bench at the crossings | Met at the three corners of the signoff run; same cause as count_mode |
| 4 MHz reference in the cal bench | a digital table that reaches only the logic | An analog clock through a bridge made each run about six times longer |
| 1.2 V retention mode | not built | Later work of the specification |

`signoff run signoff/snarl.toml` ends in SIGNOFF OPEN in continuous integration. Every other row and the five planted faults pass, and comparator_mismatch and count_mode stand as unmet and out of reach with their attempt records, so the timer is not signed off. The release run (`--release`) was not repeated on this design.

## 13. Continuous integration

Continuous integration runs `bash .ci/run` in a fresh clone: the Python packages, pytest, the build of the logic's simulation image and the core's GDS, then `signoff run` on signoff/core.toml and on signoff/snarl.toml, and the pending list. The planted faults are six [[fault]] entries. In the circuits, the start-up branch's gate is grounded (judged once on each start-up row) and a DAC segment is built of 15 units. In the logic, the nearer-code choice is reversed and the TC correction's sign is reversed (all five in signoff/snarl.toml). In the layout, M4b is wired as a third unit of M6 (signoff/core.toml). The time of each stage on a clean clone with 8 cores is listed in the following table (one run of .ci/run with an empty HOME and the shared folder beside the clone; stage times as the tools report them, the whole run from the wall clock). The corner fs_hot_rclow, which the row count_mode adds and at which the rows of the specification run too, and the longer waits of the model bench are in it. A first run of the same design with other simulations beside it on the machine took 20 min 14 s.

| Stage | Time |
|---|---|
| Python packages and pytest (162 tests) | 18 s |
| signoff run of signoff/core.toml | 13 s |
| signoff run of signoff/snarl.toml, rows | 13 min 4 s |
| signoff run of signoff/snarl.toml, planted faults | 40 s |
| Whole run | 14 min 12 s |

The trim bench is the longest command bench, 2.7 to 4.1 minutes for each of its nine runs (three corners and six samples at tt), and the flow bench takes about 3.7 minutes.
