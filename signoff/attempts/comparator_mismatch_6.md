# comparator_mismatch, attempt 6

NMOS units of W=2, L=4 with 8.3 pF of compensation. The attempt is number 6 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2, L=4 |
| PMOS unit (M1, M2, M5) | W=1, L=60 |
| Compensation of vbp | 8.3 pF |
| Period spread, sigma/mean | 0.048 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The count window after a code step was 0.187 % off at tt, too near the 0.2 % limit. |
