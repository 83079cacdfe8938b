# Snarl design notes

Each design failure met while building the first circuit is kept here with its cause and its fix. The runs named are ngspice runs of the block decks at the corner given, or `signoff sim` runs of the project's benches.

## 1. Bias generator and amplifier

| Failure | Cause | Fix |
|---|---|---|
| The PMOS unit of W=1, L=40 would not simulate ("could not find a valid modelname"). | The kit bins pfet_01v8 only up to L = 20.2 um. | Each unit is two W=1, L=20 devices in series, in M1, M2 and M5 alike. |
| The bias loop rang with a phase margin of -22 degrees at 12.6 kHz. | The amplifier was a one-third replica of the bias branches, whose input and mirror capacitance (about 1 pF) put poles below the compensation zero. | Small amplifier devices (inputs W=0.5, L=3; mirror W=0.42, L=8), then a sweep of the series network, which settled at 0.6 Mohm and 7.2 pF. |
| The bias did not start from a supply that was already up. It stayed off for 5 ms at every corner. | The start node's pull-up was an off PMOS, which leaked less than the long NMOS that pulls the node low. | The pull-up takes its source from vbp and its gate from vbn, so it conducts only while the bias is off. |
| An amplifier input of W=2, L=12 carried 0.46 I instead of I/3. | The threshold voltage of the kit's NMOS depends on L. | Inputs at W=0.5, L=3, which carry 0.36 I at tt. |
| Inside the whole oscillator the bias took 1.5 ms to settle at tt, stuck near 1 nA (startup bench, tt). | While vbn was still charging, vx sat at the supply, and the unlimited amplifier input sourced microamps that drove vbp up through the compensation resistor against the start-up. Once the start-up let go, the bias fell to about 1 nA, where the amplifier slews the 7.2 pF network at a fraction of a nanoamp. | Each amplifier branch has an NMOS on vbn in series that limits it to about twice its current. The bias now settles in 52 us and the clock in 86 us at tt. |

## 2. Comparator, reset switch and buffer

| Failure | Cause | Fix |
|---|---|---|
| A CS NMOS of three M3 units (W=6, L=4) put 90 fF of gate on the CG output. | Three units of the matched row are far larger than the output node's budget. | W=1.5, L=1, the same W/L at a quarter of the length. It switches about 50 mV above vbn at every corner, so tau_SW stays small and steady. |
| A CS load sized by W gave 10 nA instead of 30 nA, and the output recovered slowly. | At these currents the kit's PMOS current does not scale with W (W=9 gave 2.2 times W=1 at L=8). | Every PMOS current source is a copy of the vbp2 diode device. |
| The output inverters drew 33 nA at ff_hot. | Minimum-length devices leak. | No device of L=0.15 in the buffer; the last stages use L=0.5. |
| A textbook Schmitt trigger inside starved supplies had its thresholds at the rails. | The starving currents, not the feedback devices, set the trip points. | A Schmitt trigger that moves its extra current from one side to the other at the trip. |
| The buffer delay was 1.3 us and the time from trip to release 2.5 us. | The Schmitt trigger ran at 3 and 12 nA. | 60 and 180 nA, which gives 0.2 us of buffer delay. |
| The reset pulse (about 0.4 us) was too short to serve as the clock. | The capacitor resets fast, and the pulse ends with it. | The clock has its own stretch, a 7 fF capacitor discharged at 10 nA ahead of a second Schmitt trigger. |
| The buffer held 47 um2 of starving gate on vbn, a quarter of the 180 um2 of gate that loaded vbn outside the matched units, and drew 9.16 nA at tt on the extracted core (power bench of the signoff run of signoff/snarl.toml, before the core was redrawn). | The second Schmitt trigger of the clock stretch had its own starving devices on vbn, and its slow input drew crowbar current. | The stretch capacitor is emptied during reset and charged from a narrow copy of vbp2 into a detector that trips near Vtn and snaps the ramp to vdd, so no gate sees a slow edge. The buffer keeps 21 um2 on vbn and draws 5.93 nA at tt (`signoff sim signoff/snarl.toml power --corner tt`, extracted core). The clock pulse is 2.66 us at tt (cal bench, tt). |
| The starving NMOS of the buffer kicked vbn by about 15 mV at each edge (hold bench at tt, schematic core, vbn recorded over 2.4 ms on a scratch copy). | Their drains swing from rail to rail, and their gate-drain charge lands on vbn, a node of about 3 Mohm. | They take vbn through 0.35 Mohm and a 0.2 pF MIM capacitor (Section 9). |

## 3. Whole timer

| Failure | Cause | Fix |
|---|---|---|
| The box TC was 382 ppm/C at tt with the planned mix (generic share 0.4, 655 ppm/C) and a CTAT share of 0.18 (tc bench, tt, first attempt). Runs of the comparator bench at -20, 27 and 70 C showed kappa*tau1 falling by only 1200 ppm/C. | The CG output node has a very high impedance, so the comparator integrates the ramp and kappa*tau1 grows about as the square root of R*C*C0/VT. Its TC is alpha_R - 1/(2T), half the CTAT slope that the plan's balance alpha_R = f_c/T0 assumed. | The balance is alpha_R = f_c/(2 T0). The C0 trim grew to 45 fF (CTAT share 0.39), the generic share of the units fell to 0.1, and C fell to 10.6 pF to keep code 28 near 30.5 us. The box TC is now 92, 76 and 114 ppm/C at tt, ss_cold and ff_hot (tc bench, second attempt). |
| The clock pulse was 0.84 us at tt, under the four reference cycles that the synchroniser needs (cal bench, tt). | The stretch capacitor is discharged by one NMOS unit, which carries 12.6 nA in the real loop rather than the 10 nA of the block harness. | 15 fF instead of 7 fF, which gives 2.2 to 2.8 us over the corners. |
| The cal bench ran for more than 30 minutes at one corner. | Every reference edge that crosses from an analog node into the logic forces ngspice to back up to the crossing and restart its step, about 70 time points per 4 MHz cycle. A sine source, a slower edge or a larger print step changed little. | The 4 MHz reference is a digital table (d_source) that reaches only the logic, which brings a run down to 2.4 minutes. This departs from a clock through a real source impedance and stands on the pending list. |
| With the reference made inside Icarus or from the digital table, ngspice reported "time reversal in Icarus Shim VPI" and the run was void. | ngspice sometimes rejects an analog step after the logic has already advanced to its end, and the shim reports any backward step longer than its time resolution. | The logic has no delays, so it is compiled with a 100 ns time step, and backups shorter than that pass silently. |
| After a code step from 32 to 16 the count window was 0.55 % off the settled period at ss_cold, so the search could pick the wrong code (step bench, ss_cold, first attempt). | When the current must rise, the amplifier sinks the 7.2 pF compensation network with its input branch of about I/3, which slews for 40 to 60 us. | 3.6 pF gave 0.21 % with 48 degrees of margin (second attempt). Amplifier inputs of twice the width with 3.6 pF gave 0.02 % but only 43 degrees at ff_hot (third attempt). Inputs of twice the width with 5.4 pF give 0.11 % and 55 to 60 degrees (fourth attempt). Each amplifier branch then carries about I/2 (6.2 nA against 12.0 nA in M3 at tt, operating point of the pdamp_loop deck), and the timer draws 118 nW instead of 110 nW at tt. The crossing run then found 0.23 % at ss_cold with low resistors and capacitors (fifth attempt), so the capacitor is now 4.9 pF: 0.16 % there, with at least 48.9 degrees at every corner and crossing. |
| The step bench found 45 code steps where one was applied. | The kit's flip-flop, simulated without junction areas, dropped its output for a few nanoseconds in the long quiet phases of the period. | An XSPICE flip-flop clocked by the timer applies the step. The code still reaches the DAC through kit buffers. |

## 4. Passives and simulation

| Failure | Cause | Fix |
|---|---|---|
| A capacitor instance with MF=4 gave the capacitance of one unit. | The kit's cap_mim_m3_1 ignores MF and mult. | Separate instances for every unit. |
| Supply currents rang by about 100 nA and one run showed a false high-current state. | Trapezoidal integration rings on the stiff nodes of this circuit. | Every bench runs with method=gear, set once in the sign-off configuration. |
| The DAC bench lost its vectors between operating points, and a comparison wrote a file named 0. | Each op opens a new plot, and ngspice reads `>` in a let as a redirection. | The bench keeps its results in one plot and compares with gt, lt and eq. |
| The start-up bench found that the bias never settled to 2 %. | The DAC voltage moves by about 6 % within each period, stirred by the comparator's edges. | The bias is judged by its mean over each period. |
| With the substrate capacitance of its generic poly added to the DAC, the count window after the step from 32 to 16 was 0.35 % off at tt, against 0.2 %, and the loop's crossover at code 31 fell from 48 to 34 kHz (`signoff sim signoff/snarl.toml step pdamp_loop --corner tt` on a scratch copy). | The kit's res_generic_po is a bare resistor, while res_high_po carries its own capacitance. The 85 generic pieces of W = 1 carry about 5.0 pF once drawn (0.106 fF/um2 and 0.055 fF/um, the kit's Magic rules for poly over field), 4.2 pF of it in the trim section at the top of the string, where it loads vr inside the bias loop. | gen_rdac.py puts the estimate beside each generic piece, half at each end. The trim section moved to the ground end, where its capacitance sees a small share of Vr (0.157 % at tt with W = 1). Magic leaves resistor layers out of its extraction, so the estimate stays until the DAC is drawn with a rule of its own. |
| With the generic pieces at W = 0.35 (1.06 pF in all) the code-step window was 0.09 to 0.13 % off, but the period at code 0 at ss_cold lay only 19.34 % below the target, against the 19.5 % of range_low (signoff run of signoff/snarl.toml on a clean clone). | The narrow pieces carry the width tolerance of the generic film, which the kit moves with the resistor corner. R at code 28 rose 1.4 % at ss_cold and fell 1.2 % at ff_hot against W = 1, and the resistance shift of the TC bits from 6 to 15 grew from 1.6 to 3.3 % at ss_cold. | The generic pieces are drawn at W = 0.5, 1.78 pF in all. The window is then 0.115, 0.098 and 0.127 % off with 54.7, 55.8 and 52.8 degrees at tt, ss_cold and ff_hot, range_low is 20.15 % at ss_cold and range_high 20.48 % at ff_hot (`signoff sim` of dac, step, pdamp_loop and range at each corner on a scratch copy), and the crossings give 0.140 and 0.105 % with 48.2 and 60.3 degrees (`make crossings`). The TC bits' shift is 2.44 % at ss_cold. W = 0.5 for the trim section alone, with the units at 0.35, gave 20.10 and 20.25 % and 0.124 %. |

## 5. Calibration logic and start-up measurement

| Failure | Cause | Fix |
|---|---|---|
| A part whose count at code 32 lay just above 488 ended the search at code 32, 2.2 to 2.4 % from the target, with fail low, when rst_n was released during a clock pulse (Icarus case cal_release_phase, 62 of 485 cases failed). | The clk_osc synchroniser reset to zero, so a pulse already high at reset release looked like a rising edge. The first window then started late and counted up to 12 cycles short, and bit 5 was kept. | The synchroniser resets high, so a level already high is no edge. The case now has no failure and a worst error of 0.55 %. |
| A target between codes 0 and 1 but nearer to code 1 was given code 0, 1.6 to 2.1 % off, with fail low (Icarus case cal_all_dropped, 22 of 165 cases failed). | When every trial is dropped, code 0 is never measured and the logic applied it without comparing it with code 1. | Code 1 is applied when its count lies within half a step (LOW_STEP/2, 5.5 counts) above 488. A window at code 0 was not added, because on a part this slow it would push done past 40 periods. The case now has no failure and a worst error of 1.16 %. |
| The window count read one cycle less than the reference cycles between its first and last clk_osc edge, so a code was kept up to a true count of about 489.5 and the nearer-code choice aimed at 489 rather than 488.3 (logic bench, 301 cases, all within the limits, worst error 0.69 %). | The counter was cleared to 0 on the cycle that detected the first edge and counted only the cycles after it. | The detecting cycle counts as the first, so the count is loaded with 1. The logic bench then gives a worst error of 0.83 % and done within 32.2 periods (`signoff sim signoff/snarl.toml logic`). The larger worst error is one count of quantisation in the other direction. |
| A bias that never settled met the bias_start row, and a clock that ran ten periods and stopped was reported as settled. | An unsettled record was reported with its length after the ramp, which was exactly the 1 ms limit, and settling was judged only over the edges found. | Both start-up post scripts call one function (snarl/startup.py). It fails a record whose last edge lies more than two periods before its end, refuses a record too short to exceed the limit, and the bias_start record now runs 1.2 ms past the ramp. |

## 6. Layout and extraction

| Failure | Cause | Fix |
|---|---|---|
| The bias loop had 44.2 degrees of phase margin at tt and 43.2 degrees at ff_hot on the first extracted floorplan, with its crossover at 34 kHz. | Long metal3 tracks to metal2 spines at the cell's edge put 32 fF on vx, 58 fF on the amplifier's mirror node and 62 fF on vbp_amp. | The amplifier and the matched groups are lined up under each other, metal4 links sit near each net's terminals, and the sensitive nets take the tracks next to their rows (12.7, 13.1 and 4.5 fF). |
| Magic's DRC reported capm.2b_a and capm.11 at the MIM bottom plates. | A track of the resistor channel ran 1.0 um below the plates, where 1.34 um is needed. | 1.8 um of clearance. |
| LVS refused the core. | The estimated wire loads are ideal capacitors, which the layout cannot contain. | They left the core's subcircuits once the core was drawn. |
| The planted start-up fault was no longer caught once the benches simulated the extracted core. | The patch changed only the schematic, which the benches no longer simulate. | The patch draws the same slip in the layout script too. |
| On the extracted core, after the C0 retrim, the count window after the step from 32 to 16 was 0.28 to 0.42 % off (signoff run of signoff/snarl.toml), against 0.04 to 0.06 % on the schematic with its wire-load estimates. | The downward step is slew-limited, because the amplifier must pull the compensation network down with its branch current. The extracted core loads vbp (101 fF) and vbn (77 fF) more than the estimates did. C0 from 2.0 to 3.4 um moved the error by only 0.06 %, and compensation of 7.4 to 9.7 pF with 0.52 or 0.6 Mohm left 0.32 to 0.48 % (`signoff sim` of step and pdamp_loop on scratch copies, tt, ss_cold and ff_hot). | Amplifier inputs of W=2.5 with current limits of W=12 (L=3). The window is then 0.09 to 0.12 % off at the three corners and both crossings, with at least 48.8 degrees. Inputs of W=2 left 0.22 % at ss_cold_rclow, and W=3 left 43 degrees at code 0. Each amplifier branch then carries 15.9 nA, 1.38 I, rather than the I/2 of Section 3, and the amplifier draws 44 % of the core's 72.7 nA at tt (`make power`, schematic core, code 28). |
| Magic crashed (exit 139) in DRC and LVS when HOME was unset. | A fault of the installed Magic. | Continuous integration gives it an empty HOME when none is set. |
| The core was half white space, at 3.5:1, and measured 25 071 um2. | It was drawn as one long PMOS row over one long NMOS row, with the compensation MIMs and resistors at the ends. | The script now reads a table of sizes, devices and bands: the compensation MIMs form a row on top, and three bands of two facing rows share a routing channel each. The PMOS thirds form a 3 x 3 Latin square, devices wider than 4 um are folded into fingers and the compensation resistor into a serpentine. The cell was 147.9 x 131.7 um, 19 545 um2 (`make layout`), and is about 148 x 149 um, 22 092 um2, with the compensation segments added since (core_area of the signoff run of signoff/snarl.toml). |
| The redrawn core drew the amplifier's current limits Mla and Mlb at W = 6, where the schematic has W = 7. | Tcl divides two integers as integers, so a width of 7 over two fingers gave fingers of 3. | The finger width divides as a real number, double($width)/$count. |
| LVS failed once the hold-mode segments of the compensation resistor joined its chain: the junction between the calibration and hold segments had no terminal. | A resistor chain is drawn with terminals only at its two free ends, so an inner junction cannot reach the switch that shorts the hold segments. | The hold segments form a chain of their own in the row above, which left the cell at the same size. |

The extracted core holds 234 fF between the compensation node and vdd (signoff run of signoff/core.toml, netlist of snarl_core). That is about the metal4-to-metal3 area capacitance over the three compensation MIMs, which the MIM's top plate shields in silicon. It is kept in every simulation, and it adds about 5 % to the 4.9 pF network.

## 7. Matching and code range

The twelve-sample spread of the period at tt was 5.5 % (comp bench, seed 1, first circuit), against the 1.5 % that the plan's 0.5 mV offset budget allows. The attempts to size the matched devices for that budget are listed in the following table. Each figure is the sigma over the mean of the period over twelve samples at tt with seed 1, on the schematic (`signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`) unless the row says otherwise. Attempts 8 and 9 ran on scratch copies of the design with vbn freed, described below the table of failures.

| Attempt | NMOS unit (M3, M4, M6) | PMOS unit (M1, M2, M5) | Compensation | Spread | Why it was not kept |
|---|---|---|---|---|---|
| 1 | W=6, L=20 | W=0.5, L=120 | 0.6 Mohm, 4.9 pF | about 1.6 % | Phase margin 25 to 33 degrees at code 31, and a CTAT share of 0.555, above the 0.53 that the poly mix can balance |
| 2 | W=5, L=16 | W=0.5, L=120 | 12.2 pF for 49 degrees, C0 at its minimum | 1.66 % | The count window after a code step was 3.4 % off at ss_cold |
| 3 | W=5, L=16 | W=1, L=40 | | 3.6 % | The PMOS mirror dominates |
| 4 | W=3.5, L=10 | W=1, L=60 | 0.45 Mohm, 9.7 to 12.2 pF | 3.3 % | 44.8 degrees, or a step window 0.22 to 0.50 % off |
| 5 | W=2.4, L=6 | W=1, L=60 | 9.7 and 10.7 pF | 3.9 % | Step window 0.232 % off at ff_hot and 0.228 % at ss_cold_rclow |
| 6 | W=2, L=4 | W=1, L=60 | 8.3 pF | 4.8 % | Step window 0.187 % off at tt, too near the 0.2 % limit |
| 7 | W=2, L=4 | W=1, L=60 | 0.52 Mohm, 9.7 pF | 4.86 %, and 6.5 % on the extracted core with C0 retrimmed (signoff run of signoff/snarl.toml) | Kept until vbn was freed (below) |
| 8 | W=2.6, L=6.5 | W=0.5, L=120 | 0.52 Mohm (0.87 in hold), 9.7 pF, C0 of 3.3 um | 1.88 %, against 4.18 % with the PMOS unit of W=1, L=60 on a copy of the same design | Step window 0.70 % off at tt, 47.0 degrees at code 63 |
| 9 | W=2.6, L=6.5 | W=0.5, L=120, amplifier inputs of W=0.5 + 4.5 in calibration | as 8 | not run | Step window 0.29 % off and 43.6 degrees at tt |
| 10, kept | W=2.6, L=6.5 | W=1, L=60 | 0.69 Mohm (1.21 in hold), 9.7 pF | 4.18 % on the schematic (a copy with C0 of 3.3 um and the earlier compensation), 2.83 % on the extracted core (comparator_mismatch row of the signoff run of signoff/snarl.toml) | |

| Failure | Cause | Fix |
|---|---|---|
| A larger M6 slowed the comparator. With M6 at W=6, L=20 and the same C0, kappa*tau1 rose from 10.6 to 16.8 us and the reset time from 0.86 to 2.2 us. | The CG output rises slowly after the trip, in step with M6's gate area rather than its drain area, which points to the channel charge of the long weak-inversion device near triode. | None within this topology. It caps the area of the matched NMOS units. |
| Capacitance on vbn cost phase margin. 100, 250 and 500 fF on vbn cost 3, 7 and 11.5 degrees at code 0 at ff_hot, and current-limit devices of W=12 in the amplifier cost 9 degrees. | vbn is a high-impedance node inside the bias loop. | The matched NMOS units and the amplifier's limit devices keep their size. |
| A PMOS mirror in strong inversion (W=0.5, L=120) halved gm/I (6.2 against 12.1 per volt) but left the count window 3.4 % off after a code step. | vbp must swing further for each code step, across more gate capacitance. | The unit is W=1, L=60, three L=20 thirds in series. |
| The step error does not fall steadily with the compensation capacitor. At tt 7.4 pF left 0.25 %, 8.3 pF 0.19 % and 9.7 pF 0.04 %, but 11.7 pF left 0.59 % at ss_cold_rclow. | The window error follows the ringing of the bias loop, which moves with the corner. | 9.7 pF, checked at every corner and crossing. |
| A smaller vbp2 copy device (Mbn at W=0.5, L=5) raised the phase margin but left the downward step 0.33 % off. | | Mbn stays at W=2, L=20. |

The 0.5 mV budget is out of reach in this topology. M3/M4 mismatch moves Vr, and kappa*tau1 scales with 1/Vr, so it enters the period as well as the M4/M6 offset. Meeting 1.5 % needs NMOS units of about 125 um2 and a PMOS current mismatch of about 0.4 %, and both conflict with the vbn pole, the comparator's output load and the step settling. The comparator_mismatch row therefore stays on the pending list with its best figure. Calibration absorbs the frequency error of the offset (row calibrated_mismatch), but not its effect on the TC, which `make mismatch` records.

The code range was centred for this spread. R0 rose from 1.8 to 1.96 Mohm in two steps, so a DAC unit is 28.0 kohm. The range bench holds the period at code 0 at least 19.5 % below the target and the period at code 63 at least 19.5 % above it, three times the 6.5 % spread that the comparator_mismatch row measures on the extracted core. At 1.9 Mohm the period at code 63 at ff_hot lay only 17.4 % above the target on the extracted core (signoff run of signoff/snarl.toml), and at 1.96 Mohm the worst margin is 19.6 %, at the ss_cold_rclow crossing.

### Matching with vbn freed

The review of the plan counted 40 um2 of gate on vbn in the matched units against about 180 um2 elsewhere (Snarl design review of the plan, Section 3.1), which held the loop's second pole low and capped the matched units. Each copy on vbn now keeps the ratio of its W/L to M3's at the smallest gate area for which the kit's L-dependent threshold keeps that ratio, or sits behind a filter. The loads of vbn are listed in the following table, in um2 of gate.

| Device | Before | After | Gate on vbn, before and after |
|---|---|---|---|
| Matched units M3, M4a, M4b, M6a, M6b | W=2, L=4 | W=2.6, L=6.5 | 40, 84.5 |
| Amplifier current limits Mla, Mlb | W=12, L=3 | W=7, L=0.8 | 72, 11.2 |
| Buffer's starving NMOS | on vbn | 21 um2, behind 0.35 Mohm and 0.2 pF (Section 9) | 47, none direct |
| vbp2 copy Mbn | W=2, L=20 | W=1.3, L=12 | 40, 15.6 |
| Start-up sinks Msd1, Msd2 | | W=1, L=1 | 18, 2 |
| Amplifier input on vbn, Ma with Mas | W=2.5, L=3 | W=0.5 + 4, L=3 | 7.5, 13.5 |

The NMOS unit doubled its area to W=2.6, L=6.5. Its W/L is 0.4 rather than 0.5, because the kit's NMOS threshold falls with L, and at L=6.5 this width carries the old unit's current at the same vbn. The figures of the intermediate sizes tried on the way were not kept; the kept unit was checked against the limits that the plan sets for it, as listed in the following table (extracted core unless said).

| Check | Limit | Figure | Run |
|---|---|---|---|
| Inversion coefficient of M3 at code 0 at ff_hot | about 0.3 | about 0.32: 25.3 nA with gm*UT/ID = 0.611, taken as IC for n = 1.3 in the EKV relation | operating point of the pdamp_loop deck at ff_hot, schematic core on a scratch copy |
| CTAT share at tt | 0.29 to 0.53 | 0.369 | comp bench of the signoff run of signoff/snarl.toml |
| Reset time at tt | no longer than before, 0.97 us | 1.010 us, not met | same |
| Phase margin at code 0 at ff_hot | 45 degrees | 49.7 degrees | pdamp_loop bench of the same run |
| Count-window error after a code step | 0.2 % | 0.085, 0.078 and 0.096 % at tt, ss_cold and ff_hot | step bench of the same run |
| Period spread, sigma/mean of 12 samples at tt | 0.015 | 0.0283, against 0.065 before | comparator_mismatch row of the same run |

The reset time is longer than before, because the larger M6 slows the CG output after reset, as the first failure of the table above found with M6 at W=6, L=20. The spread fell by more than half, but it misses 0.015. The PMOS mirror in stronger inversion (attempts 8 and 9 of the matching table) halved it again, at the cost of the code-step settling and the phase margin.

| Failure | Cause | Fix |
|---|---|---|
| On the extracted core the period at code 0 at ss_cold lay only 12.5 % under the target, against the 19.5 % of range_low, and the CTAT share was 0.42 (`signoff sim signoff/snarl.toml range --corner ss_cold` and `comp --corner tt`). | The larger M6 slowed the comparator, kappa*tau1 rose from 9.7 to 13.1 us at tt, and C0 had been trimmed on the schematic (3.3 um), whose voutp carries about 30 fF less. Every period grew by about 9 %, and the ratio of the period at code 63 at ff_hot to that at code 0 at ss_cold fell to 1.482, under the 1.484 that both margins need. | C0 of 1.6 um cuts kappa*tau1 more at ss_cold than at ff_hot and raises the ratio to 1.508, and C at 0.97 of its value (unit side 23.73 um) centres the range. On scratch copies the margins were then 20.05 % (code 0, ss_cold), 20.63 % (code 63, ff_hot), 20.75 % (code 63, ss_cold_rclow) and 21.54 % (code 0, ff_hot_lowv), against 17.0 to 20.96 % with C0 of 2.0 or 1.2 um. The CTAT share fell to 0.37, and the box TC at tt from 100.8 to 38.2 ppm/C (tc bench at tt). |
| After the smaller C0 the count window after the step from 32 to 16 was 0.31 % off at ss_cold (`signoff sim signoff/snarl.toml step --corner ss_cold`). | The period is 9 % shorter, so the loop has less time to settle in the one settling period. | The switched part of each amplifier input is W=3 rather than 2, W=3.5 in calibration. The window is then 0.123, 0.131 and 0.130 % off at tt, ss_cold and ff_hot (signoff run of signoff/snarl.toml on that design). W=4 gave 0.075 % at ss_cold on a scratch copy but 45.2 degrees in hold there, since the idle devices stay on the amplifier's nodes. Power after done does not change, since the part is off in hold. |
| With W=3.5 the crossing ss_cold_rclow (ss, 1.6 V, -20 C, low resistors and capacitors) left the window 0.236 % off, with 45.9 degrees at code 63 in calibration and 42.4 degrees in hold (`make crossings`). | The periods are shortest there among the slow corners, and the crossover at code 63 lies nearest the compensation zero. | Four calibration segments (0.69 Mohm) and three more in hold (1.21 Mohm in all) lower the zero, and the switched input part is W=4, W=4.5 in calibration. On scratch copies at ss_cold_rclow the window is then 0.134 % off, with 52.6 degrees in calibration and 47.6 in hold, and code 0 at ff_hot keeps 49.7 degrees. The resistors alone left 0.203 %; W=5 left 0.156 % but 43.3 degrees in hold. The signoff run of signoff/snarl.toml then gives 0.085, 0.078 and 0.096 % at tt, ss_cold and ff_hot, and make crossings 0.134 and 0.066 % at ss_cold_rclow and ff_hot_lowv. |

## 8. Period model

| Failure | Cause | Fix |
|---|---|---|
| Compared with the transistors at codes away from its fit, the model was 0.76 to 0.90 % off, long at code 8 and short at code 56, against the 1 % row (model bench at codes 8, 28 and 56, fitted at code 28, `signoff sim signoff/snarl.toml model` at tt, ss_cold and ff_hot). At code 28 it matched by construction. | The model scaled every part of the period by R from its value at code 28. No part is proportional to R. The reset pulse, held constant, runs from 0.62 us at code 0 to 1.43 us at code 63 at tt, kappa*tau1 over R falls 3.7 % across the codes, and tau_rc over R rises 5.7 % at ss_cold (comparator deck at codes 0 to 63 on scratch copies). | Each part is a line in R with a fixed part, fitted at codes 0, 21, 42 and 63, and the reset pulse follows R/T like the buffer delay. The model is compared at codes 12, 40 and 56, none of them a fit code, and is off by 0.083, 0.044 and 0.214 % at tt, ss_cold and ff_hot (model bench of the signoff run of signoff/snarl.toml, DAC at W = 0.5). |
| The model bench's DAC fit put 2.4 % too much resistance in the base and 17 % too little in segment 0 with the generic pieces at W = 0.5, and 0.4 % and 3 % at W = 0.35 (model bench at tt). The module's defaults, taken from the fit at W = 0.35, then failed their check. | The DAC deck of the bench charged the capacitor array from a current source with no DC path. The operating point then fell back to gmin and source stepping, which stopped short on the DAC's nodes. | The array's current starts after the operating point and a 1 Tohm leak gives it a DC path. R at code 0 now agrees with the DAC bench (1.18001 Mohm at tt), and the bench fails on any stepping or singular-matrix message. |
| The model row read 1.16 % at code 56 at ss_cold (signoff run of signoff/snarl.toml), where a design one step earlier had read -0.82 %. | The transistor reference was measured from 0.35 ms, 0.15 ms after the amplifier enters hold, and at code 56 at ss_cold the bias in hold was still settling: windows from 0.35, 0.45 and 0.55 ms read 54.86, 55.90 and 55.80 us, and every later one 55.80 us (the bench's deck rerun with more windows). | The command benches (model, tc and supply) measure from 0.6 ms. The model is then off by 0.069, 0.542 and 0.130 % at tt, ss_cold and ff_hot (model bench of the signoff run of signoff/snarl.toml). |

## 9. Amplifier hold mode and power

After done the amplifier only has to hold the bias, so in hold each input keeps only its always-on part, W = 0.5 of its W = 4.5 at the time, and each branch carries about I/3. The hold input came from done of snarl_cal through a kit buffer in the benches; it now comes from a flop of the logic (Section 11), and the sizes changed with the impedance scaling (Section 12). The failures met on the way are listed in the following table.

| Failure | Cause | Fix |
|---|---|---|
| In hold the loop had 46.5 degrees at code 63 at tt on the schematic core and 38.1 degrees on the extracted core (pdamp_loop bench at tt). | The amplifier's gm falls about fourfold, so the crossover falls towards the compensation zero (1/(2 pi Rc Cc), about 10 kHz) and the zero gives less phase lead. | More compensation segments in series in hold raise gm*Rc and lower the zero. With two (0.35 Mohm) the hold margin on the schematic core was 60.2 degrees at code 63 at tt; the design keeps three on top of the four of calibration (Section 7). |
| With the hold segments shorted by a PMOS during calibration, the calibration margin fell from 55.0 to 40.3 degrees at code 0 at tt (pdamp_loop bench, schematic core on a scratch copy). | vbp lies near 0.65 V, so a PMOS with its gate at 0 V and its source on vbp does not turn on, and the segments stayed in the loop in both modes. | An NMOS whose gate is the amplifier's run signal (the inverse of hold) shorts them. |
| The branch deck read the CS stage's current from ten loads, while the stage now has twenty; this was found by reading the deck before `make power` was run on this design. | The deck was written for the earlier CS stage at 3*I. | It reads all twenty; the branches then sum to within 0.013 % of the core's supply current at every corner (`make power`). |
| The period moved by -0.18 % on the schematic core and by +0.105 % on the extracted core when the amplifier entered hold, against the 0.1 % of hold_shift (hold bench at tt). | Not the settling of the switch: the period stays at its new value from 0.1 to 1.4 ms after it. An operating point of the core in reset moves Vr by only -0.02 % between the modes. The comparator's and the buffer's edges kick vbn and vbp by 15 and 20 mV peak to peak on the schematic core in each period, and the loop smooths the kicks differently in each mode. | Recorded attempts in signoff/attempts (hold_shift_1 to hold_shift_5): the hold segments, M5's gate on the compensation node, the filtered vbn of the buffer, and the design as built. The filter met the row on the schematic core (-0.056 %) but not on the extracted one, where the change was +0.134 % at tt with C0 of 3.3 um and grew to +0.239 % with C0 of 1.6 um. With the compensation of 0.69 and 1.21 Mohm and inputs of W = 4.5, which the ss_cold_rclow crossing needed (Section 7), it is -0.025, -0.014 and +0.087 % at tt, ss_cold and ff_hot, within the row. The cause was not isolated further; the change follows the loop's response in each mode, so the hold bench is rerun with every change of the loop. |


The attempts on the period change of hold_shift are listed in the following table, at code 28; each has its record in signoff/attempts.

| Attempt | Change | Period change on entering hold | Run |
|---|---|---|---|
| 1 | Hold mode as first built, compensation of 0.52 Mohm and 9.7 pF in both modes | -0.180 % at tt on the schematic core, +0.105 % on the extracted core | `signoff sim signoff/snarl.toml hold --corner tt` |
| 2 | Two more compensation segments (0.35 Mohm) in hold | -0.205 % at tt on the schematic core | same, on a scratch copy |
| 3 | M5's gate on the compensation node | +0.298 % at tt on the schematic core, +0.383 % with the filter of attempt 4 | same, on scratch copies |
| 4 | The buffer's starving NMOS on a filtered copy of vbn | -0.056 % at tt on the schematic core; +0.134, +0.186 and +0.192 % at tt, ss_cold and ff_hot on the extracted core | same, schematic on a scratch copy and extracted at each corner |
| 5 | The design as built: C0 of 1.6 um, inputs of W=4.5 in calibration, compensation of 0.69 and 1.21 Mohm | -0.025, -0.014 and +0.087 % at tt, ss_cold and ff_hot on the extracted core, met | hold row of the signoff run of signoff/snarl.toml |

The supply current after done at tt fell from 75.7 to 57.30 nA in the core and from 9.16 to 5.94 nA in the buffer chain (power bench of the signoff run of the earlier design, and `signoff sim signoff/snarl.toml power --corner tt` of this one), and the power after done at tt from 160.2 to 120.3 nW (cal bench). The 100 nW of power_stretch is missed. The steps taken are listed in the following table, on the extracted core at tt.

| Attempt | Change | Power after done at tt | Run |
|---|---|---|---|
| 0 | The design before the hold mode | 160.2 nW | cal bench of the signoff run of signoff/snarl.toml |
| 1 | Hold mode: each amplifier branch at about I/3 after done | not run alone | |
| 2 | Buffer: the clock stretch as a ramp into a detector, 26 um2 of starving gate off vbn | not run alone | |
| 3 | The two together, with the hold segments and the buffer's filtered vbn | 113.6 nW at code 28 (power bench), with C0 of 3.3 um | `signoff sim signoff/snarl.toml power --corner tt` |
| 4 | As 3, with C0 of 1.6 um, amplifier inputs of W=4.5 in calibration and the compensation of 0.69 and 1.21 Mohm | 113.9 nW at code 28 (power bench), 120.3 nW after calibration at code 25 (cal bench) | `signoff sim signoff/snarl.toml power --corner tt`; cal bench of the signoff run of signoff/snarl.toml |

What remains is the bias itself: the mirror branches M1, M2 and M5 carry about 3 I, the amplifier about 2 I/3, the vbp2 copy and the CS stage the rest (at tt on the schematic core, M1, M2 and M5 carry 11.52, 11.52 and 11.53 nA, the amplifier 7.65 nA in both branches, the vbp2 copy 3.24 nA and the CS stage 6.53 nA, make power). Reaching 100 nW would need a lower I, which the code range, the comparator's delay and the phase margin are all sized around.


## 10. TC search

The whole base of the DAC, 0.6 R0, is now the TC trim section at the ground end of the string, so a TC step swaps 0.04 R0 between the two films and moves the string's TC by 15.52 ppm/C at code 28, 20.49 at code 11 and 12.63 at code 44 (dac bench at tt, `signoff sim signoff/snarl.toml dac --corner tt`). The step's TC follows 70/(42 + code) of its value at code 28 within 0.1 %, which the logic's constant TC_SCALE assumes. The design TC code is 5, which puts 0.2 R0 of generic poly in the base against 0.21 R0 at the former design code 6, and the generic estimate grows from 1.78 to 2.04 pF. With it the count window after a code step is 0.084, 0.074 and 0.098 % off, the loop keeps 57.9 and 57.7, 59.8 and 53.7, and 54.9 and 59.5 degrees in calibration and hold, and range_low and range_high keep 36.5 and 55.5, 19.94 and 95.3, and 50.6 and 20.8 % at tt, ss_cold and ff_hot (`signoff sim` of step, pdamp_loop and range at each corner). The failures met on the way are listed in the following table.

| Failure | Cause | Fix |
|---|---|---|
| Two of the six mismatch samples at tt need more than the five TC steps below the design code: their period TC between 0 and 50 C is +102.6 and +108.3 ppm/C, about 6.4 and 6.9 steps at their codes. A correction beyond the span that left the code as it was would keep them at their box TC before the search, 96.5 and 105.8 ppm/C, against the 100 ppm/C of trim_box_tc_samples (trim bench at tt with six samples). | The balance at the design point needs only a third of the base in generic poly, so code 5 leaves 5 steps below it and 10 above. The samples' period TCs spread from -132 to +108 ppm/C about a design point of -20 ppm/C. | A correction beyond the span is held at code 0 or 15 and flagged by tc_fail, and the frequency search runs again. The two samples end at code 0 with 34.7 and 42.3 ppm/C, and all six lie within 31.3 to 42.3 ppm/C (`signoff sim signoff/snarl.toml trim --corner tt`). At ss_cold and ff_hot, each with its own six samples, two and one samples end at the span's end, at 66.0 to 73.2 ppm/C (same bench at each corner). A centred span would need more generic poly at the design point and so a CTAT share near 0.39 for a design code of 7.5, which C0 of the drawn core sets. |
| The period moves by +0.63 % at ss_cold_rclow and -0.21 % at ff_hot_lowv when the amplifier enters hold, against the ±0.1 % of hold_shift (`signoff sim benches/crossings.toml hold`). The design before the whole base became the trim section gave +0.56 and -0.19 % there (the same bench on that design), so the miss was already there and the larger trim section's capacitance adds a little to it. | The kicks of the comparator and the buffer on vbn and vbp, which the loop smooths differently in each mode (Section 9). The hold bench was not among the benches of `make crossings`, so the miss was not seen when the hold mode was built. | None then. The row was met at the three corners of the signoff run, and the crossings' calibrated error, which includes the shift, was 0.31 and 0.30 %. The cause was found later and is recorded with the count mode in Section 11. |
| The TC mode grew the routed logic from 541 to 1842 cells and its leakage at tt from 2.2 to 7.48 nW, and the flow's die had to grow from 100 to 200 um square (flow bench, `signoff sim signoff/snarl.toml flow`). | The first cut held the TC datapath in registers of its own beside the idle search registers, and the flow mapped the adders to full and half adders and used inv_1 and inv_2, which leak about three times as much as clkinv_1 of the same area. | The two searches share one count window, the idle search registers hold the readings, the kept bits and the division's step are derived from other registers, and the datapath registers have no reset because each is loaded before it is read. The flow leaves the adders to ABC and keeps inv_1 and inv_2 out. The routed logic has 129 flip-flops, 1866 cells, 12 359 um2 and 5.36 nW of leakage at tt on a die of 170 um square (flow bench, `signoff sim signoff/snarl.toml flow`). A lockstep Icarus run of the old and the new logic, outside the repository, found no output difference over 200 random trials of the final logic. |


## 11. Counting in the mode the timer runs in

The code is found in one amplifier mode and kept in the other, so a period change on entering hold lands whole in the calibrated frequency. The logic now drives hold from a flop: high in reset, so that a part held in reset or left without the reference keeps the amplifier at its low current, high through the first count window at code 32, which the part has held in hold since power-up, low from the first code step until done, and high from done on. A TC rerun's restart lowers it again. The failures met on the way are listed in the following table.

| Failure | Cause | Fix |
|---|---|---|
| Counting in hold, with hold low only for the settling period after each trial code and high for the four counted periods, left the count window 0.538, 0.540 and 0.574 % off the settled period in hold at tt, ss_cold and ff_hot and 0.734 % at ss_cold_rclow, against the 0.2 % of step_settling (step bench with hold driven so, on a scratch copy, extracted core). | In hold the loop's crossover is several times lower, so what is left of the code step after the settling period, and the switch of mode at the window's start, decay within the window far less than in calibration mode. | The search counts in calibration mode, as the plan prescribes when counting in hold misses. A sixth period for each step was not tried (Snarl architecture, Section 9.2). |
| Hold falling at reset release would change the mode just before the first window at code 32, which opened at the first oscillator edge after release. A first cut opened that window one period later, which put done past 40 periods for the slowest parts of tests/cases/cal_all_dropped.sv (worst 40.56 periods). | The first window followed the change of mode by less than a period. | Hold stays high through the first window, which then counts in the mode the part has kept since power-up and needs no settling period. It falls with the first code step, whose settling period then also covers the change of mode: the step bench with hold falling at the step gave 0.0587 to 0.0737 % at tt, ss_cold and ff_hot and 0.0882 % at ss_cold_rclow (scratch copy, extracted core), against 0.074 to 0.098 % with the mode held. |
| The 0.70 point of the logic bench's sweep reached done at code 63 with -1.529 % and fail low (logic bench). | FAIL_MARGIN of 7 counts plus a count's quantization lets a part up to 1.7 % off through unflagged. | FAIL_MARGIN is 6 counts, so a part more than 1.5 % off is flagged, and sweep points beyond the code range must end with fail. |

With the search in calibration mode, the period after done and the count window at the final code still differ by more than the ±0.1 % of the project's row count_mode at three of its four corners (records count_mode_1 to count_mode_5 in signoff/attempts). The cause was isolated on scratch copies with the hold bench at code 28, on the schematic core before the impedance scaling:

- With the gates of M6 driven from an ideal copy of vbn, the period change on entering hold falls from +0.617 to +0.036 % at ss_cold_rclow. An ideal copy of vbp on M5 alone leaves +0.547 %, and ideal copies on M5 and the vbp2 copy as well as on M6 leave +0.041 %, so M6 carries the shift.
- A probe in series with M6's gates shows about 7 fC drawn from vbn at each reset, as vint falls and the CG output follows it down and M6 enters deep triode, and returned nearly in proportion to vint over the ramp. The charge is the channel's, about I·L²/(mu·VT) for the matched unit, and vbn carries it as a dip of some 7 mV.
- The loop answers that dip differently in each mode: on a copy with the reset pull-down of the table below, vbp swings by 18.5 mV peak to peak in calibration mode and 8.3 mV in hold at ss_cold_rclow, and the vint at the trip, against which the period is measured, moves with it. The amplifier's own systematic offset, -1.8 mV in calibration mode and -17 mV in hold there, moves I by only 0.1 to 0.2 %.

The devices tried against it, each recorded in signoff/attempts (count_mode_2 to count_mode_4), are listed in the following table.

| Change | Result | Why it was not kept |
|---|---|---|
| The plan's reset pull-down on the CG output | +0.235 % at ss_cold_rclow and +0.044 % at fs_hot_rclow, but -0.14 to -0.19 % at tt and ss_cold; on the scaled, extracted core the period slope at tt went from -31 to -287 ppm/C | The charge on the CG output at the end of the reset gave the ramp a head start that shrinks as I grows; without it the period is strongly CTAT, about 18 TC steps beyond the span (Section 12) |
| M6's gate behind 0.35 to 0.70 Mohm and 0.2 to 0.5 pF, or 1 pF more on vbn | +0.71 to +0.82 % at ss_cold_rclow | A filter passes the charge within its time constant, far shorter than a period with poly resistors |
| A cascode on M6's drain, or a neutralising capacitor from the CS output to vbn | +0.60 to +0.74 % | The charge is the channel's, not the drain's |
| M6's gate on a capacitor refreshed from vbn between trip and reset (scaled design) | did not settle | The buffer's a1 and a4 barely overlap, so the switches hardly close |
| Longer or stronger hold inputs, more hold compensation resistance | every corner moves the same way, about 0.3 % apart | A lever common to all corners cannot bring a 0.3 % spread within ±0.1 % |

The row count_mode stands in signoff/pending as out of reach, with the hold bench's misses at the crossings. The levers left are a matched unit of the same area at a shorter length, since the charge goes as L² at a given current, which moves every copy on vbn with it, and a refresh of M6's gate while M6 sits in its trip state, which needs a timing signal that the buffer does not have yet.


## 12. Power: impedance scaling

Nearly all of the timer's current scales with I, and I is set by C, Vr and the RC time that the TC balance fixes, so the design was scaled in impedance by k = 0.7 (Snarl architecture, Section 9.7): every device that carries a multiple of I at 0.7 of its width and the same length, minimum-width devices lengthened by 1/0.7 instead, C at 0.7, R0 at 1/0.7 (2.8 Mohm), and the compensation at 1/0.7 and 0.7, then retuned on the extracted core. The power after done at tt fell from 119.2 to 89.4 nW (`signoff sim signoff/snarl.toml cal --corner tt` on the scaled design before the logic's hold flop) and reads 90.1 nW in the signoff run of the merged design, within the 100 nW of power_stretch. The failures met on the way are listed in the following table.

| Failure | Cause | Fix |
|---|---|---|
| Scaled straight, the extracted core gave 35.4 us at code 28 and 10.1 % for range_low at ss_cold (range bench). | The CG output's wiring did not scale, so kappa·tau1 grew by about 1/sqrt(k); with the reset pull-down the ramp also lost its head start. | C0 is removed, since the drawn CG output already carries about 34 fF, and the array's unit_side of 19.56 um re-centres the code range. |
| Ma and Mb at W=0.42, L=3.6 carried 0.40·I in hold. | The kit's NMOS threshold falls with L, so the lengthened device passes more than its W/L says. | L=4.5 gives 0.336·I. |
| The hold margin at ss_cold_rclow fell to 40.9 degrees (pdamp_loop). | The hold crossover fell by 13 % against the scaled zero. | Hold segments of L=650, 3.13 Mohm in all in hold. |
| The count window after a code step was 0.233 % off at ss_cold_rclow (step bench); switched inputs of W=4.2 were worse for both the window and the hold margin. | The calibration-mode loop rang after the step with the scaled compensation. | Switched inputs of W=3.5, compensation of 1.19 Mohm and 6.1 pF in calibration. |
| The period change on entering hold swung by about 0.1 % for 30 um of calibration resistor length, unevenly between nearby sizings. | The comparator's charge on vbn (Section 11). | The sizing above leaves -0.039, -0.094 and +0.029 % at tt, ss_cold and ff_hot; a larger compensation capacitor narrows the spread but widens the step window. |
| The model row read 16.8 % at ss_cold in the first signoff run of the scaled design (model bench), against 1 %. | At code 63 at ss_cold the scaled timer's Vr falls to 9 mV after the first period and climbs back over about 0.8 ms while the compensation recharges, so the comparator split at code 63 read 33.8 us of kappa·tau1 from 0.4 ms, and the transistor period at code 56 read 54.17 us from 0.6 ms against 54.80 us from 1.0 and 1.4 ms (runs of the bench's own decks). The start-up rows, at code 32, are met within 439 us. | The model bench waits 1.0 ms before each split and each transistor period. |
| With the plan's reset pull-down on the CG output the box TC at tt was 286.8 against 33.4 ppm/C without it (tc bench), and the range ratio fell to 1.479, under the 1.4845 that both range rows need. | Section 11. | The pull-down is not built. It would have saved about 3 nW. |

The scaled timer keeps its current density in every I-carrying device, so its CTAT share (0.371, 0.385 and 0.361 at tt, ss_cold and ff_hot, comp bench) and its period stay near the unscaled ones, while the matched areas are 0.7 of theirs and the period spread of comparator_mismatch grows from 0.0287 to 0.0372 at tt (signoff runs), 1.30 times against the 1.20 that the areas predict. `make spread` and `make mismatch` were not run on the scaled design; the box_tc_samples row of the signoff run gives 54.9 to 182.8 ppm/C over its six samples at tt, from 48.1 to 136.2.
