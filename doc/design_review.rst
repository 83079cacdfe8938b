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
       slew-limited as well, so each amplifier branch carries about I/2.
       The count window is then within 0.09 % at ss_cold and 0.16 % at
       the ss_cold_rclow crossing.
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
       model, when built, takes R(code) from the DAC bench.
     - DAC bench (rows dac_dnl and dac_monotonic), calibrated
   * - 7
     - A 9-bit counter wraps at ss_cold, and a missing reference clock gives
       counts of zero, so the search runs to code 63.
     - low
     - 10-bit saturating counter. Without clk_ref no flip-flop runs, so done
       stays low and the code stays at 32. fail rises for a target out of
       range or a stopped clk_osc.
     - logic bench (pending)
   * - 8
     - Flip-flops clocked by clk_osc keep toggling after done, about 50 nW.
     - low
     - Every flip-flop is on clk_ref behind a clock gate that closes with
       done.
     - flow power report (pending)
   * - 9
     - A CG offset of 0.5 mV adds about 70 ppm/C of TC per sigma, which
       calibration does not remove.
     - low
     - Long PMOS mirror in moderate inversion. A make target records the box
       TC of the mismatch samples.
     - make target (pending)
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
