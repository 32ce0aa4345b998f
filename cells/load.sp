* Mixer load: R_L, degenerated PMOS sources and common-mode feedback
.subckt load vdd vss op on v_cmref nb_cm cm_s cm_sense

* LOAD RESISTORS
* one unit a side, the same unit as the bias's R_B, so gain follows their ratio
xrl1 op cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrl2 on cm_s vss sky130_fd_pr__res_high_po w=1.41 l=2.0

* CURRENT SOURCES
* three 150 ohm legs a side make 50 ohm of degeneration, 0.2 V at 4 mA
xrs1 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs2 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs3 vdd source_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs4 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs5 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrs6 vdd source_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* L = 0.5 for output resistance: at 0.25 the drain resistance near 1 kohm at
* ff 85 C set Z_out, not R_L. 1440 um keeps the gate above the CMFB tail node at
* ss_cold, where the pfet threshold nears 1.1 V.
xm7 op pgate source_p vdd sky130_fd_pr__pfet_01v8 w=1440 l=0.5 nf=72 ad=208.8 as=214.6 pd=1460.88 ps=1501.46
xm8 on pgate source_n vdd sky130_fd_pr__pfet_01v8 w=1440 l=0.5 nf=72 ad=208.8 as=214.6 pd=1460.88 ps=1501.46

* CMFB AMPLIFIER
* The sense input sits on the diode side, so a rising cm_s lifts pgate and
* cuts the PMOS current. Narrow inputs take a large Vgs, which drops the tail
* node and gives pgate room to fall at code 7.
xm9 mirror cm_sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm10 pgate v_cmref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* long mirror: its Vsg puts the mirror node near the pgate that the load needs,
* which keeps the systematic offset small, and L = 1 raises the amplifier's gain
xm11 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm12 pgate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* two bias fingers, 40 uA
xm13 tail nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 tail nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* Miller capacitor of about 1.3 pF taken from cm_s, not from op and on: cm_s
* carries no differential signal, so the IF sees no extra load.
xcc pgate cm_s sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* WIRE LOADS (estimates)
cw_pgate pgate vss 20f
.ends load
