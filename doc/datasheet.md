# Snarl 32.768 kHz sleep timer, datasheet

## 1. Description

Snarl is a 32.768 kHz relaxation oscillator for the always-on domain of a sensor chip in SKY130, built with 1.8 V devices. A subthreshold PTAT beta-multiplier (beta = 2) sets a current of about 12 nA and a reference of about 22 mV across a 6-bit resistor DAC of generic and high-resistance poly. A mirrored copy of the current charges a 13.5 pF MIM capacitor, and a common-gate comparator that reuses the bias branches trips when the capacitor reaches the reference. A small common-source stage that switches at the common-gate output level cancels tau_SW, so the comparator adds a CTAT delay of about a fifth of the period, which offsets the PTAT RC time (Jiang et al., "A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator Temperature-Dependent Delay to Achieve 94-ppm/°C Stability", Sections II and III). A starved buffer chain turns the trip into a reset pulse for the capacitor and a clock pulse.

After power-up, the calibration logic counts the chip's 4 MHz crystal clock over four oscillator periods and binary-searches the frequency code against a target of 488 counts. It raises done within about 31 periods and then stops its own clock.

## 2. Ports

The ports of the timer, snarl_osc, are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| code0 to code5 | input | Frequency code, code5 is the MSB. A higher code gives a longer period. |
| tc0 to tc3 | input | TC-ratio bits. The design value is 6 (tc1 and tc2 high). |
| clk | output | One high pulse of about 1.3 us each period |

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
- The TC bits must be set before rst_n is released. Any later change needs a new calibration. A TC bit moves current between generic and high poly of equal resistance, so the resistance stays put only at nominal sheet resistances and 27 C. The two films have separate tolerances, and at the ss_cold corner setting the bits from 6 to 15 after calibration moves the DAC resistance by 1.6 % (Section 6), with done still high.

## 3. Operation

The supply ramps with code 32 applied and rst_n low. The start-up branch pulls the compensation node of vbp down until the bias runs and then turns itself off. Two clk_ref cycles after rst_n rises the search starts at code 32. Each step lets one oscillator period pass for settling and counts clk_ref cycles over the next four periods in a 10-bit saturating counter. A trial bit is kept when the count is 488 or less. The decision is taken right after the window's last edge, and the next trial code is applied at once. After six steps the logic compares the counts of the last kept and the last dropped trial, which belong to two adjacent codes, and applies the code whose count lies nearer 488. done then rises and the clock gate closes.

fail rises with done when every trial was kept and the count at code 63 still lies more than 7 counts below 488, when every trial was dropped and the count at code 1 lies more than 18 counts above 488, or when no clk_osc edge arrives for 2048 reference cycles.

## 4. Characteristics

The figures below come from the runs named beside them. All are simulated on the schematic with the kit's device models and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low).

CHARACTERISTICS_TABLE

## 5. Start-up and stability

STARTUP_TABLE

## 6. Resistor DAC

The DAC is a series string between the source of M4 and vss. A fixed base of 0.60 of the nominal resistance R0 = 1.8 Mohm holds the TC-trim section of half R0. Binary segments of 1 to 32 units of 0.9/63 R0 (25.7 kohm) follow, each bypassed by an NMOS switch when its bit is low, so R = R0 (0.60 + 0.90 code/63) and the string is monotonic by construction. Every unit has a generic-poly share of 0.4 of its resistance, and the TC bits move 1, 2, 4 and 8 fifteenths of the trim section between the two films. The netlist is generated by blocks/gen_rdac.py.

DAC_TABLE

## 7. Open items

The items that are not met or not built yet are kept in the sign-off's pending list (signoff/pending), each with its reason. The main ones are the drawn core, the period model and its rows, the logic's self-checking bench and its OpenROAD flow, and the box TC, which misses its limit on the schematic.
