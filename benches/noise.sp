GAYMIX noise: DSB noise figure estimate from .noise in each held LO state
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param state=1
.param hold={0.42/250}
.param prf_dbm=-40
.param vemf={sqrt(8*100*1e-3*pow(10, prf_dbm/10))}

* SUPPLY
vdd vdd 0 {vdd}

* RF, 2 x 50 ohm antiphase
vrfp srfp 0 dc 0 ac 0.5 sin(0 {vemf/2} 3.432g)
vrfn srfn 0 dc 0 ac 0.5 180 sin(0 {-vemf/2} 3.432g)
rsrfp srfp portp 50
rsrfn srfn portn 50
xtm portp portn rfp rfn t_match

* LO held by DC currents for .noise, running for the gain transient
* The L-match blocks DC, so the switching state is set by pushing about 1.7 mA
* through each 250 ohm gate resistor, 0.42 V above and below v_locm, the LO peak.
vlop slop 0 dc 0 sin(0 {0.4472*(state == 0)} 3.696g)
vlon slon 0 dc 0 sin(0 {-0.4472*(state == 0)} 3.696g)
rslop slop lop_s 50
rslon slon lon_s 50
xlm lop_s lon_s lop lon l_match
ilop 0 lop dc {hold*state}
ilon 0 lon dc {-hold*state}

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

.param tsettle=15.1515n tstop={tsettle+2*3.78788n}
.param tstep_max=2p
.tran 1p {tstop} 0 {tstep_max}

* The held states give each output density at 264 MHz with the RF source
* resistors' share, and the transient gives G_c. Switching-instant noise of the
* quad is not in this estimate.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(ifp,ifn) vrfp lin 2 264meg 265meg 1
setplot noise1
wrdata noise_a.txt onoise_spectrum onoise_rsrfp onoise_rsrfn
alterparam state=-1
reset
noise v(ifp,ifn) vrfp lin 2 264meg 265meg 1
setplot noise3
wrdata noise_b.txt onoise_spectrum onoise_rsrfp onoise_rsrfn
alterparam state=0
reset
run
wrdata noise_gain.txt v(portp) v(portn) v(ifp) v(ifn)
.endc
.end
