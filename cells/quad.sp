* LO switching quad
.subckt quad vss lop lon xp xn op on v_locm

* SWITCHES
* 40/0.15 in 8 fingers: small Vgs step between half and full current keeps
* op - xp and xp - tail both near 0.25 V with the LO running
xm3 op lop xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4 on lon xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm5 on lop xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm6 op lon xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* LO BIAS
* about 300 ohm a side, the real part that the L-match transforms 50 ohm up to;
* it sets the gate swing near 0.45 V peak from 0 dBm
xrl1 v_locm lop vss sky130_fd_pr__res_high_po w=2.85 l=1.375
xrl2 v_locm lon vss sky130_fd_pr__res_high_po w=2.85 l=1.375

* WIRE LOADS (estimates)
cw_lop lop vss 10f
cw_lon lon vss 10f
.ends quad
