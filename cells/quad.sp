* LO switching quad
.subckt quad vss lop lon xp xn op on

* SWITCHES
* 60/0.15 in 12 fingers: the Vov stays low at the 3 mA a side of ff code 7, so
* switching stays hard there; the step in Vgs from half to full current is small
* enough to keep op - xp and xp - tail near 0.25 V with the LO running
xm3 op lop xp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm4 on lon xp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm5 on lop xn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm6 op lon xn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends quad

* LO gate bias, placed where the L-match drives the quad's gates
.subckt lo_term lop lon v_locm vss
* about 250 ohm a side, the real part that the L-match transforms 50 ohm up to;
* it sets the gate swing near 0.42 V peak from 0 dBm, which keeps the xp peak
* 0.25 V below op with the -22 dBm IF swing
xrl1 v_locm lop vss sky130_fd_pr__res_high_po w=2.85 l=0.94
xrl2 v_locm lon vss sky130_fd_pr__res_high_po w=2.85 l=0.94
.ends lo_term
