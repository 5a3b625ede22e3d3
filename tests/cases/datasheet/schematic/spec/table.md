| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output follows the input | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| input edge to output edge | at most 20 | 14.6 | ns | ss_2v7_hot | 8.7 | 14.6 | met on the schematic (stretch) |
