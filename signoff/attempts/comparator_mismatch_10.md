# comparator_mismatch, attempt 10 (the design as built)

vbn freed of most of its other loads, so that the matched NMOS unit could double its area: every copy on vbn keeps its current ratio to M3 at the least gate area, and the buffer takes a filtered copy. C0 re-trimmed for the extracted core. The attempt is the row "kept" of the matching table in Snarl design notes, Section 7.

| Item | Value |
|---|---|
| NMOS unit (M3, M4, M6) | W=2.6, L=6.5 |
| PMOS unit (M1, M2, M5) | W=1, L=60, three L=20 pieces in series |
| Compensation of vbp | 0.69 Mohm in calibration, 1.21 Mohm in hold, 9.7 pF |
| C0 | MIM of 1.6 x 1.6 um |
| Period spread, sigma/mean | 0.0418 on the schematic (`signoff sim signoff/snarl.toml comp --corner tt`, 12 samples, on a scratch copy with C0 of 3.3 um and the earlier compensation); 0.0283 on the extracted core |
| Run | `signoff run signoff/snarl.toml`, comparator_mismatch row, 12 samples at tt, on the extracted core |
| Outcome | Kept. The spread falls from 0.065 to 0.0283 but misses 0.015; the PMOS mirror's current mismatch remains (attempts 8 and 9). Calibration absorbs the frequency error (row calibrated_mismatch), and the box TC of six samples stays within 300 ppm/C (row box_tc_samples). |
