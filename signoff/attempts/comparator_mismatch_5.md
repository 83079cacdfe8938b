# comparator_mismatch, attempt 5

NMOS units between those of attempt 4 and the first circuit. The attempt is number 5 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2.4, L=6 |
| PMOS unit (M1, M2, M5) | W=1, L=60 |
| Compensation of vbp | 9.7 and 10.7 pF |
| Period spread, sigma/mean | 0.039 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The count window after a code step was 0.232 % off at ff_hot and 0.228 % at the ss_cold_rclow crossing, against 0.2 %. |
