| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed output at 27 C and 1.8 V | at least 0.99, at most 1.01 | 0.99738 | V | slow temp=27 vdd=1.8 | 0.99738 | 1.0022 | met on the schematic |
| Verilog-A model against the transistors, trimmed output at 27 C | at most 2 |  | mV |  |  |  | not measured |
| Buffer loop phase margin into 20 pF, at 0 and 5 uA load | at least 45 | 77.785 | deg | fast iload=0 | 77.785 | 115.33 | met on the schematic |
