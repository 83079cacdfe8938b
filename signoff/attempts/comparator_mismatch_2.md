# comparator_mismatch, attempt 2

NMOS units shortened to recover the phase margin, with a larger compensation capacitor and C0 at its minimum. The attempt is number 2 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=5, L=16 |
| PMOS unit (M1, M2, M5) | W=0.5, L=120 |
| Compensation of vbp | 12.2 pF for 49 degrees of phase margin, C0 at its minimum |
| Period spread, sigma/mean | 0.0166 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The count window after a code step was 3.4 % off at ss_cold, against 0.2 %. |
