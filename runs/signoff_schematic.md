# made by signoff run signoff/gaymix.toml on the schematic core (the configuration before the core's layout key), commit 06505ed; spec/table.md as signoff wrote it
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz to 264 MHz, nominal trim code 3, whole mixer on transistors | at least 6 | 9.7279 | dB | tt | 9.7279 | 9.7279 | met on the schematic |
| Conversion gain, 3.432 GHz to 264 MHz, highest trim code 7, whole mixer on transistors | at least 6 | 9.4134 | dB | ff_hot | 9.4134 | 11.683 | met on the schematic |
| Conversion gain at 3.432 GHz, trimmed (code chosen at 27 C and 1.8 V), at each supply end | at least 6 | 8.9035 | dB | ff_hot vdd=1.71 | 8.9035 | 10.269 | met on the schematic |
| Trimmed gain less the nominal gain (the trim target, the typical part's gain at code 3, 27 C, 1.8 V) | at least -1, at most 1 | -0.82446 | dB | ff_hot vdd=1.71 | -0.82446 | 0.54121 | met on the schematic |
| Trimmed gain less the nominal gain over fixed-seed mismatch samples, trimmed at 27 C and 1.8 V and held to both temperature and supply ends | at least -1, at most 1 | 0.66606 | dB | tt temp=-40 vdd=1.89, 3sigma of 10 samples | -0.55947 | 0.66606 | met on the schematic |
| Gain at code 3 less the nominal gain, untrimmed: printed, bound by nothing | no limit | -0.060688 | dB | tt vdd=1.71 | -1.1881 | 0.53739 | measured on the schematic (stretch) |
| Worst S11 across 3.168 to 3.696 GHz, 100 ohm differential, through the lumped T-match, LO held in each switching state | at most -9 | -15.526 | dB | ff_cold | -16.611 | -15.526 | met on the schematic |
| Input 1 dB compression, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -22 |  | dBm |  |  |  | not measured |
| Input third-order intercept, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -12 |  | dBm |  |  |  | not measured |
| Absolute difference of model and transistor conversion gain at trim code 3, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Average supply current at trim code 7, LO and RF running | at most 12 | 7.8967 | mA | tt | 7.8967 | 7.8967 | met on the schematic |
| Phase margin of the load's common-mode feedback loop, worse of trim codes 0 and 7 | at least 45 | 71.769 | deg | ff_cold | 71.769 | 79.397 | met on the schematic |
| Time from the end of a supply ramp (1 us and 100 us ramps) until the bias current stays within 5% of its design point from .op | at most 5 | 0.088754 | us | ff_cold | 0 | 0.088754 | met on the schematic |
| DSB noise figure, an estimate from .noise with the switches held in each LO state | at most 12 | 14.056 | dB | tt | 14.056 | 14.056 | missed on the schematic (stretch) |
| LO available power over the 3.696 GHz power delivered into the worse RF source, LO and RF through their matches, mismatch samples | at least 40 | 68.649 | dB | tt sample 1 | 68.649 | 85.161 | met on the schematic (stretch) |
| Largest difference of the gain at 66 and at 528 MHz IF (RF at 3.630 and 3.168 GHz) from the gain at 264 MHz, code 3 | at most 1.5 | 1.0264 | dB | ss_hot | 0.42905 | 1.0264 | met on the schematic |
| Gain at code 3, 27 C and 1.8 V less the nominal gain that the trim bench holds | at least -0.05, at most 0.05 | -4.7996e-05 | dB | tt | -4.7996e-05 | -4.7996e-05 | met on the schematic |
| Quad current per side at code 3, LO running: twice the RF current peak at -22 dBm at the built gm of 25 mS | at least 0.9 | 1.037 | mA | ss_cold | 1.037 | 1.9984 | met on the schematic |
| Quad current per side at code 0, LO running | at least 0.2 | 0.60612 | mA | ss_cold | 0.60612 | 1.2337 | met on the schematic |
| Least op - xp over the LO period, with the -22 dBm IF swing | at least 0.25 | 0.16205 | V | ss_hot | 0.16205 | 0.25167 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period | at least 0.25 | 0.26478 | V | ff_cold | 0.26478 | 0.31261 | met on the schematic |
| Least tail Vds over the LO period | at least 0.25 | 0.18961 | V | ff_cold | 0.18961 | 0.28768 | missed on the schematic |
| Highest quad gate voltage with the LO running | at most 1.95 | 1.9256 | V | ss_hot | 1.6224 | 1.9256 | met on the schematic |
| Least voltage across each PMOS source and its degeneration, with the -22 dBm IF swing | at least 0.35 | 0.36954 | V | ss_hot | 0.36954 | 0.68198 | met on the schematic |
| IF output DC level | at least 0.3 | 0.28453 | V | ff_cold | 0.28453 | 0.38767 | missed on the schematic |
