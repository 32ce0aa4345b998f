GAYMIX quad current over the LO period, code 3, schematic netlist only
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param prf_dbm=-22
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
vlop slop 0 sin(0 0.4472 3.696g)
vlon slon 0 sin(0 -0.4472 3.696g)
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

* Device currents exist only in the schematic netlist, so this deck runs with
* --schematic (make quad-gaps). Settling and RF level as in the op bench.
.param tsettle=41.667n tstop={tsettle+4*3.78788n}
.param tstep_max=2p
.tran 1p {tstop} 0 {tstep_max}
.save @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata quad_gaps.txt @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
.endc
.end
