| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peaking of the common node's output impedance above its low-frequency value | at most 3 | 3.4 | dB | fs_hot_3v6 | 3.4 | 3.4 | missed on the schematic |
