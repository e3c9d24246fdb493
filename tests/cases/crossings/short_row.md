| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent rising-edge spacing error after trim at its own corner, over mismatch samples | at most 3 | 0.59 | ps | tt sample 1 | 0.04 | 0.59 | met on the schematic |
| only | three | cells |
