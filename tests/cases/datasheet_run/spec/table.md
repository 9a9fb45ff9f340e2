| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enc | at most 200 | 161.75 | e rms | ff_hot | 140.09 | 161.75 | met on the schematic |
| noise charge low enough \| for three searches | at most 100 | 161.75 | e rms | ff_hot | 140.09 | 161.75 | missed on the schematic |
| power | at most 20 | 16.3 | uW | tt | 16.3 | 16.3 | met on the schematic |
| stability | at least 60 | 62.4 | deg | ff_hot | 62.4 | 67 | met on the schematic |
| spread_trimmed | at most 40 | 15.5 | e rms | tt, sigma of 3 samples | 15.5 | 15.5 | met on the schematic |
| printed: the spread before trim | no limit | 78.86 | e rms | tt, sigma of 3 samples | 78.86 | 78.86 | measured on the schematic (stretch) |
| in_range | at most 0 | 1 |  | tt sample 2 | 0 | 1 | missed on the schematic |
