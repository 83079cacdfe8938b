# count_mode, attempt 1 (counting in hold)

Each count window in hold, the mode the timer keeps after done: hold low for the settling period after each trial code and high for the four counted periods, as Snarl architecture, Section 9.2, prefers. The step bench drove hold so from a second flop on the oscillator clock and judged the window against the settled period in hold.

| Item | Value |
|---|---|
| Design | The timer before the impedance scaling, extracted core |
| Count window error (step_settling, limit 0.2 %) | 0.538, 0.540 and 0.574 % at tt, ss_cold and ff_hot; 0.734 % at ss_cold_rclow |
| Run | `signoff sim signoff/snarl.toml step` at each corner and `signoff sim benches/crossings.toml step --corner ss_cold_rclow`, on a scratch copy of the step bench |
| Outcome | Not kept. In hold the loop's crossover is several times lower, so what is left of the code step after the settling period, and the change of mode at the window's start, decay far less within the window. The search counts in calibration mode. |
