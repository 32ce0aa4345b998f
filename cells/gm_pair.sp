* RF transconductance pair with resistive current injection
.subckt gm_pair vdd vss rfp rfn xp xn vg_rf nb_tail inj2 inj1 inj0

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

* INJECTION
* Each trim step adds to the pair half its tail step and lands the same
* current here, so the quad and the load carry one current at every code.
* Each leg is res_high_po from vdd over a PMOS whose gate the bias sets from
* a replica leg at a third of trim0's current, so the leg carries a fixed share
* of I_nom at every corner and supply. A leg of resistor alone carried
* (vdd - xp)/R, which moved the quad current by 37% over the codes at ss -40 C.
* The resistor takes about 0.24 V and the PMOS the rest: gm R near 2.5, so
* the leg's noise stays near the resistor's. Units of about 780 ohm: trim0 is
* two in series, trim1 one, trim2 two in parallel. The PMOS run at 3.5 um
* fingers like the replica's, L = 0.25 for output resistance against the
* 2 LO ripple at xp. Their drains, the inner stripes, add about 35 fF to xp
* in the drawn core. A leg whose pin is low has its gate at vdd. Code 0
* injects nothing.

* trim0 legs, 150 uA at tt
xri0p1 vdd i0p vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xri0p2 i0p s0p vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi0p xp inj0 s0p vdd sky130_fd_pr__pfet_01v8 w=21 l=0.25 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32
xri0n1 vdd i0n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xri0n2 i0n s0n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi0n xn inj0 s0n vdd sky130_fd_pr__pfet_01v8 w=21 l=0.25 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32

* trim1 legs, 300 uA
xri1p vdd s1p vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi1p xp inj1 s1p vdd sky130_fd_pr__pfet_01v8 w=42 l=0.25 nf=12 ad=6.09 as=7.105 pd=45.48 ps=53.06
xri1n vdd s1n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi1n xn inj1 s1n vdd sky130_fd_pr__pfet_01v8 w=42 l=0.25 nf=12 ad=6.09 as=7.105 pd=45.48 ps=53.06

* trim2 legs, 600 uA
xri2p1 vdd s2p vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xri2p2 vdd s2p vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi2p xp inj2 s2p vdd sky130_fd_pr__pfet_01v8 w=84 l=0.25 nf=24 ad=12.18 as=13.195 pd=90.96 ps=98.54
xri2n1 vdd s2n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xri2n2 vdd s2n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xmi2n xn inj2 s2n vdd sky130_fd_pr__pfet_01v8 w=84 l=0.25 nf=24 ad=12.18 as=13.195 pd=90.96 ps=98.54
.ends gm_pair

* RF termination, placed once in front of one pair or of the I/Q pair's two
.subckt rf_term rfp rfn vg_rf vss
* three 150 ohm legs make each 50 ohm half of the 100 ohm differential load
xrt1 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt2 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt3 rfp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt4 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt5 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt6 rfn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* centre tap decoupling, about 1.8 pF
xcg vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rf_term
