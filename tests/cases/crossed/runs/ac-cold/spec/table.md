| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 60 | 74.4 | dB | cold | 74.4 | 74.4 | met on the schematic |
| offset, mismatch | at most 4 | 2.2 | mV | cold sample 3 | 0.1 | 2.2 | met on the schematic |
