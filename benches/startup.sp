GAYMIX start-up: bias current after supply ramps of 1 us and 100 us
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param tramp=1u

* SUPPLY AND TRIM PINS, CODE 3
* The dc values set the design point in .op, and the ramps drive the transients.
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vt2 t2s 0 0
vt1 t1s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vt0 t0s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* RF AND LO IDLE
vrfp srfp 0 0
vrfn srfn 0 0
rsrfp srfp portp 50
rsrfn srfn portn 50
xtm portp portn rfp rfn t_match
vlop slop 0 0
vlon slon 0 0
rslop slop lop_s 50
rslon slon lon_s 50
xlm lop_s lon_s lop lon l_match

xdut vdd 0 rfp rfn lop lon ifp ifn trim2 trim1 trim0 gaymix

* IF LOADS
rlp ifp 0 1k
clp ifp 0 200f
rln ifn 0 1k
cln ifn 0 200f

* DEVICE COPIES
* An extracted netlist renumbers its devices, so xmn1 and the start-up device
* xmss are read from copies whose terminals follow theirs through VCVS.
en1d n1d 0 xdut.xbias.s1 0 1
en1g n1g 0 xdut.xbias.n1 0 1
xn1 n1d n1g 0 0 sky130_fd_pr__nfet_01v8 w=6.16 l=0.5 nf=2 ad=0.8932 as=1.7864 pd=6.74 ps=13.48
essd ssd 0 xdut.xbias.pg 0 1
essg ssg 0 xdut.xbias.su 0 1
xss ssd ssg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.nodeset v(xdut.xbias.n1)=0.85 v(xdut.xbias.pg)=0.55 v(xdut.xbias.su)=0
.save i(vsup) @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xss.msky130_fd_pr__nfet_01v8[id]

.control
* DESIGN POINT
op
let ib_op_ua = @m.xn1.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_op_ma = -i(vsup)*1e3
set ib_op = "$&@m.xn1.msky130_fd_pr__nfet_01v8[id]"
echo "ib_op_ua = $&ib_op_ua"
echo "idd_op_ma = $&idd_op_ma"

* 1 US RAMP
tran 5n 7u 0 20n uic
  let ib = @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let ist = @m.xss.msky130_fd_pr__nfet_01v8[id]
  set ramp = 1e-6
  source $ROOT/benches/settle.ngs
  set s_fast = "$settle_us"

* 100 US RAMP
alterparam tramp=100u
reset
tran 100n 106u 0 200n uic
  let ib = @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let ist = @m.xss.msky130_fd_pr__nfet_01v8[id]
  set ramp = 100e-6
  source $ROOT/benches/settle.ngs
  set s_slow = "$settle_us"

* WORSE RAMP
let worst = max($s_fast, $s_slow)
echo "settle_us = $&worst"
.endc
.end
