* A device line with a letter O for a zero in its width
.subckt leaf vdd vss a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1O l=0.5 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
xr1 a vss vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends leaf
