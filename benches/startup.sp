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

.nodeset v(xdut.xbias.n1)=0.85 v(xdut.xbias.pg)=0.55 v(xdut.xbias.su)=0
* The start-up device's current is taken as xmp2's less xmn2's, the only other
* path out of pg, so the deck still runs on a bias without one.
.save i(vsup) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]

.control
* DESIGN POINT
op
let ib_op_ua = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_op_ma = -i(vsup)*1e3
set ib_op = "$&@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]"
echo "ib_op_ua = $&ib_op_ua"
echo "idd_op_ma = $&idd_op_ma"

* 1 US RAMP
tran 5n 7u 0 20n uic
  let ib = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let ist = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id])
  set ramp = 1e-6
  source $ROOT/benches/settle.ngs
  set s_fast = "$settle_us"

* 100 US RAMP
alterparam tramp=100u
reset
tran 100n 106u 0 200n uic
  let ib = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let ist = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id])
  set ramp = 100e-6
  source $ROOT/benches/settle.ngs
  set s_slow = "$settle_us"

* WORSE RAMP
let worst = max($s_fast, $s_slow)
echo "settle_us = $&worst"
.endc
.end
