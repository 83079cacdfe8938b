# hold_shift, attempt 5 (the design as built, met)

Attempt 4 after the changes that the code range and the code-step settling needed: C0 of 1.6 um with C at 0.97, amplifier inputs of W = 4.5 in calibration, and the compensation at 0.69 Mohm in calibration and 1.21 Mohm in hold. The attempt is the last row of the hold-mode table in Snarl design notes, Section 9.

| Item | Value |
|---|---|
| Compensation | 0.69 Mohm in calibration, 1.21 Mohm in hold, 9.7 pF |
| Starving NMOS of the buffer | gates on the filtered copy of vbn |
| Period change on entering hold, code 28 | -0.025, -0.014 and +0.087 % at tt, ss_cold and ff_hot on the extracted core |
| Run | `signoff run signoff/snarl.toml`, row hold_shift |
| Outcome | Met. The smaller C0 alone had made the change larger (+0.134 and +0.239 % at tt with C0 of 3.3 and 1.6 um, `signoff sim signoff/snarl.toml hold --corner tt`); with the larger compensation resistors and inputs it falls within 0.1 % at the three corners. The change follows the loop's response to the comparator's and the buffer's edges in each mode, so it is checked again whenever the loop changes. |
