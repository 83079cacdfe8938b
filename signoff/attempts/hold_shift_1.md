# hold_shift, attempt 1

The amplifier hold mode as first built: each input split into an always-on part of W = 0.5 and a part of W = 2 that hold switches off, the compensation of 0.52 Mohm and 9.7 pF in both modes. The attempt is number 1 of the hold-mode table in Snarl design notes, Section 9.

| Item | Value |
|---|---|
| Compensation in hold | 0.52 Mohm, 9.7 pF, as in calibration |
| Starving NMOS of the buffer | gates on vbn |
| Period change on entering hold, code 28, tt | -0.180 % on the schematic core, +0.105 % on the extracted core |
| Run | `signoff sim signoff/snarl.toml hold --corner tt`, schematic core on a scratch copy and extracted core |
| Outcome | Not met. The period moves the other way on the drawn core, and the phase margin in hold was 38.1 degrees at code 63 on the extracted core. |
