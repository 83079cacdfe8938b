| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the pseudo-differential amplifier's feedback loop (transistors) | at least 45 | 48.893 | deg | ss_cold_rclow | 48.893 | 48.893 | met on the schematic |
