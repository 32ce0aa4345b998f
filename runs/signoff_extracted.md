# made by signoff run signoff/gaymix.toml with the extracted core, in the clean-clone .ci/run of commit 7de375e (about 24 minutes on 8 cores, the gaymix sign-off 21.0 minutes of it, 281 ngspice runs of 9118 s); spec/table.md as signoff wrote it (its status words say 'on the schematic' for every row, the extracted core's rows too; its notes name bias and ifbuf as the only cells without a layout).
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 3.432 GHz to 264 MHz, nominal trim code 3, whole mixer on transistors | at least 6 | 8.8936 | dB | tt | 8.8936 | 8.8936 | met on the schematic |
| Conversion gain, 3.432 GHz to 264 MHz, highest trim code 7, whole mixer on transistors | at least 6 | 9.0051 | dB | ff_hot | 9.0051 | 10.504 | met on the schematic |
| Conversion gain at 3.432 GHz, trimmed (code chosen at 27 C and 1.8 V), at each supply end | at least 6 | 8.0464 | dB | ff_hot vdd=1.71 | 8.0464 | 9.282 | met on the schematic |
| Trimmed gain less the nominal gain (the trim target, the typical part's gain at code 3, 27 C, 1.8 V) | at least -1, at most 1 | -0.8472 | dB | ff_hot vdd=1.71 | -0.8472 | 0.38842 | met on the schematic |
| Trimmed gain less the nominal gain over fixed-seed mismatch samples, trimmed at 27 C and 1.8 V and held to both temperature and supply ends | at least -1, at most 1 | 0.63059 | dB | tt temp=-40 vdd=1.89, 3sigma of 10 samples | -0.56719 | 0.63059 | met on the schematic |
| Gain at code 3 less the nominal gain, untrimmed: printed, bound by nothing | no limit | -0.084878 | dB | tt vdd=1.71 | -1.129 | 0.38842 | measured on the schematic (stretch) |
| Worst S11 across 3.168 to 3.696 GHz, 100 ohm differential, through the lumped T-match, LO held in each switching state | at most -9 | -14.123 | dB | ff_cold | -14.65 | -14.123 | met on the schematic |
| Input 1 dB compression, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -22 | -12.666 | dBm | ss_cold | -12.666 | -8.4475 | met on the schematic |
| Input third-order intercept, available power of the 100 ohm differential source, model, at the code trimmed for this corner | at least -12 | -3.0371 | dBm | ss_cold | -3.0371 | 1.1855 | met on the schematic |
| Absolute difference of model and transistor conversion gain at trim code 3, same corner | at most 0.5 | 0.08676 | dB | ff_cold | 0.026308 | 0.08676 | met on the schematic |
| Average supply current at trim code 7, LO and RF running | at most 12 | 8.1095 | mA | tt | 8.1095 | 8.1095 | met on the schematic |
| Phase margin of the load's common-mode feedback loop, worse of trim codes 0 and 7 | at least 45 | 77.947 | deg | ff_cold | 77.947 | 81.012 | met on the schematic |
| Time from the end of a supply ramp (1 us and 100 us ramps) until the bias current stays within 5% of its design point from .op | at most 5 | 0.11814 | us | ss_cold | 0 | 0.11814 | met on the schematic |
| DSB noise figure, an estimate from .noise with the switches held in each LO state | at most 12 | 14.905 | dB | tt | 14.905 | 14.905 | missed on the schematic (stretch) |
| LO available power over the 3.696 GHz power delivered into the worse RF source, LO and RF through their matches, mismatch samples | at least 40 | 63.56 | dB | tt sample 8 | 63.56 | 80.753 | met on the schematic (stretch) |
| Largest difference of the gain at 66 and at 528 MHz IF (RF at 3.630 and 3.168 GHz) from the gain at 264 MHz, code 3 | at most 1.5 | 1.3716 | dB | ss_hot | 0.66985 | 1.3716 | met on the schematic |
| Gain at code 3, 27 C and 1.8 V less the nominal gain that the trim bench holds | at least -0.05, at most 0.05 | -2.839e-05 | dB | tt | -2.839e-05 | -2.839e-05 | met on the schematic |
| Quad current per side at code 3, LO running: twice the RF current peak at -22 dBm at the built gm of 25 mS | at least 0.9 | 1.0933 | mA | ss_cold vdd=1.89 | 1.0933 | 2.3415 | met on the schematic |
| Quad current per side at code 0, LO running | at least 0.2 | 1.0884 | mA | ss_cold vdd=1.89 | 1.0884 | 2.3237 | met on the schematic |
| Quad current per side at code 7, LO running: trimmed codes reach 6 over mismatch | at least 0.9 | 1.1005 | mA | ss_cold vdd=1.89 | 1.1005 | 2.3506 | met on the schematic |
| Least op - xp over the LO period, with the -22 dBm IF swing | at least 0.25 | 0.26073 | V | ss_hot vdd=1.89 | 0.26073 | 0.34296 | met on the schematic |
| Least V(xp) - V(tail) over the LO period | at least 0.25 | 0.24 | V | ff_cold vdd=1.71 | 0.24 | 0.33073 | missed on the schematic |
| Least pair Vds less (2 Id/gm + 0.1 V) over the LO period, from copies of M1 and M2 | at least 0 | -0.021576 | V | ff_hot vdd=1.71 | -0.021576 | 0.025591 | missed on the schematic |
| Least tail Vds over the LO period | at least 0.25 | 0.26078 | V | ss_cold vdd=1.89 | 0.26078 | 0.29512 | met on the schematic |
| Highest quad gate voltage with the LO 1 dB above its nominal 0 dBm | at most 1.95 | 1.9214 | V | ss_hot vdd=1.89 | 1.7022 | 1.9214 | met on the schematic |
| Least voltage across each PMOS source and its degeneration, with the -22 dBm IF swing | at least 0.35 | 0.37007 | V | ff_hot vdd=1.71 | 0.37007 | 0.58669 | met on the schematic |
| IF output DC level | at least 0.3 | 0.34906 | V | ss_cold vdd=1.71 | 0.34906 | 0.42976 | met on the schematic |
| Least op - xp over the LO period at code 7 | at least 0.25 | 0.24739 | V | ss_hot vdd=1.89 | 0.24739 | 0.32703 | missed on the schematic |
| Least V(xp) - V(tail) over the LO period at code 7 | at least 0.25 | 0.25077 | V | ff_cold vdd=1.71 | 0.25077 | 0.34835 | met on the schematic |
| Least pair Vds less (2 Id/gm + 0.1 V) over the LO period at code 7 | at least 0 | -0.031742 | V | ff_hot vdd=1.71 | -0.031742 | 0.018349 | missed on the schematic |
| Least tail Vds over the LO period at code 7 | at least 0.25 | 0.24649 | V | ff_cold vdd=1.89 | 0.24649 | 0.27226 | missed on the schematic |
| Least voltage across each PMOS source and its degeneration at code 7 | at least 0.35 | 0.36424 | V | ff_hot vdd=1.71 | 0.36424 | 0.57779 | met on the schematic |
| IF output DC level at code 7 | at least 0.3 | 0.34888 | V | ss_cold vdd=1.71 | 0.34888 | 0.43017 | met on the schematic |
| Largest distance of the mean of op or on from v_cmref at code 7, where the load carries the most current | at most 20 | 11.364 | mV | ff_hot vdd=1.71 | 0.13686 | 11.364 | met on the schematic |
| Least Vsd of each load PMOS less its saturation voltage over the LO period at code 7 | at least 0.15 | 0.096276 | V | ff_hot vdd=1.71 | 0.096276 | 0.4167 | missed on the schematic |
| Least voltage of the CMFB amplifier's output above its tail node at code 7 | at least 0.2 | 0.22947 | V | ss_cold vdd=1.71 | 0.22947 | 0.58754 | met on the schematic |
