* RF transconductance pair with resistive current injection
.subckt gm_pair vdd vss rfp rfn xp xn vg_rf nb_tail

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
* about 2 kohm: 0.5 mA a side, a quarter of the pair current at tt
xri1 vdd xp vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xri2 vdd xn vss sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends gm_pair
