# made by signoff run signoff/gaymix.toml with the extracted core, commit f677afc; spec/table.md as signoff wrote it. Run time 21 min wall on 8 cores.
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz to 264 MHz, nominal trim code 3, whole mixer on transistors | at least 6 | 8.8595 | dB | tt | 8.8595 | 8.8595 | met on the schematic |
| Conversion gain, 3.432 GHz to 264 MHz, highest trim code 7, whole mixer on transistors | at least 6 | 8.5803 | dB | ff_hot | 8.5803 | 10.87 | met on the schematic |
| Conversion gain at 3.432 GHz, trimmed (code chosen at 27 C and 1.8 V), at each supply end | at least 6 | 7.9948 | dB | ff_hot vdd=1.71 | 7.9948 | 9.3532 | met on the schematic |
| Trimmed gain less the nominal gain (the trim target, the typical part's gain at code 3, 27 C, 1.8 V) | at least -1, at most 1 | -0.86521 | dB | ff_hot vdd=1.71 | -0.86521 | 0.49321 | met on the schematic |
| Trimmed gain less the nominal gain over fixed-seed mismatch samples, trimmed at 27 C and 1.8 V and held to both temperature and supply ends | at least -1, at most 1 | 1.0625 | dB | tt temp=-40 vdd=1.89, 3sigma of 10 samples | -0.76264 | 1.0625 | missed on the schematic |
| Gain at code 3 less the nominal gain, untrimmed: printed, bound by nothing | no limit | -0.077454 | dB | tt vdd=1.71 | -1.3254 | 0.75305 | measured on the schematic (stretch) |
| Worst S11 across 3.168 to 3.696 GHz, 100 ohm differential, through the lumped T-match, LO held in each switching state | at most -9 | -13.972 | dB | ff_cold | -14.556 | -13.972 | met on the schematic |
| Input 1 dB compression, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -22 |  | dBm |  |  |  | not measured |
| Input third-order intercept, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -12 |  | dBm |  |  |  | not measured |
| Absolute difference of model and transistor conversion gain at trim code 3, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Average supply current at trim code 7, LO and RF running | at most 12 | 7.8923 | mA | tt | 7.8923 | 7.8923 | met on the schematic |
| Phase margin of the load's common-mode feedback loop, worse of trim codes 0 and 7 | at least 45 | 72.077 | deg | ff_cold | 72.077 | 79.217 | met on the schematic |
| Time from the end of a supply ramp (1 us and 100 us ramps) until the bias current stays within 5% of its design point from .op | at most 5 | 0.093031 | us | ff_cold | 0 | 0.093031 | met on the schematic |
| DSB noise figure, an estimate from .noise with the switches held in each LO state | at most 12 | 14.577 | dB | tt | 14.577 | 14.577 | missed on the schematic (stretch) |
| LO available power over the 3.696 GHz power delivered into the worse RF source, LO and RF through their matches, mismatch samples | at least 40 | 64.625 | dB | tt sample 9 | 64.625 | 80.637 | met on the schematic (stretch) |
| Largest difference of the gain at 66 and at 528 MHz IF (RF at 3.630 and 3.168 GHz) from the gain at 264 MHz, code 3 | at most 1.5 | 1.4729 | dB | ss_hot | 0.68234 | 1.4729 | met on the schematic |
| Gain at code 3, 27 C and 1.8 V less the nominal gain that the trim bench holds | at least -0.05, at most 0.05 | -0.0004586 | dB | tt | -0.0004586 | -0.0004586 | met on the schematic |
| Quad current per side at code 3, LO running: twice the RF current peak at -22 dBm at the built gm of 25 mS | at least 0.9 | 1.0316 | mA | ss_cold | 1.0316 | 2.0085 | met on the schematic |
| Quad current per side at code 0, LO running | at least 0.2 | 0.60224 | mA | ss_cold | 0.60224 | 1.2424 | met on the schematic |
| Least op - xp over the LO period, with the -22 dBm IF swing | at least 0.25 | 0.19928 | V | ss_hot | 0.19928 | 0.27709 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period | at least 0.25 | 0.28745 | V | ff_cold | 0.28745 | 0.33732 | met on the schematic |
| Least tail Vds over the LO period | at least 0.25 | 0.18869 | V | ff_cold | 0.18869 | 0.28311 | missed on the schematic |
| Highest quad gate voltage with the LO running | at most 1.95 | 1.9145 | V | ss_hot | 1.6159 | 1.9145 | met on the schematic |
| Least voltage across each PMOS source and its degeneration, with the -22 dBm IF swing | at least 0.35 | 0.39796 | V | ss_hot | 0.39796 | 0.70489 | met on the schematic |
| IF output DC level | at least 0.3 | 0.28357 | V | ff_cold | 0.28357 | 0.38681 | missed on the schematic |
