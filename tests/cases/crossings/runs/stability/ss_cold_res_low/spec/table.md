| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peaking of the common node's output impedance above its low-frequency value | at most 3 | 1.3874 | dB | ss_cold_res_low | 1.3874 | 1.3874 | met on the schematic |
