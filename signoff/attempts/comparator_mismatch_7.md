# comparator_mismatch, attempt 7 (the design as built before vbn was freed)

The units that meet the phase margin and the code-step settling at every corner and crossing. The attempt is the row "kept" of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2, L=4 |
| PMOS unit (M1, M2, M5) | W=1, L=60, three L=20 pieces in series |
| Compensation of vbp | 0.52 Mohm, 9.7 pF |
| Period spread, sigma/mean | 0.0486 on the schematic, 0.065 on the extracted core |
| Run | `signoff sim signoff/snarl.toml comp --corner tt --samples 12 --seed 1` on the schematic; `signoff run signoff/snarl.toml`, comparator_mismatch row, 12 samples at tt, on the extracted core |
| Outcome | Kept until vbn was freed and the NMOS unit doubled (attempt 10). The spread misses 0.015, and calibration absorbs its frequency error (row calibrated_mismatch). |
