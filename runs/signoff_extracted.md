# made by signoff run signoff/gaymix.toml with the extracted core, in the clean-clone .ci/run of commit f679eeb (21.0 min on 8 cores, 297 ngspice runs, 8591 s); spec/table.md as signoff wrote it (its status words say 'on the schematic' for every row, the extracted core's rows too; its notes name bias and ifbuf as the only cells without a layout).
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz to 264 MHz, nominal trim code 3, whole mixer on transistors | at least 6 | 8.7254 | dB | tt | 8.7254 | 8.7254 | met on the schematic |
| Conversion gain, 3.432 GHz to 264 MHz, highest trim code 7, whole mixer on transistors | at least 6 | 8.7417 | dB | ff_hot | 8.7417 | 10.007 | met on the schematic |
| Conversion gain at 3.432 GHz, trimmed (code chosen at 27 C and 1.8 V), at each supply end | at least 6 | 7.8429 | dB | ff_hot vdd=1.71 | 7.8429 | 8.8772 | met on the schematic |
| Trimmed gain less the nominal gain (the trim target, the typical part's gain at code 3, 27 C, 1.8 V) | at least -1, at most 1 | -0.88246 | dB | ff_hot vdd=1.71 | -0.88246 | 0.15175 | met on the schematic |
| Trimmed gain less the nominal gain over fixed-seed mismatch samples, trimmed at 27 C and 1.8 V and held to both temperature and supply ends | at least -1, at most 1 | -0.66542 | dB | tt temp=85 vdd=1.71, 3sigma of 10 samples | -0.66542 | 0.46218 | met on the schematic |
| Gain at code 3 less the nominal gain, untrimmed: printed, bound by nothing | no limit | -0.073936 | dB | tt vdd=1.71 | -1.0911 | 0.15175 | measured on the schematic (stretch) |
| Worst S11 across 3.168 to 3.696 GHz, 100 ohm differential, through the lumped T-match, LO held in each switching state | at most -9 | -14.046 | dB | ss_hot | -14.603 | -14.046 | met on the schematic |
| Input 1 dB compression, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -22 | -12.869 | dBm | ss_cold | -12.869 | -8.2789 | met on the schematic |
| Input third-order intercept, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -12 | -3.2409 | dBm | ss_cold | -3.2409 | 1.3544 | met on the schematic |
| Absolute difference of model and transistor conversion gain at trim code 3, same corner | at most 0.5 | 0.06162 | dB | ff_cold | 0.0018252 | 0.06162 | met on the schematic |
| Average supply current at trim code 7, LO and RF running | at most 12 | 7.7251 | mA | tt | 7.7251 | 7.7251 | met on the schematic |
| Phase margin of the load's common-mode feedback loop, worse of trim codes 0 and 7 | at least 45 | 75.356 | deg | ff_cold | 75.356 | 80.639 | met on the schematic |
| Time from the end of a supply ramp (1 us and 100 us ramps) until the bias current stays within 5% of its design point from .op | at most 5 | 0.032495 | us | ss_cold | 0 | 0.032495 | met on the schematic |
| DSB noise figure, an estimate from .noise with the switches held in each LO state | at most 12 | 14.828 | dB | tt | 14.828 | 14.828 | missed on the schematic (stretch) |
| LO available power over the 3.696 GHz power delivered into the worse RF source, LO and RF through their matches, mismatch samples | at least 40 | 64.025 | dB | tt sample 1 | 64.025 | 81.661 | met on the schematic (stretch) |
| Largest difference of the gain at 66 and at 528 MHz IF (RF at 3.630 and 3.168 GHz) from the gain at 264 MHz, code 3 | at most 1.5 | 1.4726 | dB | ss_hot | 0.69275 | 1.4726 | met on the schematic |
| Gain at code 3, 27 C and 1.8 V less the nominal gain that the trim bench holds | at least -0.05, at most 0.05 | -5.1656e-05 | dB | tt | -5.1656e-05 | -5.1656e-05 | met on the schematic |
| Quad current per side at code 3, LO running: twice the RF current peak at -22 dBm at the built gm of 25 mS | at least 0.9 | 0.90766 | mA | ss_cold vdd=1.89 | 0.90766 | 2.4942 | met on the schematic |
| Quad current per side at code 0, LO running | at least 0.2 | 1.0869 | mA | ss_cold vdd=1.89 | 1.0869 | 2.3212 | met on the schematic |
| Least op - xp over the LO period, with the -22 dBm IF swing | at least 0.25 | 0.23381 | V | ss_hot vdd=1.89 | 0.23381 | 0.33573 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period | at least 0.25 | 0.26997 | V | ff_hot vdd=1.71 | 0.26997 | 0.3357 | met on the schematic |
| Least tail Vds over the LO period | at least 0.25 | 0.18501 | V | ss_cold vdd=1.71 | 0.18501 | 0.28517 | missed on the schematic |
| Highest quad gate voltage with the LO 1 dB above its nominal 0 dBm | at most 1.95 | 1.9425 | V | ss_hot vdd=1.89 | 1.6807 | 1.9425 | met on the schematic |
| Least voltage across each PMOS source and its degeneration, with the -22 dBm IF swing | at least 0.35 | 0.38245 | V | ff_hot vdd=1.71 | 0.38245 | 0.6868 | met on the schematic |
| IF output DC level | at least 0.3 | 0.27917 | V | ss_cold vdd=1.71 | 0.27917 | 0.42213 | missed on the schematic |
| Least op - xp over the LO period at code 7 | at least 0.25 | 0.22417 | V | ss_hot vdd=1.89 | 0.22417 | 0.33325 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period at code 7 | at least 0.25 | 0.28409 | V | ff_hot vdd=1.71 | 0.28409 | 0.35583 | met on the schematic |
| Least tail Vds over the LO period at code 7 | at least 0.25 | 0.17238 | V | ss_cold vdd=1.71 | 0.17238 | 0.26216 | missed on the schematic |
| Least voltage across each PMOS source and its degeneration at code 7 | at least 0.35 | 0.38192 | V | ss_hot vdd=1.71 | 0.38192 | 0.68596 | met on the schematic |
| IF output DC level at code 7 | at least 0.3 | 0.27952 | V | ss_cold vdd=1.71 | 0.27952 | 0.42192 | missed on the schematic |
| Largest distance of the mean of op or on from v_cmref at code 7, where the load carries the most current | at most 20 | 16.77 | mV | ff_hot vdd=1.71 | 0.20833 | 16.77 | met on the schematic |
| Least Vsd of each load PMOS less its saturation voltage over the LO period at code 7 | at least 0.15 | 0.093252 | V | ff_hot vdd=1.71 | 0.093252 | 0.56533 | missed on the schematic |
| Least voltage of the CMFB amplifier's output above its tail node at code 7 | at least 0.2 | 0.23955 | V | ff_cold vdd=1.71 | 0.23955 | 0.45743 | met on the schematic |
