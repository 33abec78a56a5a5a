| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: \|Q_a - Q_c\| | at most 1.5 | 0.63 | % | tt | 0.63 | 0.63 | met on the schematic |
| Comparator threshold | at least -20, at most 20 | -0.1 | mV | tt | -0.1 | -0.1 | met on the schematic |
| Model against the transistors | at most 0.5 | 0.01 | pp | tt | 0.01 | 0.01 | met on the schematic |
| Model alone | at most 1.5 | 0.7 | % | tt | 0.7 | 0.7 | met on the schematic |
| Source current | at most 200 | 187 | uA | tt | 187 | 187 | met on the schematic |
| Sink current | at most 200 | 186 | uA | tt | 186 | 186 | met on the schematic |
| Charge of channel 0 of two | at most 0.2 | 0.01 | % | tt | 0.01 | 0.01 | met on the schematic |
