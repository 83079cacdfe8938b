# Snarl

Snarl is a 32.768 kHz relaxation-oscillator sleep timer for always-on sensor chips, built in the open SKY130 process with 1.8 V devices. It draws about 160 nW at 1.8 V and 27 C, calibrates itself against the chip's 4 MHz crystal clock after power-up, and then holds its frequency over 1.6 to 2.0 V and -20 to 70 C. The circuit follows the comparator-delay compensation of "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability" (Jiang et al., IEEE Journal of Solid-State Circuits, 2018).

## 1. Block diagram

A PTAT beta-multiplier sets the current I and the reference Vr = I·R across a 6-bit resistor DAC. A mirrored copy of I charges the integration capacitor. A common-gate comparator that reuses the bias branches compares the capacitor voltage with Vr, and a small common-source stage that switches at the common-gate output level cancels tau_SW. A starved buffer chain turns the trip into the reset pulse and the clock. The calibration logic counts the crystal clock over four oscillator periods and binary-searches the code.

```
  code[5:0], tc[3:0]
          |
          v
     snarl_rdac                 snarl_cint      snarl_rstsw
          ^ vr                       ^ vint          ^ vint, rst
          |                          |               |
     snarl_bias ---vbp, vbn---> snarl_comp --out--> snarl_buf ---> clk
       |     ^                                       (rst back to snarl_rstsw)
  vbn, vx    | vbp_amp = vbp
       v     |
     snarl_pdamp

  snarl_core = snarl_bias + snarl_pdamp + snarl_comp + snarl_rstsw
  snarl_osc  = snarl_core + snarl_rdac + snarl_cint + snarl_buf

  clk --> snarl_cal (SystemVerilog, 4 MHz clk_ref) --> code[5:0], done, fail
```

## 2. Results

The figures below come from `signoff run signoff/snarl.toml`, the check that continuous integration runs, at tt, ss_cold and ff_hot. snarl_core is drawn in Magic (layout/snarl_core.tcl) and simulated as its capacitance extraction, beside the schematic DAC, capacitor array and buffer. Each cell gives the schematic figure from `make schematic` and then the extracted one. C0 is trimmed for the extracted core, so the schematic alone misses the CTAT share and the loop's phase margin and is shown for comparison only.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.11 / 0.14 (code 25) | 0.52 / 0.73 (code 11) | 0.19 / 0.19 (code 44) |
| Worst error over three mismatch samples (%) | 1.5 | 0.72, extracted | not run | not run |
| Periods from reset release to done | 40 | 31.4 / 29.4 | 30.8 / 30.8 | 27.8 / 29.2 |
| Power after done (nW) | 200 at tt (100 stretch) | 137.3 / 159.8 | 108.6 / 130.1 | 175.8 / 198.1 |
| Start-up after a 10 us ramp (us) | 1000 | 99.7 / 129.5 | 115.5 / 195.0 | 67.7 / 115.5 |
| Bias loop phase margin, worst of codes 0, 31, 63 (deg) | 45 | 40.7 / 52.3 | 41.9 / 53.6 | 40.2 / 51.4 |
| Box TC, -20 to 70 C (ppm/C) | 300 (120 stretch) | 202.3 / 41.9 | 216.8 / 49.4 | 180.1 / 69.6 |
| Frequency change over 1.6 to 2.0 V (%) | 3 | 1.01 / 0.84 | 0.92 / 0.89 | 1.16 / 0.84 |
| Period spread over 12 mismatch samples (sigma/mean) | 0.015 (own row) | 0.065, extracted | not run | not run |
| Period jitter, .noise estimate (ns rms) | reported | 28.8 / 21.0 | 33.7 / 26.0 | 24.7 / 16.9 |
| Period model against transistors, worst of codes 8, 28, 56 (%) | 1 | 0.76, extracted | 0.58, extracted | 0.85, extracted |

The calibration logic is judged once, at no corner, on the period model and in the stock OpenROAD flow (signoff run of signoff/snarl.toml). The self-checking Icarus bench of 301 cases around the model has no failure, a worst calibrated error of 0.83 % (limit 1.5 %) and done within 32.2 periods, and the reset test finds no unknown output bit. The routed logic has no routing violation, a worst setup slack of 196.2 ns and a worst hold slack of 0.096 ns at the slow and fast views with a 5 % derate, one clock-gating cell of the kit, and 2.2 nW of leakage at tt.

The drawn core passes its own sign-off (`signoff run signoff/core.toml`: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and the bias loop on the extracted core) with SIGNOFF PASS, and measures 25 071 um2. The timer's sign-off ends in SIGNOFF OPEN. Every row of the specification is built, and all but one are met. The period spread under mismatch is 6.5 % against the 1.5 % of the offset budget, and the sizings recorded in signoff/attempts could not close it. It stands in signoff/pending as out of reach, with the box TC of mismatch samples, the missed power stretch row and the digital reference clock of the cal bench. Four plots come from the same runs: frequency against temperature after the trim (doc/freq_vs_temp.png), the calibration search at tt (doc/calibration_tt.png) and the period against code from the model and the transistors (doc/period_vs_code.png), all by doc/plots.py, and the drawn core (doc/snarl_core_layout.png, by doc/layout_plot.py).

`signoff run signoff/snarl.toml --release` was tried and ends in SIGNOFF OPEN, so no release is signed off. Every other row and the four planted faults pass, and comparator_mismatch stands as unmet and recorded out of reach. `signoff run signoff/core.toml --release` ends in SIGNOFF PASS for the drawn core alone.

## 3. Use

The project needs ngspice 45 with d_cosim and its Icarus shim (ivlng), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 and the SKY130 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

The calibration at the typical corner prints the calibrated frequency, the code and the power:

    make cal

The tests, the sign-off and the pending list:

    make check

Both commands install the Python packages that they need. `make check` is what continuous integration runs. `make layout` builds the core's GDS from its script, and `make check` does so before the sign-off. `make flow` runs the logic through the stock OpenROAD flow into build/flow. Longer targets are run by hand: `make crossings` runs the short benches at the corners where the specification's ranges cross (benches/crossings.toml), `make schematic` runs the timer's benches on the schematic core, `make mismatch` records the trim code and box TC of six fixed-seed mismatch samples at tt, and `make plots` and `make layout-plot` redraw the datasheet plots.

## 4. Repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit per block; snarl_rdac.spice is generated by gen_rdac.py |
| rtl/ | Calibration logic, its d_cosim wrapper and the script that takes the kit's clock-gating cell model for simulation |
| model/ | Real-number SystemVerilog period model |
| flow/ | OpenROAD flow script, settings and constraints of the calibration logic |
| benches/ | ngspice decks, command benches and Icarus testbenches named by the sign-off rows |
| snarl/ | Python measurement code: periods, box TC, trim search |
| layout/ | Magic Tcl script of the drawn core |
| tests/ | pytest tests of the measurement code, Icarus cases of the calibration logic (tests/cases) and planted faults (tests/faults) |
| signoff/ | Sign-off configuration, the specification's limits and the pending list |
| doc/ | Datasheet, design review table and design notes |
