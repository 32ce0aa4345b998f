* Constant-gm bias with start-up, tail trim and replica references
.subckt bias vdd vss trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0

* BETA MULTIPLIER
* At L = 0.5 the multiplier runs at a higher inversion level than the RF
* pair, which gives the pair's gm a small positive temperature coefficient
* that offsets what the pair, the load and the drawn core's capacitance lose
* hot. With the multiplier at the pair's L of 0.25 the drawn core's gain at tt
* fell about 0.73 dB from -40 to 85 C; at 0.5 it falls 0.37 dB. Both NMOS sit
* under cascodes at the same Vds, near 0.3 V, so neither DIBL nor the supply
* moves the current; uncascoded, it rose 6% from 1.71 to 1.89 V. The branches
* run 70 uA on two fingers of xmn1, whose area sets the untrimmed gain mismatch.
xmn1 s1 n1 vss vss sky130_fd_pr__nfet_01v8 w=6.16 l=0.5 nf=2 ad=0.8932 as=1.7864 pd=6.74 ps=13.48
* K = 4 in fingers of xmn1
xmn2 s2 n1 rb vss sky130_fd_pr__nfet_01v8 w=24.64 l=0.5 nf=8 ad=3.5728 as=4.466 pd=26.96 ps=33.7
* cascodes in the same 1:4 ratio, so the drains of xmn1 and xmn2 sit equal
xmnc1 n1 vnc s1 vss sky130_fd_pr__nfet_01v8 w=6.16 l=0.25 nf=2 ad=0.8932 as=1.7864 pd=6.74 ps=13.48
xmnc2 pg vnc s2 vss sky130_fd_pr__nfet_01v8 w=24.64 l=0.25 nf=8 ad=3.5728 as=4.466 pd=26.96 ps=33.7
* 4/1 fingers at 2.5 uA, the unit of every PMOS leg below. The low density
* keeps pg near 0.5 V at ss -40 C and 1.71 V, which the cascoded xmn2 side needs.
xmp1 d1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
xmp2 d2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
* cascodes on vpc hold every PMOS unit at 0.15 to 0.25 V, so the mirror
* ratios do not move with the supply or with the leg's drain voltage
xmpc1 n1 vpc d1 vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
xmpc2 pg vpc d2 vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7

* R_B, strings of six and seven short segments of R_L's width in parallel
* (about 1.2 kohm), which set I_nom at L = 0.5. Half of each segment is contact
* head, which has no temperature coefficient, so R_B rises about 1.2% less
* than R_L from -40 to 85 C.
xrb1 rb rba1 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb2 rba1 rba2 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb3 rba2 rba3 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb4 rba3 rba4 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb5 rba4 rba5 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb6 rba5 vss vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb7 rb rbb1 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb8 rbb1 rbb2 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb9 rbb2 rbb3 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb10 rbb3 rbb4 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb11 rbb4 rbb5 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb12 rbb5 rbb6 vss sky130_fd_pr__res_high_po w=1.41 l=0.7
xrb13 rbb6 vss vss sky130_fd_pr__res_high_po w=1.41 l=0.7

* CASCODE BIAS
* 10 uA from the multiplier. vnc is a diode near xmnc1's density over a drop of
* about 0.25 V that grows with I_B R, as the multiplier's saturation voltage does.
xmpn vnc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Keeps vnc up while the multiplier is off. Fed from the multiplier alone, vnc
* fell with it, the cascodes starved xmn1 and held n1 near vdd, and the
* detector released the start-up with no current flowing.
xmka vnc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvn vnc vnc rv vss sky130_fd_pr__nfet_01v8 w=0.686 l=0.25 nf=1 ad=0.19894 as=0.19894 pd=1.952 ps=1.952
xrv rv vss vss sky130_fd_pr__res_high_po w=0.35 l=25
* a copy of the vnc column sinks 10 uA from the PMOS diode that sets vpc
xmvs vpc vnc rv2 vss sky130_fd_pr__nfet_01v8 w=0.686 l=0.25 nf=1 ad=0.19894 as=0.19894 pd=1.952 ps=1.952
xrv2 rv2 vss vss sky130_fd_pr__res_high_po w=0.35 l=25
* one unit at four times the unit current
xmvp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* weak pull-up, about 1 uA
xmsp su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector, holds su low once n1 is up
xmsd su n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Start-up device, pulls pg down while su is high. It drains to vss, not into
* n1, because a pg-to-n1 device can hold both near 0.65 V at ss -40 C with no current.
xmss pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL REFERENCE AND TRIM
* Base leg 0.775 I_nom and steps of 0.075 I_nom, so the first step is near
* 0.4 dB and the last near 0.25 dB. Steps of 0.1 over a 0.7 base gave 0.64 dB
* at the bottom of the range.
xmpt dt pg vdd vdd sky130_fd_pr__pfet_01v8 w=124 l=1 nf=31 ad=18.56 as=18.56 pd=137.3 ps=137.3
xmct nb_tail vpc dt vdd sky130_fd_pr__pfet_01v8 w=124 l=0.5 nf=31 ad=18.56 as=18.56 pd=137.3 ps=137.3
* legs 0.075, 0.15 and 0.3 I_nom
xmpt0 dt0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmct0 leg0 vpc dt0 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmpt1 dt1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmct1 leg1 vpc dt1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmpt2 dt2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xmct2 leg2 vpc dt2 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* The switches pass into nb_tail at 0.9 V with a 1.71 V gate, so at ss -40 C
* they sit near threshold. At 1 uA/um their drop pushed the leg cascodes out of
* saturation and code 7 moved 2.6% over the supply; they now run at 0.25 uA/um.
xmsw0 leg0 trim0 nb_tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmsw1 leg1 trim1 nb_tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmsw2 leg2 trim2 nb_tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* one finger of the tail M0, which carries 40 times its current
xmt nd nb_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* M0 sits near 0.3 V. This M1 finger at the pair's density holds xmt's drain
* at the tail's voltage at every code, which removes a 6% Vds error from the mirror.
xmtc nb_tail vg_rf nd vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* INJECTION LEG GATES
* A replica of the core's injection legs at a third of trim0's current: six leg
* units in series over one leg PMOS unit, sunk by 50 uA from the multiplier.
* Its gate, gj, drives each leg whose pin is high, so every leg carries its
* share of I_nom. The gate sits near 0.17 V at ss -40 C and 1.71 V. xrjs drops
* about 0.5 V, which holds the replica's drain near xp's voltage, since the
* legs' PMOS at L = 0.25 still read 5% of current per 0.5 V of drain voltage.
xrj1 vdd rj1 vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrj2 rj1 rj2 vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrj3 rj2 rj3 vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrj4 rj3 rj4 vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrj5 rj4 rj5 vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrj6 rj5 sj vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmjr dj gj sj vdd sky130_fd_pr__pfet_01v8 w=7 l=0.25 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xrjs dj gj vss sky130_fd_pr__res_high_po w=0.35 l=10
* 50 uA sink at low density, so it stays saturated with gj near 0.17 V
xmpj djp pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmcj nj vpc djp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmjd nj nj vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmjs gj nj vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* each pin passes gj to its legs when high and pulls them to vdd when low
xmjn0 gj trim0 inj0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjp0 inj0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjn1 gj trim1 inj1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjp1 inj1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjn2 gj trim2 inj2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjp2 inj2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB_CM AND NB_SF
* 20 uA into one finger of the CMFB tail
xmpc dc pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmcc nb_cm vpc dc vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmc nb_cm nb_cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA into one finger of the IF buffer sink
xmps ds pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmcs nb_sf vpc ds vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmf nb_sf nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VG_RF REPLICA AND V_CMREF
* 55 uA, one M1 finger at the pair's density
xmpr dr pg vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
xmcr v_cmref vpc dr vdd sky130_fd_pr__pfet_01v8 w=88 l=0.5 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
* v_cmref sits 1.5 R_L units above vg_rf, near 1.22 V at tt. It holds over the
* supply, where a tap of vdd moved the IF buffer's gain 0.2 dB, and rises about
* 40 mV from -40 to 85 C, which gives the quad room when hot.
xrsh v_cmref vg_rf vss sky130_fd_pr__res_high_po w=1.41 l=3.0
xm1r vg_rf vg_rf tr vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL REFERENCE
* tr is the tail's voltage. The replica columns' I_B R drop alone rose 95 mV
* from -40 to 85 C, which left the tail short cold and took the load's room
* hot. A third of tr now comes from vc through xrvc, and vc is an NMOS diode
* at the density where its Vgs holds within 15 mV over process and
* temperature. The columns' share is cut to about 0.1 V by the lower xrt, so
* tr spans 0.28 to 0.31 V from -40 to 85 C at every process.
xrt tr vss vss sky130_fd_pr__res_high_po w=1.41 l=4.6
xrvc vc tr vss sky130_fd_pr__res_high_po w=1.41 l=9
* 200 uA into the diode, of which xrvc takes about 80 uA at its most
xmpv dv pg vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78
xmcv vc vpc dv vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78
xmvd vc vc vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* V_LOCM REPLICA
* About 30 uA, half a quad finger at half the quad current. v_locm leaves too
* little room at 1.71 V for a cascode, so this leg is long instead.
xmpq v_locm pg vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xmqr v_locm v_locm xr vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* M1's Vds stand-in, about 0.2 V. Nothing clamps xr: the diode that did took
* the pair's room at ff 85 C, where its knee is lowest. xrx is as long as the
* quad gate peak allows at ss 85 C and 1.89 V with the LO 1 dB up.
xrx xr tr vss sky130_fd_pr__res_high_po w=1.41 l=28

* DECOUPLING
* gates of the injection legs to vdd, which their sources ride on
xcj gj vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcj0 inj0 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcj1 inj1 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcj2 inj2 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcc v_cmref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcq v_locm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct nb_tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs nb_sf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
