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

## 3. Passives and simulation

| Failure | Cause | Fix |
|---|---|---|
| A capacitor instance with MF=4 gave the capacitance of one unit. | The kit's cap_mim_m3_1 ignores MF and mult. | Separate instances for every unit. |
| Supply currents rang by about 100 nA and one run showed a false high-current state. | Trapezoidal integration rings on the stiff nodes of this circuit. | Every bench runs with method=gear, set once in the sign-off configuration. |
| The DAC bench lost its vectors between operating points, and a comparison wrote a file named 0. | Each op opens a new plot, and ngspice reads `>` in a let as a redirection. | The bench keeps its results in one plot and compares with gt, lt and eq. |
| The start-up bench found that the bias never settled to 2 %. | The DAC voltage moves by about 6 % within each period, stirred by the comparator's edges. | The bias is judged by its mean over each period. |
