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
