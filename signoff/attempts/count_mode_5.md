# count_mode, attempt 5 (the design as built)

The timer scaled in impedance by 0.7 without the reset pull-down, the search counting in calibration mode, hold high through the first window at code 32 and from done on.

| Item | Value |
|---|---|
| Period after done against the count window at the final code | -0.064, -0.490 and +0.112 % at tt, ss_cold and ff_hot, +0.289 % at fs_hot_rclow |
| Period change on entering hold at code 28 | -0.039, -0.094 and +0.029 % at tt, ss_cold and ff_hot; +0.642, -0.136, +0.428 and +0.386 % at ss_cold_rclow, ff_hot_lowv, ss_hot_rclow and fs_hot_rclow |
| Run | `signoff sim signoff/snarl.toml cal --corner tt,ss_cold,ff_hot,fs_hot_rclow`; `signoff sim signoff/snarl.toml hold` at the three corners and `signoff sim benches/crossings.toml hold` at the crossings, extracted core |
| Outcome | Kept, with count_mode missed at three of its four corners. The cause is the comparator's channel charge on vbn (attempt 3); the levers left are recorded there. |
