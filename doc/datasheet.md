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
- The TC bits must be set before rst_n is released. Any later change needs a new calibration. A TC bit moves current between generic and high poly of equal resistance, so the resistance stays put only at nominal sheet resistances and 27 C. The two films have separate tolerances. At the ss_cold corner, setting the bits from 6 to 15 after calibration moves the DAC resistance by 2.4 % (Section 6) while done stays high.

## 3. Operation

The supply ramps with code 32 applied and rst_n low. The start-up branch pulls the compensation node of vbp down until the bias runs and then turns itself off. Two clk_ref cycles after rst_n rises the search starts at code 32. Each step lets one oscillator period pass for settling and counts clk_ref cycles over the next four periods in a 10-bit saturating counter. A trial bit is kept when the count is 488 or less. The decision is taken right after the window's last edge, and the next trial code is applied at once. After six steps the logic compares the counts of the last kept and the last dropped trial, which belong to two adjacent codes, and applies the code whose count lies nearer 488. done then rises and the clock gate closes.

When every trial is dropped, code 0 is never measured, and code 1 is applied if its count lies within half a step (5.5 counts) above 488. fail rises with done when every trial was kept and the count at code 63 still lies more than 7 counts below 488, when every trial was dropped and the count at code 1 lies more than 18 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles. The clk_osc synchroniser resets high, so a clock pulse that is already high when rst_n is released is not taken for an edge.

## 4. Characteristics

The figures below are simulated with the kit's device models. The extracted column simulates the drawn snarl_core with its capacitance extraction, and the DAC, the capacitor and the buffer as schematics with estimated wire loads between them (signoff run of signoff/snarl.toml, which continuous integration runs). The schematic column simulates the same netlists with the schematic of snarl_core (`make schematic`, which runs `signoff sim --schematic`). Note that C0 is trimmed for the extracted core, which carries about 30 fF more on the CG output, so the schematic is shown for comparison only and misses rows that the drawn core meets. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low).

The characteristics are listed in the following table, as schematic / extracted.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.12 / 0.19 | 0.33 / 0.05 | 0.34 / 0.36 |
| Calibrated code | | 34 / 25 | 18 / 11 | 56 / 45 |
| Worst error over three mismatch samples (%) | 1.5 | not run / 0.87 | not run | not run |
| Periods from reset release to done | 40 | 30.4 / 29.4 | 31.2 / 31.2 | 27.4 / 28.8 |
| Power after done, reference clock stopped (nW) | 200 at tt (100 stretch) | 136.9 / 160.2 | 109.6 / 129.3 | 174.9 / 197.9 |
| Leakage of the routed logic after done, OpenROAD flow (nW) | | 2.2 | not run | not run |
| Clock pulse width (us) | 1.0 | 2.84 / 2.86 | 2.54 / 2.55 | 3.16 / 3.16 |
| Box TC over -20 to 70 C after trim at 27 C (ppm/C) | 300 (120 stretch at tt) | 203.3 / 42.1 | 220.2 / 51.3 | 180.2 / 71.5 |
| Frequency change across 1.6 to 2.0 V at 27 C, (max - min)/f(1.8 V) (%) | 3 | 2.01 / 1.70 | 1.71 / 1.68 | 2.27 / 1.60 |
| Period at code 28 (us) | | 31.79 (extracted) | 40.08 (extracted) | 24.72 (extracted) |
| Comparator delay kappa·tau1 at code 28 (us) | | 5.82 / 9.72 | 8.14 / 13.30 | 4.16 / 7.10 |
| Rise of kappa·tau1 per fF more on the CG output (us/fF) | | 0.128 (extracted) | 0.177 (extracted) | 0.093 (extracted) |
| CTAT share of the period | 0.29 to 0.53 | 0.24 / 0.34 | 0.26 / 0.36 | 0.23 / 0.33 |
| Period spread over 12 mismatch samples, sigma/mean | 0.015 (own row) | not run / 0.065 | not run | not run |
| Period jitter, .noise estimate (ns rms) | reported | 29.1 / 21.1 | 34.1 / 26.2 | 24.8 / 16.9 |

The box TC and the supply figure are rows on the extracted core. The supply figure is the whole change across the range, the highest less the lowest of the frequencies at 1.6, 1.8 and 2.0 V over the frequency at 1.8 V. The power after done rose from 119 nW to 160 nW at tt because the amplifier inputs were widened for code-step settling on the extracted core (Section 5). It is within the 200 nW of the specification at tt, and it misses the 100 nW stretch. The calibration logic adds its leakage, 2.2 nW at tt from the routed design (Section 7). The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench freezes the comparator at its trip point, refers the common-gate output noise above the oscillation frequency to time through the stage gain and the ramp slope, and adds the kT/C noise that the reset leaves on C. It also checks that the kit's poly resistors make their 4kTR noise in .noise.

The supply current is split by block in the following table, at code 28 and TC bits 6, averaged over ten whole periods after start-up, as schematic / extracted. The schematic figures come from `make power` (signoff sim of benches/power.toml with --schematic) and the extracted ones from `signoff sim signoff/snarl.toml power` at each corner. The deck gives the core, the buffer and the DAC's switch drivers each their own supply. The cal bench measures at the calibrated code, whose lower R draws more current, so its power at tt (160.2 nW at code 25) lies above the 152.9 nW here.

| Current (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core | 72.70 / 75.73 | 54.27 / 56.78 | 95.59 / 99.14 |
| Buffer chain | 9.83 / 9.16 | 4.22 / 3.89 | 22.89 / 21.13 |
| DAC switch drivers | 0.03 / 0.03 | 0.02 / 0.02 | 0.05 / 0.05 |
| Total | 82.56 / 84.92 | 58.52 / 60.69 | 118.54 / 120.32 |
| Power (nW) | 148.6 / 152.9 | 93.6 / 97.1 | 237.1 / 240.6 |

The core's current is split by branch in the following table (`make power`, schematic core, device currents averaged over the same ten periods). The branches add up to the core's supply current within 0.002 % at every corner. Each amplifier branch carries about 1.38 I at tt, so the amplifier draws 44 % of the core.

| Branch (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mirror M1 | 11.49 | 8.79 | 14.86 |
| Mirror M2 | 11.49 | 8.79 | 14.86 |
| C-branch M5 | 11.51 | 8.80 | 14.88 |
| Amplifier, output branch | 15.86 | 11.48 | 21.21 |
| Amplifier, mirror branch | 15.84 | 11.46 | 21.18 |
| Copy of vbp for the CS stage and the buffer | 3.35 | 2.70 | 4.15 |
| CS stage | 3.16 | 2.25 | 4.45 |
| Start-up branch | under 0.001 | under 0.001 | under 0.001 |

The frequency after the trim is plotted against temperature in doc/freq_vs_temp.png, and the calibration search at tt in doc/calibration_tt.png. The period against code from the model and the transistors is in doc/period_vs_code.png (Section 8). All three are made by doc/plots.py from the signoff run of signoff/snarl.toml, on the extracted core.

## 5. Start-up and stability

The start-up and loop figures are listed in the following table, as schematic / extracted. The loop bench breaks the loop between vbp_amp and vbp by two AC runs of double injection at codes 0, 31 and 63, so the amplifier keeps its real load, and reports the worst margin.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias and clock established after a 10 us ramp (us) | 1000 | 101.1 / 99.0 | 118.2 / 198.4 | 68.5 / 117.0 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 / 0 | 0 / 0 | 0 / 0 |
| Final Vr after the 10 us ramp, and n·VT·ln 2 for n = 1.26 (mV), extracted | 17.9 to 26.9 at tt | 22.51, 22.59 | 19.17, 19.05 | 25.67, 25.83 |
| Final period over R·C of replicas at code 32, extracted | 1.34 to 2.23 | 1.530 | 1.540 | 1.526 |
| Bias loop phase margin, worst of codes 0, 31 and 63 (deg) | 45 | 50.9 / 54.7 | 52.6 / 55.8 | 49.9 / 52.8 |
| Bias loop phase margin at codes 0, 31 and 63, extracted (deg) | | 60.4, 60.4, 54.7 | 62.2, 61.8, 55.8 | 58.9, 58.3, 52.8 |
| Bias loop crossover at codes 0, 31 and 63, extracted (kHz) | 30 at code 31 | 93, 45, 29 | 80, 38, 25 | 107, 53, 35 |
| Count-window error after a code step, worse of 32 to 16 and 32 to 48 (%) | 0.2 | 0.059 / 0.115 | 0.058 / 0.098 | 0.053 / 0.127 |
| Period margin at code 0 below the target (%) | 19.5 (own row) | 44.5 / 36.9 | 29.6 / 20.1 | 56.8 / 51.0 |
| Period margin at code 63 above the target (%) | 19.5 (own row) | 37.7 / 55.4 | 72.8 / 95.5 | 7.4 / 20.5 |

The start-up branch holds the compensation node low until vbn has risen, and each amplifier branch is limited by an NMOS on vbn so that the amplifier cannot override it. On a 1 ms ramp the bias has settled before the ramp ends. Both start-up benches also judge the final state against the design, so that a bias resting in a wrong state for the whole record fails. The final Vr, averaged over the last three periods, must lie within n·VT·ln 2 for n of 1.0 to 1.5 at the corner's temperature, and the final period within 1.34 to 2.23 times R·C, from A_RC of 0.95 to 1.05 and the CTAT share of 0.29 to 0.53. R at code 32 and C are measured in the same run from a second DAC and a second capacitor array fed by 10 nA. The Vr window's lower end at tt is 17.9 mV, while the state near 1 nA once seen in the design (Snarl design notes, Section 1) leaves Vr near 2 mV. The loop is compensated by 0.52 Mohm and 9.7 pF from vbp to vdd. The DAC's generic poly carries its estimated capacitance to the substrate in every run (Section 6). The extracted core carries more capacitance on the compensation node and on vbp than the schematic, which moves the loop's zero and gives the drawn core its larger margin. The code-range margins are three times the measured period spread of 6.5 %, so that a part three sigma off still has a code on each side of the target.

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. A fixed base of 0.1 R0 (R0 = 1.96 Mohm) sits at the top. Binary segments of 1 to 32 units of 0.9/63 R0 (28.0 kohm) follow, each bypassed by an NMOS switch when its bit is low, and the TC-trim section of half R0 sits at the ground end. So R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.1 of its resistance. The TC bits move 1, 2, 4 and 8 fifteenths of the trim section between the two films, so the section's generic share is 0.4 at the design value 6. The netlist is generated by blocks/gen_rdac.py.

The kit's model of res_generic_po has no capacitance to the substrate, while res_high_po carries its own. Each generic piece therefore carries an estimate of 0.106 fF/um2 of area and 0.055 fF/um of edge (the kit's Magic extraction rules for poly over field), split over its two ends. The generic pieces are drawn at W = 0.5 um and carry 1.78 pF in all. At W = 1 um they carried 5.0 pF, which left the count window after a code step 0.35 % off at tt. At W = 0.35 um the width tolerance of the film moved R at the resistor corners far enough to cut the code-range margin at ss_cold to 19.3 % (Snarl design notes, Section 4). The trim section holds most of the generic poly, and at the ground end its capacitance sees only a small share of Vr, so it loads the bias loop least.

The DAC figures are listed in the following table (dac bench of the signoff run of signoff/snarl.toml; the DAC is a schematic).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R at code 28 (Mohm) | | 1.963 | 2.186 | 1.731 |
| Worst DNL (LSB) | 0.1 | 0.059 | 0.052 | 0.070 |
| Monotonic | yes | yes | yes | yes |
| TC of the string at code 28, TC bits 6 (ppm/C) | | 597 | 604 | 594 |
| TC range of the TC bits, code 0 to 15 (ppm/C) | | 520 to 714 | 522 to 722 | 519 to 710 |
| Carry on-resistance, code 31 to 32 (units) | 0.1 | 0.068 | 0.059 | 0.080 |
| Off leakage of the open switches (pA) | 10 | 0.20 | 0.002 | 3.8 |
| R shift when the TC bits go from 6 to 15 at 27 C (%) | | 0.00 | 2.44 | -1.19 |

The last row is why the TC bits must be set before calibration. The kit's resistor corners move the two films by different amounts, and the generic pieces add the film's width tolerance, so a TC bit keeps the resistance only at nominal sheet resistance. At W = 1 um the shift was 1.6 % at ss_cold.

## 7. Calibration logic

snarl_cal is synthesisable SystemVerilog (rtl/snarl_cal.sv). All 68 flip-flops run on clk_ref. The search registers are clocked through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), which closes when done rises, so after calibration only the leakage of the logic remains. Every simulation of the logic, in ngspice through d_cosim and in Icarus, runs the kit's functional model of that cell, which rtl/kit_cells.py extracts from the kit at build time.

The logic is checked by a self-checking Icarus testbench around the period model of Section 8 (`signoff sim signoff/snarl.toml logic`, benches/logic_tb.sv). It has 295 cases with the present model, because the number of codes within the swept range follows the model's period against code. Starting periods from 0.75 to 1.25 times nominal are swept in 41 steps, and for every code within that range a part is placed just above and just below its keep threshold. The failure cases are a target below code 0 and above code 63, a clk_osc that never starts or stops within a count window, a missing clk_ref, rst_n asserted mid-search and released again, an oscillator that starts 100 us to 1 ms after reset release, and rst_n released at 41 phases around the clock pulse. A separate reset test (benches/logic_reset_tb.sv) samples code, done and fail at 110 points during and after reset, clocked and unclocked, and counts unknown bits. The results are listed in the following table (logic bench of the signoff run of signoff/snarl.toml).

| Figure | Limit | Result |
|---|---|---|
| Failed checks | 0 | 0 |
| Worst calibrated error on the model (%) | 1.5 | 0.86 |
| Worst periods from reset release to done, in nominal periods | 40 | 32.1 |
| Unknown output bits after reset | 0 | 0 |

The logic goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (`signoff sim signoff/snarl.toml flow`, benches/flow.py). The flow repairs against the ss_n40C_1v60 and ff_n40C_1v95 views. The bench times the routed design with its extracted parasitics (the flow's SPEF, without which the bench fails) in OpenSTA with each view loaded alone, and with ss_100C_1v60 as well, so that the slow views bracket -20 to 70 C at 1.6 V. The kit has no fast view at 2.0 V, and the 5 % early derate covers the 50 mV between 1.95 V and 2.0 V. rst_n and clk_osc are asynchronous inputs behind synchronisers and are not timed. The flow's own LVS step fails as installed, so LVS of the logic is not checked. The results are listed in the following table (flow bench of the signoff run of signoff/snarl.toml). The hold slack at the fast view is small but positive, on top of 0.2 ns of clock uncertainty and the derate.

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

model/snarl_period.sv is a real-number SystemVerilog model of the timer. It is used where a transistor run would be too long, and it is the oscillator of the logic bench (Section 7). The period is the sum of the ramp time, the comparator delay, the buffer delay and the reset pulse, each a line in the DAC resistance R with a fixed part.

    period(code, T) = A_RC·R·C + TAU_RC_FIXED
                    + K_CMP·R·sqrt(C0·C/VT) + TAU_CMP_FIXED
                    + K_BUF·R/T + TAU_BUF_FIXED
                    + K_RST·R/T + TAU_RST_FIXED

    R(code, T) = R_BASE·(1 + TC_BASE·dT) + sum over bits k of
                 R_SEGk·(1 + TC_SEG·dT) when bit k is high, R_SWk·(1 + TC_SW·dT) when it is low

Here dT is the temperature less the fit temperature, VT = kT/q, and T is in kelvin in the buffer and reset terms. The ramp and the reference both scale with the bias current, so the ramp time is R·C. The comparator delay is the time that the integrating common-gate stage takes to slew its output node C0 on a ramp of slope I/C, and I = Vr/R with Vr proportional to VT, which gives the R·sqrt(C0·C/VT) dependence. The buffer and the reset pulse run on mirrored PTAT currents. None of the four parts is exactly proportional to R. The reset pulse runs from 0.62 us at code 0 to 1.43 us at code 63 at tt, and a model that held it constant and scaled the rest from one code was 0.76 to 0.90 % off at codes 8 and 56 (Snarl design notes, Section 8). Each period takes the code present at the end of the reset pulse, and the clock pulse lasts the reset time at that code.

The parameters come from block benches run by the model bench at the same corner, on the extracted core (`signoff sim signoff/snarl.toml model`, a command bench, which continuous integration runs as part of the signoff run). The DAC is simulated alone at codes 0, 1, 2, 4, 8, 16, 32 and 63 at the corner temperature and 20 C above it, which gives the base, each segment, the closed-switch resistance and the TC of each. The capacitor array is charged by a 10 nA ramp. The comparator deck is run in the timer at codes 0, 21, 42 and 63, each part averaged over four periods, and the four parts are fitted as lines in R over those codes. A second run at code 0 with 30 fF more on the common-gate output gives C0 from the square-root law. The model is then run in Icarus at codes 12, 40 and 56, none of which is a fit code, and compared with the transistor timer at the same codes. At tt the bench also fails when a default of the module differs from its fit by more than 0.1 %, because the logic bench runs the defaults.

The fitted parameters are listed in the following table (model bench of the signoff run of signoff/snarl.toml). The segment of bit k is 2^k times that of bit 0 within 0.1 %.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_BASE (Mohm) | 1.178 | 1.320 | 1.036 |
| R_SEG0 (kohm) | 27.98 | 30.89 | 24.74 |
| R_SW, each closed switch (ohm) | 381 | 367 | 394 |
| TC_BASE, TC_SEG, TC_SW (ppm/C) | 665, 560, 4535 | 588, 466, 5292 | 692, 621, 3965 |
| C_INT (pF) | 10.59 | 11.90 | 9.35 |
| A_RC, TAU_RC_FIXED (us) | 1.012, -0.107 | 0.983, -0.069 | 1.033, -0.070 |
| C0 (fF) | 29.3 | 30.0 | 28.7 |
| K_CMP, TAU_CMP_FIXED (us) | 1.369, 0.392 | 1.462, 0.350 | 1.284, 0.382 |
| K_BUF (s·K/ohm), TAU_BUF_FIXED (us) | 2.22e-11, 0.039 | 3.20e-11, 0.019 | -0.29e-11, 0.077 |
| K_RST (s·K/ohm), TAU_RST_FIXED (us) | 1.38e-10, 0.079 | 1.04e-10, 0.101 | 1.58e-10, 0.107 |

The model and the transistors are compared in the following table. The limit of the specification is 1 % at three codes at each corner.

| Corner | Model at codes 12, 40, 56 (us) | Transistors at codes 12, 40, 56 (us) | Worst error (%) |
|---|---|---|---|
| tt | 24.623, 37.155, 44.310 | 24.638, 37.186, 44.307 | 0.083 |
| ss_cold | 31.091, 46.789, 55.752 | 31.095, 46.809, 55.769 | 0.044 |
| ff_hot | 19.141, 28.830, 34.362 | 19.156, 28.892, 34.364 | 0.214 |

The buffer delay at ff_hot is nearly flat in R, so its fitted slope is slightly negative there. The period against code is plotted in doc/period_vs_code.png (doc/plots.py, from the model bench of the signoff run).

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

The short benches were also run outside continuous integration at two corners where the specification's ranges cross, on the extracted core, by `make crossings` (signoff sim of benches/crossings.toml), with the DAC at W = 0.5. `make crossings` ends with a failure, because the period spread misses its row there as it does at tt. ss_cold_rclow has slow transistors at 1.6 V and -20 C with low resistors and capacitors. ff_hot_lowv has fast transistors at 1.6 V and 70 C with high resistors and capacitors. The results are listed in the following table.

| Figure | Limit | ss_cold_rclow | ff_hot_lowv |
|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.06 | 0.17 |
| Worst error over three mismatch samples (%) | 1.5 | 0.35 | 0.79 |
| Periods from reset release to done | 40 | 28.6 | 31.6 |
| Power after done (nW) | 200 | 106.8 | 163.2 |
| Clock pulse width (us) | 1.0 | 2.54 | 2.42 |
| Start-up after a 10 us ramp (us) | 1000 | 141.4 | 153.0 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 | 0 |
| Bias loop phase margin, worst code (deg) | 45 | 48.2 | 60.3 |
| Count-window error after a code step (%) | 0.2 | 0.140 | 0.105 |
| Period margin at code 0 and code 63 (%) | 19.5 | 50.6, 20.2 | 21.8, 93.0 |
| CTAT share of the period | 0.29 to 0.53 | 0.40 | 0.30 |
| Period spread over 12 mismatch samples | 0.015 | 0.074 | 0.058 |
| Worst DNL (LSB) | 0.1 | 0.069 | 0.065 |
| Period jitter, .noise estimate (ns rms) | reported | 17.8 | 24.8 |

The period spread over fixed-seed mismatch samples is 6.5 % at tt, against the 1.5 % that the plan's 0.5 mV offset budget allows. Calibration absorbs its effect on the frequency, but not its effect on the TC, because an offset against the PTAT ramp is a CTAT time. The box TC and trim code of six fixed-seed samples at tt are listed in the following table (`make mismatch`, seed 1, on the extracted core with the DAC at W = 0.5).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Trim code | 24 | 25 | 33 | 35 | 30 | 27 |
| Box TC (ppm/C) | 39.3 | 32.1 | 330.4 | 406.4 | 249.1 | 155.1 |

Two of the six samples exceed the 300 ppm/C of the specification before TC trim. The TC bits span about ±95 ppm/C, so they cannot bring such a part back. This stands on the pending list.

## 11. Open items

Every row of the specification is built. The items that are not met stand in the sign-off's pending list (signoff/pending), each with its reason, and are listed in the following table.

| Item | Figure | Status |
|---|---|---|
| Period spread over 12 mismatch samples (comparator_mismatch) | 0.065 sigma/mean against 0.015, signoff run | Out of reach in this topology after the attempts recorded in signoff/attempts and the Snarl design notes, Section 7 |
| Box TC of mismatch samples before TC trim | 330 and 406 ppm/C in two of six samples, make mismatch | The offset is a CTAT time and the TC bits span about ±95 ppm/C |
| Power stretch row | 160.2 nW at tt against 100 nW, signoff run | A stretch row, which gates nothing |
| 4 MHz reference in the cal bench | a digital table that reaches only the logic | An analog clock through a bridge made each run about six times longer |

`signoff run signoff/snarl.toml` ends in SIGNOFF OPEN in continuous integration. Every other row and the four planted faults pass, and comparator_mismatch stands as unmet and out of reach with its attempt records, so the timer is not signed off. The release run (`--release`) was not repeated on this design.
