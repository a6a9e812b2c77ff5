| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamp output level inside the comparator's input window, least margin to either edge | at least 100 |  | mV |  |  |  | not measured |
| Window margin, stretch | at least 300 |  | mV |  |  |  | not measured |
