# GAYMIX

GAYMIX is a double-balanced Gilbert down-conversion mixer in SKY130 for the band 1
receiver of a multiband-OFDM UWB radio. It converts 3.168 to 3.696 GHz against a
3.696 GHz LO to a 264 MHz IF, runs from 1.71 to 1.89 V over -40 to 85 C, and holds
its conversion gain near a nominal value after a 3-bit trim of the RF pair's
current. The RF pair's gm is raised by resistive current injection: res_high_po
resistors from vdd feed part of the pair's current into the quad's source nodes, so
the quad and the load carry less current and keep their headroom. Only nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 are used.

## Block diagram

```
                      +------------------------- core --------------------------+
 RF 2 x 50 ohm        | gm_pair   M1/M2 on tail M0, R_T 2 x 50 ohm to vg_rf,    |
 --> T-match -------->|           R_inj from vdd to xp and xn                   |
                      |              | xp, xn                                   |
 LO 2 x 50 ohm        | quad      M3-M6, R_LO from v_locm                       | op, on
 --> L-match -------->|              |                                          |-------+
                      | load      R_L to cm_s, PMOS sources, 5T CMFB            |       |
                      +---------------------------------------------------------+       |
                                                                                        v
 trim2..0 --> bias   beta multiplier on R_B (same unit as R_L),   ifbuf x 2 (source followers)
                     start-up, trim legs, replicas                      | ifp, ifn
                     (vg_rf nb_tail v_locm v_cmref nb_cm nb_sf)         v  1 kohm || 200 fF
```

The cells are hand-written SPICE subcircuits in cells/: gm_pair, quad, load,
ifbuf and bias are the leaf blocks, core and gaymix the two levels above them. The
T-match and L-match are lumped bench fixtures with Q = 10 in benches/match/.

| port | cell | function |
|---|---|---|
| vdd, vss | gaymix | supply, 1.71 to 1.89 V |
| rfp, rfn | gaymix | RF input, 100 ohm differential behind the T-match |
| lop, lon | gaymix | LO input behind the L-match, 0 dBm available |
| ifp, ifn | gaymix | IF outputs, each for 1 kohm and 200 fF |
| trim2, trim1, trim0 | gaymix | static trim code, tail current I_nom (0.7 + 0.1 code), code 3 nominal |
| cm_s, cm_sense | core, load | CMFB sense node and OTA sense gate, joined in gaymix, apart in the stability bench |

## Results

All figures come from the schematic netlists, with the wire loads estimated in the
cells; nothing is extracted yet and the model is not built. The sign-off figures
are from `signoff run signoff/gaymix.toml` (the run that `make test` makes), the
others from the make targets named, whose records are in runs/. Rows marked
pending are on the open list, signoff/pending.

| Row | Limit | Worst, where | Typical (tt) | Run | Status |
|---|---|---|---|---|---|
| function_tt, gain at code 3 | at least 6 dB | 13.52 dB | 13.52 dB | signoff run | met |
| function, gain at code 7 | at least 6 dB | 13.19 dB, ff_hot | 14.72 dB | signoff run | met |
| gain, trimmed, at 1.71 and 1.89 V | at least 6 dB | 12.22 dB, ff_hot 1.71 V | 13.18 / 13.82 dB | signoff run | met |
| gain_spread, trimmed | ±1 dB | -1.30 dB, ff_hot 1.71 V; +1.03 dB, ff_cold 1.89 V | -0.35 / +0.30 dB | signoff run | pending, 3 attempts |
| gain_spread_mismatch, 3 sigma of 10 samples | ±1 dB | +0.94 dB, -40 C | | signoff run | met |
| gain_spread_untrimmed (printed) | none | -1.49 dB, ff_hot 1.71 V | -0.35 / +0.30 dB | signoff run | printed |
| s11, 3.168 to 3.696 GHz | at most -9 dB | -15.33 dB, ff_cold | -16.20 dB | signoff run | met |
| p1db, model | at least -22 dBm | | | | pending, model not built |
| iip3, model | at least -12 dBm | | | | pending, model not built |
| model_agreement | at most 0.5 dB | | | | pending, model not built |
| supply_current, code 7 | at most 12 mA | | 7.96 mA (10.58 mA at ff_hot, 1.89 V) | signoff run | met |
| cmfb_stability, codes 0 and 7 | at least 45 deg | 72.4 deg, ff_cold | 75.7 deg | signoff run | met |
| bias_startup, 1 and 100 us ramps | at most 5 us | 0.137 us, ff_cold | 0 us | signoff run | met |
| nf_dsb (stretch) | at most 12 dB | | 14.13 dB | signoff run | missed, pending |
| lo_rf_isolation (stretch), 10 samples | at least 40 dB | 68.5 dB | floor 115.3 dB | signoff run | met |

Rows of the project's own, from the operating bench with the LO running (code 3,
-22 dBm RF) and the trim bench:

| Row | Limit | Worst, where | Typical (tt) | Status |
|---|---|---|---|---|
| trim_target | ±0.05 dB | | -0.00005 dB | met |
| quad_current, per side | at least 0.55 mA | 0.970 mA, ss_cold | 1.459 mA | met |
| quad_current_code0 | at least 0.2 mA | 0.565 mA, ss_cold | 0.886 mA | met |
| quad_headroom, least op - xp | at least 0.25 V | 0.200 V, ss_hot | 0.272 V | pending |
| pair_headroom, xp - tail at the crossing | at least 0.25 V | 0.242 V, ff_hot | 0.291 V | pending |
| tail_headroom | at least 0.25 V | 0.248 V, ff_cold | 0.287 V | pending |
| lo_gate_peak | at most 1.95 V | 1.862 V, ss_hot | 1.808 V | met |
| pmos_headroom | at least 0.35 V | 0.329 V, ss_hot | 0.353 V | pending |
| if_dc | at least 0.3 V | 0.345 V, ss_cold | 0.424 V | met |

The operating bench prints the same budget at code 7, with no rows. At tt every
line is met there but the PMOS, at 0.347 V against 0.35 V (pending).

Runs outside CI, all at code 3 unless named:

| Check | Result | Run |
|---|---|---|
| gain over codes 0 to 7, 27 C, 1.8 V | -1.57 to +1.20 dB about code 3 at tt, -1.54 to +0.90 dB at ff_hot | make codes |
| gain at -40 and -50 dBm | differ by 0.0013 dB | make levels |
| gain at half the time step | moves 0.0007 dB | make step |
| gain at -22 dBm against -40 dBm | 0.09 dB lower | make compression |
| CMFB margin, Tian's method against voltage injection, code 0 | within 0.12 deg at tt and ss_cold | make tian |
| 150 uA common-mode step into op and on, codes 0, 3 and 7 | settles within 1 mV in 17 to 38 ns; at code 7 op sits 18 to 37 mV below v_cmref (pending) | make cm-step |
| Shortest bench of each block at ss, -40 C with low res and cap, and at ff, 85 C with high res and cap, both at 1.71 V | quad_headroom 0.231 V (ss) and pmos_headroom 0.348 and 0.339 V missed, every other row met. trim_target, a row of tt alone, prints as missed there (-0.28 and -0.09 dB) | make crossings |
| Device shares of the IF noise at 264 MHz in each held LO state, tt (estimate) | RF pair transistors 63.5%, R_T 17.4%, load R_S 7.5%, load PMOS 5.3%, and res_high_po makes its thermal noise in .noise | make noise |

## Commands

    make          # mixer bench at the typical corner: gain at codes 3 and 7, supply current
    make test     # unit tests, then signoff run on every configuration in signoff/, then the open items

`make codes`, `make levels`, `make step`, `make compression`, `make tian`,
`make cm-step`, `make crossings` and `make noise` run the longer checks outside CI
and write their records to runs/. The crossings' corners are in
benches/crossings.toml, outside signoff/, so that CI does not run them.

## Tools

The sign-off is the `signoff` command, which must be installed on the machine; it
is a tool the project needs and is not part of it. Its last line is the verdict,
and only SIGNOFF PASS is signed off. ngspice 45 with the SKY130 kit under
$PDK_ROOT, Python 3 with NumPy and pytest, GNU make and patch are used as well;
.ci/run installs what is missing.
