| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 60 | 55.9 | dB | hot | 55.9 | 55.9 | missed on the schematic |
| offset, mismatch | at most 4 |  |  |  |  |  | not measured |
