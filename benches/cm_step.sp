GAYMIX common-mode feedback, step of common-mode current into op and on
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=0 istep=150u

* SUPPLY
vdd vdd 0 {vdd}

* MIXER
* as in the top level, with op and on brought out for the step
xcore vdd 0 rf_p rf_n lo_p lo_n op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_s inj2 inj1 inj0 core
xbias vdd 0 trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0 bias
xbufp vdd 0 op ifp nb_sf ifbuf
xbufn vdd 0 on ifn nb_sf ifbuf
xroute 0 vg_rf nb_tail v_locm op on ifp ifn route

* COMMON-MODE STEP
* 150 uA, a tenth of the quad's current per side, into both outputs for 300 ns
istepp 0 op pulse(0 {istep} 20n 100p 100p 300n 1u)
istepn 0 on pulse(0 {istep} 20n 100p 100p 300n 1u)

* RF PORT (idle)
vrfp rf_src_p 0 dc 0
vrfn rf_src_n 0 dc 0
rrfp rf_src_p rf_in_p 50
rrfn rf_src_n rf_in_n 50
xtm rf_in_p rf_in_n rf_p rf_n t_match

* LO PORT (held at its DC bias)
vlop lo_src_p 0 dc 0
vlon lo_src_n 0 dc 0
rlop lo_src_p lo_in_p 50
rlon lo_src_n lo_in_n 50
xlm lo_in_p lo_in_n lo_p lo_n l_match

* IF LOADS
rifp ifp 0 1k
cifp ifp 0 200f
rifn ifn 0 1k
cifn ifn 0 200f

* TRIM PINS
vtrim2 trim2_src 0 {vdd*floor(code/4)}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

.control
foreach code 0 3 7
  alterparam code=$code
  reset
  tran 20p 600n 0 100p
  let vcm = (v(op)+v(on))/2

  * BEFORE THE STEP
  meas tran vcm_before avg vcm from=10n to=20n
  meas tran cmref avg v(v_cmref) from=10n to=20n
  let output = v(xcore.xload.pgate)-v(xcore.xload.tail)
  meas tran output_margin avg output from=10n to=20n
  let sense = v(xcore.xload.mirror)-v(xcore.xload.tail)
  meas tran sense_margin avg sense from=10n to=20n

  * STEP ON AND OFF
  meas tran vcm_peak max vcm from=20n to=320n
  meas tran vcm_held avg vcm from=300n to=320n
  meas tran vcm_low min vcm from=320n to=600n
  * settled once within 1 mV of the held value for the rest of the step
  let deviation = abs(vcm-vcm_held)
  meas tran leave when deviation=1m cross=last from=20.5n to=320n

  * RESULTS
  let error_mv = (vcm_before-cmref)*1e3
  let output_mv = output_margin*1e3
  let sense_mv = sense_margin*1e3
  let peak_mv = (vcm_peak-vcm_before)*1e3
  let shift_mv = (vcm_held-vcm_before)*1e3
  let dip_mv = (vcm_before-vcm_low)*1e3
  let settle_ns = (leave-20n)*1e9
  echo "cm_error_code{$code}_mv = $&error_mv"
  echo "cmfb_output_margin_code{$code}_mv = $&output_mv"
  echo "cmfb_sense_margin_code{$code}_mv = $&sense_mv"
  echo "cm_peak_code{$code}_mv = $&peak_mv"
  echo "cm_shift_code{$code}_mv = $&shift_mv"
  echo "cm_dip_code{$code}_mv = $&dip_mv"
  echo "cm_settle_code{$code}_ns = $&settle_ns"
end
.endc
.end
