# comparator_mismatch, attempt 4

Mid-size units, trading the spread against the code-step settling. The attempt is number 4 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=3.5, L=10 |
| PMOS unit (M1, M2, M5) | W=1, L=60 |
| Compensation of vbp | 0.45 Mohm, 9.7 to 12.2 pF |
| Period spread, sigma/mean | 0.033 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The phase margin was 44.8 degrees, or the count window after a code step was 0.22 to 0.50 % off, against 45 degrees and 0.2 %. |
