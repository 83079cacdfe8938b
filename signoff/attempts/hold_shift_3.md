# hold_shift, attempt 3

The comparator's PMOS current source M5 takes its gate from the compensation node instead of vbp, so that its drain's swing lands on the 9.7 pF capacitor. The attempt is number 3 of the hold-mode table in Snarl design notes, Section 9.

| Item | Value |
|---|---|
| Compensation in hold | 0.87 Mohm, 9.7 pF |
| Gate of M5 | the compensation node |
| Period change on entering hold, code 28, tt | +0.298 % on the schematic core; +0.383 % with the filtered vbn of attempt 4 as well |
| Run | `signoff sim signoff/snarl.toml hold --corner tt`, schematic core on scratch copies |
| Outcome | Not kept. The change grows and turns positive. |
