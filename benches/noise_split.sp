GAYMIX noise split: device contributions to the IF noise density in each held LO state
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param state=1
.param hold={0.42/250}

* SUPPLY
vdd vdd 0 {vdd}

* RF, 2 x 50 ohm antiphase
vrfp srfp 0 dc 0 ac 0.5
vrfn srfn 0 dc 0 ac 0.5 180
rsrfp srfp portp 50
rsrfn srfn portn 50
xtm portp portn rfp rfn t_match

* LO HELD BY DC CURRENTS
* as in the noise bench: about 1.7 mA through each 250 ohm gate resistor puts
* the gates 0.42 V above and below v_locm, the LO peak
vlop slop 0 dc 0
vlon slon 0 dc 0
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(ifp,ifn) vrfp lin 2 264meg 265meg 1
setplot noise1
wrdata noise_split_a.txt all
alterparam state=-1
reset
noise v(ifp,ifn) vrfp lin 2 264meg 265meg 1
setplot noise3
wrdata noise_split_b.txt all
.endc
.end
