# count_mode, attempt 3 (the comparator's charge kept off vbn)

The cause was isolated first. With the gates of M6 driven from an ideal copy of vbn, the period change on entering hold at code 28 falls from +0.617 to +0.036 % at ss_cold_rclow, and with the reset pull-down it is +0.036, +0.045 and +0.051 % at tt, ss_cold and ss_cold_rclow. An ideal copy of vbp on M5's gates, or of vbn on the vbp2 copy, changes little (+0.547 %). A probe of M6's gate current shows about 7 fC drawn from vbn at each reset, as M6 enters deep triode, and returned nearly linearly with vint over the ramp; the loop answers that charge differently in each mode. The realisable isolations tried are listed below, each at ss_cold_rclow unless stated.

| Change | Period change on entering hold |
|---|---|
| M6's gate behind 0.35 Mohm and 0.2 pF | +0.726 % |
| behind 0.35 Mohm and 0.5 pF | +0.781 % |
| behind 0.70 Mohm and 0.5 pF | +0.824 % |
| 1 pF more on vbn | +0.706 % |
| An NMOS cascode on M6's drain, gate 0.25 or 0.35 V above vbn | +0.741 and +0.700 % |
| 1.5 or 2.5 fF from the CS output to vbn, against M6's drain swing | +0.617 and +0.598 % |
| M6's gate on 0.8 or 1.8 pF, refreshed from vbn between trip and reset through two switches on the buffer's a1 and a4 (scaled design) | did not settle: the two signals barely overlap |

| Item | Value |
|---|---|
| Run | `signoff sim benches/crossings.toml hold --schematic`, on scratch copies; the design before the impedance scaling except where stated |
| Outcome | Not kept. An RC filter passes the charge within its time constant, which poly resistors cannot make longer than a period; the charge is the channel's, not the drain's, so a cascode or a neutralising capacitor leaves it. A matched unit of the same area at a shorter length (the charge goes as I·L²) or a refresh of M6's gate while M6 sits in its trip state are the levers left. |
