* RF transconductance pair with resistive current injection
.subckt gm_pair vdd vss rfp rfn xp xn vg_rf nb_tail trim2_n trim1_n trim0_n

* RF PAIR
* 180/0.25 in 36 fingers: 2 mA each at gm near 25 mS, in moderate inversion,
* where the gm follows the constant-gm bias over temperature better than at
* 120 um; at 240 um the gain, and with it the IF swing, left op too little
* headroom at 1.71 V. At L = 0.15 the drain resistance fell to 330 ohm at ff 85 C, which took
* RF current from the quad and made the gain fall with the trim code there.
xm1 xp rfp tail vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
xm2 xn rfn tail vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* TAIL
* L = 1 for output resistance; 400 um keeps Vds near 0.3 V at 5.6 mA (code 7)
xm0 tail nb_tail vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* TERMINATION
* three 150 ohm legs make each 50 ohm half of the 100 ohm differential load
xrt1 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt2 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt3 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt4 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt5 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt6 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* centre tap decoupling, about 1.8 pF
xcg vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INJECTION
* Each trim step adds to the pair half its tail step and lands the same
* current here, so the quad and the load carry one current at every code.
* A fixed injection let every step pile into the quad and the load, which ran
* out of room at ff 85 C and 1.71 V, where the upper codes stopped adding gain.
* Unit legs of about 3.3 kohm: trim0 is two in series, trim1 one, trim2 two
* in parallel. Code 0 injects nothing, which leaves the quad its floor at
* ss -40 C, where the pair current is lowest.

* trim0 legs
xms0p s0p trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xri0p1 s0p i0p vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xri0p2 i0p xp vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xms0n s0n trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xri0n1 s0n i0n vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xri0n2 i0n xn vss sky130_fd_pr__res_high_po w=1.41 l=13.3

* trim1 legs
xms1p s1p trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xri1p s1p xp vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xms1n s1n trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xri1n s1n xn vss sky130_fd_pr__res_high_po w=1.41 l=13.3

* trim2 legs
xms2p s2p trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xri2p1 s2p xp vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xri2p2 s2p xp vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xms2n s2n trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xri2n1 s2n xn vss sky130_fd_pr__res_high_po w=1.41 l=13.3
xri2n2 s2n xn vss sky130_fd_pr__res_high_po w=1.41 l=13.3
.ends gm_pair
