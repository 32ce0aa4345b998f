.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param prf_dbm=-40
.param lo_amp=0.4472
.param frf=3.432g
.param vemf={sqrt(8*100*1e-3*pow(10, prf_dbm/10))}
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY
vdd vdd 0 {vdd}

* RF, 2 x 50 ohm antiphase
vrfp srfp 0 sin(0 {vemf/2} {frf})
vrfn srfn 0 sin(0 {-vemf/2} {frf})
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

* Settling: six IF periods, for the common-mode loop's 7 ns time constant with
* the drawn core, within 0.01 dB of the gain at 45 ns at ss_hot; two more IF
* periods are kept for the DFT.
.param tsettle=22.7273n tkeep=7.57576n tstop={tsettle+tkeep}

* make step compares the gain at this largest step with the gain at half of it.
.param tstep_max=5p
.tran 1p {tstop} 0 {tstep_max}
.save v(portp) v(portn) v(ifp) v(ifn) i(vdd)
