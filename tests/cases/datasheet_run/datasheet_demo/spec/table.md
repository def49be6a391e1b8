| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Window efficiency | at least 85 | 91.232 | % | ss_hot | 91.232 | 92.598 | met on the schematic |
| DNL with mismatch | at most 0.5 | 0.6131 | LSB | ss_hot sample 1 | 0.1433 | 0.6131 | missed on the schematic |
| Crossover power | at least 1, at most 1.5 |  | mW |  |  |  | not measured |
| Power-down current | at most 2 | 0.36303 | uA | ss_hot | 0.2594 | 0.36303 | met on the schematic |
| Model, stretch | at least 90 |  | % |  |  |  | not measured (stretch) |
| Stray pulses | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
