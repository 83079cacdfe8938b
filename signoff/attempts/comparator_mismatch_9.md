# comparator_mismatch, attempt 9

Attempt 8 with a faster amplifier during calibration: the switched part of each amplifier input at W=4.5 rather than 2, so that the amplifier slews the larger swing of vbp with about twice the current. Power after done does not change, because the switched part is off in hold. The attempt is number 9 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2.6, L=6.5 |
| PMOS unit (M1, M2, M5) | W=0.5, L=120 |
| Amplifier inputs in calibration | W=0.5 + 4.5, L=3 |
| Period spread, sigma/mean | not run, because the other rows already failed |
| Other figures | Count window after a code step 0.293 % off at tt (row 0.2 %); phase margin 43.6 degrees at code 63 at tt (row 45) |
| Run | `signoff sim signoff/snarl.toml step --corner tt` and `pdamp_loop --corner tt`, schematic core on a scratch copy |
| Outcome | Not kept. The window error falls but stays above its row, and the larger gm of the amplifier takes the phase margin under 45 degrees. |
