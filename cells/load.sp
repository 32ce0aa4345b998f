* Mixer load: R_L, degenerated PMOS sources and common-mode feedback
.subckt load vdd vss op on v_cmref nb_cm cm_s cm_sense

* LOAD RESISTORS
* Half of the bias's R_B unit a side (two units in parallel), so gain follows
* their ratio. One unit put the output pole near 380 MHz, inside the IF.
xrl1 op cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrl2 op cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrl3 on cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrl4 on cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0

* CURRENT SOURCES
* Four 150 ohm legs a side make 37.5 ohm of degeneration. With three, the
* PMOS ran out of gate drive at ff 85 C and 1.71 V, where the quad carries
* 2.5 mA, and op sat 25 mV below v_cmref.
xrs1 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs2 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs3 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs4 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs5 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs6 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs7 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs8 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* L = 0.5 for output resistance: at 0.25 the drain resistance near 1 kohm at
* ff 85 C set Z_out, not R_L. At 1440 um the drains put about 480 fF on op and
* on; 960 um still keeps the gate above the CMFB tail node at ss_cold.
xm7 op pgate source_p vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5
xm8 on pgate source_n vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5

* CMFB AMPLIFIER
* The sense input sits on the diode side, so a rising cm_s lifts pgate and
* cuts the PMOS current. The 4/5 inputs take a large Vgs, which drops the tail
* node and gives pgate room to fall. At 4/2 pgate sat 0.15 V over the tail at
* ss -40 C once v_cmref rose there with the flat tail reference.
xm9 mirror cm_sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xm10 pgate v_cmref tail vss sky130_fd_pr__nfet_01v8 w=4 l=5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
* long mirror: its Vsg puts the mirror node near the pgate that the load needs
* at code 3, which keeps the systematic offset small there
xm11 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xm12 pgate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* two bias fingers, 40 uA
xm13 tail nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 tail nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* Miller capacitor of about 0.5 pF taken from cm_s, not from op and on: cm_s
* carries no differential signal, so the IF sees no extra load.
xcc pgate cm_s sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends load
