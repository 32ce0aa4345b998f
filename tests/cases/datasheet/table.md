| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at code 3 \| whole mixer | at least 6 | 8.8958 | dB | tt | 8.8958 | 8.8958 | met on the schematic |
| Input 1 dB compression, model | at least -22 |  | dBm |  |  |  | not measured |
| Bias start-up time | at most 5 | 0.030759 | us | ss_cold | 0 | 0.030759 | met on the schematic |
| gain_spread_untrimmed | no limit | -0.08099 | dB | tt vdd=1.71 | -1.2582 | 0.62645 | measured on the schematic (stretch) |
| IF output DC level | at least 0.3 | 0.29211 | V | ss_cold | 0.29211 | 0.40051 | missed on the schematic |
