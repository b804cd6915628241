| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset after trim, extracted front end (transistors) | at least -10, at most 10 | -4.25 | mV | ff_cold sample 1 | -4.25 | 3.5 | met |
