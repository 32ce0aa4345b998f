# GAYMIX datasheet

GAYMIX is a double-balanced Gilbert down-conversion mixer for the band 1
receiver of a multiband-OFDM UWB radio, in SKY130. It converts RF from 3.168 to
3.696 GHz against a 3.696 GHz LO to an IF of 0 to 528 MHz (264 MHz at band
centre). A 3-bit trim of the RF pair's tail current, chosen once at 27 C and
1.8 V, holds the conversion gain within ±1 dB of its nominal value over process,
supply and temperature. Resistive current injection from the supply into the
quad's source nodes raises the pair's gm without spending headroom in the quad
and the load. The core (RF pair, quad and load) is drawn; the bias and the IF
buffers are schematics.

Every figure here names its source: **model** (the Python model fitted at each
corner, gaymix/model.py), **extracted** (transistors with the drawn core's
extracted capacitance), or **schematic**. Figures come from the sign-off run
that `make test` makes unless a record in runs/ is named.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rfp, rfn | input | RF, 100 ohm differential, behind an off-chip T-match from 2 x 50 ohm |
| lop, lon | input | LO, 0 dBm available a side, behind an off-chip L-match |
| ifp, ifn | output | IF, source followers, each for 1 kohm and 200 fF |
| trim2, trim1, trim0 | input | static trim code; tail current I_nom (0.7 + 0.1 code), code 3 nominal |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| RF | 3.168 to 3.696 GHz, matched 100 ohm differential source |
| LO | 3.696 GHz, 0 dBm available from each 50 ohm side |
| IF load | 1 kohm and 200 fF on each output |
| Process corners signed off | tt 27 C 1.8 V; ss -40 and 85 C at 1.71 V, res and cap high; ff -40 and 85 C at 1.89 V, res and cap low |

The T-match and L-match are lumped networks with a Q of 10 (benches/match/),
part of the application and not of the IP.
