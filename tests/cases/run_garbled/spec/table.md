| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical | at most 1.5 | 0.63 | % | tt | 0.63 | 0.63 | met on the schematic |
