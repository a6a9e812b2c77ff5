| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Peaking of the common node's output impedance above its low-frequency value | at most 3 | 1.3874 | dB | ss_cold_res_low | met on the schematic |
