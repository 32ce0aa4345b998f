# GAYMIX mixer core, drawn with the kit's device generators

# SIZES
# Transistors as in the cells (total W, L and fingers), each drawn as equal
# units of W / NF per finger
set mos {
    rf      {type n W 180  L 0.25 NF 36 units 2}
    tail    {type n W 400  L 1    NF 40 units 2}
    quad    {type n W 60   L 0.15 NF 12 units 2}
    pload   {type p W 960  L 0.5  NF 48 units 2}
    ota_in  {type n W 4    L 5    NF 2  units 2}
    ota_mir {type p W 16   L 1    NF 2  units 2}
    ota_bias {type n W 4   L 1    NF 1  units 1}
    inj0    {type p W 21   L 0.25 NF 6  units 1}
    inj1    {type p W 42   L 0.25 NF 12 units 1}
    inj2    {type p W 84   L 0.25 NF 24 units 1}
}
# Resistors: width, length and legs a side
set res {
    rt   {W 5.73 L 1.36 legs 3}
    rinj {W 1.41 L 2.3  legs 5}
    rl   {W 1.41 L 2.0  legs 2}
    rs   {W 5.73 L 1.36 legs 4}
    rlo  {W 2.85 L 0.94 legs 1}
}
set mim {
    cg {W 30 L 30}
    cc {W 15 L 15}
}

source [file join [file dirname [info script]] units.tcl]
start_layout core

# DRAW THE UNITS
foreach name {rf tail quad pload ota_in ota_mir ota_bias inj0 inj1 inj2} {
    mos_unit u_$name [dict get $mos $name]
}
mos_unit u_rf_dummy [dict get $mos rf] 1
foreach name {rt rinj rl rs} {
    res_unit r_$name [dict get $res $name] 2
}
# one array on each side of the quad
res_unit r_rlo [dict get $res rlo] 1
foreach name {cg cc} {
    mim_unit c_$name [dict get $mim $name]
}

load core
box values 0 0 0 0

# FLOORPLAN
# bottom to top: R_T, tail, RF pair, R_inj with its PMOS, quad with R_LO
# beside it, R_L, load PMOS, R_S, CMFB amplifier; m4 channels between them
set y 3.0
set top [row $y {rt r_rt}]
set ch1 [channel $top {rfp rfn rfp.gate rfn.gate} y]
set top [row $y {t0 u_tail t1 u_tail}]
set top [row $top {d0 u_rf_dummy a0 u_rf b0 u_rf b1 u_rf a1 u_rf d1 u_rf_dummy}]
set ch2 [channel $top {xp xn xp.inj xn.inj} y]

# PMOS rows west and R_inj east, the two centred, with room for the xp riser
# between; R_inj level with the top row
set yi $y
lassign [size r_rinj] wri hri
set wmos 0
foreach k {0 1 2} {set wmos [expr {max($wmos, [lindex [size u_inj$k] 0])}]}
set gap 4.0
set xmos [expr {$wmos - ($wri + $gap + 2 * $wmos) / 2.0}]
set top $yi
foreach k {0 1 2} {set top [row $top [list inj${k}p u_inj$k inj${k}n u_inj$k] $xmos]}
place rinj r_rinj [expr {$xmos + $wmos + $gap}] [expr {max($yi, $top - $hri)}]
set top [expr {max($top, $yi + $hri)}]
set ch2b [channel $top {vdd xp.quad xn.quad} y]
set yq $y
set top [row $y {q00 u_quad q01 u_quad q02 u_quad q03 u_quad}]
set top [row $top {q10 u_quad q11 u_quad q12 u_quad q13 u_quad}]
set quad_half [expr {2 * [lindex [size u_quad] 0]}]
lassign [size r_rlo] wlo hlo
place lo0 r_rlo [expr {-$quad_half - 0.5 - $wlo}] [expr {$yq + ($top - $yq - $hlo) / 2.0}]
place lo1 r_rlo [expr {$quad_half + 0.5}] [expr {$yq + ($top - $yq - $hlo) / 2.0}]
set ch3 [channel $top {lop lon v_locm op on op.load on.load} y]
set top [row $y {rl r_rl}]
set top [row $top {p00 u_pload p01 u_pload}]
set top [row $top {p10 u_pload p11 u_pload}]
set ch4 [channel $top {source_p source_n} y]
set top [row $y {rs r_rs}]
set ch5 [channel $top {cm_s tail_o pgate mirror cm_sense v_cmref nb_cm} y]
set top [row $y {m13 u_ota_bias m9a u_ota_in m10a u_ota_in m10b u_ota_in m9b u_ota_in m14 u_ota_bias}]
set top [row $top {m11a u_ota_mir m12a u_ota_mir m12b u_ota_mir m11b u_ota_mir}]
set ytop [expr {$top + 2.0}]

# SUPPLY RAILS
rails $ytop


# RF INPUT AND TERMINATION
# Legs alternate rfp and rfn on the lower tracks and the gate units take the
# upper ones, so that no drop from above meets a leg's drop from below at any
# width of the pair. The pins join the two beyond the drops, and the shorter
# route is lengthened to even the pair.
set legs [expr {2 * [dict get $res rt legs]}]
set w_rf 1.0
for {set i 1} {$i <= $legs} {incr i} {
    set net [expr {$i % 2 ? "rfp" : "rfn"}]
    set t [pin_of rt top$i]
    drop $net [mid $t] $w_rf $t [dict get $ch1 $net]
}
bridge [pin_of rt bot1] [pin_of rt bot$legs]
foreach {inst net f} {a0 rfp -0.9 a1 rfp 0.9 b0 rfn -0.9 b1 rfn 0.9} {
    drop $net.gate [slot $inst $f] 0.5 [pin_of $inst g] [dict get $ch1 $net.gate]
}
set xpin [beyond $ch1]
foreach {net side} {rfp -1 rfn 1} {
    set x [expr {$side * $xpin}]
    riser $x [list $net $net.gate] $ch1 0
    label_pin $net m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
}

# centre tap to its MIM on the east side
lassign [size c_cg] wcg hcg
place cg c_cg [expr {$xss + $rail / 2.0}] 0
set t [pin_of rt bot$legs]
lassign [pin_of cg top] cx0 cx1 cy0 cy1
set yv [expr {([lindex $t 2] + [lindex $t 3]) / 2.0}]
set xv [mid $t]
paintbox via2 [expr {$xv - 0.5}] [expr {[lindex $t 2] + 0.05}] [expr {$xv + 0.5}] [expr {[lindex $t 3] - 0.05}]
paintbox m3 [expr {$xv - 0.6}] [lindex $t 2] [expr {$xv + 0.6}] [lindex $t 3]
paintbox via3 [expr {$xv - 0.5}] [expr {[lindex $t 2] + 0.05}] [expr {$xv + 0.5}] [expr {[lindex $t 3] - 0.05}]
paintbox m4 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$cx0 + 1.0}] [expr {$yv + 0.6}]
label_pin vg_rf m4 [expr {$xss + 1.0}] [expr {$yv - 0.6}] [expr {$xss + 2.0}] [expr {$yv + 0.6}]

# TAIL
# The gate line runs west to its pin on m2, since a drop from it could meet
# the RF gate drops that cross the tail. The abutted tie lines go to the rail
# on the east only, which leaves the gate line room to pass the rails.
bridge [pin_of t0 g] [pin_of t1 g]
lassign [pin_of t0 g] x0 x1 y0 y1
paintbox m2 [expr {-$xedge}] $y0 $x0 $y1
label_pin nb_tail m2 [expr {-$xedge}] $y0 [expr {1 - $xedge}] $y1
vss_line [pin_of t0 s] -1
vss_line [pin_of t1 s] 1
vss_line [pin_of t1 tie] 1
bridge [pin_of a0 s] [pin_of a1 s]
foreach {inst f tail} {a0 0.82 t0 b0 0.82 t0 b1 -0.82 t1 a1 -0.82 t1} {
    jumper [slot $inst $f] 1.0 [pin_of $tail d] [pin_of $inst s]
}
vss_line [pin_of d0 tie] -1
vss_line [pin_of d1 tie] 1

# RF PAIR DRAINS
bridge [pin_of b0 d] [pin_of b1 d]
bridge [pin_of b0 g] [pin_of b1 g]
foreach {inst net} {a0 xp b0 xn b1 xn a1 xp} {
    foreach f {-0.36 0.36} {
        drop $net [slot $inst $f] 1.0 [pin_of $inst d] [dict get $ch2 $net]
    }
}
pair_buses rfp.gate rfn.gate $ch1 {0 0}
pair_buses rfp rfn $ch1 {0 0}
buses $ch1 {rfp rfn}

# QUAD
# Columns 0 to 3 in two rows; each row reads M3 M4 M6 M5 and M5 M6 M4 M3, so
# every switch has one unit in each row, at mirrored places.
set quad {
    q10 {op lop xp} q11 {on lon xp} q12 {op lon xn} q13 {on lop xn}
    q00 {on lop xn} q01 {op lon xn} q02 {on lon xp} q03 {op lop xp}
}
foreach r {0 1} {
    bridge [pin_of q${r}1 g] [pin_of q${r}2 g]
    bridge [pin_of q${r}0 s] [pin_of q${r}1 s]
    bridge [pin_of q${r}2 s] [pin_of q${r}3 s]
}
# slots in each column: q1 drain, q0 drain, q1 gate, q0 gate, source
foreach {c side} {0 1 1 1 2 -1 3 -1} {
    foreach {r f} {1 -0.77 0 -0.385} {
        set inst q$r$c
        lassign [dict get $quad $inst] drain gate source
        drop $drain [slot $inst [expr {$side * $f}]] 0.5 [pin_of $inst d] [dict get $ch3 $drain]
    }
}
foreach {c side} {0 1 3 -1} {
    foreach {r f} {1 0 0 0.385} {
        set inst q$r$c
        lassign [dict get $quad $inst] drain gate source
        drop $gate [slot $inst [expr {$side * $f}]] 0.5 [pin_of $inst g] [dict get $ch3 $gate]
    }
}
foreach {inst f} {q11 0 q01 0.385 q12 0 q02 -0.385} {
    drop lon [slot $inst $f] 0.5 [pin_of $inst g] [dict get $ch3 lon]
}
foreach {inst f} {q10 0.77 q01 0.77 q13 -0.77 q02 -0.77} {
    lassign [dict get $quad $inst] drain gate source
    drop $source.quad [slot $inst $f] 0.5 [pin_of $inst s] [dict get $ch2b $source.quad]
}

# LO gate resistors, mirrored on either side of the quad
foreach {inst net side} {lo0 lop 1 lo1 lon -1} {
    set t [pin_of $inst bot1]
    drop $net [expr {[mid $t] - $side * 0.6}] 0.5 $t [dict get $ch3 $net]
    set t [pin_of $inst top1]
    drop v_locm [expr {[mid $t] + $side * 0.6}] 0.5 $t [dict get $ch3 v_locm]
}

# INJECTION LEGS
# Legs west to east: trim0 p p, trim2 p n, trim1 p n, trim2 n p, trim0 n n.
# Trim2 is common centroid, trim1 and trim0 are mirrored. Each trim0 pair is
# joined at the top, with its inner leg from vdd and its outer leg to the PMOS.
# Tops rise to vdd in the channel above and bottoms fall to the source tracks.
# source tracks across each PMOS row, below R_inj's top pads
set chi {}
foreach k {0 1 2} {
    set yc [expr {[top_of inj${k}p] - [lindex [size u_inj$k] 1] / 2.0}]
    dict set chi s${k}p [list [expr {$yc - 2.3}] [expr {$yc - 1.8}]]
    dict set chi s${k}n [list [expr {$yc - 1.1}] [expr {$yc - 0.6}]]
}
foreach {outer inner side} {1 2 p 10 9 n} {
    bridge [pin_of rinj top$outer] [pin_of rinj top$inner]
    set t [pin_of rinj bot$outer]
    drop s0$side [mid $t] 0.5 $t [dict get $chi s0$side]
    set t [pin_of rinj bot$inner]
    drop vdd [mid $t] 0.5 $t [dict get $ch2b vdd]
}
foreach {i k side} {3 2 p 4 2 n 5 1 p 6 1 n 7 2 n 8 2 p} {
    set t [pin_of rinj top$i]
    drop vdd [mid $t] 0.5 $t [dict get $ch2b vdd]
    set t [pin_of rinj bot$i]
    drop s$k$side [mid $t] 0.5 $t [dict get $chi s$k$side]
}

# INJECTION PMOS
# One row for each trim bit, p west and n east of the rows' centre line, the
# narrowest at the bottom, so that each drain drop passes beside the rows
# below. The gates leave west on m2.
foreach k {0 1 2} {
    foreach side {p n} sign {-1 1} {
        set inst inj$k$side
        drop x$side.inj [slot $inst [expr {$sign * 0.6}]] 0.5 [pin_of $inst d] [dict get $ch2 x$side.inj]
        drop s$k$side [slot $inst [expr {-$sign * 0.5}]] 0.5 [pin_of $inst s] [dict get $chi s$k$side]
    }
    # the n unit's ring tie abuts the p unit's
    vdd_tie [pin_of inj${k}p tie]
    lassign [pin_of inj${k}n g] x0 x1 y0 y1
    paintbox m2 [expr {-$xedge}] $y0 $x1 $y1
    label_pin inj$k m2 [expr {-$xedge}] $y0 [expr {1 - $xedge}] $y1
}

# XP AND XN
# The RF drains take the lower tracks of the channel below the injection legs
# and the PMOS drains the upper ones, and the quad has its own channel above.
# A riser on each side joins the three. The xp riser stands between the PMOS
# and R_inj, clear of the RF and quad drops beside it. The xn riser passes
# between legs 7 and 8 of R_inj, the gap between legs that best evens the two
# routes, since the drains' xp track spans the outer RF units anyway.
set joined [dict merge $ch2 $ch2b]
riser [expr {$xmos + $wmos + 1.2}] {xp xp.inj xp.quad} $joined [lindex [dict get $ch2 xp] 0]
set x [expr {([mid [pin_of rinj bot7]] + [mid [pin_of rinj bot8]]) / 2.0}]
riser $x {xn xn.inj xn.quad} $joined [lindex [dict get $ch2 xn] 0]
# vdd track to its east rail, with vias across the rail, since it feeds all ten legs
lassign [dict get $ch2b vdd] y0 y1
dict lappend spans vdd [expr {$xdd + $rail / 2.0}]
paintbox via3 [expr {$xdd - $rail / 2.0 + 0.05}] [expr {$y0 + 0.05}] [expr {$xdd + $rail / 2.0 - 0.05}] [expr {$y1 - 0.05}]
buses $ch2
buses $ch2b
buses $chi

# LOAD RESISTORS
# Legs interleaved op on on op, repeated. R_L and the load PMOS take op and on
# from their own tracks over the quad's, since the quad's drops to on cross
# the op track. The PMOS drains join the two pairs.
set legs [expr {2 * [dict get $res rl legs]}]
for {set i 1} {$i <= $legs} {incr i} {
    set net [expr {$i % 4 < 2 ? "op.load" : "on.load"}]
    set t [pin_of rl bot$i]
    drop $net [mid $t] 0.5 $t [dict get $ch3 $net]
}
bridge [pin_of rl top1] [pin_of rl top$legs]
# cm_s rises between the pgate drop on the axis and the degeneration drops
drop cm_s -1.3 0.5 [pin_of rl top1] [dict get $ch5 cm_s]

# LOAD PMOS
# two by two, M7 M8 over M8 M7
set load {p00 {op source_p} p01 {on source_n} p10 {on source_n} p11 {op source_p}}
foreach r {0 1} {
    bridge [pin_of p${r}0 g] [pin_of p${r}1 g]
    vdd_line [pin_of p${r}0 tie] -1
    vdd_line [pin_of p${r}1 tie] 1
    drop pgate 0 0.5 [pin_of p${r}0 g] [dict get $ch5 pgate]
}
foreach {inst side} {p00 1 p01 -1 p10 1 p11 -1} {
    lassign [dict get $load $inst] drain source
    set r [string index $inst 1]
    set fd [expr {$r ? {-0.6 -0.2} : {-0.8 -0.4}}]
    set fs [expr {$r ? {0.1 0.5} : {0.25 0.65}}]
    foreach f $fd {
        set x [slot $inst [expr {$side * $f}]]
        drop $drain $x 1.0 [pin_of $inst d] [dict get $ch3 $drain]
        drop $drain.load $x 1.0 [pin_of $inst d] [dict get $ch3 $drain.load]
    }
    foreach f $fs {drop $source [slot $inst [expr {$side * $f}]] 1.0 [pin_of $inst s] [dict get $ch4 $source]}
}

# DEGENERATION
set legs [expr {2 * [dict get $res rs legs]}]
# A leg's drop crosses the other net's track and runs beside the PMOS source
# drops and the pgate and cm_s risers, so it moves along its pad until it
# clears all of them in x. A leg that finds no such place keeps its centre,
# where the spans it meets may lie at other heights; DRC and LVS judge it
# (the fourth leg does so today).
proc clear_of {x w others} {
    foreach {x0 x1} $others {
        if {$x + $w / 2.0 + 0.4 > $x0 && $x - $w / 2.0 - 0.4 < $x1} {return 0}
    }
    return 1
}
for {set i 1} {$i <= $legs} {incr i} {
    set net [expr {$i % 2 ? "source_p" : "source_n"}]
    set other [expr {$i % 2 ? "source_n" : "source_p"}]
    set t [pin_of rs bot$i]
    set room [expr {([lindex $t 1] - [lindex $t 0]) / 2.0 - 0.6}]
    set others [concat [dict get $spans $other] [dict get $spans $net] [dict get $spans pgate] [dict get $spans cm_s]]
    set x [mid $t]
    foreach shift {0 0.5 -0.5 1.0 -1.0 1.5 -1.5 2.0 -2.0} {
        if {abs($shift) <= $room && [clear_of [expr {[mid $t] + $shift}] 1.0 $others]} {
            set x [expr {[mid $t] + $shift}]
            break
        }
    }
    drop $net $x 1.0 $t [dict get $ch4 $net]
}
vdd_line [pin_of rs top1] -1
vdd_line [pin_of rs top$legs] 1
bridge [pin_of rs top1] [pin_of rs top$legs]
buses $ch4

# CMFB AMPLIFIER
# inputs as M9 M10 M10 M9 between the two bias devices, mirror as M11 M12 M12 M11
bridge [pin_of m9a s] [pin_of m9b s]
bridge [pin_of m10a g] [pin_of m10b g]
bridge [pin_of m10a d] [pin_of m10b d]
bridge [pin_of m11a g] [pin_of m11b g]
bridge [pin_of m11a s] [pin_of m11b s]
bridge [pin_of m12a d] [pin_of m12b d]
foreach {inst side} {m13 -1 m14 1} {
    drop nb_cm [slot $inst [expr {$side * 0.65}]] 0.5 [pin_of $inst g] [dict get $ch5 nb_cm]
    drop tail_o [slot $inst 0] 0.5 [pin_of $inst d] [dict get $ch5 tail_o]
    vss_line [pin_of $inst s] $side
}
vss_line [pin_of m13 tie] -1
vss_line [pin_of m14 tie] 1
foreach {inst side} {m9a -1 m9b 1} {
    drop cm_sense [slot $inst [expr {$side * 0.65}]] 0.5 [pin_of $inst g] [dict get $ch5 cm_sense]
    drop mirror [slot $inst 0] 0.5 [pin_of $inst d] [dict get $ch5 mirror]
    drop tail_o [slot $inst [expr {-$side * 0.65}]] 0.5 [pin_of $inst s] [dict get $ch5 tail_o]
}
foreach {inst side} {m10a -1 m10b 1} {
    drop v_cmref [slot $inst [expr {$side * 0.65}]] 0.5 [pin_of $inst g] [dict get $ch5 v_cmref]
    drop pgate [slot $inst 0] 0.5 [pin_of $inst d] [dict get $ch5 pgate]
}
vdd_line [pin_of m11a s] -1
vdd_line [pin_of m11b s] 1
vdd_line [pin_of m11a tie] -1
vdd_line [pin_of m11b tie] 1
# Each M11 joins drain to gate in place, so that no drop from the mirror row
# crosses the input row beside one of its drops.
foreach inst {m11a m11b} {
    jumper [slot $inst 0] 0.5 [pin_of $inst d] [pin_of $inst g]
}
set t [pin_of m12b d]
drop pgate [expr {[lindex $t 0] + 0.25}] 0.5 $t [dict get $ch5 pgate]
set t [pin_of m12a g]
drop mirror [expr {[lindex $t 1] - 0.25}] 0.5 $t [dict get $ch5 mirror]

# compensation MIM beside the amplifier, east of the rails
lassign [size c_cc] wcc hcc
set ycc [expr {[lindex [dict get $ch5 nb_cm] 1] + 1.0}]
place cc c_cc [expr {$xss + $rail / 2.0 + 1.5}] $ycc
lassign [pin_of cc top] cx0 cx1 cy0 cy1
lassign [pin_of cc bot] sx0 sx1 sy0 sy1
lassign [dict get $ch5 pgate] py0 py1
set xp [expr {$cx0 + 1.0}]
dict lappend spans pgate [expr {$xp + 0.5}]
paintbox m4 [expr {$xp - 0.5}] $py0 [expr {$xp + 0.5}] [expr {$cy0 + 1.0}]
lassign [dict get $ch5 cm_s] sy0b sy1b
dict lappend spans cm_s $sx1
paintbox m4 $sx0 $sy0b $sx1 [expr {$sy0 + 1.0}]
buses $ch5
foreach net {cm_s v_cmref nb_cm cm_sense} {edge_pin $net $ch5 -1}

# PINS
buses $ch3 {lop lon}
pair_buses lop lon $ch3 [list [expr {-$xedge}] $xedge]
foreach net {lop lon} side {-1 1} {
    lassign [dict get $ch3 $net] y0 y1
    label_pin $net m4 [expr {$side * $xedge - ($side > 0)}] $y0 [expr {$side * $xedge + ($side < 0)}] $y1
}
edge_pin v_locm $ch3 -1
edge_pin op $ch3 -1
edge_pin on $ch3 1
rail_pins $ytop

foreach net {rfp rfn lop lon xp xn} {puts [format "route %s %.2f um" $net [dict get $length $net]]}
write_top core
quit -noprompt
