# GAYMIX

GAYMIX is a double-balanced Gilbert down-conversion mixer in SKY130 for the band 1
receiver of a multiband-OFDM UWB radio. It converts 3.168 to 3.696 GHz against a
3.696 GHz LO to a 264 MHz IF, runs from 1.71 to 1.89 V over -40 to 85 C, and holds
its conversion gain near a nominal value after a 3-bit trim of the RF pair's
current. The RF pair's gm is raised by resistive current injection: res_high_po
legs from vdd feed part of the pair's current into the quad's source nodes, so
the quad and the load carry less current and keep their headroom. Each trim pin
turns on one leg a side, which carries half of the tail step that the pin adds,
so the trim moves the pair's current and the quad and the load carry the same
current at every code. A leg is a resistor over a PMOS whose gate the bias sets
from a replica leg, so its current follows I_nom at every corner and supply. Only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
are used.

The datasheet is [doc/datasheet.md](doc/datasheet.md), with its rows table in
[doc/datasheet_rows.md](doc/datasheet_rows.md).

## Block diagram

```
                      +------------------------- core --------------------------+
 RF 2 x 50 ohm        | gm_pair   M1/M2 on tail M0, R_T 2 x 50 ohm to vg_rf,    |
 --> T-match -------->|           R_inj legs from vdd over PMOS to xp and xn    |
                      |              | xp, xn                                   |
 LO 2 x 50 ohm        | quad      M3-M6, R_LO from v_locm                       | op, on
 --> L-match -------->|              |                                          |-------+
                      | load      R_L to cm_s, PMOS sources, 5T CMFB            |       |
                      +---------------------------------------------------------+       |
                                                                                        v
 trim2..0 --> bias   cascoded beta multiplier on R_B (R_L's width), ifbuf x 2 (source followers)
                     start-up, trim legs, replicas, tail reference      | ifp, ifn
                     (vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2..0)     v  1 kohm || 200 fF
```

The cells are hand-written SPICE subcircuits in cells/: gm_pair, quad, load,
ifbuf and bias are the leaf blocks, core and gaymix the two levels above them. The
T-match and L-match are lumped bench fixtures with Q = 10 in benches/match/.

| port | cell | function |
|---|---|---|
| vdd, vss | gaymix | supply, 1.71 to 1.89 V |
| rfp, rfn | gaymix | RF input, 100 ohm differential behind the T-match |
| lop, lon | gaymix | LO input behind the L-match, 0 dBm available for the pair (-3 dBm a side) |
| ifp, ifn | gaymix | IF outputs, each for 1 kohm and 200 fF |
| trim2, trim1, trim0 | gaymix | static trim code, tail current I_nom (0.775 + 0.075 code), code 3 nominal |
| inj2, inj1, inj0 | core, bias | gates of the injection legs' PMOS, at the bias replica's gate when the trim pin is high and at vdd when it is low |
| cm_s, cm_sense | core, load | CMFB sense node and OTA sense gate, joined in gaymix, apart in the stability bench |

## Layout

The core (gm_pair, quad and load) is drawn by layout/core.tcl, a Magic script
that places the kit's device generators and routes by hand. `make layout` writes
build/layout/core.gds, build/layout/ifbuf.gds and build/layout/bias.gds. The RF pair is interdigitated
ABBA with dummies, the quad is a common-centroid 2x2 of unit pairs, R_T, R_inj,
R_L and R_S are interleaved arrays with dummy ends, and the load PMOS and CMFB
inputs are common centroid. RF and LO routes are mirrored about the centre line
at equal lengths (163.3 um for rfp and rfn, 91.8 um for lop and lon). The core
is 104.3 x 187.5 um.

![drawn core](doc/core_layout.png)

signoff/core.toml checks DRC, LVS and extraction of the core alone, with the
function bar on the extracted core and the planted layout fault. Its bench runs
the mixer testbench at code 3 alone (benches/mixer_code3.sp). The mixer, IF band
and code 3 decks include one circuit, benches/mixer_circuit.sp, which the
command benches read as well. In
signoff/gaymix.toml the core carries its layout key, so every row runs on the
extracted core (capacitance only), while bias and ifbuf stay schematics in that
configuration. The extraction costs 0.86 dB of gain at tt (8.89 against 9.75 dB
on the schematic core, mixer bench; runs/schematic.txt and the sign-off run).
The injection legs' ten resistor units and six PMOS sit in a band of their own
between the RF pair and the quad. The PMOS drains add about 35 fF to xp and to
xn (137.7 and 140.0 fF in all, build/extracted/core.spice), and the xp and xn
routes are 170.2 and 175.4 um long.

The IF buffer is drawn by layout/ifbuf.tcl. Its unit cells, placement, channels
and rails come from layout/units.tcl, which core.tcl sources as well. The
follower is two 12-finger units side by side above one row of the twelve sink
fingers, which has a two-finger dummy at each end. Since the dummies close the
row's ends, the sink's drains rise on m3 to the follower's source, its sources
to the ring tie and its gate falls to the nb_sf line below the row. The cell is
35.9 x 14.7 um, with in and nb_sf on m2 at the west edge, out on m2 at the east
edge, and vdd and vss on the m3 rails. signoff/ifbuf.toml checks DRC, LVS and
extraction of the buffer alone, with one row on its gain into the IF load
(benches/ifbuf_gain.sp), at least -3 dB against the budget's -2.5 dB. The gain
is -2.30 dB at worst after extraction (ss_hot) and -2.27 dB on the schematic.
Extraction puts 52 fF of wiring and finger coupling on out and 19 fF on in.
A drawn cell holds no wire load, so the wires between the blocks are estimated
loads in a cell of their own, cells/route.sp, which cells/gaymix.sp and the
benches that write the top level out place. In signoff/gaymix.toml the buffers
are schematics, and cells/gaymix.sp holds a 10 fF estimate of each one's output
wiring. Their extraction keeps every drawn finger, 40 transistors a buffer
against the schematic's 13. With it, two runs of the mixer testbench at tt took
60.0 and 64.5 s against 58.5 and 49.5 s with the schematics, all four side by
side, and gave 8.8683 against 8.8879 dB (`signoff sim signoff/gaymix.toml mixer
--corner tt` at commit 6d9a9dc and at the commit that made them schematics).

The bias is drawn by layout/bias.tcl with the same unit cells, and with
narrow_unit (layout/units.tcl) for the devices under 1.2 um wide. Each row of
units drops on m3 to an m4 channel above it, and a net on more than one
channel, a port or a MIM plate takes a vertical m3 lane beyond the rails:
west, or east for the MIM nets, whose caps stand in a column east of the
lanes. The K = 4 pair is a common-centroid row xmn2 xmn2 xmn1 xmn2 xmn2 with
dummy ends, under its cascodes in the same order. The PMOS legs on pg and vpc
are one array of 67 units of four (or three) fingers, each leg's units spread
evenly along one sequence that fills four pairs of rows, mirrors under
cascodes, with dummy ends; the channel between the two rows of a pair holds
each leg's node under its cascodes, pg and vpc. R_B is one res_high_po array
of R_L's width, thirteen legs of 0.7 um with dummy ends, joined end to end
into strings of six and seven. The cell is 195.7 x 281.0 um, most of it
channels and lanes; vdd and vss are on the m3 rails and the other ports on m3
lanes at the top edge. Extraction puts 955 fF of wiring on pg and 507 fF on
vpc. signoff/bias.toml checks DRC, LVS and extraction of the bias alone, with
one row on its start-up (benches/bias_startup.sp): after vdd ramps of 1 and
100 us the multiplier's current settles within 5% in 0.289 us at worst
(ss_cold) on the extracted bias, against 5 us, and in 0.111 us on the
schematic. That deck and benches/startup.sp share the settle measurement,
benches/settle.ngs. In signoff/gaymix.toml the bias is a schematic. Its
extraction keeps every drawn finger, 693 transistors against the schematic's
54, and with it the mixer testbench at tt took 221 CPU-seconds against 66 for
0.001 dB of gain (8.8694 against 8.8683 dB, `signoff sim signoff/gaymix.toml
mixer --corner tt` at commit 6849837, with and without the bias's layout key).

## Results

The sign-off figures are from `signoff run signoff/gaymix.toml` (the run that
`make test` makes) in the clean-clone `.ci/run` of commit 7de375e, recorded in
runs/signoff_extracted.md. That run took about 24 minutes on 8 cores, with 281
ngspice runs of 9118 s in all (scripts/cpu_time.py), and signoff/core.toml
signed off (SIGNOFF PASS). Rows marked pending are on the open list,
signoff/pending. signoff's own table words every status as "on the schematic";
the core there is extracted, which its notes confirm (a `tool:` row in the open
list). The schematic core column is from runs/schematic.txt (`signoff sim
--schematic` of the same commit).
The clean-clone `.ci/run` of feb383c, which adds the drawn bias and IF buffer
with their own configurations, passed in about 26 minutes on 8 cores with 291
ngspice runs of 8165 s. signoff/core.toml, signoff/bias.toml and
signoff/ifbuf.toml signed off (SIGNOFF PASS), and the gaymix rows were the same
as in the run of 7de375e to their sixth figure (one start-up time differs in
its seventh).

| Row | Limit | Extracted core, worst, where | Extracted, tt | Schematic core, worst | Status |
|---|---|---|---|---|---|
| function_tt, gain at code 3 | at least 6 dB | 8.89 dB | 8.89 dB | 9.75 dB | met |
| function, gain at code 7 | at least 6 dB | 9.01 dB, ff_hot | 10.04 dB | 10.08 dB, ff_hot | met |
| gain, trimmed, at 1.71 and 1.89 V | at least 6 dB | 8.05 dB, ff_hot 1.71 V | 8.81 / 8.95 dB | | met |
| gain_spread, trimmed | ±1 dB | -0.85 dB, ff_hot 1.71 V; +0.39 dB, ss_cold 1.89 V | -0.08 / +0.05 dB | | met |
| gain_spread_mismatch, 3 sigma of 10 samples | ±1 dB | +0.631 dB, tt -40 C 1.89 V; -0.567 dB, tt 85 C 1.71 V | | | met |
| gain_spread_untrimmed (printed) | none | -1.13 dB, ff_hot 1.71 V | -0.08 / +0.05 dB | | printed |
| s11, 3.168 to 3.696 GHz | at most -9 dB | -14.12 dB, ff_cold | | -15.67 dB, ff_cold | met |
| p1db, model, trimmed code | at least -22 dBm | -12.67 dBm, ss_cold | | | met |
| iip3, model, trimmed code | at least -12 dBm | -3.04 dBm, ss_cold | | | met |
| model_agreement, gain at code 3 | at most 0.5 dB | 0.087 dB, ff_cold | | | met |
| supply_current, code 7 | at most 12 mA | 11.41 mA at ff_hot, 1.89 V (schematic, runs/schematic.txt) | 8.11 mA | 8.11 mA, tt | met |
| cmfb_stability, codes 0 and 7 | at least 45 deg | 77.9 deg, ff_cold | | 77.5 deg, ff_cold | met |
| bias_startup, 1 and 100 us ramps | at most 5 us | 0.118 us, ss_cold | 0 us | | met |
| nf_dsb (stretch, estimate) | at most 12 dB | | 14.9 dB | | missed, pending |
| lo_rf_isolation (stretch), 10 samples | at least 40 dB | 63.6 dB | | | met |

The spread at each corner and supply end (1.71 / 1.89 V) is -0.08 / +0.05 dB
at tt, +0.28 / +0.39 dB at ss_cold, -0.29 / -0.11 dB at ss_hot, +0.17 /
+0.27 dB at ff_cold and -0.85 / -0.60 dB at ff_hot. The trim bench picks code 3
at tt and ss and code 4 at ff. The ff_hot place stays outside the ±0.7 dB that
the design aims at: at code 4 the gain at ff falls 0.73 dB from 27 C and 1.8 V
(8.78 dB) to 85 C and 1.71 V (8.05 dB). The locked mismatch row holds tt's
samples only.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| Fault | Must fail | Result |
|---|---|---|
| startup_gate, the start-up device's gate on n1 | bias_startup | caught |
| no_startup_device | bias_startup | caught |
| quad_gate_layout, one quad unit's LO gate crossed in the layout (signoff/core.toml) | lvs | caught |
| cmfb_reference_gain, the core's v_cmref pin on nb_tail | trim_target | caught |
| cmfb_reference, the same patch | p1db | not caught, a listed miss: the model's P1dB stays at -14.9 to -8.8 dBm with op 0.3 V low (CI run of ac0872e, where it still ran); runs with --release only |

Rows of the project's own, from the IF band, trim and operating benches. The
operating bench runs at both supply ends at codes 0, 3 and 7, which bracket
every trimmed code, with the LO running and the RF at -22 dBm, and once more at
code 3 with the LO 1 dB above 0 dBm for the gate peak. It holds copies of the
load PMOS and of M1 and M2 at the drawn devices' voltages for their saturation
voltage and 2 Id/gm. It does not run at each corner's own trimmed code. Figures
from the same sign-off run:

| Row | Limit | Extracted core, worst, where | Extracted, tt 1.71 V | Status |
|---|---|---|---|---|
| if_flatness, 66 and 528 MHz IF against 264 MHz | at most 1.5 dB | 1.37 dB, ss_hot | 1.00 dB (1.8 V) | met |
| trim_target | ±0.05 dB | | -0.00003 dB | met |
| quad_current, per side, code 3 | at least 0.9 mA | 1.093 mA, ss_cold 1.89 V | 1.617 mA | met |
| quad_current_code0 | at least 0.2 mA | 1.088 mA, ss_cold 1.89 V | 1.601 mA | met |
| quad_current_code7 | at least 0.9 mA | 1.100 mA, ss_cold 1.89 V | 1.634 mA | met |
| quad_headroom, least op - xp | at least 0.25 V | 0.261 V, ss_hot 1.89 V | 0.300 V | met |
| pair_headroom, least xp - tail | at least 0.25 V | 0.240 V, ff_cold 1.71 V | 0.279 V | pending |
| pair_margin, least xp - tail less (2 Id/gm + 0.1 V) | at least 0 V | -0.022 V, ff_hot 1.71 V | -0.005 V | pending |
| tail_headroom | at least 0.25 V | 0.261 V, ss_cold 1.89 V | 0.278 V | met |
| lo_gate_peak, LO at +1 dBm | at most 1.95 V | 1.921 V, ss_hot 1.89 V | 1.824 V | met |
| pmos_headroom | at least 0.35 V | 0.370 V, ff_hot 1.71 V | 0.388 V | met |
| if_dc | at least 0.3 V | 0.349 V, ss_cold 1.71 V | 0.386 V | met |
| quad_headroom_code7 | at least 0.25 V | 0.247 V, ss_hot 1.89 V | 0.287 V | pending |
| pair_headroom_code7 | at least 0.25 V | 0.251 V, ff_cold 1.71 V | 0.293 V | met |
| pair_margin_code7 | at least 0 V | -0.032 V, ff_hot 1.71 V | -0.014 V | pending |
| tail_headroom_code7 | at least 0.25 V | 0.246 V, ff_cold 1.89 V | 0.260 V | pending |
| pmos_headroom_code7 | at least 0.35 V | 0.364 V, ff_hot 1.71 V | 0.380 V | met |
| if_dc_code7 | at least 0.3 V | 0.349 V, ss_cold 1.71 V | 0.386 V | met |
| cmfb_offset_code7, op or on against v_cmref | at most 20 mV | 11.4 mV, ff_hot 1.71 V | 4.5 mV | met |
| pmos_saturation_code7, least Vsd less Vdsat | at least 0.15 V | 0.096 V, ff_hot 1.71 V; 0.131 V, ss_hot 1.71 V | 0.169 V | pending |
| cmfb_drive_code7, OTA output above its tail | at least 0.2 V | 0.229 V, ss_cold 1.71 V | 0.336 V | met |

The quad current per side at codes 0, 3 and 7 is 1.090, 1.106 and 1.129 mA at
ss_cold and 1.71 V, 1.088, 1.093 and 1.101 mA at ss_cold and 1.89 V, and 2.324,
2.342 and 2.351 mA at ff_hot and 1.71 V. The node budget at code 7 at ff 85 C
1.71 V, ss 85 C at both supply ends and ss -40 C 1.71 V is in the design review
(doc/design_review.rst, node budget at code 7).

Runs outside CI on this design (commit 7de375e, the injection group of
`make noise` added after it), with the extracted core unless the line says
schematic:

| Check | Result | Run |
|---|---|---|
| gain over codes 0 to 7, 27 C, 1.8 V | -1.22 to +1.15 dB about code 3 at tt; steps of 0.45 to 0.25 dB at tt, 0.47 to 0.27 dB at ss and 0.43 to 0.23 dB at ff | make codes |
| gain over codes 0 to 7 at ff, 85 C, 1.71 V | steps of 0.40 to 0.21 dB, 0.89 to 0.94 of the 27 C steps | make codes-hot |
| trimmed gain at ff over temperature | at code 4, 8.78 dB at 27 C and 1.8 V, 8.05 dB at 85 C and 1.71 V: it falls 0.73 dB, against the 0.4 dB aimed at (0.80 dB before) | make codes, make temperature |
| trimmed gain over 10 mismatch samples at ff, 85 C, 1.71 V | -0.906 to -0.718 dB less the nominal, codes 3 to 5; mean less 3 sigma -0.989 dB, against the -0.85 dB aimed at (-1.18 dB before) | make mismatch-hot |
| gain at code 3 with the LO 3 dB under 0 dBm | -0.46 dB at tt, -0.43 dB at ss_cold, -0.59 dB at ff_hot against nominal drive; ff_hot is outside the 0.5 dB asked for | make lo-drive |
| trimmed gain against temperature at both supply ends, tt, ss and ff | 8.05 dB (ff, 85 C, 1.71 V) to 9.28 dB (ss, -40 C, 1.89 V); tt moves +0.34 / +0.30 dB at -40 C and -0.32 / -0.26 dB at 85 C from 27 C (1.71 / 1.89 V); make exits 1 because signoff judges the tt-only trim_target row at ss and ff | make temperature |
| gain spread budget at the trimmed codes | worst half step 0.23 dB (tt, ss) and 0.22 dB (ff); process and trim residual +0.12 dB at ss and -0.12 dB at ff; supply -0.10 to +0.06 dB; temperature -0.63 dB at ff_hot 1.71 V, -0.33 dB at ss_hot and +0.38 dB at ff_cold; mismatch 3 sigma 0.18 to 0.25 dB; extraction 0.86 dB; every place closes within 0.01 dB | make budget |
| shortest bench of each block at ss, -40 C with low res and cap, and at ff, 85 C with high res and cap, both at 1.71 V | every locked row met (spread -0.68 / +0.31 dB, S11 -13.99 dB); pair_headroom 0.242 V, pair_margin -0.028 V and pmos_headroom_code7 0.345 V (ss, cold, low res) and quad_headroom_code7 0.238 V and tail_headroom_code7 0.248 V (ff, hot, high res) miss; trim_target, a row of tt alone, prints as missed there | make crossings |
| drift terms at every corner and both supply ends (schematic, code 3) | from ff -40 C to ff 85 C at 1.71 V the gain falls 0.76 dB with gm and Z_out within 0.1 dB; the output pole sits at 750 MHz or above; the pair's Vds in a held state is 0.067 V over 2 Id/gm at ff_hot | make drift |
| device shares of the IF noise at 264 MHz in each held LO state, tt (schematic, estimate) | M1 and M2 30.7% each; the injection legs, resistors and PMOS together 1.3%; by block, the RF pair with R_T 78.4%, load R_S 6.3%, load PMOS 6.2%, load R_L 3.1% | make noise |
| gain at the mixer testbench's 5 ps largest step against 2.5 ps, tt, ss_cold and ff_hot | 0.0036 to 0.0063 dB higher | make step |
| op figures at the op bench's 5 ps largest step against 2.5 ps, tt, ss_cold and ff_hot, both supply ends | within 0.65 mV and 0.022 uA | make op-step |
| gain_spread_mismatch, attempt 4 (earlier design, switched injection) | -0.665 dB (tt, 85 C, 1.71 V) | runs/gain_spread_mismatch_attempt4.txt |

The runs below were made on earlier designs (most on the fixed 2 kohm
injection, tail steps of 0.1 I_nom, the multiplier at L = 0.25 and three R_S
legs) and have not been made again on this one:

| Check | Result | Run |
|---|---|---|
| bias currents over the supply (schematic) | every current within 0.1%, the v_locm leg within 0.9%; 0.42 mA at tt | make bias |
| quad current over the LO period (schematic) | one side falls to 3.5 uA at ss_cold and lies below the RF current peak for 34% of the period; above 0.6 mA at ff_hot | make quad-gaps |
| gain at -40 and -50 dBm | differ by 0.0011 dB | make levels |
| op figures after 34.09 ns of settling against 49.24 ns, every corner | within 0.37 mV and 0.45 uA | make op-settling |
| gain at -22 dBm against -40 dBm | 0.07 dB lower at tt, 0.12 dB at ss_cold, 0.08 dB at ss_hot | make compression |
| CMFB margin, Tian's method against voltage injection, code 0 | within 0.26 deg at tt and ss_cold | make tian |
| 150 uA common-mode step into op and on, codes 0, 3 and 7 | settles within 1 mV in 15 to 38 ns; at code 7 op sits 41 mV below v_cmref at ss_hot (pending) | make cm-step |
| model against the transistors at codes 0, 3 and 7, 27 C, 1.8 V, tt, ss and ff | within 0.024 dB at every code and process | make model-codes |
| model at every corner: trim code, line-up, fit, P1dB and IIP3 | codes 3, 2, 2, 5, 5 (tt, ss, ff), as the trim bench picks; P1dB -13.14 to -8.42 dBm, IIP3 -3.51 to +1.21 dBm | make model |
| whole-mixer level sweep at the trimmed code, ss_cold and ss_hot | P1dB -13.04 dBm at ss_cold and -11.28 dBm at ss_hot, beside the model's -13.14 and -11.25 dBm | make level-sweep |
| two tones of -22 dBm each at ss_cold, code 2 | IIP3 -3.82 dBm, IM3 slope 2.98 and 3.05 dB/dB, beside the model's -3.51 dBm | make two-tone |
| model bench with the core's v_cmref pin on each bias line, ss_hot and tt | the model's P1dB stays between -14.1 dBm (v_locm, ss_hot) and -9.9 dBm (nb_tail, ss_hot) on every line, while the gain at code 3 falls as far as 0.96 dB (nb_cm, ss_hot); the model meets the transistors within 0.57 dB there | make cmfb-taps |
| untrimmed IF offset, LO running, RF idle, 10 mismatch samples at tt | -5.2 to +7.7 mV, mean 0.76 mV, standard deviation 3.54 mV | make if-offset |
| S11 at five frequencies across band 1, tt, ss_cold and ff_hot | -16.8 to -14.0 dB, worst at 3.696 GHz | make s11-band |
| gain at IF from 66 to 528 MHz, tt | +0.34 dB at 66 MHz and -1.08 dB at 528 MHz against 264 MHz | make if-response |
| drawn core and device areas | core 101.1 x 164.7 um; the undrawn bias and buffers hold 2551 um2 of devices | make area |

## Commands

    make          # the layouts, then the mixer bench at the typical corner: gain at codes 3 and 7, supply current
    make test     # unit tests, then signoff run on every configuration in signoff/, then the open items

    make layout   # the core's, the IF buffer's and the bias's GDS under build/layout
    make plots    # the datasheet's curves and rows table, from runs/ and build/signoff/gaymix

`make codes`, `make codes-hot`, `make mismatch-hot`, `make levels`, `make step`,
`make op-step`, `make op-settling`,
`make compression`, `make tian`, `make cm-step`, `make drift`, `make bias`,
`make quad-gaps`, `make crossings`, `make noise`, `make if-offset`,
`make s11-band`, `make if-response` and `make temperature`, `make model`,
`make model-codes`, `make two-tone`, `make level-sweep` and `make cmfb-taps`
run the longer checks outside CI and write their records to runs/. Every target
that simulates the drawn core builds the layout first, so each of them works in
a fresh clone. `make area` reports the drawn core's bounding box and each
block's device area in runs/area.txt.
`make budget` reads the last sign-off run in build/signoff/gaymix, the temperature
run in build/temperature and runs/codes.txt, and writes the gain spread's terms to
runs/budget.txt. It fails when an input is missing or garbled, and names each place
whose terms do not add up to its measured spread.
`make lo-drive` records the gain at code 3 with the LO at 0 dBm and 3 dB under it
in runs/lo_drive.txt, and fails where the two differ by more than 0.5 dB.
The crossings' corners are in benches/crossings.toml, outside signoff/, so that
CI does not run them. The runs/gain_spread_* files record the attempts at the
spread rows, and runs/signoff_*.md the sign-off tables.

## Tools

The sign-off is the `signoff` command, which must be installed on the machine; it
is a tool the project needs and is not part of it. Its last line is the verdict,
and only SIGNOFF PASS is signed off. ngspice 45 with the SKY130 kit under
$PDK_ROOT, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and
extraction), Python 3 with NumPy and pytest, GNU make and patch are used as well;
.ci/run installs what is missing. The datasheet's plots use matplotlib, and the
area report KLayout's Python module; CI makes neither, so .ci/run does not
install matplotlib.
