.. ============================================================================
.. design_review.rst  Findings of the plan reviews and their cover
.. ============================================================================

===============================
Snarl design review of the plan
===============================

1. Scope
========

The plan of Snarl was reviewed twice before design work, by reviewers who
had no part in it and worked concrete cases by hand calculation. Nothing was
simulated in either review. The first review produced findings 1 to 9, the
second the cases R2-1 and R2-2. The table below keeps the failing case, its
severity, the fix that the plan or the design took, and the bench or row
that covers it. A row that is not built yet is on the pending list of the
sign-off (signoff/pending) and says so here. The figures in the fix column
come from the signoff run of signoff/snarl.toml at tt, ss_cold and ff_hot,
and those named at a crossing from make crossings.

2. Findings
===========

The findings are listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A three-unit CS NMOS from the offset-sized matched row puts 150 to
       260 fF on the CG output. kappa*tau1 then takes 45 to 50 % of the
       period, which needs a resistor TC of about 1600 ppm/C against the
       890 ppm/C that poly can give.
     - high
     - The CS stage is out of the matched rows, a small NMOS at three times
       the W/L of M3 (W=1.5, L=1). M5 and M6 are narrow and long. The
       comparator bench then showed that the CG stage integrates, so its
       delay has a TC of alpha_R - 1/(2T) and the balance needs twice the
       planned CTAT share. C0 is trimmed to 45 fF for a share of 0.36 to
       0.43, and the box TC is 78 to 112 ppm/C on the schematic.
     - comparator bench (row comparator_share), box_tc
   * - 2
     - The bias loop has two integrating nodes, vbp and the drain of M2.
       With a few pF on vbp the phase margin is 18 to 27 degrees.
     - high
     - Series resistor and capacitor from vbp to vdd (0.6 Mohm, 4.9 pF),
       nothing between vbp and the drain of M2, for 52 to 57 degrees at 63
       to 101 kHz (48.9 degrees at the ss_cold_rclow crossing). The
       start-up branch slews that network.
     - pdamp_loop, bias_start, startup
   * - 3
     - After a code step from 32 to 16 at ss_cold the bias loop is still
       moving during the count window, so the chosen code errs by 1.5 to
       2.4 %.
     - high
     - Bias loop crossover of 30 kHz or more, vbp loads only the matched
       PMOS and the amplifier, and the CS stage and the buffer take a
       separate copy of vbp. The step bench showed that the step is
       slew-limited as well, so the amplifier inputs were widened. Each
       amplifier branch carries 15.9 nA, 1.38 I, at tt (make power,
       schematic core). The count window is within 0.10 % at ss_cold and
       0.14 % at the ss_cold_rclow crossing with the DAC's poly
       capacitance (Section 4, finding 3.5).
     - step bench (row step_settling), calibrated
   * - 4
     - A plain inverter behind a starved stage draws 1.5 to 2.3 pC of
       crowbar charge per edge, 160 to 270 nW in all.
     - high
     - The starved section ends in a starved Schmitt trigger, and no
       device of minimum length is used. The whole timer draws 119 nW at
       tt, within the 200 nW row and above the 100 nW stretch.
     - power, power_stretch
   * - 5
     - With the decision taken in the clk_osc domain a step takes six
       periods, so done comes after 38 to 44 periods.
     - medium
     - Every flip-flop runs on clk_ref, and the next trial is applied within
       a microsecond of the window's last edge. done comes after 28.2 to
       30.6 periods.
     - done_periods
   * - 6
     - Minimum DAC switches add 0.14 of a unit at ss_cold, so the carry from
       15 to 16 is 1.4 units and the calibration error reaches 1.5 to 1.8 %.
     - medium
     - Switches of W=5, L=0.5 hold the five switches of the 31 to 32 carry
       at 0.064 of a unit at ss_cold, and the worst DNL is 0.072 LSB. The
       model bench measures the closed-switch resistance at each corner
       and the model adds it for every low bit.
     - DAC bench (rows dac_dnl and dac_monotonic), calibrated, model
   * - 7
     - A 9-bit counter wraps at ss_cold, and a missing reference clock gives
       counts of zero, so the search runs to code 63.
     - low
     - 10-bit saturating counter. Without clk_ref no flip-flop runs, so done
       stays low and the code stays at 32. fail rises for a target out of
       range or a stopped clk_osc.
     - logic bench (cases of a missing clk_ref, a stopped and a missing
       clk_osc, and targets outside the code range)
   * - 8
     - Flip-flops clocked by clk_osc keep toggling after done, about 50 nW.
     - low
     - Every flip-flop is on clk_ref behind a clock gate that closes with
       done. The gate is the kit's clock-gating cell, which the flow times.
     - flow bench (leakage of the routed logic, clock-gating cell count)
   * - 9
     - A CG offset of 0.5 mV adds about 70 ppm/C of TC per sigma, which
       calibration does not remove.
     - low
     - Long PMOS mirror in moderate inversion. A make target records the box
       TC of the mismatch samples. Two of six samples exceed 300 ppm/C.
     - make mismatch (run; tc-mismatch-spread on the pending list)
   * - R2-1
     - rst_n released 20 us after the ramp on an ss_cold part whose
       oscillator starts late ends the search through the 2048-cycle
       timeout. done and fail rise and the code stays at 32, a third too
       slow.
     - medium
     - The port table requires rst_n to stay low until 1 ms after the supply
       ramp. The start-up row holds oscillation within 1 ms at every corner.
       A wait inside the logic would break the 40-period limit.
     - startup, datasheet port table
   * - R2-2
     - Generic and high poly have separate sheet tolerances, so a TC bit
       moves the resistance away from nominal. A part that calibrated at TC
       code 6 and is set to 15 afterwards moves by about 3 % with done
       still high.
     - medium
     - The TC bits must be set before rst_n is released, and any later
       change needs a new calibration. The datasheet says that a TC bit
       keeps the resistance only at nominal sheet resistance and 27 C.
     - datasheet port table; DAC bench figure r_tc15_shift_pct

3. Review of the first circuit
==============================

The first circuit was reviewed by reading its netlists, benches, logic and
measurement code, by running the benches at corners beyond the three of
continuous integration and with more fixed-seed mismatch samples, and by
running the logic in Icarus around a behavioural oscillator. The repairs
(C1 to C5) and findings (C6 to C11) are listed in the following table,
with C12, which the logic bench around the period model found later. The
figures in the fix column come from the signoff run of signoff/snarl.toml
on the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A bias that never settles met the bias_start row, because the
       unsettled record was reported with its length after the ramp,
       exactly the 1000 us limit.
     - high
     - Both start-up post scripts call one function, which refuses a
       record too short to exceed the limit. The bias_start record runs
       1.2 ms past the ramp, so an unsettled bias reads 1200 us.
     - tests/test_startup.py; fault startup_gate_grounded_slow_ramp
       (row bias_start)
   * - C2
     - The step bench covered only the downward first step of the search
       (32 to 16), while the upward step slews the compensation network
       the other way.
     - medium
     - The step bench runs both steps and reports the worse. On the
       extracted core the downward step first missed (0.28 to 0.42 %),
       and amplifier inputs of W=2.5 bring it to 0.09 to 0.12 % at the
       three corners and both crossings.
     - step bench (row step_settling), make crossings
   * - C3
     - The calibration plot cut off the code-16 window, above its axis.
     - low
     - The plot takes its limits from the data.
     - doc/plots.py, doc/calibration_tt.png
   * - C4
     - The plan lacked four corrections found while designing (PMOS unit,
       TC balance, reference values, TC bits at resistor corners).
     - low
     - The Snarl architecture now carries them, and their pending rows are
       gone.
     - Snarl architecture, Sections 1, 2, 4 and 5
   * - C5
     - The comp bench altered C0 by device name, and the jitter bench
       probed a net inside the comparator. Extraction renumbers devices
       and flattens names.
     - medium
     - voutp is a port of snarl_core. The comp bench loads it with a
       capacitor of its own, and the jitter and pdamp_loop benches probe
       only ports and the labelled inner net vx. The DAC bench still
       probes its switches by name, which holds because snarl_rdac is not
       drawn.
     - comp, jitter and pdamp_loop benches on the extracted core
   * - C6
     - Mismatch is about three times the plan's budget. Twelve samples of
       the comp bench at tt gave a period spread of 5.5 %, and six samples
       of the tc bench gave 31 to 216 ppm/C.
     - high
     - Seven sizings of the matched devices were recorded. Units large
       enough for the 0.5 mV budget broke the phase margin, the
       comparator's speed or the step settling. The kept design (PMOS unit
       W=1, L=60, NMOS unit W=2, L=4, 9.7 pF of compensation) gives 6.5 %
       on the extracted core. The row stays pending with that figure, and
       two of six samples of make mismatch exceed 300 ppm/C, which is
       listed too.
     - row comparator_mismatch (pending), make mismatch, design notes
       Section 7
   * - C7
     - The fast corners were short of code range. At ff_hot the period at
       code 63 lay only 14 % above the target, under three sigma of the
       mismatch spread.
     - high
     - R0 rose from 1.8 to 1.96 Mohm. The periods at codes 0 and 63 keep
       at least 20.9 % of margin at the three corners and 19.6 % at the
       crossings, three times the measured 6.5 % spread being 19.5 %.
     - range bench (rows range_low and range_high), make crossings
   * - C8
     - The logic took a false first edge when clk_osc was high at reset
       release, and a part whose count at code 32 was 489 to 500 ended at
       code 32, 2.2 to 2.4 % off.
     - high
     - The clk_osc synchroniser resets high, so a level already high is no
       edge. 485 release phases give no failure and a worst error of
       0.55 %.
     - Icarus case tests/cases/cal_release_phase.sv (tests/test_cal_logic.py);
       logic bench, 82 release phases around the clock pulse
   * - C9
     - An all-dropped search applied code 0 without measuring it, so a
       target nearer code 1 was missed by 1.6 to 2.1 %.
     - medium
     - Code 1 is applied when its count lies within half a step above 488.
       165 cases give no failure and a worst error of 1.16 %.
     - Icarus case tests/cases/cal_all_dropped.sv (tests/test_cal_logic.py);
       logic bench, target below code 0
   * - C10
     - The start-up measurement accepted a clock that ran ten periods and
       stopped.
     - medium
     - A record whose last edge lies more than two periods before its end
       fails as unsettled.
     - tests/test_startup.py
   * - C11
     - The bias loop had 42.7 degrees of phase margin at code 0 at ff_hot,
       while the loop bench ran only code 31.
     - low
     - The loop bench sweeps codes 0, 31 and 63 and reports the worst.
       The extracted core keeps at least 52.8 degrees at the three
       corners and 48.2 degrees at the crossings, with the DAC's poly
       capacitance.
     - pdamp_loop bench in signoff/snarl.toml and signoff/core.toml
   * - C12
     - The window count read one cycle less than the reference cycles
       between the window's edges, so the search aimed at 489 counts
       rather than 488.3, about 0.15 % long in period.
     - low
     - The cycle that detects the first edge is counted. The logic bench
       gave a worst error of 0.83 % over 301 cases, and 0.86 % over 295 cases
       with the model of finding 4.1.
     - logic bench (rows logic_bench and logic_converge)

4. Review of the next stage and of the landed design
=====================================================

The plan of the next stage (matching, amplifier modes, TC-code search and
the drawn timer) was reviewed by reading it against the netlists and the
kit's model files, and one of its findings (3.5) was run on a copy of the
design. The landed design was then reviewed with one full sign-off run and
runs at further corners. The findings repaired so far are listed in the
following table, numbered as in the review. The figures in the fix column
come from the signoff run of signoff/snarl.toml at tt, ss_cold and ff_hot,
from make crossings and, where a row says so, from signoff sim runs or runs
on copies of the design, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The period spread has a floor from the PMOS mirror, about 2.7 % on
       the schematic, so no NMOS area reaches the 1.5 % of
       comparator_mismatch. The spread was 6.5 % on the extracted core, and
       two of six mismatch samples exceeded 300 ppm/C of box TC before the
       TC trim.
     - high
     - vbn freed and the NMOS unit doubled (finding 3.2): the spread is
       2.87 % at tt on the extracted core. The six samples
       of the new row box_tc_samples lie at 48.1 to 136.2 ppm/C, all
       within 300, and at 31.3 to 42.3 ppm/C after the TC search. The PMOS mirror in stronger inversion (W = 0.5,
       L = 120) gave 1.9 % on the schematic but left the code-step window
       0.70 % off and 47 degrees, and a faster amplifier with it 0.29 % and
       43.6 degrees (attempts 8 and 9). comparator_mismatch stays pending
       as out of reach after ten recorded attempts.
     - rows comparator_mismatch and box_tc_samples, signoff/attempts,
       design notes Section 7
   * - 3.2
     - Growing the unit only in L moves M3 out of weak inversion, and a
       copy on vbn that keeps its own W/L carries many times its current;
       M6's gate area slows the comparator.
     - high
     - Every copy on vbn keeps its ratio to M3 at the least area (limits
       W = 7, L = 0.8; vbp2 copy W = 1.3, L = 12; start-up W = 1, L = 1),
       and the buffer takes a filtered copy. The unit grew to W = 2.6,
       L = 6.5 (W/L 0.4 for the kit's L-dependent threshold). M3's
       inversion coefficient at code 0 at ff_hot is about 0.32 (operating
       point on a copy, n = 1.3 taken), the CTAT share
       0.37 at tt after C0 was re-trimmed to
       1.6 um, the phase margin at code 0 at ff_hot
       54.9 degrees and the step window
       0.074 to 0.098 %. The reset time is
       1.01 us at tt against 0.97 us before, which
       misses the review's bound of an unchanged reset time; no row gates
       it.
     - rows pdamp_loop, comparator_share, step_settling and range_low,
       comp bench (tau_rst_us), design notes Section 7
   * - 3.7
     - The hold budget of 56 nA is 101 nW on the schematic, about 113 nW
       extracted, so the amplifier's hold mode alone misses the 100 nW
       stretch.
     - low
     - Hold mode (each amplifier branch at about I/3 after done, with three
       more compensation segments for the margin in hold) and a buffer
       whose clock stretch is a ramp into a detector, with 26 um2 less
       starving gate on vbn. The power after done at tt is
       119.2 nW on the extracted core, against 160.2 nW
       before; power_stretch stays missed and listed.
     - rows power and power_stretch, rows pdamp_loop_hold and hold_shift
       (met after five recorded attempts), power bench,
       design notes Section 9
   * - 3.5
     - The kit's res_generic_po has no capacitance to the substrate. The
       DAC's 85 generic pieces of W = 1 carry about 5 pF once drawn, 4.2 pF
       of it in the trim section at the top of the string. With that
       capacitance the count window after a code step was 0.35 % off at tt,
       against 0.2 %.
     - high
     - gen_rdac.py puts an estimate from the kit's Magic rules for poly
       over field beside every generic piece. The trim section moved to the
       ground end, and the generic pieces are drawn at W = 0.5 (1.78 pF in
       all, 2.04 pF since the whole base became the trim section). W = 0.35
       met the window but cut range_low at ss_cold to 19.3 % through the
       film's width tolerance. On the present design the window is 0.062
       to 0.136 % off with at least 47.3 degrees at the three corners and
       both crossings, and range_low and range_high keep 19.9 and 20.8 %
       at their worst. The TC bits' resistance shift at ss_cold grew from
       1.6 to 3.25 % (TC code 5 to 15).
     - rows step_settling and pdamp_loop, dac bench (tc_bits_shift),
       make crossings, design notes Section 4
   * - 3.3
     - The TC code would be corrected the wrong way and lost again. A
       higher TC code selects more generic poly and raises the period TC,
       so adding TC/step doubles a +54 ppm/C part to +108, and a TC code
       that returns to the design value at reset, or a recalibration by
       rst_n, undoes the trim.
     - high
     - New code = present code minus round(TC/step); tc_in[3:0] is the
       code loaded at reset; after the TC search the logic reruns the
       frequency search itself with done low and the amplifier out of
       hold; the clock gate opens for the TC counts. On transistors the
       search brings the box TC from 39.9, 47.6 and 77.0 ppm/C to 32.2,
       30.8 and 28.4 ppm/C at tt, ss_cold and ff_hot, and the six samples
       at tt from 48.1 to 136.2 ppm/C to 31.3 to 42.3 ppm/C. The planted
       fault cal_tc_sign_reversed (correction added) fails 17 checks of the
       logic bench (benches/logic.py on a patched copy).
     - logic bench TC cases (row logic_bench), trim bench (rows
       trim_box_tc and trim_box_tc_samples), fault cal_tc_sign_reversed
   * - 3.4
     - A span of +-200 ppm/C cannot be built from generic and high poly,
       and a logic constant of 27 ppm/C a step against a real 15 would
       correct only 55 %.
     - high
     - The whole base, 0.6 R0, is the trim section, for 15.52 ppm/C a
       step at code 28 (dac bench, tc_step_ppm), 20.49 at code 11 and
       12.63 at code 44, which the logic's TC_SCALE follows as
       70/(42 + code). The design TC code is 5, so the span reaches 5 steps
       below the design point and 10 above; a correction beyond it is held
       at code 0 or 15 with tc_fail (two samples at tt, design notes
       Section 10).
     - dac bench (tc_step_ppm), trim bench, logic bench
   * - 3.6
     - Two readings near one end of the temperature range tilt the
       measured slope by the arch of the curve (about 140 ppm/C left with
       readings at 50 and 70 C).
     - medium
     - tc_fail, with the codes kept, when the readings lie less than 30 C
       apart or their midpoint lies outside 10 to 40 C; the trim bench
       reads at 0 and 50 C.
     - logic bench cases tc_too_close, tc_midpoint and tc_limits
   * - 3.8
     - The trim bench at three corners and six samples, with a six-sample
       tc row, adds about 9 minutes of CI on 8 cores.
     - low
     - The trim bench runs two transistor runs at a time and reuses the
       runs at 0 and 50 C in its box TC, about 14 runs a corner, 2.7 to
       4.1 minutes for each of its nine runs. A clean clone took 12 min
       28 s on 8 cores, each stage timed in the datasheet, Section 13.
     - CI time, datasheet
   * - 4.1
     - The model row compared the model with the transistors at its own
       fit code 28, so it tested two codes rather than three.
     - high
     - Every part of the period is a line in R fitted at codes 0, 21, 42
       and 63, and the model is compared at codes 12, 40 and 56, with R
       from the DAC bench at each. The reset pulse, held constant before,
       runs from 0.62 to 1.43 us over the codes and caused most of the old
       error. The worst error is 0.08, 0.04 and 0.21 % at tt, ss_cold and
       ff_hot. The bench's DAC deck also had a floating capacitor that
       pushed its operating point into gmin stepping, which is mended.
     - row model
   * - 4.2
     - The supply figure was the largest deviation from the frequency at
       1.8 V, half the change across the range.
     - medium
     - The figure is (max - min) over the frequency at 1.8 V, over 1.6,
       1.8 and 2.0 V.
     - row supply, tests/test_tc.py
   * - 4.3
     - A bias in a steady wrong state, such as the 1 nA state of the design
       notes, would have been taken as settled.
     - medium
     - Both start-up benches also hold the final Vr within n*VT*ln 2 for n
       of 1.0 to 1.5 at the corner's temperature and the final period
       within 1.34 to 2.23 times R*C, with R and C from replicas in the
       same run.
     - rows startup and bias_start, tests/test_startup.py (a steady 2 mV
       state fails)
   * - 4.4
     - The logic bench ran the model with defaults typed in from an older
       fit, which nothing compared with the current one.
     - low
     - At tt the model bench fails when a default of the module differs
       from its fit by more than 0.1 %.
     - row model at tt, tests/test_model.py
   * - 4.5
     - The flow bench timed the routed logic without parasitics when the
       SPEF was missing.
     - low
     - A missing or empty SPEF fails the bench.
     - row flow_setup and flow_hold, tests/test_flow_reports.py
   * - 4.6
     - The pending reason of comparator_mismatch named seven attempts with
       four records numbered otherwise, and the box TC of the mismatch
       samples came from an older R0 without saying so.
     - low
     - One record for each attempt of the design notes, numbered as there,
       and a pending reason for the mismatch samples that names its run on
       the current design.
     - signoff/attempts, signoff/pending, make mismatch

5. Review of the landed design after matching and power, and of the next stage
================================================================================

The landed design was reviewed again with a sign-off run and runs at further
crossings (findings 5.1 to 5.5), its datasheet against transistor runs of
the whole timer and a .noise run (finding 5.6), and the plan of the next
stage by reading and hand calculation (findings 6.1 to 6.10). Findings 6.1 to 6.3 belong to
the retention mode and to the drawn timer and IP, which are not built yet;
they are listed here with their state. The figures come from the signoff run
of signoff/snarl.toml at tt, ss_cold and ff_hot, from make crossings, and
where a row says so from signoff sim runs or runs on scratch copies, on the
extracted core unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - The period moved by +0.33 % on entering hold at ss and fs with
       2.0 V, 70 C and low passives, and the code is found in one mode and
       kept in the other.
     - high
     - The logic drives hold from a flop and counts in calibration mode,
       because counting in hold left the window 0.54 to 0.73 % off. The
       cause was isolated to M6's channel charge on vbn, which the loop
       answers differently in each mode (Snarl design notes, Section 11).
       Not met: count_mode is -0.064, -0.490 and +0.112 % at tt, ss_cold
       and ff_hot and +0.289 % at fs_hot_rclow, and the hold bench misses
       at three crossings; both stand in signoff/pending with five
       recorded attempts.
     - row count_mode (with the crossing fs_hot_rclow), hold bench in make
       crossings
   * - 5.2
     - The amplifier's hold current was stated as a quarter of its
       calibration current.
     - low
     - Each branch carries about 2.6·I in calibration mode (2.32 to
       2.83·I over the corners) and about I/3 in hold (0.245 to 0.418·I),
       from the branch deck of make power with hold high and, on a scratch
       copy, held low.
     - README, datasheet Section 3
   * - 5.3
     - The buffer's comment gave 25 to 35 nA for its PMOS on vbp2.
     - low
     - The comment gives the 19 to 53 nA that the W=1 device carried from
       ss_cold to ff_hot, and the device is now 0.7 of it.
     - reading of blocks/snarl_buf.spice
   * - 5.4
     - The plan's CS stage differed from the built one.
     - low
     - The plan now gives the built stage, and the pending row
       architecture-cs-stage is removed.
     - reading
   * - 5.5
     - At 1.2 V the box TC is 183 to 210 ppm/C.
     - medium
     - Not built: the retention rows of Snarl architecture, Section 9.5,
       belong to the retention mode, listed in signoff/pending as
       retention-1v2. The power at 1.2 V of the scaled timer is recorded in
       the datasheet, Section 4.
     - pending
   * - 5.6
     - The datasheet gave clk a fixed pulse width and called the .noise
       estimate the period jitter.
     - low
     - clk says its width follows code and corner; the jitter row and
       paragraph name what the estimate covers and omits.
     - datasheet
   * - 6.1
     - Without a reference the logic stays in reset in calibration mode.
     - high
     - In part: hold is high in reset, so a part without a reference
       sits in hold (logic reset test, part without clk_ref). The stored
       code input and the retention_startup row are not built (pending
       retention-1v2).
     - row logic_reset, pending
   * - 6.2
     - The drawn DAC's extraction would lose the generic poly's
       capacitance.
     - high
     - Not built: the DAC is not drawn; its estimate stays beside each
       generic piece in the generated netlist, 2.92 pF at R0 of 2.8 Mohm.
     - step_settling, pdamp_loop on that netlist
   * - 6.3
     - An IP cell with the logic inside cannot carry the timer's benches.
     - high
     - Not built: the drawn timer and the assembled IP are later work.
     - none yet
   * - 6.4
     - Counting in hold was never simulated, and the logic bench started
       only from 0.75 to 1.25 times the target.
     - medium
     - The step bench was run with hold as the logic would drive it for
       counting in hold (0.54 to 0.73 %, not kept), and now runs with hold
       falling at the code step as at the search's first step. The logic
       bench sweeps 0.70 to 1.55 times the target with a slow mismatch
       sample at ss_cold (1.505 times), done within 33.9 periods; points
       beyond the code range must end with fail, and FAIL_MARGIN of 6
       counts flags every part more than 1.5 % off.
     - rows step_settling, logic_bench, logic_converge, done_periods
   * - 6.5
     - CI was no longer budgeted.
     - low
     - Each stage of .ci/run is timed in the datasheet, Section 13,
       against the 40 minutes of the plan.
     - datasheet
   * - 6.6
     - A switch in series with the CS load stops the oscillator.
     - high
     - Not built. The plan's reset pull-down on the CG output was built
       and then removed, because the ramp lost the head start that the CG
       output's charge gave it and the period TC at tt went from -31 to
       -287 ppm/C (Snarl design notes, Section 12).
     - rows box_tc, clock_pulse
   * - 6.7
     - Raising R0 and lowering C alone lengthens every code.
     - high
     - The timer is scaled in impedance by 0.7 and C re-centred; range_low
       and range_high are met at the corners and crossings.
     - rows range_low, range_high
   * - 6.8
     - With every gm lower and the node capacitances kept, the window and
       the margin suffer.
     - high
     - Every I-carrying device at 0.7 of its width and the same length,
       the compensation retuned on the extracted core.
     - rows step_settling, pdamp_loop, pdamp_loop_hold
   * - 6.9
     - Re-balancing the CTAT share through x0 needs far more generic poly.
     - medium
     - x0 stays at 0.1; the generated estimate, 2.92 pF, is in every
       bench.
     - step_settling, pdamp_loop
   * - 6.10
     - The power estimate left out the extracted core's extra current.
     - medium
     - Scaled by 0.7, the timer draws 89 to 90 nW at tt after
       calibration on the extracted core, within power_stretch.
     - row power_stretch
