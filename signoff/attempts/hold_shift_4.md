# hold_shift, attempt 4

The buffer's starving NMOS take a filtered copy of vbn, behind 0.35 Mohm and a 0.2 pF MIM capacitor, so that their drain edges no longer kick vbn. The attempt is number 4 of the hold-mode table in Snarl design notes, Section 9.

| Item | Value |
|---|---|
| Compensation in hold | 0.87 Mohm, 9.7 pF |
| Starving NMOS of the buffer | gates on the filtered copy of vbn |
| Period change on entering hold, code 28 | -0.056 % at tt on the schematic core; +0.134, +0.186 and +0.192 % at tt, ss_cold and ff_hot on the extracted core |
| Run | `signoff sim signoff/snarl.toml hold --corner tt` on a scratch copy (schematic); `signoff sim signoff/snarl.toml hold --corner C` for each corner (extracted) |
| Outcome | Kept in the design (attempt 5): the ripple of vbn is 7 mV peak to peak on the extracted core with the filter, against 15 mV on the schematic core without it, and the count window after a code step fell from 0.20 to 0.15 % at tt. The period change meets the row on the schematic core only; on the extracted core it stays near +0.14 % at tt, steady from 0.1 to 1.3 ms after the switch, so the row stays open. |
