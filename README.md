# Snarl

Snarl is a 32.768 kHz relaxation-oscillator sleep timer for always-on sensor chips, built in the open SKY130 process with 1.8 V devices. It draws about 120 nW at 1.8 V and 27 C after calibration, calibrates itself against the chip's 4 MHz crystal clock after power-up, and then holds its frequency over 1.6 to 2.0 V and -20 to 70 C. The circuit follows the comparator-delay compensation of "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability" (Jiang et al., IEEE Journal of Solid-State Circuits, 2018).

## 1. Block diagram

A PTAT beta-multiplier sets the current I and the reference Vr = I·R across a 6-bit resistor DAC. A mirrored copy of I charges the integration capacitor. A common-gate comparator that reuses the bias branches compares the capacitor voltage with Vr, and a small common-source stage that switches at the common-gate output level cancels tau_SW. A starved buffer chain turns the trip into the reset pulse and the clock. The calibration logic counts the crystal clock over four oscillator periods and binary-searches the code; its done output then puts the bias loop's amplifier into hold, where each of its two branches carries about I/3 (branch table of the datasheet, `make power`). On request the logic also sets the four TC bits from two readings of the chip's temperature sensor: it counts the crystal clock over 256 periods at each reading, corrects the TC code by the measured period TC and searches the frequency code again.

```
  code[5:0], tc[3:0] (from snarl_cal)
          |
          v
     snarl_rdac                 snarl_cint      snarl_rstsw
          ^ vr                       ^ vint          ^ vint, rst
          |                          |               |
     snarl_bias ---vbp, vbn---> snarl_comp --out--> snarl_buf ---> clk
       |     ^                                       (rst back to snarl_rstsw)
  vbn, vx    | vbp_amp = vbp
       v     |
     snarl_pdamp <--- hold (done of snarl_cal)

  snarl_core = snarl_bias + snarl_pdamp + snarl_comp + snarl_rstsw
  snarl_osc  = snarl_core + snarl_rdac + snarl_cint + snarl_buf

  clk, tc_in[3:0], temp[7:0], tc_sample
      --> snarl_cal (SystemVerilog, 4 MHz clk_ref)
      --> code[5:0], tc[3:0], done (= hold), fail, tc_done, tc_fail
```

## 2. Results

The figures below come from `signoff run signoff/snarl.toml`, the check that continuous integration runs, at tt, ss_cold and ff_hot. snarl_core is drawn in Magic (layout/snarl_core.tcl) and simulated as its capacitance extraction, beside the schematic DAC, capacitor array and buffer. Each cell gives the schematic figure from `make schematic` and then the extracted one. C0 is trimmed for the extracted core, so the schematic is shown for comparison only. The datasheet (doc/datasheet.md) gives the rest, with the power by block and by branch and the mismatch figures.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.47 / 0.19 | 0.11 / 0.14 | 0.43 / 0.28 |
| Calibrated code | | 32 / 25 | 17 / 11 | 53 / 44 |
| Worst error over three mismatch samples (%) | 1.5 | 1.01, extracted | not run | not run |
| Periods from reset release to done | 40 | 31.5 / 29.1 | 32.1 / 32.1 | 28.1 / 28.9 |
| Power after done (nW) | 200 at tt (100 stretch) | 99.3 / 119.2 | 77.6 / 95.8 | 124.8 / 148.5 |
| Start-up after a 10 us ramp (us) | 1000 | 125.9 / 150.1 | 153.7 / 224.3 | 96.0 / 137.8 |
| Bias loop phase margin in calibration, worst of codes 0, 31, 63 (deg) | 45 | 48.3 / 57.8 | 52.6 / 59.8 | 45.5 / 54.9 |
| Bias loop phase margin in hold, worst of codes 0, 31, 63 (deg) | 45 (own row) | 65.8 / 57.7 | 62.6 / 53.7 | 64.9 / 59.5 |
| Count-window error after a code step (%) | 0.2 (own row) | 0.060 / 0.084 | 0.054 / 0.074 | 0.071 / 0.098 |
| Period change when the amplifier enters hold (%) | ±0.1 (own row) | -0.014 / -0.014 | -0.025 / -0.007 | +0.093 / +0.081 |
| Box TC, -20 to 70 C, TC bits at the design value 5 (ppm/C) | 300 (120 stretch) | 165.5 / 39.9 | 197.6 / 51.0 | 113.4 / 77.1 |
| Box TC of six mismatch samples at tt, TC bits 5 (ppm/C) | 300 (own row) | 48.1 to 136.2, extracted | not run | not run |
| Box TC after the TC search from readings at 0 and 50 C (ppm/C) | 100 (own row) | 32.2, extracted | 30.8, extracted | 28.4, extracted |
| Box TC after the TC search, six mismatch samples (ppm/C) | 100 (own row, tt) | 31.3 to 42.3, extracted | 30.9 to 73.1, extracted, signoff sim | 25.2 to 73.2, extracted, signoff sim |
| Frequency change across 1.6 to 2.0 V, (max - min)/f(1.8 V) (%) | 3 | 1.94 / 1.40 | 1.71 / 1.50 | 1.95 / 1.32 |
| Period spread over 12 mismatch samples (sigma/mean) | 0.015 (own row) | 0.0287, extracted | 0.0310, extracted, make spread | 0.0222, extracted, make spread |
| Period jitter, .noise estimate (ns rms) | reported | 21.9 / 19.2 | 26.9 / 24.1 | 17.8 / 15.1 |
| Period model against transistors, worst of codes 12, 40, 56 (%) | 1 | 0.06 | 0.41 | 0.11 |

The period model row gives the extracted core only. The calibration logic is judged once, at no corner, on the period model and in the stock OpenROAD flow (signoff run of signoff/snarl.toml). The self-checking Icarus bench of 321 cases around the model, 26 of them of the TC search, has no failure, a worst calibrated error of 0.90 % (limit 1.5 %), done within 32.1 periods and every TC code within one step of the code that flattens the model, and the reset test finds no unknown output bit. The routed logic has no routing violation, a worst setup slack of 195.0 ns and a worst hold slack of 0.111 ns at the slow and fast views with a 5 % derate, one clock-gating cell of the kit, 1866 cells and 5.4 nW of leakage at tt. The samples of the TC search at ss_cold and ff_hot come from `signoff sim signoff/snarl.toml trim` at those corners, which takes six samples there; the signoff run takes them at tt only.

The drawn core passes its own sign-off (`signoff run signoff/core.toml`: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and the bias loop on the extracted core) with SIGNOFF PASS, and measures about 148 x 149 um, 22 092 um2 (core_area of the signoff run). The timer's sign-off ends in SIGNOFF OPEN. Every row of the specification is built, and all but comparator_mismatch are met, as are the project's own rows. The amplifier of the bias loop runs each branch at about I/3 once calibration is done, and the buffer's clock stretch no longer loads vbn, which brought the power after done at tt from 160 to 119 nW. vbn was freed of most of its other loads, so the matched NMOS unit could double its area, and the period spread under mismatch fell from 6.5 % to 2.87 %, against the 1.5 % of the offset budget; the sizings recorded in signoff/attempts could not close it. It stands in signoff/pending as out of reach, with the missed power stretch row, the digital reference clock of the cal bench, the 1.2 V retention mode, which is not built yet, and the period change on entering hold at the crossings of `make crossings`, +0.63 and -0.21 % against the ±0.1 % that the three corners meet (`signoff sim benches/crossings.toml hold`). The whole base of the DAC is the TC trim section, and the logic's TC search from two temperature readings brings the box TC to 28.4 to 32.2 ppm/C at the three corners and the six mismatch samples at tt from 48.1 to 136.2 ppm/C to 31.3 to 42.3 ppm/C (trim bench; datasheet, Section 8). Five plots come from the same runs: frequency against temperature after the trim (doc/freq_vs_temp.png), the calibration search at tt (doc/calibration_tt.png), the period against code from the model and the transistors (doc/period_vs_code.png) and the TC search on the worst mismatch sample (doc/tc_trim.png), all by doc/plots.py, and the drawn core (doc/snarl_core_layout.png, by doc/layout_plot.py).

No release is signed off. The release run (`signoff run signoff/snarl.toml --release`) was not repeated on this design, and with comparator_mismatch unmet it cannot end in SIGNOFF PASS. The five planted faults of the timer pass in its signoff run, and the layout fault in that of the core.

## 3. Use

The project needs ngspice 45 with d_cosim and its Icarus shim (ivlng), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 and the SKY130 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

The calibration at the typical corner prints the calibrated frequency, the code and the power:

    make cal

The tests, the sign-off and the pending list:

    make check

Both commands install the Python packages that they need. `make check` is what continuous integration runs. `make layout` builds the core's GDS from its script, and `make check` does so before the sign-off. `make flow` runs the logic through the stock OpenROAD flow into build/flow. Longer targets are run by hand: `make crossings` runs the short benches at the corners where the specification's ranges cross (benches/crossings.toml), `make schematic` runs the timer's benches on the schematic core, `make mismatch` records the trim code and box TC of six fixed-seed mismatch samples at tt, `make spread` runs the comparator bench with twelve mismatch samples at ss_cold and ff_hot, `make power` splits the supply current by block and by branch on the schematic core, and `make plots` and `make layout-plot` redraw the datasheet plots.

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
