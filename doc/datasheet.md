# Snarl 32.768 kHz sleep timer, datasheet

## 1. Description

Snarl is a 32.768 kHz relaxation oscillator for the always-on domain of a sensor chip in SKY130, built with 1.8 V devices. A subthreshold PTAT beta-multiplier (beta = 2) sets a current of about 12 nA at tt and a reference of about 22 mV across a 6-bit resistor DAC of generic and high-resistance poly. A mirrored copy of the current charges a 10.6 pF MIM capacitor, and a common-gate comparator that reuses the bias branches trips when the capacitor reaches the reference. A small common-source stage that switches at the common-gate output level cancels tau_SW, so the comparator adds a CTAT delay of about 0.39 of the period at tt, which offsets the PTAT RC time (Jiang et al., "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability", Sections II and III). The common-gate output has a very high impedance, so the comparator integrates the ramp and its delay grows about as the square root of R·C·C0/VT. Its TC is therefore alpha_R - 1/(2T), and the balance is alpha_R = f_c/(2 T0) rather than f_c/T0 (Section II-B of the paper assumes kappa near 1). A starved buffer chain turns the trip into a reset pulse for the capacitor and a clock pulse.

After power-up, the calibration logic counts the chip's 4 MHz crystal clock over four oscillator periods and binary-searches the frequency code against a target of 488 counts. It raises done within about 31 periods and then stops its own clock.

## 2. Ports

The ports of the timer, snarl_osc, are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| code0 to code5 | input | Frequency code, code5 is the MSB. A higher code gives a longer period. |
| tc0 to tc3 | input | TC-ratio bits. The design value is 6 (tc1 and tc2 high). |
| clk | output | One high pulse of 2.2 to 3.0 us each period |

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

fail rises with done when every trial was kept and the count at code 63 still lies more than 7 counts below 488, when every trial was dropped and the count at code 1 lies more than 18 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles.

## 4. Characteristics

The figures below come from the runs named beside them. All are simulated on the schematic with the kit's device models and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low).

The characteristics are listed in the following table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.44 | 0.48 | 0.13 |
| Calibrated code | | 29 | 13 | 50 |
| Worst calibrated error over three mismatch samples (%) | 1.5 | 0.44 | not run | not run |
| Periods from reset release to done | 40 | 28.2 | 30.6 | 29.4 |
| Power after done, reference clock stopped (nW) | 200 (100 stretch) | 119.1 | 97.2 | 153.5 |
| Clock pulse width (us) | 1.0 | 2.63 | 2.32 | 2.96 |
| Box TC over -20 to 70 C after trim at 27 C (ppm/C) | 300 (120 stretch) | 88.3 | 78.1 | 112.2 |
| Frequency change over 1.6 to 2.0 V at 27 C (%) | 3 | 0.95 | 0.84 | 1.09 |
| Period at code 28 (us) | | 30.23 | 38.51 | 23.33 |
| Comparator delay kappa·tau1 at code 28 (us) | | 10.63 | 15.39 | 7.31 |
| Rise of kappa·tau1 for 30 fF more on the CG output (us/fF) | | 0.103 | 0.140 | 0.076 |
| CTAT share of the period | 0.29 to 0.53 | 0.39 | 0.43 | 0.36 |
| Period jitter, .noise estimate (ns rms) | reported | 18.2 | 22.5 | 14.7 |

All figures come from `signoff run signoff/snarl.toml`: the cal, tc, supply, comp and jitter benches. The box TC and the supply figure are rows on the extracted core. They are taken on the schematic until the core is drawn. The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench freezes the comparator at its trip point, refers the common-gate output noise above the oscillation frequency to time through the stage gain and the ramp slope, and adds the kT/C noise that the reset leaves on C. It also checks that the kit's poly resistors make their 4kTR noise in .noise.

The frequency after the trim is plotted against temperature in doc/freq_vs_temp.png, and the calibration search at tt in doc/calibration_tt.png. Both are made by doc/plots.py from the same run.

## 5. Start-up and stability

The start-up and loop figures are listed in the following table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias and clock established after a 10 us ramp (us) | 1000 | 33.3 | 67.6 | 26.4 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 | 0 | 0 |
| Bias loop phase margin (deg) | 45 | 54.9 | 57.2 | 52.0 |
| Bias loop crossover (kHz) | 30 | 80.3 | 63.2 | 101.0 |
| Count-window error after a code step from 32 to 16 (%) | 0.2 | 0.05 | 0.09 | 0.03 |

The start-up branch holds the compensation node low until vbn has risen, and each amplifier branch is limited to about twice its current so that the amplifier cannot override it. On a 1 ms ramp the bias has settled before the ramp ends. The loop is broken between vbp_amp and vbp by two AC runs of double injection, so the amplifier keeps its real load. These figures come from the startup, bias_start, pdamp_loop and step benches of the same sign-off run.

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. A fixed base of 0.60 of the nominal resistance R0 = 1.8 Mohm holds the TC-trim section of half R0. Binary segments of 1 to 32 units of 0.9/63 R0 (25.7 kohm) follow, each bypassed by an NMOS switch when its bit is low, so R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.1 of its resistance. The TC bits move 1, 2, 4 and 8 fifteenths of the trim section between the two films, so the section's generic share is 0.4 at the design value 6. The netlist is generated by blocks/gen_rdac.py.

The DAC figures are listed in the following table (dac bench of the same run).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R at code 28 (Mohm) | | 1.803 | 1.994 | 1.599 |
| Worst DNL (LSB) | 0.1 | 0.064 | 0.056 | 0.072 |
| Monotonic | yes | yes | yes | yes |
| TC of generic poly, high poly (ppm/C) | | 888, 489 | 888, 489 | 888, 489 |
| TC of the string at code 28, TC bits 6 (ppm/C) | | 597 | 601 | 596 |
| TC range of the TC bits, code 0 to 15 (ppm/C) | | 519 to 714 | 521 to 719 | 519 to 712 |
| Carry on-resistance, code 31 to 32 (units) | 0.1 | 0.074 | 0.064 | 0.086 |
| Off leakage of the open switches (pA) | 10 | 0.19 | 0.002 | 3.6 |
| R shift when the TC bits go from 6 to 15 at 27 C (%) | | 0.00 | 1.60 | -0.44 |

The last row is why the TC bits must be set before calibration. The kit's resistor corners move the two films by different amounts, so a TC bit keeps the resistance only at nominal sheet resistance.

## 7. Corner crossings

The short benches were also run outside continuous integration at two corners where the specification's ranges cross, by `make crossings` (signoff sim of benches/crossings.toml). ss_cold_rclow has slow transistors at 1.6 V and -20 C with low resistors and capacitors. ff_hot_lowv has fast transistors at 1.6 V and 70 C with high resistors and capacitors. The results are listed in the following table.

| Figure | Limit | ss_cold_rclow | ff_hot_lowv |
|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.09 (code 51) | 0.09 (code 14) |
| Worst error over three mismatch samples (%) | 1.5 | 0.29 | 0.52 |
| Periods from reset release to done | 40 | 28.6 | 30.7 |
| Power after done (nW) | 200 | 77.7 | 124.9 |
| Clock pulse width (us) | 1.0 | 2.34 | 2.22 |
| Start-up after a 10 us ramp (us) | 1000 | 47.1 | 46.3 |
| Bias settled after a 1 ms ramp ends (us) | 1000 | 0 | 0 |
| Bias loop phase margin (deg) | 45 | 48.9 | 59.7 |
| Count-window error after a code step (%) | 0.2 | 0.16 | 0.02 |
| CTAT share of the period | 0.29 to 0.53 | 0.44 | 0.35 |
| Worst DNL (LSB) | 0.1 | 0.074 | 0.066 |
| Period jitter, .noise estimate (ns rms) | reported | 15.4 | 21.3 |

The first crossing run found the count window 0.23 % off after a code step at ss_cold_rclow, with 5.4 pF of compensation. The compensation capacitor is now 4.9 pF, and the table comes from the run after that change.

## 8. Open items

The items that are not met or not built yet are kept in the sign-off's pending list (signoff/pending), each with its reason. The main ones are the drawn core, the period model and its rows, the logic's self-checking bench and its OpenROAD flow, and the rows on the extracted core, which are met on the schematic only.
