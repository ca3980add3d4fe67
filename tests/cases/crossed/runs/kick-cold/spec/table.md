| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| kick | at most 1 | 0.65 | mV | cold | 0.65 | 0.65 | met on the schematic |
