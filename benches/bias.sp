GAYMIX bias: handed-out currents at both supply ends, pair and tail headroom
.include ../cells/core.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=3
.param prf_dbm=-22
.param vemf={sqrt(8*100*1e-3*pow(10, prf_dbm/10))}
.param lo_amp=0.4472

* SUPPLY
* The bias has its own ammeter, so the top level is written out here.
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0

* TRIM PINS
et2 t2s 0 vdd 0 0
et1 t1s 0 vdd 0 1
et0 t0s 0 vdd 0 1
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* RF, -22 dBm, and LO, 0 dBm, both off for the held points
vrfp srfp 0 dc 0 sin(0 {vemf/2} 3.432g)
vrfn srfn 0 dc 0 sin(0 {-vemf/2} 3.432g)
rsrfp srfp portp 50
rsrfn srfn portn 50
xtm portp portn rfp rfn t_match
vlop slop 0 dc 0 sin(0 {lo_amp} 3.696g)
vlon slon 0 dc 0 sin(0 {-lo_amp} 3.696g)
rslop slop lop_s 50
rslon slon lon_s 50
xlm lop_s lon_s lop lon l_match

* MIXER AS IN GAYMIX
xcore vdd 0 rfp rfn lop lon op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_s inj2 inj1 inj0 core
xbias vdd_bias 0 trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0 bias
xbufp vdd 0 op ifp nb_sf ifbuf
xbufn vdd 0 on ifn nb_sf ifbuf
xroute 0 vg_rf nb_tail v_locm op on ifp ifn route

* IF LOADS
rlp ifp 0 1k
clp ifp 0 200f
rln ifn 0 1k
cln ifn 0 200f

.nodeset v(xbias.n1)=0.85 v(xbias.pg)=0.55 v(xbias.su)=0

* Eleven IF periods of settling as in the op bench; the last two are measured.
.param tsettle=41.667n tstop={tsettle+4*3.78788n}
.param tstep_max=2p
.save v(lop) v(lon) v(op) v(on) v(xcore.xp) v(xcore.xn) v(xcore.xpair.tail) i(vbias) v(vdd) v(vg_rf) v(v_locm)

.control
option numdgt=10
op
let supply = v(vdd)
set vdd_corner = "$&supply"
set worst = 0

* HANDED-OUT CURRENTS
* Each is taken on the held point at 1.71 and 1.89 V. The tail reference is
* read at codes 0, 3 and 7; the other legs do not depend on the code.
foreach code 0 3 7
  if $code = 0
    alter et1 gain=0
    alter et0 gain=0
  end
  if $code = 3
    alter et1 gain=1
    alter et0 gain=1
  end
  if $code = 7
    alter et2 gain=1
  end
  alter vdd dc = 1.71
  op
  set ref_low = "$&@m.xbias.xmt.msky130_fd_pr__nfet_01v8[id]"
  set tail_low = "$&@m.xcore.xpair.xm0.msky130_fd_pr__nfet_01v8[id]"
  set multiplier_low = "$&@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]"
  set rf_replica_low = "$&@m.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]"
  set lo_replica_low = "$&@m.xbias.xmqr.msky130_fd_pr__nfet_01v8[id]"
  set cm_low = "$&@m.xbias.xmc.msky130_fd_pr__nfet_01v8[id]"
  set sf_low = "$&@m.xbias.xmf.msky130_fd_pr__nfet_01v8[id]"
  set bias_low = "$&i(vbias)"
  alter vdd dc = 1.89
  op
  let ref_ua = 1e6*$ref_low
  let ref_change = 100*(@m.xbias.xmt.msky130_fd_pr__nfet_01v8[id]/$ref_low - 1)
  let tail_ma = 1e3*$tail_low
  let tail_change = 100*(@m.xcore.xpair.xm0.msky130_fd_pr__nfet_01v8[id]/$tail_low - 1)
  echo "ref_code{$code}_ua = $&ref_ua"
  echo "ref_change_code{$code}_pct = $&ref_change"
  echo "tail_code{$code}_ma = $&tail_ma"
  echo "tail_change_code{$code}_pct = $&tail_change"
  let worst_now = max($worst, abs(ref_change))
  set worst = "$&worst_now"
  if $code = 3
    let multiplier_ua = 1e6*$multiplier_low
    let multiplier_change = 100*(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]/$multiplier_low - 1)
    let rf_replica_ua = 1e6*$rf_replica_low
    let rf_replica_change = 100*(@m.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]/$rf_replica_low - 1)
    let lo_replica_ua = 1e6*$lo_replica_low
    let lo_replica_change = 100*(@m.xbias.xmqr.msky130_fd_pr__nfet_01v8[id]/$lo_replica_low - 1)
    let nb_cm_ua = 1e6*$cm_low
    let nb_cm_change = 100*(@m.xbias.xmc.msky130_fd_pr__nfet_01v8[id]/$cm_low - 1)
    let nb_sf_ua = 1e6*$sf_low
    let nb_sf_change = 100*(@m.xbias.xmf.msky130_fd_pr__nfet_01v8[id]/$sf_low - 1)
    let bias_low_ma = 1e3*$bias_low
    let bias_high_ma = 1e3*i(vbias)
    echo "multiplier_ua = $&multiplier_ua"
    echo "multiplier_change_pct = $&multiplier_change"
    echo "rf_replica_ua = $&rf_replica_ua"
    echo "rf_replica_change_pct = $&rf_replica_change"
    echo "lo_replica_ua = $&lo_replica_ua"
    echo "lo_replica_change_pct = $&lo_replica_change"
    echo "nb_cm_ua = $&nb_cm_ua"
    echo "nb_cm_change_pct = $&nb_cm_change"
    echo "nb_sf_ua = $&nb_sf_ua"
    echo "nb_sf_change_pct = $&nb_sf_change"
    echo "bias_low_ma = $&bias_low_ma"
    echo "bias_high_ma = $&bias_high_ma"
    let worst_now = max(max(max($worst, abs(multiplier_change)), max(abs(rf_replica_change), abs(lo_replica_change))), max(abs(nb_cm_change), abs(nb_sf_change)))
    set worst = "$&worst_now"
  end
end
echo "current_change_pct = $worst"

* HELD POINT AT THE CORNER'S SUPPLY, CODE 3
* LO and RF at their common modes, so each quad device carries half its side
alter et2 gain=0
alter vdd dc = $vdd_corner
op
let pair_id = @m.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[id]
let pair_gm = @m.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gm]
let pair_id_ma = 1e3*pair_id
let pair_gm_ms = 1e3*pair_gm
let pair_gds_ms = 1e3*@m.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gds]
let pair_2id_gm_v = 2*pair_id/pair_gm
let pair_vds_held_v = v(xcore.xp) - v(xcore.xpair.tail)
let bias_ma = 1e3*i(vbias)
echo "pair_id_ma = $&pair_id_ma"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_gds_ms = $&pair_gds_ms"
echo "pair_2id_gm_v = $&pair_2id_gm_v"
echo "pair_vds_held_v = $&pair_vds_held_v"
let tail_held_v = v(xcore.xpair.tail)
let tail_vdsat_v = @m.xcore.xpair.xm0.msky130_fd_pr__nfet_01v8[vdsat]
let vg_rf_v = v(vg_rf)
let v_locm_v = v(v_locm)
echo "tail_held_v = $&tail_held_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "vg_rf_v = $&vg_rf_v"
echo "v_locm_v = $&v_locm_v"
echo "bias_ma = $&bias_ma"
set twice_id_over_gm = "$&pair_2id_gm_v"

* LO RUNNING, CODE 3
* The least pair Vds is taken over the whole LO period, not at the crossings.
tran 1p 56.82n 0 2p
let outside = 10*(time lt 49.243e-9)
let low_x = (v(xcore.xp) + v(xcore.xn) - abs(v(xcore.xp) - v(xcore.xn)))/2
let high_x = (v(xcore.xp) + v(xcore.xn) + abs(v(xcore.xp) - v(xcore.xn)))/2
let low_o = (v(op) + v(on) - abs(v(op) - v(on)))/2
let high_lo = (v(lop) + v(lon) + abs(v(lop) - v(lon)))/2
let pair_vds_min_v = vecmin(low_x - v(xcore.xpair.tail) + outside)
let pair_margin_v = pair_vds_min_v - $twice_id_over_gm
let tail_min_v = vecmin(v(xcore.xpair.tail) + outside)
let quad_headroom_v = vecmin(low_o - high_x + outside)
let gate_max_v = vecmax(high_lo - outside)
echo "pair_vds_min_v = $&pair_vds_min_v"
echo "pair_margin_v = $&pair_margin_v"
echo "tail_min_v = $&tail_min_v"
echo "quad_headroom_v = $&quad_headroom_v"
echo "gate_max_v = $&gate_max_v"
.endc
.end
