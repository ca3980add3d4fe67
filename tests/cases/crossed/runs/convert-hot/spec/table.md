| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ratio | 0.9 to 1.1 | 1.0 | | hot | 1.0 | 1.0 | met on the schematic |
