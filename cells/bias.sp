* Constant-gm bias with start-up, tail trim and replica references
.subckt bias vdd vss trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf

* BETA MULTIPLIER
* the RF pair's length at about its 17 uA/um, so the pair's gm follows 1/R_B
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* K = 4 in fingers of xmn1
xmn2 pg n1 rb vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.25 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
* 4/2 fingers at 5 uA, the unit of every PMOS leg below. At L = 1 the mirror
* ratios moved with temperature and added 0.5 dB to the gain's drift at ff.
xmp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32

* R_B, three R_L segments (about 2.2 kohm)
xrb1 rb rb1 vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=2.0
xrb3 rb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.0

* START-UP
* weak pull-up, about 1 uA
xmsp su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector, holds su low once n1 is up
xmsd su n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Start-up device, pulls pg down while su is high. It drains to vss, not into
* n1, because a pg-to-n1 device can hold both near 0.65 V at ss -40 C with no current.
xmss pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL REFERENCE AND TRIM
* base leg 0.7 I_nom, 70 uA
xmpt nb_tail pg vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* legs 0.1, 0.2 and 0.4 I_nom
xmpt0 leg0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpt1 leg1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpt2 leg2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* The switches pass into nb_tail at 0.85 V with a 1.71 V gate, so at ss -40 C
* they sit near threshold. They are sized at 1 uA/um (tt) to pass the full leg.
xmsw0 leg0 trim0 nb_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw1 leg1 trim1 nb_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsw2 leg2 trim2 nb_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* one finger of the tail M0, which carries 40 times its current
xmt nd nb_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* M0 sits near 0.3 V. This M1 finger at the pair's density holds xmt's drain
* at the tail's voltage at every code, which removes a 6% Vds error from the mirror.
xmtc nb_tail vg_rf nd vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* NB_CM AND NB_SF
* 20 uA into one finger of the CMFB tail
xmpc nb_cm pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmc nb_cm nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA into one finger of the IF buffer sink
xmps nb_sf pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmf nb_sf nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VG_RF REPLICA
* 55 uA, one M1 finger at the pair's density
xmpr vg_rf pg vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=2 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
xm1r vg_rf vg_rf tr vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Tail stand-in, carrying both replica columns. It is set about 35 mV above
* the target because the diode replica's Vds is 0.6 V above M1's (DIBL).
xrt tr vss vss sky130_fd_pr__res_high_po w=1.41 l=10.91

* V_LOCM REPLICA
* 65 uA, one quad finger at half the quad current
xmpq v_locm pg vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=2 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
xmqr v_locm v_locm xr vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M1's Vds stand-in, about 0.27 V
xrx xr tr vss sky130_fd_pr__res_high_po w=1.41 l=17.5
* The drops above grow with I_B R (0.75 to 1.2 times over temperature), which
* put v_locm near 1.57 V at ff 85 C. This wide diode takes over from xrx when
* xr nears 0.56 V, so v_locm stays under 1.45 V at 1.89 V; it is off when cold.
xmcx xr xr vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* V_CMREF
* 10 of 14 equal segments, 1.286 V at 1.8 V and about 5.5 uA. Below 1.3 V, so
* the PMOS keeps its 0.35 V at tt once the CMFB holds op on target.
xrc1 vdd c1 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc3 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc4 c3 v_cmref vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc5 v_cmref c4 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc6 c4 c5 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc7 c5 c6 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc8 c6 c7 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc9 c7 c8 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc10 c8 c9 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc11 c9 c10 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc12 c10 c11 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc13 c11 c12 vss sky130_fd_pr__res_high_po w=0.35 l=26
xrc14 c12 vss vss sky130_fd_pr__res_high_po w=0.35 l=26

* DECOUPLING
xcc v_cmref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcq v_locm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct nb_tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs nb_sf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
