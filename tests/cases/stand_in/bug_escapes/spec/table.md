| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-stage gain | at least 20 | 31 |  | typ | 31 | 36 | met on the schematic |
| Power at 250 MS/s | at most 1.2 | 1.1 | mW | typ | 1.1 | 1.1 | met on the schematic |
| wide | at most 20 | 50 | % | typ | 9 | 50 | missed on the schematic (stretch) |
| kept | at most 0 | 0 |  | typ | 0 | 0 | met |
