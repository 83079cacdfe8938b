| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias and oscillation established after a 10 us supply ramp (transistors) | at most 1000 | 67.61 | us | ss_cold | 67.61 | 67.61 | met on the schematic |
