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

The figures below come from `signoff run signoff/snarl.toml`, the check that continuous integration runs, at tt, ss_cold and ff_hot. snarl_core is drawn in Magic (layout/snarl_core.tcl) and simulated as its capacitance extraction, beside the schematic DAC, capacitor array and buffer. Each cell gives the schematic figure from `make schematic` and then the extracted one. C0 is trimmed for the extracted core, so the schematic alone misses the CTAT share and the code-range margin at ff_hot and is shown for comparison only.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.12 / 0.19 (code 25) | 0.33 / 0.05 (code 11) | 0.34 / 0.36 (code 45) |
| Worst error over three mismatch samples (%) | 1.5 | 0.87, extracted | not run | not run |
| Periods from reset release to done | 40 | 30.4 / 29.4 | 31.2 / 31.2 | 27.4 / 28.8 |
| Power after done (nW) | 200 at tt (100 stretch) | 136.9 / 160.2 | 109.6 / 129.3 | 174.9 / 197.9 |
| Start-up after a 10 us ramp (us) | 1000 | 101.1 / 99.0 | 118.2 / 198.4 | 68.5 / 117.0 |
| Bias loop phase margin, worst of codes 0, 31, 63 (deg) | 45 | 50.9 / 54.7 | 52.6 / 55.8 | 49.9 / 52.8 |
| Count-window error after a code step (%) | 0.2 (own row) | 0.059 / 0.115 | 0.058 / 0.098 | 0.053 / 0.127 |
| Box TC, -20 to 70 C (ppm/C) | 300 (120 stretch) | 203.3 / 42.1 | 220.2 / 51.3 | 180.2 / 71.5 |
| Frequency change across 1.6 to 2.0 V, (max - min)/f(1.8 V) (%) | 3 | 2.01 / 1.70 | 1.71 / 1.68 | 2.27 / 1.60 |
| Period spread over 12 mismatch samples (sigma/mean) | 0.015 (own row) | 0.065, extracted | not run | not run |
| Period jitter, .noise estimate (ns rms) | reported | 29.1 / 21.1 | 34.1 / 26.2 | 24.8 / 16.9 |
| Period model against transistors, worst of codes 12, 40, 56 (%) | 1 | 0.08, extracted | 0.04, extracted | 0.21, extracted |

The calibration logic is judged once, at no corner, on the period model and in the stock OpenROAD flow (signoff run of signoff/snarl.toml). The self-checking Icarus bench of 295 cases around the model has no failure, a worst calibrated error of 0.86 % (limit 1.5 %) and done within 32.1 periods, and the reset test finds no unknown output bit. The routed logic has no routing violation, a worst setup slack of 196.2 ns and a worst hold slack of 0.096 ns at the slow and fast views with a 5 % derate, one clock-gating cell of the kit, and 2.2 nW of leakage at tt.

The drawn core passes its own sign-off (`signoff run signoff/core.toml`: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and the bias loop on the extracted core) with SIGNOFF PASS, and measures 25 071 um2. The timer's sign-off ends in SIGNOFF OPEN. Every row of the specification is built, and all but one are met. The DAC's generic poly carries an estimate of its capacitance to the substrate, which the kit's model leaves out, and is drawn at W = 0.5 um with its TC-trim section at the ground end, so that the code-step settling and the code range hold at every corner and crossing. The period spread under mismatch is 6.5 % against the 1.5 % of the offset budget, and the sizings recorded in signoff/attempts could not close it. It stands in signoff/pending as out of reach, with the box TC of mismatch samples (two of six above 300 ppm/C, `make mismatch`), the missed power stretch row and the digital reference clock of the cal bench. Four plots come from the same runs: frequency against temperature after the trim (doc/freq_vs_temp.png), the calibration search at tt (doc/calibration_tt.png) and the period against code from the model and the transistors (doc/period_vs_code.png), all by doc/plots.py, and the drawn core (doc/snarl_core_layout.png, by doc/layout_plot.py).

No release is signed off. The release run (`signoff run signoff/snarl.toml --release`) was not repeated on this design, and with comparator_mismatch unmet it cannot end in SIGNOFF PASS. The four planted faults pass in the signoff run.

## 3. Use

The project needs ngspice 45 with d_cosim and its Icarus shim (ivlng), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 and the SKY130 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

The calibration at the typical corner prints the calibrated frequency, the code and the power:

    make cal

The tests, the sign-off and the pending list:

    make check

Both commands install the Python packages that they need. `make check` is what continuous integration runs. `make layout` builds the core's GDS from its script, and `make check` does so before the sign-off. `make flow` runs the logic through the stock OpenROAD flow into build/flow. Longer targets are run by hand: `make crossings` runs the short benches at the corners where the specification's ranges cross (benches/crossings.toml), `make schematic` runs the timer's benches on the schematic core, `make mismatch` records the trim code and box TC of six fixed-seed mismatch samples at tt, `make power` splits the supply current by block and by branch on the schematic core, and `make plots` and `make layout-plot` redraw the datasheet plots.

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
