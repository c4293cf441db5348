| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold margin stays positive at 0.45 V, typical, schematic, no mismatch | at least 1 |  | mV |  |  |  | not measured (stretch) |
