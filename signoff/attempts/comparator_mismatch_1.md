# comparator_mismatch, attempt 1

Matched units sized for the 0.5 mV offset budget of the Snarl architecture, Section 4. The attempt is number 1 of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=6, L=20 |
| PMOS unit (M1, M2, M5) | W=0.5, L=120 |
| Compensation of vbp | 0.6 Mohm, 4.9 pF |
| Period spread, sigma/mean | about 0.016 |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1`, schematic |
| Outcome | Not kept. The phase margin fell to 25 to 33 degrees at code 31, and the CTAT share rose to 0.555, above the 0.53 that the poly mix can balance. |
