| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent rising-edge spacing error after trim at its own corner, over mismatch samples | at most 3 | 0.59 | ps | tt sample 1 | 0.04 | 0.59 | met on the schematic |
| trimmed skew, stretch goal | at most 1.5 | 0.59 | ps | tt sample 1 | 0.04 | 0.59 | met on the schematic (stretch) |
| worst adjacent rising-edge spacing error with every trim code at mid-scale (printed) | no limit | 7.76 | ps | tt sample 1 | 3.56 | 7.76 | measured on the schematic (stretch) |
| trim range less the untrimmed spread of lane delays | at least 0 | 7.491 | ps | tt sample 1 | 7.491 | 11.691 | met on the schematic |
