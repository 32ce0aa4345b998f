# made by signoff run signoff/gaymix.toml with the extracted core, in the clean-clone .ci/run of commit ac0872e; spec/table.md as signoff wrote it (its status words say 'on the schematic' for every row, the extracted core's rows too; its notes name bias and ifbuf as the only cells without a layout). The sign-off of gaymix took 24 min for its rows and 36 min in all, since the P1dB fault then still ran in CI (it runs with --release only since).
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz to 264 MHz, nominal trim code 3, whole mixer on transistors | at least 6 | 8.8958 | dB | tt | 8.8958 | 8.8958 | met on the schematic |
| Conversion gain, 3.432 GHz to 264 MHz, highest trim code 7, whole mixer on transistors | at least 6 | 8.6769 | dB | ff_hot | 8.6769 | 10.807 | met on the schematic |
| Conversion gain at 3.432 GHz, trimmed (code chosen at 27 C and 1.8 V), at each supply end | at least 6 | 8.0683 | dB | ff_hot vdd=1.71 | 8.0683 | 9.5014 | met on the schematic |
| Trimmed gain less the nominal gain (the trim target, the typical part's gain at code 3, 27 C, 1.8 V) | at least -1, at most 1 | -0.82775 | dB | ff_hot vdd=1.71 | -0.82775 | 0.60538 | met on the schematic |
| Trimmed gain less the nominal gain over fixed-seed mismatch samples, trimmed at 27 C and 1.8 V and held to both temperature and supply ends | at least -1, at most 1 | 1.0202 | dB | tt temp=-40 vdd=1.89, 3sigma of 10 samples | -0.76277 | 1.0202 | missed on the schematic |
| Gain at code 3 less the nominal gain, untrimmed: printed, bound by nothing | no limit | -0.08099 | dB | tt vdd=1.71 | -1.2582 | 0.62645 | measured on the schematic (stretch) |
| Worst S11 across 3.168 to 3.696 GHz, 100 ohm differential, through the lumped T-match, LO held in each switching state | at most -9 | -13.975 | dB | ff_cold | -14.555 | -13.975 | met on the schematic |
| Input 1 dB compression, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -22 | -13.142 | dBm | ss_cold | -13.142 | -8.4198 | met on the schematic |
| Input third-order intercept, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -12 | -3.5138 | dBm | ss_cold | -3.5138 | 1.2133 | met on the schematic |
| Absolute difference of model and transistor conversion gain at trim code 3, same corner | at most 0.5 | 0.048816 | dB | ff_cold | 0.0086385 | 0.048816 | met on the schematic |
| Average supply current at trim code 7, LO and RF running | at most 12 | 7.9861 | mA | tt | 7.9861 | 7.9861 | met on the schematic |
| Phase margin of the load's common-mode feedback loop, worse of trim codes 0 and 7 | at least 45 | 72.303 | deg | ff_cold | 72.303 | 79.328 | met on the schematic |
| Time from the end of a supply ramp (1 us and 100 us ramps) until the bias current stays within 5% of its design point from .op | at most 5 | 0.030759 | us | ss_cold | 0 | 0.030759 | met on the schematic |
| DSB noise figure, an estimate from .noise with the switches held in each LO state | at most 12 | 14.563 | dB | tt | 14.563 | 14.563 | missed on the schematic (stretch) |
| LO available power over the 3.696 GHz power delivered into the worse RF source, LO and RF through their matches, mismatch samples | at least 40 | 64.604 | dB | tt sample 9 | 64.604 | 80.54 | met on the schematic (stretch) |
| Largest difference of the gain at 66 and at 528 MHz IF (RF at 3.630 and 3.168 GHz) from the gain at 264 MHz, code 3 | at most 1.5 | 1.4837 | dB | ss_hot | 0.69404 | 1.4837 | met on the schematic |
| Gain at code 3, 27 C and 1.8 V less the nominal gain that the trim bench holds | at least -0.05, at most 0.05 | -0.00016184 | dB | tt | -0.00016184 | -0.00016184 | met on the schematic |
| Quad current per side at code 3, LO running: twice the RF current peak at -22 dBm at the built gm of 25 mS | at least 0.9 | 0.9997 | mA | ss_cold | 0.9997 | 2.0518 | met on the schematic |
| Quad current per side at code 0, LO running | at least 0.2 | 0.57921 | mA | ss_cold | 0.57921 | 1.2734 | met on the schematic |
| Least op - xp over the LO period, with the -22 dBm IF swing | at least 0.25 | 0.21174 | V | ss_hot | 0.21174 | 0.29226 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period | at least 0.25 | 0.28906 | V | ff_cold | 0.28906 | 0.33854 | met on the schematic |
| Least tail Vds over the LO period | at least 0.25 | 0.19257 | V | ff_cold | 0.19257 | 0.27994 | missed on the schematic |
| Highest quad gate voltage with the LO running | at most 1.95 | 1.908 | V | ss_hot | 1.6269 | 1.908 | met on the schematic |
| Least voltage across each PMOS source and its degeneration, with the -22 dBm IF swing | at least 0.35 | 0.39009 | V | ss_hot | 0.39009 | 0.68578 | met on the schematic |
| IF output DC level | at least 0.3 | 0.29211 | V | ss_cold | 0.29211 | 0.40051 | missed on the schematic |
