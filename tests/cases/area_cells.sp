* Two leaf blocks and a top level for the area report
.subckt leaf vdd vss a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.32 pd=13.16 ps=18.32
xm2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
+ nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 a vss vss sky130_fd_pr__res_high_po w=1.41 l=10
xc1 b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5
cw_a a vss 10f
.ends leaf

.subckt other vdd vss a
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends other

.subckt top vdd vss a b
x1 vdd vss a b leaf
x2 vdd vss b a leaf
x3 vdd vss a other
.ends top
