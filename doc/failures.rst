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
