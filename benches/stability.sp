GAYMIX common-mode feedback loop gain, broken at the CMFB sense gate
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=0

* SUPPLY
vdd vdd 0 {vdd}

* MIXER
* as in the top level, except that cm_s and cm_sense meet through vinj
xcore vdd 0 rf_p rf_n lo_p lo_n op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_sense inj2 inj1 inj0 core
xbias vdd 0 trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0 bias
xbufp vdd 0 op ifp nb_sf ifbuf
xbufn vdd 0 on ifn nb_sf ifbuf
xroute 0 vg_rf nb_tail v_locm op on ifp ifn route

* LOOP BREAK
* Voltage injection from the R_L midpoint into the OTA gate, a low impedance
* into a high one. The 0 V source keeps the DC loop closed.
vinj cm_sense cm_s dc 0 ac 1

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
* LOOP GAIN AT CODE 0
alterparam code=0
reset
ac dec 40 10k 20G
let loop = -v(cm_s)/v(cm_sense)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cmfb_dc_gain_code0_db find loop_db at=10k
meas ac cmfb_ugf_code0_hz when loop_db=0 fall=1
meas ac cmfb_phase_code0_deg find loop_deg when loop_db=0 fall=1
let pm0 = 180+cmfb_phase_code0_deg
* keep the margin as a variable, since the next analysis opens a new plot
set pm0 = "$&pm0"

* LOOP GAIN AT CODE 7
alterparam code=7
reset
ac dec 40 10k 20G
let loop = -v(cm_s)/v(cm_sense)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cmfb_dc_gain_code7_db find loop_db at=10k
meas ac cmfb_ugf_code7_hz when loop_db=0 fall=1
meas ac cmfb_phase_code7_deg find loop_deg when loop_db=0 fall=1
let pm7 = 180+cmfb_phase_code7_deg
set pm7 = "$&pm7"

* RESULTS
let pm_worst = $pm0
if $pm7 < $pm0
  let pm_worst = $pm7
end
echo "cmfb_pm_code0_deg = $pm0"
echo "cmfb_pm_code7_deg = $pm7"
echo "cmfb_pm_deg = $&pm_worst"
.endc
.end
