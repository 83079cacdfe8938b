# Snarl

Snarl is a 32.768 kHz relaxation-oscillator sleep timer for always-on sensor chips, built in the open SKY130 process with 1.8 V devices. It draws about 90 nW at 1.8 V and 27 C after calibration, calibrates itself against the chip's 4 MHz crystal clock after power-up, and then holds its frequency over 1.6 to 2.0 V and -20 to 70 C. The circuit follows the comparator-delay compensation of "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability" (Jiang et al., IEEE Journal of Solid-State Circuits, 2018).

## 1. Block diagram

A PTAT beta-multiplier sets the current I and the reference Vr = I·R across a 6-bit resistor DAC. A mirrored copy of I charges the integration capacitor. A common-gate comparator that reuses the bias branches compares the capacitor voltage with Vr, and a small common-source stage that switches at the common-gate output level cancels tau_SW. A starved buffer chain turns the trip into the reset pulse and the clock. The calibration logic counts the crystal clock over four oscillator periods and binary-searches the code; its hold output keeps the bias loop's amplifier in hold, where each of its two branches carries about I/3, in reset, through the first count window and after done, and in calibration mode, where each branch carries about 2.6·I, for the rest of the search (branch table of the datasheet, `make power` and the same deck with hold held low). On request the logic also sets the four TC bits from two readings of the chip's temperature sensor: it counts the crystal clock over 256 periods at each reading, corrects the TC code by the measured period TC and searches the frequency code again.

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
     snarl_pdamp <--- hold (from snarl_cal)

  snarl_core = snarl_bias + snarl_pdamp + snarl_comp + snarl_rstsw
  snarl_osc  = snarl_core + snarl_rdac + snarl_cint + snarl_buf

  clk, tc_in[3:0], temp[7:0], tc_sample
      --> snarl_cal (SystemVerilog, 4 MHz clk_ref)
      --> code[5:0], tc[3:0], hold, done, fail, tc_done, tc_fail
```

## 2. Results

The figures below come from `signoff run signoff/snarl.toml`, the check that continuous integration runs, at tt, ss_cold and ff_hot, on a clean clone. snarl_core is drawn in Magic (layout/snarl_core.tcl) and simulated as its capacitance extraction, beside the schematic DAC, capacitor array and buffer. The timer is scaled in impedance by 0.7 against the design before it (Snarl design notes, Section 12); `make schematic` was not rerun on it, so the table gives the extracted core only. Figures marked signoff sim come from that command at the corner, on the same design.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrated frequency error (%) | 1.5 | 0.50 | 0.19 | 0.39 |
| Calibrated code | | 26 | 12 | 45 |
| Worst error over three mismatch samples (%) | 1.5 | 0.64 | not run | not run |
| Periods from reset release to done | 40 | 29.5 | 31.2 | 28.7 |
| Period after done against the count window at the final code (%) | ±0.1 (own row count_mode) | -0.064 | -0.490 | +0.112 |
| Power after done (nW) | 200 at tt (100 stretch) | 90.1 | 69.9, signoff sim | 114.4, signoff sim |
| Start-up after a 10 us ramp, amplifier in hold (us) | 1000 | 282.9 | 439.5 | 219.4 |
| Bias loop phase margin in calibration, worst of codes 0, 31, 63 (deg) | 45 | 53.1 | 56.8 | 51.1 |
| Bias loop phase margin in hold, worst of codes 0, 31, 63 (deg) | 45 (own row) | 60.4 | 59.0 | 59.0 |
| Count-window error after a code step (%) | 0.2 (own row) | 0.093 | 0.089 | 0.105 |
| Period change when the amplifier enters hold (%) | ±0.1 (own row) | -0.039 | -0.094 | +0.029 |
| Box TC, -20 to 70 C, TC bits at the design value 5 (ppm/C) | 300 (120 stretch) | 33.4 | 84.5 | 76.4 |
| Box TC of six mismatch samples at tt, TC bits 5 (ppm/C) | 300 (own row) | 54.9 to 182.8 | not run | not run |
| Box TC after the TC search from readings at 0 and 50 C (ppm/C) | 100 (own row) | 33.4 | 49.4 | 32.1 |
| Box TC after the TC search, six mismatch samples (ppm/C) | 100 (own row, tt) | 29.7 to 45.9 | not run | not run |
| Frequency change across 1.6 to 2.0 V, (max - min)/f(1.8 V) (%) | 3 | 1.90 | 2.07 | 1.56 |
| Period spread over 12 mismatch samples (sigma/mean) | 0.015 (own row) | 0.0372 | not run | not run |
| Period jitter, .noise estimate of the comparator and reset noise (ns rms) | reported | 22.8 | 28.7 | 17.9 |
| Period model against transistors, worst of codes 12, 40, 56 (%) | 1 | 0.09 | 0.03 | 0.14 |

The row count_mode also runs at the crossing fs_hot_rclow (fs, 2.0 V, 70 C, low passives), where it reads +0.289 %, and the rows of the specification without a corner list run there too. The power by block and by branch, on the schematic and the extracted core, and the power at 1.2 V are in the datasheet, Section 4. The calibration logic is judged once, at no corner, on the period model and in the stock OpenROAD flow (signoff run of signoff/snarl.toml). The self-checking Icarus bench of 422 cases around the model, 26 of them of the TC search, has no failure, a worst calibrated error of 1.23 % (limit 1.5 %) for starting periods of 0.70 to 1.55 times the target, done within 33.9 periods and every TC code within one step of the code that flattens the model, and the reset test finds no unknown output bit, with hold high in reset. The routed logic has no routing violation, a worst setup slack of 194.9 ns and a worst hold slack of 0.095 ns at the slow and fast views with a 5 % derate, one clock-gating cell of the kit, 1899 cells and 5.5 nW of leakage at tt.

The drawn core passes its own sign-off (`signoff run signoff/core.toml`: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and the bias loop on the extracted core) with SIGNOFF PASS, and measures about 148 x 174 um, 25 863 um2 (core_area of the signoff run). The timer's sign-off ends in SIGNOFF OPEN. Every row of the specification is built, and all but comparator_mismatch are met, as are the project's own rows but count_mode. The timer is scaled in impedance by 0.7, which brought the power after done at tt from 119.2 to 90.1 nW, within the 100 nW stretch row, and raised the period spread under mismatch from 2.87 to 3.72 %, against the 1.5 % of the offset budget; comparator_mismatch stands in signoff/pending as out of reach. The logic drives the amplifier's hold from a flop and counts in calibration mode, because counting in hold left the count window 0.54 to 0.73 % off. The period after done then differs from the count window at the final code by up to -0.490 % at ss_cold and +0.289 % at fs_hot_rclow, against the ±0.1 % of the project's row count_mode, and the period change on entering hold misses at three crossings of `make crossings`; the cause is the comparator's channel charge on vbn, which the loop answers differently in each mode, and count_mode stands in signoff/pending as out of reach after five recorded attempts (Snarl design notes, Section 11). The pending list also holds the digital reference clock of the cal bench and the 1.2 V retention mode, which is not built yet. Five plots come from the same runs: frequency against temperature after the trim (doc/freq_vs_temp.png), the calibration search at tt (doc/calibration_tt.png), the period against code from the model and the transistors (doc/period_vs_code.png) and the TC search on the worst mismatch sample (doc/tc_trim.png), all by doc/plots.py, and the drawn core (doc/snarl_core_layout.png, by doc/layout_plot.py).

No release is signed off. The release run (`signoff run signoff/snarl.toml --release`) was not repeated on this design, and with comparator_mismatch unmet it cannot end in SIGNOFF PASS. The five planted faults of the timer pass in its signoff run, and the layout fault in that of the core.

## 3. Use

The project needs ngspice 45 with d_cosim and its Icarus shim (ivlng), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 and the SKY130 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

The calibration at the typical corner prints the calibrated frequency, the code and the power:

    make cal

The tests, the sign-off and the pending list:

    make check

Both commands install the Python packages that they need. `make check` is what continuous integration runs. `make layout` builds the core's GDS from its script, and `make check` does so before the sign-off. `make flow` runs the logic through the stock OpenROAD flow into build/flow. Longer targets are run by hand: `make -k -j4 crossings` runs the short benches, the hold bench among them, at the four corners where the specification's ranges cross (benches/crossings.toml), each bench and crossing as its own target, `make schematic` runs the timer's benches on the schematic core, `make mismatch` records the trim code and box TC of six fixed-seed mismatch samples at tt, `make spread` runs the comparator bench with twelve mismatch samples at ss_cold and ff_hot, `make power` splits the supply current by block and by branch on the schematic core, and `make plots` and `make layout-plot` redraw the datasheet plots.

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
