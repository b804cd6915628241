| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (transistors) | at most 0 |  | bits |  |  |  | not measured |
| PRBS7 bits compared (transistors) | at least 254 |  | bits |  |  |  | not measured |
| retiming margin, model over transistors | at least 0.8, at most 1.2 |  |  |  |  |  | not measured |
| offset after trim, worst of the mismatch run (transistors) | at least -10, at most 10 | -6.125 | mV | ss_hot sample 2 | -6.125 | 4 | met on the schematic |
| trim step around the trimmed code (transistors) | at most 4 | 4.5 | mV | tt sample 2 | 3.5 | 4.5 | missed on the schematic |
| self-resonance of the coil model | at least 4 | 7.0929 | GHz | ss_hot | 7.0929 | 7.1051 | met |
| after training on the model, margin before the edge (model) | at least 0.2 | 0.41234 | UI | ss_hot | 0.41234 | 0.41234 | met |
