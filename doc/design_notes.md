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
