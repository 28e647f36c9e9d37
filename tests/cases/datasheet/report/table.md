| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 100 kHz, gain 1, referred to the input, vcm reference quiet | no limit | 47.18 | dB | ss_hot | 47.18 | 62.04 | measured (stretch) |
| settling to 0.1% of a 2.4 V channel change at gain 1, slower of the rise and the fall, from the select edge | at most 100 | 219.32 | ns | ss_hot | 191.71 | 219.32 | missed |
