| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay, rising and falling | at most 1.5 | 1.3 | ns | slow_hot | 0.9 | 1.3 | met |
| output duty cycle | at least 45, at most 55 | 45.2 | % | slow_hot | 45.2 | 54.5 | met |
| the real-number model's propagation delay against the transistors, largest error | at most 15 |  | % |  |  |  | not measured |
| output duty cycle within 50 +- 3% | at least 47, at most 53 | 45.2 | % | slow_hot | 45.2 | 54.5 | missed (stretch) |
| higher summing node at 0.1 V common mode | at most 0.8 | 0.5 | V | tt vcm=0.1, +-100 mV | 0.5 | 0.5 | met |
