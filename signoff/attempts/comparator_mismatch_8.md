# comparator_mismatch, attempt 8

The PMOS mirror in stronger inversion, on the present NMOS unit and with vbn freed: the mirror's current mismatch sets a floor of the period spread that no NMOS area removes. The attempt is number 8 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2.6, L=6.5 |
| PMOS unit (M1, M2, M5) | W=0.5, L=120, six L=20 pieces in series |
| Compensation of vbp | 0.52 Mohm (0.87 in hold), 9.7 pF |
| Period spread, sigma/mean | 0.0188 on the schematic, against 0.0418 with the PMOS unit of W=1, L=60 on the same copy |
| Other figures | Count window after a code step 0.704 % off at tt (row 0.2 %); phase margin 47.0 degrees at code 63 at tt |
| Run | `signoff sim signoff/snarl.toml comp --corner tt` (12 samples, the project's seed), `step` and `pdamp_loop` at tt, schematic core on scratch copies |
| Outcome | Not kept. The spread falls by more than half, but vbp must swing twice as far for each code step, and the amplifier slews the compensation network for longer. |
