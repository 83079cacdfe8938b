# comparator_mismatch, attempt 3

The PMOS unit back at W=1, L=40, with the NMOS units of attempt 2. The attempt is number 3 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=5, L=16 |
| PMOS unit (M1, M2, M5) | W=1, L=40 |
| Compensation of vbp | as in attempt 2 |
| Period spread, sigma/mean | 0.036 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The current mismatch of the PMOS mirror dominates the spread. |
