# count_mode, attempt 2 (reset pull-down on the CG output)

A small NMOS gated by the reset pulse pulls the CG output down during the reset (Snarl architecture, Section 9.7), so the CS stage stops conducting at once and the comparator's charge is exchanged within the reset.

| Item | Value |
|---|---|
| Period change on entering hold at code 28, without the pull-down | +0.617 % at ss_cold_rclow and +0.262 % at fs_hot_rclow |
| With the pull-down | -0.139, -0.185 and -0.017 % at tt, ss_cold and ff_hot; +0.235, -0.157, +0.042 and +0.044 % at ss_cold_rclow, ff_hot_lowv, ss_hot_rclow and fs_hot_rclow |
| Run | `signoff sim benches/crossings.toml hold --schematic` at each corner, on scratch copies of the design before the impedance scaling |
| Box TC at tt on the scaled, extracted core | 286.8 ppm/C with the pull-down against 33.4 without (`signoff sim signoff/snarl.toml tc --corner tt`); the period slope at tt went from -31 to -287 ppm/C, about 18 TC steps beyond the span |
| Outcome | Not kept. The pull-down cuts the largest crossing shift to a third but moves the three corners to -0.14 to -0.19 %, and the ramp loses the head start that the charge on the CG output gave it, so the period becomes strongly CTAT. Snarl design notes, Section 11. |
