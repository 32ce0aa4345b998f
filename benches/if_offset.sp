GAYMIX if_offset: untrimmed DC offset at the IF outputs, LO running and RF idle
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY
vdd vdd 0 {vdd}

* RF sources idle
vrfp srfp 0 0
vrfn srfn 0 0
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

* The mixer bench's settling, then two whole IF periods, so the LO ripple and
* its products average out of the window.
.param tsettle=22.7273n tstop={tsettle+2*3.78788n}
.param tstep_max=2p
.tran 1p {tstop} 0 {tstep_max}
.save v(ifp) v(ifn)

.meas tran offset_mv avg par('1000*(v(ifp)-v(ifn))') from={tsettle} to={tstop}
.end
