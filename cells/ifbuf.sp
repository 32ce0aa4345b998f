* IF source follower
.subckt ifbuf vdd vss in out nb_sf

* FOLLOWER
* 120/0.18 in 24 fingers: gain about 0.78 into 1 kohm and 200 fF. At 0.18 um
* the threshold is lower than at 0.15 um, and the width lowers the Vgs further,
* which keeps out above 0.3 V at ss_cold with op near 1.1 V.
xm1 vdd in out vss sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* SINK
* twelve 50 uA fingers, 0.6 mA beside the 0.4 to 0.5 mA of the 1 kohm load
xm2 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 out nb_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ifbuf
