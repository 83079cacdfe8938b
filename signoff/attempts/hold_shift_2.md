# hold_shift, attempt 2

Two more compensation segments (0.35 Mohm) in series in hold, shorted by an NMOS during calibration, so that the loop in hold keeps its margin. The attempt is number 2 of the hold-mode table in Snarl design notes, Section 9.

| Item | Value |
|---|---|
| Compensation in hold | 0.87 Mohm, 9.7 pF |
| Starving NMOS of the buffer | gates on vbn |
| Period change on entering hold, code 28, tt | -0.205 % on the schematic core |
| Run | `signoff sim signoff/snarl.toml hold --corner tt`, schematic core on a scratch copy |
| Outcome | Kept for the phase margin in hold (60.2 degrees at code 63 on the schematic core); the period change is not met. A run of the same copy that held the runs over 2.4 ms showed that the change is steady, not the tail of the switch: 31.874 us in calibration, 31.820 us from 0.5 to 1.4 ms after the switch. An operating point of the core in reset moves Vr by only -0.02 % between the modes, so most of the change comes from the kicks that the comparator and the buffer give vbn and vbp in each period (15 mV and 20 mV peak to peak on the schematic core), which the loop rectifies differently in each mode. |
