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

RESULTS_TABLE

## Commands

    make          # mixer bench at the typical corner: gain at codes 3 and 7, supply current
    make test     # unit tests, then signoff run on every configuration in signoff/, then the open items

`make codes`, `make levels` and `make step` run the longer sweeps outside CI and
write their records to runs/.

## Tools

The sign-off is the `signoff` command, which must be installed on the machine; it
is a tool the project needs and is not part of it. Its last line is the verdict,
and only SIGNOFF PASS is signed off. ngspice 45 with the SKY130 kit under
$PDK_ROOT, Python 3 with NumPy and pytest, GNU make and patch are used as well;
.ci/run installs what is missing.
