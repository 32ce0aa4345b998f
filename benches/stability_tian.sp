GAYMIX common-mode feedback loop gain by Tian's method, beside the voltage injection
.include ../cells/core.sp
.include ../cells/gaymix.sp
.include ../cells/route.sp
.include match/t_match.sp
.include match/l_match.sp

.param code=0 vac=1 iac=0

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
* Voltage injection in series, current injection into the R_L midpoint. The
* 0 V source keeps the DC loop closed.
vinj cm_sense cm_s dc 0 ac {vac}
iinj 0 cm_s dc 0 ac {iac}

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
* VOLTAGE INJECTION
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10k 20G
let tv = -v(cm_s)/v(cm_sense)
let tv_db = db(tv)
let tv_deg = 180*cph(tv)/pi
meas ac voltage_ugf_hz when tv_db=0 fall=1
meas ac voltage_phase_deg find tv_deg when tv_db=0 fall=1
let pmv = 180+voltage_phase_deg
set pmv = "$&pmv"
set volt = $curplot

* CURRENT INJECTION
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 20G
* The driver's share of the injected current over the sense gate's.
let ti = -(1+i(vinj))/i(vinj)

* TIAN
let tv = {$volt}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cmfb_tian_dc_gain_db find loop_db at=10k
meas ac cmfb_tian_ugf_hz when loop_db=0 fall=1
meas ac tian_phase_deg find loop_deg when loop_db=0 fall=1
let pmt = 180+tian_phase_deg
let difference = pmt-$pmv
echo "cmfb_pm_voltage_code0_deg = $pmv"
echo "cmfb_pm_tian_code0_deg = $&pmt"
echo "cmfb_pm_difference_deg = $&difference"
.endc
.end
