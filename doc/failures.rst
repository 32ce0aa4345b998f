Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.
Figures name the run that showed them.

Gain at ff 85 C fell with the trim code
---------------------------------------

The first full-mixer runs (``signoff sim signoff/gaymix.toml mixer``, schematic)
gave 12.54 dB at tt code 3 but 9.32 dB at ff_hot code 3 and 9.15 dB at code 7, so
no code could trim ff_hot back within 1 dB. An operating point in a held LO state
at ff_hot showed the cause: the RF pair at L = 0.15 um had 330 ohm of drain
resistance, which took RF current from the quad, and the load PMOS at L = 0.25 um
had 1.1 kohm, which set Z_out below R_L. Both fall as the current rises, so more
current gave less gain. The pair moved to 120/0.25 um, the quad to 60/0.15 um and
the PMOS to 1440/0.5 um. At ff_hot the gain then rises with the code again
(11.58 to 11.80 dB, code 3 to 7, scratch transients on the same netlist).

Start-up device latched with the multiplier at ss -40 C
-------------------------------------------------------

A start-up device from pg into n1 held both nodes near 0.65 V with almost no
current at ss_cold. It now pulls pg to vss while the detector output is high.

Trim switches starved the legs at ss -40 C
------------------------------------------

The trim switches pass into nb_tail near 0.85 V, so with a 1.71 V gate they sit
near threshold at ss_cold. With 1 um switches code 7 gave 72 of 96 uA. They are
now 10, 20 and 40 um.

Tail mirror error from Vds
--------------------------

With the nb_tail diode at 0.85 V and M0 at 0.3 V, M0 carried 3.64 mA for 97 uA,
6% low. A pair-density finger on vg_rf now holds the diode's drain at the tail's
voltage, and M0 carries 3.99 mA for 100 uA.

v_locm too high at ff 85 C
--------------------------

The replica drops grow with I_B R_B, which rises about 1.2 times from typical at
hot corners, and v_locm reached 1.565 V at ff_hot, above the 1.45 V that keeps the
LO gate peak under 1.95 V. A wide diode across the Vds stand-in clamps it.

CMFB phase margin without compensation
--------------------------------------

With only the PMOS gates' own capacitance the common-mode loop had 24 degrees of
margin. A 1.3 pF MIM from cm_s to the PMOS gates gives about 72 degrees, and it
loads no differential node.

Gain drift over temperature and supply after trim
-------------------------------------------------

With the pair at 120/0.25 um the trim bench (``signoff sim signoff/gaymix.toml
trim --samples 0``) left -1.60 dB at ff_hot 1.71 V and +1.13 dB at ff_cold
1.89 V. Operating points at ff code 5 showed the pair's gm falling by 1 dB from
-40 to 85 C although its current rose 1.4 times: at 27 uA/um the pair sat in
strong inversion, where the gm no longer follows the constant-gm bias. The bias
PMOS mirrors at L = 1 moved their ratios with temperature as well. Scratch
transients at ff code 5 and 1.89 V gave a drift of 2.24 dB from -40 to 85 C with
the pair at 120 um, 1.85 dB at 240 um and 1.37 dB at 240 um with the bias PMOS at
L = 2. The 240 um pair raised the gain to 14.2 dB, and the larger IF swing at
-22 dBm left op 0.236 V above xp and 0.339 V below vdd at tt, against 0.25 and
0.35 V. The pair is now 180/0.25 um with the bias PMOS at L = 2, and the LO gate
resistors are 250 ohm (0.42 V peak at the gates), which meets both at tt.
Over the supply the gain still moves about 0.6 dB at tt, mostly because the
beta multiplier's current rises 6% from 1.71 to 1.89 V.

CMFB output at its lower limit at code 7
----------------------------------------

The common-mode step bench (``make cm-step``) showed op and on 51 mV below
v_cmref at tt code 7 and 89 mV below at ss_cold code 7, where the same step moved
the common mode 18 mV instead of 3 mV. The load PMOS needs about 1.2 V of Vsg at
the code 7 current, and pgate came within 12 to 33 mV of the CMFB tail node, so
M10 left saturation and the amplifier lost its gain. The inputs are now 8/1 um, so
their larger Vgs drops the tail node, and the mirror is 32/1 um, which puts the
mirror node near pgate and raises the amplifier's gain. With the lower v_cmref of
the next entry, the error at code 7 is 18 mV at tt and 37 mV at ss_cold, with
50 mV left between pgate and the tail at ss_cold (``make cm-step``, recorded in
runs/). A load that needs less gate drive at code 7 is still to come, and the
item is on the pending list.

PMOS headroom lost at tt with the common mode on target
-------------------------------------------------------

With the stronger CMFB amplifier op sat on v_cmref at code 3 instead of about
10 mV below it, and the PMOS Vsd at tt fell to 0.340 V against 0.35 V in the op
bench. v_cmref is now 10 of 14 segments (0.714 vdd) instead of 13 of 18, which
gives 0.353 V for the PMOS and 0.272 V for the quad at tt.

Output pole inside the IF band
------------------------------

The drift bench (``make drift``, schematic) put the core's output pole at 376 MHz
at tt and 299 MHz at ss_hot, with 0.9 to 1.9 dB of loss at 264 MHz against
66 MHz and 4.1 dB at 528 MHz. About 480 fF of the 650 fF on each output came
from the 1440 um load PMOS. R_L is now half an R_B unit a side (two units in
parallel) and the PMOS 960/0.5 um, which puts the pole at 794 MHz at ss_hot and
above 1 GHz at tt (drift bench), for 0.6 dB less gain headroom and 3.9 dB less
gain.

CMFB amplifier at its limit with the narrower load PMOS
-------------------------------------------------------

With the 960 um PMOS the 8/1 amplifier inputs left pgate 39 mV above the
amplifier's tail at ss_cold code 7, and op sat 59 mV below v_cmref there
(``signoff sim signoff/gaymix.toml cm_step --corner ss_cold``). Inputs of W/L = 2
drop the tail node further: 2/1 gave 172 mV of margin and a 32 mV error at code
7. The inputs are 4/2 um in two fingers, so that they can be drawn in common
centroid, with a 16/1 mirror and a 0.5 pF Miller capacitor (72 degrees at
ff_cold). op still sits 31 to 37 mV low at code 7, which stays on the open list.

Gain followed vdd through the common-mode reference
---------------------------------------------------

With the cascoded bias the currents held within 0.5% over the supply, but the
gain still rose 0.3 to 0.6 dB from 1.71 to 1.89 V (drift bench). Scratch runs
with v_cmref forced to 1.2 V at ff_hot cut that to 0.28 dB: op followed the
10/14 tap of vdd, and the IF buffer's gain moved 0.24 dB and the core's
0.25 dB with it. v_cmref now sits one R_L unit above vg_rf, which holds over
the supply and rises about 70 mV from -40 to 85 C.

Bias current over the supply
----------------------------

The beta multiplier's current rose 6% from 1.71 to 1.89 V. Cascodes on both
multiplier branches and on every mirror leg hold it within 0.1% (the bias bench,
``signoff sim signoff/gaymix.toml bias``). On the way, cascode bias fed only from
the multiplier starved it, so the start-up detector released with 9 nA flowing;
a weak always-on PMOS now holds vnc up. Cascode bias fed through a resistor from
vdd made the current fall 5.5% over the supply, and the 1 uA/um trim switches
pushed the leg cascodes out of saturation at ss_cold, so they are three times
wider.

The v_locm clamp held the pair's Vds down at ff 85 C
----------------------------------------------------

The clamp across the quad replica's Vds stand-in, 50 um wide, conducted at ff
85 C as well as at ss 85 C, so the pair had 0.213 V of Vds against 0.220 V of
2 Id/gm there and its gds doubled from cold to hot (drift bench). A 6 um clamp
still keeps the LO gate peak at 1.93 V at ss_hot and lets v_locm rise 50 mV at
ff_hot.

Layout faults met while drawing the core
----------------------------------------

The first drawing put 400 fF on op and on, from m2 drain and source bands that
crossed every finger of the other terminal, which cost 1.4 dB at tt. The bands
now stop near the stripe ends (310 fF, then 247 fF with the 960 um PMOS). With
two R_L legs a side, an R_L drop to the op track crossed a quad drop to the on
track and shorted op to on, and the narrower amplifier units let the mirror
drops cross the input row's tail drops (LVS, ``signoff run signoff/core.toml
--only drc,lvs``). R_L and the PMOS now meet op and on on tracks of their own,
and each mirror device joins its drain to its gate in place. Magic's generators
need its default units, and via2 cuts on 0.36 um tie lines came out under the
minimum size and were dropped from the GDS, which left the PMOS wells off vdd.

Mismatch spread after trim just over 1 dB
-----------------------------------------

On the extracted core the mismatch row read +1.063 dB at tt, -40 C and 1.89 V
(3 sigma of 10 samples about their mean). Before trim the samples' gain spread
0.45 dB (1 sigma), mostly from the Vth mismatch of the beta multiplier's
one-finger NMOS against its 77 mV drop across R_B. The multiplier now runs two
fingers at 70 uA, which took the untrimmed spread to 0.32 dB and the row to
+1.027 dB, and a steeper v_cmref brought it to +1.020 dB
(runs/gain_spread_mismatch_attempt1 to 3). Of the 0.60 dB of 3 sigma, about
0.39 dB is the trim step's residual, and the mean at -40 C is the typical
part's own +0.43 dB of drift. The row is still open.

Model read Z_out 8% high with the LO held
-----------------------------------------

The first model bench took Z_out from an .ac run with the LO held in each state,
as the plan had it, and put the gain at 9.63 dB against the transistors' 8.90 dB
at tt code 3. A whole-mixer transient that probed every stage placed the whole
error in Gc Z_out (0.66 dB), not in the T-match or the buffer. With the LO
running, the quad commutates the IF voltage at op onto xp, where the pair's
capacitance loads it at LO +- IF, so the output sees less than the held quad's
cascode impedance: 298 ohm against 322 ohm held. Z_out and the buffer gain now
come from an IF test current with the LO running, and the model agrees within
0.02 dB at tt (model bench, ``signoff sim signoff/gaymix.toml model``).

Model gain drifted from the transistors with the trim code
----------------------------------------------------------

With Z_out and the buffer taken at code 3 for every code, the model read
0.17 dB high at ff code 5 (model bench against runs/codes.txt), which made its
trim pick code 4 where the trim bench picks 5. The quad's output conductance
moves with its current, so Z_out and A_buf are now taken at each code that the
search tries. The model then agrees with the transistors within 0.024 dB at
codes 0, 3 and 7 at tt, ss and ff (make model-codes, runs/model_codes.txt).

The CMFB reference fault escapes the P1dB row
---------------------------------------------

The planted fault puts the core's common-mode reference on nb_tail, so op and
on sit near 0.88 V instead of 1.17 V. The quad and the pair lose their headroom
and the gain at ss_hot falls from 8.66 to 3.91 dB, but the mixer compresses no
sooner: the model's P1dB is -9.9 dBm there against -11.3 dBm without the fault
(model bench on a patched copy). A device pushed into triode by a static shift
lowers the gain rather than limiting the swing, and the design's P1dB sits about
9 dB above the -22 dBm limit. On every bias line that the pin could be wired to,
the model's P1dB stays between -14.1 and -9.9 dBm at ss_hot and tt (make
cmfb-taps, runs/cmfb_taps.txt). The fault stays in
as a listed miss, and a second entry with the same patch is caught by the gain at
the trim point.

CI passed 30 minutes with the P1dB fault
----------------------------------------

The first clean-clone run with the model took 36 minutes (.ci/run of ac0872e):
the rows 24.4 minutes and the faults 11.4. signoff reruns a fault's row at every
corner two at a time, and the P1dB fault's row is the model bench, about four
minutes a corner. The fault, already a listed miss, now runs with --release
only, and the next clean-clone run took 27.1 minutes (6dc8ede).

Injection legs sized from a held operating point
------------------------------------------------

The first switched injection legs used units of w=1.41 l=10 sized from an
operating point with the LO held at its common mode, where V(xp) sits at 0.53 V.
With the LO running V(xp) averages 0.72 V, and each trim step injected 0.196 mA
a side against the pair's 0.152 mA, so the quad current fell from 1.37 to
1.12 mA between codes 0 and 6 at tt and the upper steps shrank to 0.19 dB
(scratch transients on the schematic). The units are now l=13.3, sized from the
mean currents of the running transient, and the quad current holds within
0.02 mA over the codes at tt.

A base injection leg starved the quad at ss -40 C
-------------------------------------------------

An always-on leg of 0.15 mA beside the trim legs left 0.93 mA in the quad at
ss_cold code 3 against the 0.9 mA row (scratch transients, schematic). Code 0 now
injects nothing.

Bias variants that broke the pair's headroom
--------------------------------------------

To give the pair's gm a positive temperature coefficient, the multiplier NMOS
were lengthened. At L = 1 with R_B doubled the current fell to a quarter and the
gain collapsed; at L = 0.5 to 1 with R_B unchanged the tail rose to 6.4 to 12 mA
at tt and the pair ran out of Vds hot (``make drift``-style runs on the
schematic, scratch). The current is not square-law here, so R_B was set by
trial: strings of six and seven segments put the tail at 4.10 mA at L = 0.5.

Load PMOS out of gate drive at ff 85 C and 1.71 V
-------------------------------------------------

With the new bias the quad carries 2.5 mA at ff_hot and 1.71 V, and op sat 26 to
38 mV below v_cmref at codes 3 to 7 with 50 ohm of degeneration: the PMOS needed
1.08 V of Vsg and the CMFB amplifier's output pushed its input device into
triode (scratch transients and an operating point, schematic). Four 150 ohm
legs a side (37.5 ohm) bring op within 7 to 11 mV of v_cmref in the held
operating point there.

Fourth degeneration leg shorted source_p to source_n
----------------------------------------------------

With four R_S legs a side, one leg's m3 drop to its track landed on a PMOS
source drop of the other net, which crosses the same channel, and LVS found one
net too few. Moved clear of those drops, one leg then sat under 0.3 um from the
pgate riser (m3.2 in KLayout and Magic). Each leg's drop now moves along its pad
until it clears, in x, the other net's drops, its own net's and the pgate and
cm_s risers; the fourth leg finds no such place and keeps its centre, which DRC
and LVS accept (``signoff run signoff/core.toml --only drc,lvs``: both pass).

A steeper multiplier starved the quad at ss -40 C and 1.89 V
------------------------------------------------------------

The multiplier at L = 0.6 with two strings of seven segments held the drawn
core's gain at tt within +0.04 and -0.17 dB from -40 to 85 C (mixer bench,
extracted core), against +0.15 and -0.22 dB at L = 0.5. Its current falls
further when cold, and the quad current at ss_cold and 1.89 V fell to 0.85 mA
against the 0.9 mA row (op bench, extracted core). L = 0.5 was kept.

LO gate peak with the LO 1 dB up
--------------------------------

With the LO at +1 dBm the highest quad gate reached 1.964 V at ss_hot and
1.89 V (op bench, extracted core). The v_locm clamp diode is now 12 um instead
of 6 um.

Injection leg replica read 13% above the legs
---------------------------------------------

The first replica for the injection legs was a diode-connected PMOS of 2.5 um
at L = 0.15 over six leg resistors. Its drain sat at its gate, near 0.2 V,
while a leg's drain sits at xp, near 0.75 V, and at L = 0.15 the leg then
carried 262 uA where the replica asked for 300 uA (leg and replica alone, tt,
1.71 V). The legs and the replica moved to L = 0.25, and xrjs between the
replica's drain and gate holds the drain near xp. Scratch runs of the leg
alone at tt, ss_cold, ss_hot and ff_hot then put the leg within 2% of its
replica from 0.55 to 1.0 V at xp.

Injection leg gate below ground at ss -40 C
-------------------------------------------

With 0.45 V across a leg's resistor and a 2.5 um PMOS unit at 50 uA, the
replica needed its gate at -0.23 V at ss_cold and 1.71 V, because the PMOS
threshold there is near 1 V with its source 0.45 V under vdd. The resistor now
takes about 0.24 V and the unit is 7 um, which puts the gate at 0.18 V there
(leg and replica alone, scratch runs).

Scratch decks without the kit's compatibility mode
---------------------------------------------------

Decks run by hand put the bias about 13% above the point that signoff's runs
showed (0.1179 against 0.1026 V on R_B at tt), because signoff starts ngspice
with ngbehavior=hsa for this kit and the hand runs did not, so the kit's
resistors took other values. Every scratch deck since carries the same
setting, and the leg figures above were taken again with it.

Tail reference diode starved when cold
--------------------------------------

The first mix of the tail reference fed a 100 um diode from 100 uA and took
80 to 100 uA of it through xrvc. At -40 C the diode was left with under 1 uA,
vc fell from 0.56 to 0.47 V, and tr still rose 58 mV from -40 to 85 C (bias
alone, scratch runs). The diode is now 160 um on 200 uA, and tr spans 0.28 to
0.31 V at every process.

LO gate peak without the v_locm clamp
-------------------------------------

With the clamp diode removed and the stand-in for M1's Vds left at 37.1 um, the
highest quad gate with the LO 1 dB up reached 2.04 V at ss_hot and 1.89 V (op
bench, schematic core, scratch run). xrx is now 28 um, and the gate peak is
1.92 V there on the extracted core.

A steeper multiplier deepened the fast hot loss
-----------------------------------------------

With the injection following I_nom, the multiplier at L = 0.6 and 0.7 raised
the pair's current at ff 85 C and 1.71 V, and the gain at code 3 fell 0.80 and
0.98 dB from its 27 C, 1.8 V value, against 0.67 dB at L = 0.5 (mixer bench,
schematic core, scratch runs). The quad and the load have no room for the
extra current there. L = 0.5 was kept.

A base injection leg traded gain at 27 C for the hot end
--------------------------------------------------------

An always-on leg of trim2's size a side cut the ff drift from 27 C and 1.8 V to
85 C and 1.71 V from 0.65 to 0.40 dB, but it did so by lowering the gain at
27 C by 0.21 dB, and it would leave the quad 0.67 mA at ss_cold against the
0.9 mA row. A leg of trim0's size gave 0.55 dB (mixer bench, schematic core,
scratch runs). The gain at 85 C rose only 0.04 dB, so less quad current is not
what the hot end needs. No base leg was added.

CMFB output near its tail at ss -40 C
-------------------------------------

The flat tail reference raised v_cmref, and with it op, by about 90 mV at
ss_cold. The CMFB amplifier's tail node rose with it, and pgate sat only
0.148 V above the tail (op bench, extracted core), against the 0.2 V row. The
inputs went from 4/2 to 4/5, which drops the tail node, and pgate then sits
0.23 V above it (op bench, schematic core, scratch run).

The extracted bias and buffers took CI past its simulation budget
-----------------------------------------------------------------

With the bias's layout key in signoff/gaymix.toml, the mixer testbench at tt
took 221 CPU-seconds against 66 with the bias as a schematic, for 0.001 dB of
gain (``signoff sim signoff/gaymix.toml mixer --corner tt`` at commit 6849837).
Magic's extraction keeps every drawn finger of the bias, 693 transistors against
the schematic's 54, most of them the 67 units of the PMOS mirror array. With
the bias back on its schematic and the IF buffers still extracted (40
transistors a buffer against 13), the clean-clone CI of 6d9a9dc logged 11629 s
of ngspice time in 291 runs, against the 10800 s budget. Both now run as
schematics in signoff/gaymix.toml, with the buffers' 10 fF output wiring
estimate back in cells/gaymix.sp, and their extractions are signed off alone in
signoff/bias.toml and signoff/ifbuf.toml.
