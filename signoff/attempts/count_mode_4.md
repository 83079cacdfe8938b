# count_mode, attempt 4 (the loop's response in hold)

The period change follows the loop's answer to the comparator's charge in each mode, so the hold mode's amplifier and compensation were moved towards the calibration mode's. Each run is on a scratch copy of the design before the impedance scaling, with the reset pull-down of attempt 2, schematic core, hold bench at code 28.

| Change in hold | tt | ss_cold | ff_hot | ss_cold_rclow | fs_hot_rclow |
|---|---|---|---|---|---|
| None | -0.139 % | -0.185 % | -0.017 % | +0.235 % | +0.044 % |
| Inputs of W=1, L=6 (half the systematic offset of vx) | -0.121 % | | | +0.331 % | |
| Inputs of W=1.67, L=10 (offset 1.7 to 1.9 mV) | +0.298 % | | | +0.865 % | |
| Inputs of W=0.8, L=3 (about half of I a branch) | -0.182 % | -0.268 % | | +0.140 % | |
| Inputs of W=0.65, L=3 | -0.169 % | -0.245 % | | | |
| 0.64 Mohm more compensation resistance | -0.031 % | -0.134 % | +0.143 % | | +0.142 % |
| 2.0 and 3.86 Mohm more | +0.111 and +0.241 % | | | +0.605 and +1.320 % | |

| Item | Value |
|---|---|
| Run | `signoff sim benches/crossings.toml hold --schematic` at each corner, on scratch copies |
| Outcome | Not kept. Each lever moves every corner in the same direction, while the corners stay about 0.3 % apart, more than the ±0.1 % of the row. |
