GAYMIX operating point with the LO running, at codes 3, 0 and 7, and with the LO 1 dB up
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param prf_dbm=-22
.param lo_amp=0.4472
.param vemf={sqrt(8*100*1e-3*pow(10, prf_dbm/10))}
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY
vdd vdd 0 {vdd}

* RF, 2 x 50 ohm antiphase
vrfp srfp 0 sin(0 {vemf/2} 3.432g)
vrfn srfn 0 sin(0 {-vemf/2} 3.432g)
rsrfp srfp portp 50
rsrfn srfn portn 50
xtm portp portn rfp rfn t_match

* LO, 0 dBm available
vlop slop 0 sin(0 {lo_amp} 3.696g)
vlon slon 0 sin(0 {-lo_amp} 3.696g)
rslop slop lop_s 50
rslon slon lon_s 50
xlm lop_s lon_s lop lon l_match

* TRIM PINS
vt2 t2s 0 {vdd*bit2}
vt1 t1s 0 {vdd*bit1}
vt0 t0s 0 {vdd*bit0}
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

xdut vdd 0 rfp rfn lop lon ifp ifn trim2 trim1 trim0 gaymix

* IF LOADS
rlp ifp 0 1k
clp ifp 0 200f
rln ifn 0 1k
cln ifn 0 200f

* Probes name the drawn core's flat nets (xpair_tail for xpair.tail), since
* every row of this bench runs on its extraction.

* DEGENERATION REPLICA
* The quad current a side is taken from the drop across the load PMOS
* degeneration, since device currents cannot be probed on an extracted core.
* This copy of its three legs, at the same corner and temperature, gives their
* resistance; R_L carries no DC, so the PMOS current is the quad's.
vrsref rsref 0 dc 0.1
xrsref1 rsref 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsref2 rsref 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsref3 rsref 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsref4 rsref 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.36

* LOAD PMOS REPLICAS
* A copy of each load PMOS, with its gate, source and drain held at the drawn
* device's voltages, gives the saturation voltage that the extraction cannot.
esatg_p satg_p 0 xdut.xcore.xload_pgate 0 1
esats_p sats_p 0 xdut.xcore.xload_source_p 0 1
esatd_p satd_p 0 xdut.op 0 1
xsat_p satd_p satg_p sats_p vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5
esatg_n satg_n 0 xdut.xcore.xload_pgate 0 1
esats_n sats_n 0 xdut.xcore.xload_source_n 0 1
esatd_n satd_n 0 xdut.on 0 1
xsat_n satd_n satg_n sats_n vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5

* RF PAIR REPLICAS
* Copies of M1 and M2 with their terminals held at the drawn devices' give
* 2 Id/gm over the LO period, which the extraction cannot.
epairg_p pairg_p 0 rfp 0 1
epaird_p paird_p 0 xdut.xcore.xp 0 1
epairs pairs 0 xdut.xcore.xpair_tail 0 1
xpair_p paird_p pairg_p pairs 0 sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
epairg_n pairg_n 0 rfn 0 1
epaird_n paird_n 0 xdut.xcore.xn 0 1
xpair_n paird_n pairg_n pairs 0 sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* Nine IF periods of settling, for the common-mode loop and the bias lines, then
* the two periods that the figures are read over. make op-settling compares the
* figures with those after 49.24 ns, and make op-step those at half the step.
* The RF tone is at -22 dBm so that the IF swing is counted.
.param tsettle=34.0909n tstop={tsettle+2*3.78788n}
.param tstep_max=5p
.tran 1p {tstop} 0 {tstep_max}
.save v(lop) v(lon) v(xdut.op) v(xdut.on) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xpair_tail) v(xdut.xcore.xload_source_p) v(xdut.xcore.xload_source_n) v(ifp) v(ifn) v(vdd) i(vrsref) v(xdut.v_cmref) v(xdut.xcore.xload_pgate) v(xdut.xcore.xload_tail) @m.xsat_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xpair_p.msky130_fd_pr__nfet_01v8[id] @m.xpair_p.msky130_fd_pr__nfet_01v8[gm] @m.xpair_n.msky130_fd_pr__nfet_01v8[id] @m.xpair_n.msky130_fd_pr__nfet_01v8[gm]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set probes = "v(lop) v(lon) v(xdut.op) v(xdut.on) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xpair_tail) v(xdut.xcore.xload_source_p) v(xdut.xcore.xload_source_n) v(ifp) v(ifn) v(vdd) i(vrsref) v(xdut.v_cmref) v(xdut.xcore.xload_pgate) v(xdut.xcore.xload_tail) @m.xsat_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xpair_p.msky130_fd_pr__nfet_01v8[id] @m.xpair_p.msky130_fd_pr__nfet_01v8[gm] @m.xpair_n.msky130_fd_pr__nfet_01v8[id] @m.xpair_n.msky130_fd_pr__nfet_01v8[gm]"
run
wrdata op_code3.txt $probes
alterparam code=0
reset
run
wrdata op_code0.txt $probes
alterparam code=7
reset
run
wrdata op_code7.txt $probes

* LO 1 DB UP, CODE 3
alterparam code=3
alterparam lo_amp=0.5018
reset
run
wrdata op_code3_lo1db.txt $probes
.endc
.end
