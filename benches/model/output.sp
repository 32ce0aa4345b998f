GAYMIX model: output impedance of the load with the core attached, and the IF buffers' gain
.include ../../cells/core.sp
.include ../../cells/gaymix.sp
.include ../../cells/route.sp
.include ../match/t_match.sp
.include ../match/l_match.sp

.param code=3
.param itest=25u
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY
vdd vdd 0 {vdd}

* RF IDLE, 2 x 50 ohm
rsrfp portp 0 50
rsrfn portn 0 50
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

* TEST CURRENT
* An IF current into op and out of on, near the quad's own at -40 dBm. With the
* LO running, the quad commutates the IF voltage at op onto xp, where the pair's
* capacitance loads it at LO +- IF, so Z_out is taken here and not with the LO
* held, which read it 8% high at tt.
iinj xdut.on xdut.op sin(0 {itest} 264meg)

* Settling: two IF periods, within 0.05 dB of six at ss_hot (the buffer gain
* follows the common-mode loop, whose time constant is 7 ns); one more is
* kept for the DFT.
.param tsettle=7.57576n tstop={tsettle+3.78788n}
.param tstep_max=2p
.tran 1p {tstop} 0 {tstep_max}
.save v(xdut.op) v(xdut.on) v(ifp) v(ifn)
.end
