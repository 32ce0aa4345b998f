# GAYMIX bias, drawn with the kit's device generators

# SIZES
# Every PMOS leg on pg and vpc is cut into units of four 4/1 fingers (4/0.5
# for the cascodes), with units of three where a leg's fingers do not divide
# by four. Other devices are as in the cell, split where noted.
set mos {
    mirror    {type p W 16   L 1    NF 4  units 1}
    mirror3   {type p W 12   L 1    NF 3  units 1}
    cascode   {type p W 16   L 0.5  NF 4  units 1}
    cascode3  {type p W 12   L 0.5  NF 3  units 1}
    mult      {type n W 6.16 L 0.5  NF 2  units 1}
    multc     {type n W 6.16 L 0.25 NF 2  units 1}
    locm      {type p W 120  L 2    NF 30 units 5}
    vcd       {type n W 160  L 0.5  NF 32 units 4}
    sw0       {type n W 30   L 0.15 NF 3  units 1}
    sw1       {type n W 60   L 0.15 NF 6  units 1}
    sw2       {type n W 120  L 0.15 NF 12 units 1}
    tail      {type n W 10   L 1    NF 1  units 1}
    tailc     {type n W 9    L 0.25 NF 2  units 1}
    sink      {type n W 16   L 1    NF 4  units 1}
    diode     {type n W 4    L 1    NF 1  units 1}
    rfcopy    {type n W 5    L 0.25 NF 1  units 1}
    quadcopy  {type n W 2.5  L 0.15 NF 1  units 1}
    cvp       {type p W 4    L 1    NF 1  units 1}
    injcopy   {type p W 7    L 0.25 NF 2  units 1}
}
set narrow {
    keep     {type p W 0.42  L 10}
    column   {type n W 0.686 L 0.25}
    detect   {type n W 1     L 0.5}
    switchn  {type n W 1     L 0.15}
    switchp  {type p W 1     L 0.15}
}
# Resistors: width, length and legs
set res {
    rb   {W 1.41 L 0.7  legs 13}
    rj   {W 1.41 L 2.3  legs 6}
    rv   {W 0.35 L 25   legs 2}
    rjs  {W 0.35 L 10   legs 1}
    rx   {W 1.41 L 28   legs 1}
    rvc  {W 1.41 L 9    legs 1}
    rt   {W 1.41 L 4.6  legs 1}
    rsh  {W 1.41 L 3.0  legs 1}
}
# MIM: width, length, top plate net, bottom plate net
set mim {
    cj  {W 20 L 20 top gj      bot vdd}
    cj0 {W 15 L 15 top inj0    bot vdd}
    cj1 {W 15 L 15 top inj1    bot vdd}
    cj2 {W 15 L 15 top inj2    bot vdd}
    cc  {W 10 L 10 top v_cmref bot vss}
    cq  {W 20 L 20 top v_locm  bot vss}
    ct  {W 20 L 20 top nb_tail bot vss}
    cs  {W 10 L 10 top nb_sf   bot vss}
}
set ports {trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0}

source [file join [file dirname [info script]] units.tcl]
start_layout bias

# DRAW THE UNITS
# Names carry the cell's prefix, since every GDS is read into one top level.
dict for {name spec} $mos {mos_unit bias_$name $spec}
foreach name {mirror cascode mult multc} {
    mos_unit bias_${name}_dummy [dict get $mos $name] 1
}
dict for {name spec} $narrow {narrow_unit bias_$name $spec}
dict for {name spec} $res {res_unit bias_r$name $spec 1}
dict for {name spec} $mim {mim_unit bias_c$name $spec}

load bias
box values 0 0 0 0

# ROW HELPERS
# A row of units with gaps between them, centred on x = 0; returns its top.
# The gap leaves room west of each unit for its gate or source drop and east
# for its source or drain drop.
set gap 3.2
proc spaced_row {y units} {
    global gap
    set width [expr {-$gap}]
    foreach {inst cell} $units {set width [expr {$width + [lindex [size $cell] 0] + $gap}]}
    set x [expr {-$width / 2.0}]
    set top $y
    foreach {inst cell} $units {
        place $inst $cell $x $y
        lassign [size $cell] w h
        set x [expr {$x + $w + $gap}]
        set top [expr {max($top, $y + $h)}]
    }
    return $top
}

# the nets a list of hookups uses, each once
proc nets_of {hookups} {
    set nets {}
    foreach {inst terminals} $hookups {
        dict for {key net} $terminals {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# ring tie up to its track, through a pad that grows upward only
proc tie_drop {inst x net ch} {
    lassign [pin_of $inst tie] x0 x1 y0 y1
    set pad [list [expr {$x - 0.25}] [expr {$x + 0.25}] $y0 [expr {$y1 + 0.2}]]
    paintbox m2 [lindex $pad 0] $y0 [lindex $pad 1] [lindex $pad 3]
    drop $net $x 0.5 $pad [dict get $ch $net]
}

# A unit of a spaced row up to the channel above: gate west of the unit,
# source east of it, drain inside. A narrow unit's source and drain leave by
# its pads and its gate rises inside.
proc hook_unit {inst terminals ch} {
    global at term
    set cell [lindex [dict get $at $inst] 0]
    lassign [pin_of $inst g] xl xr gy0 gy1
    set ox [expr {($xl + $xr) / 2.0}]
    dict with terminals {}
    if {[dict exists $term $cell spad]} {
        drop $g [expr {$xl + 0.25}] 0.5 [pin_of $inst g] [dict get $ch $g]
        set t [pin_of $inst spad]
        drop $s [mid $t] 0.5 $t [dict get $ch $s]
        set t [pin_of $inst dpad]
        drop $d [mid $t] 0.5 $t [dict get $ch $d]
    } else {
        set t [list [expr {$xl - 0.8}] $xl $gy0 $gy1]
        paintbox m2 [lindex $t 0] $gy0 $xl $gy1
        drop $g [expr {$xl - 0.55}] 0.5 $t [dict get $ch $g]
        lassign [pin_of $inst s] x0 x1 sy0 sy1
        set t [list $xr [expr {$xr + 0.8}] $sy0 $sy1]
        paintbox m2 $xr $sy0 [lindex $t 1] $sy1
        drop $s [expr {$xr + 0.55}] 0.5 $t [dict get $ch $s]
        drop $d [expr {$ox - 0.45}] 0.5 [pin_of $inst d] [dict get $ch $d]
    }
    tie_drop $inst [expr {$ox + 0.45}] $tie $ch
}

# A resistor leg's pad up to the channel above. A side of west or east takes
# the pad out beyond the unit first, since a leg holds one drop only.
proc hook_pad {inst pad net ch {side {}}} {
    global at term
    set t [pin_of $inst $pad]
    lassign $t x0 x1 y0 y1
    switch $side {
        west - east {
            lassign [dict get $term [lindex [dict get $at $inst] 0] box] bx0 by0 bx1
            set ox [lindex [dict get $at $inst] 1]
            set xe [expr {$side eq "west" ? $ox + $bx0 - 1.2 : $ox + $bx1 + 1.2}]
            paintbox m2 [expr {min($x0, $xe)}] $y0 [expr {max($x1, $xe)}] $y1
            set x [expr {$side eq "west" ? $xe + 0.35 : $xe - 0.35}]
            set t [list [expr {$x - 0.35}] [expr {$x + 0.35}] $y0 $y1]
        }
        default {set x [mid $t]}
    }
    drop $net $x 0.5 $t [dict get $ch $net]
}

# The tracks of every channel, for the lanes and the MIM stubs. The bias
# carries under a milliampere, so its tracks are narrower than the core's.
set pitch 0.8
set wide 0.5
set channels {}
proc open_channel {y names} {
    global channels
    set ch [channel $y $names top]
    lappend channels $ch
    return [list $ch $top]
}

# FLOORPLAN AND UNIT WIRING
# Bottom to top: the long resistors, R_B, the multiplier with its cascodes,
# two rows of NMOS, two of PMOS, then the PMOS mirror array in pairs of rows.
# Each row drops on m3 to the channel above it. The multiplier and each pair
# of the array have a channel between their two rows, which both rows drop
# to, and the multiplier's lower row drops to the upper tracks of the
# channel below as well.
set y 4.0

# LONG RESISTORS
set top [spaced_row $y {rv bias_rrv rjs bias_rrjs rx bias_rrx rvc bias_rrvc rt bias_rrt rsh bias_rrsh rj bias_rrj}]
set pads {
    rv top1 rv {} rv top2 rv2 {} rv bot1 vss west rv bot2 vss east
    rjs top1 dj {} rjs bot1 gj west
    rx top1 xr {} rx bot1 tr east
    rvc top1 vc {} rvc bot1 tr east
    rt top1 tr {} rt bot1 vss east
    rsh top1 v_cmref {} rsh bot1 vg_rf east
    rj top1 vdd {} rj top6 sj {}
}
set names {}
foreach {inst pad net side} $pads {if {$net ni $names} {lappend names $net}}
lassign [open_channel $top $names] ch y
foreach {inst pad net side} $pads {hook_pad $inst $pad $net $ch $side}
# the R_J string, vdd to sj, ends alternating
foreach {a b end} {1 2 bot 2 3 top 3 4 bot 4 5 top 5 6 bot} {
    bridge [pin_of rj $end$a] [pin_of rj $end$b]
}

# R_B
# Strings of six and seven legs from rb, joined end to end alternately
set top [row $y {rb bias_rrb}]
foreach {a b end} {1 2 top 2 3 bot 3 4 top 4 5 bot 5 6 top 7 8 top 8 9 bot 9 10 top 10 11 bot 11 12 top 12 13 bot} {
    bridge [pin_of rb $end$a] [pin_of rb $end$b]
}
set mult {d0 bias_mult_dummy b0 bias_mult b1 bias_mult a bias_mult b2 bias_mult b3 bias_mult d1 bias_mult_dummy}
lassign [open_channel $top {rb vss rb.mult vss.mult n1.mult}] ch y
foreach {pad net} {bot1 rb bot7 rb bot6 vss top13 vss} {hook_pad rb $pad $net $ch}
set ch_below $ch

# MULTIPLIER
# xmn1 (a) amid the four units of xmn2 (b), with the cascodes xmnc1 and xmnc2
# over them in the same order. Sources, gates and ties of the lower row fall
# to the channel below; the lower drains rise to the channel between the
# rows, which the cascodes' sources fall to.
set top [row $y $mult]
lassign [open_channel $top {s1 s2}] ch_between y
set cascodes {}
foreach {inst cell} $mult {
    lappend cascodes c$inst [string map {mult multc} $cell]
}
set top [row $y $cascodes]
lassign [open_channel $top {n1 pg vnc vss}] ch y
foreach {inst source feed drain} {a vss s1 n1 b0 rb s2 pg b1 rb s2 pg b2 rb s2 pg b3 rb s2 pg} {
    set ox [mid [pin_of $inst g]]
    drop $source.mult [expr {$ox + 0.5}] 0.5 [pin_of $inst s] [dict get $ch_below $source.mult]
    drop $feed [expr {$ox - 0.5}] 0.5 [pin_of $inst d] [dict get $ch_between $feed]
    set ox [mid [pin_of c$inst g]]
    drop $feed [expr {$ox + 0.5}] 0.5 [pin_of c$inst s] [dict get $ch_between $feed]
    drop $drain [expr {$ox - 0.45}] 0.5 [pin_of c$inst d] [dict get $ch $drain]
}
bridge [pin_of b0 g] [pin_of b3 g]
bridge [pin_of cb0 g] [pin_of cb3 g]
set xb1 [expr {([lindex [pin_of b1 g] 1] + [lindex [pin_of a g] 0]) / 2.0}]
set xb2 [expr {([lindex [pin_of a g] 1] + [lindex [pin_of b2 g] 0]) / 2.0}]
drop n1.mult $xb1 0.5 [pin_of b1 g] [dict get $ch_below n1.mult]
lassign [pin_of a tie] x0 x1 ty0 ty1
set pad [list [expr {$xb2 - 0.25}] [expr {$xb2 + 0.25}] $ty0 [expr {$ty1 + 0.2}]]
paintbox m2 [lindex $pad 0] $ty0 [lindex $pad 1] [lindex $pad 3]
drop vss.mult $xb2 0.5 $pad [dict get $ch_below vss.mult]
set xb1 [expr {([lindex [pin_of cb1 g] 1] + [lindex [pin_of ca g] 0]) / 2.0}]
set xb2 [expr {([lindex [pin_of ca g] 1] + [lindex [pin_of cb2 g] 0]) / 2.0}]
drop vnc $xb1 0.5 [pin_of cb1 g] [dict get $ch vnc]
tie_drop ca $xb2 vss $ch

# SMALL DEVICES
# small NMOS, the trim switches with the vc diode, small PMOS, then xmpq
set small {
    mvn  bias_column  {g vnc d vnc s rv tie vss}
    mvs  bias_column  {g vnc d vpc s rv2 tie vss}
    msd  bias_detect  {g n1 d su s vss tie vss}
    mss  bias_detect  {g su d pg s vss tie vss}
    mjn0 bias_switchn {g trim0 d gj s inj0 tie vss}
    mjn1 bias_switchn {g trim1 d gj s inj1 tie vss}
    mjn2 bias_switchn {g trim2 d gj s inj2 tie vss}
    mqr  bias_quadcopy {g v_locm d v_locm s xr tie vss}
    m1r  bias_rfcopy  {g vg_rf d vg_rf s tr tie vss}
    mc   bias_diode   {g nb_cm d nb_cm s vss tie vss}
    mf   bias_diode   {g nb_sf d nb_sf s vss tie vss}
    mt   bias_tail    {g nb_tail d nd s vss tie vss}
    mtc  bias_tailc   {g vg_rf d nb_tail s nd tie vss}
    mjd  bias_sink    {g nj d nj s vss tie vss}
    mjs  bias_sink    {g nj d gj s vss tie vss}
}
set large {
    msw0 bias_sw0 {g trim0 d leg0 s nb_tail tie vss}
    msw1 bias_sw1 {g trim1 d leg1 s nb_tail tie vss}
    msw2 bias_sw2 {g trim2 d leg2 s nb_tail tie vss}
    mvd0 bias_vcd {g vc d vc s vss tie vss}
    mvd1 bias_vcd {g vc d vc s vss tie vss}
    mvd2 bias_vcd {g vc d vc s vss tie vss}
    mvd3 bias_vcd {g vc d vc s vss tie vss}
}
set cmos {
    mka  bias_keep    {g vss d vnc s vdd tie vdd}
    msp  bias_keep    {g vss d su s vdd tie vdd}
    mvp  bias_cvp     {g vpc d vpc s vdd tie vdd}
    mjr  bias_injcopy {g gj d dj s sj tie vdd}
    mjp0 bias_switchp {g trim0 d inj0 s vdd tie vdd}
    mjp1 bias_switchp {g trim1 d inj1 s vdd tie vdd}
    mjp2 bias_switchp {g trim2 d inj2 s vdd tie vdd}
}
set locm {
    mq0 bias_locm {g pg d v_locm s vdd tie vdd}
    mq1 bias_locm {g pg d v_locm s vdd tie vdd}
    mq2 bias_locm {g pg d v_locm s vdd tie vdd}
    mq3 bias_locm {g pg d v_locm s vdd tie vdd}
    mq4 bias_locm {g pg d v_locm s vdd tie vdd}
}
foreach group [list $small $large $cmos $locm] {
    set units {}
    set hookups {}
    foreach {inst cell terminals} $group {
        lappend units $inst $cell
        lappend hookups $inst $terminals
    }
    set top [spaced_row $y $units]
    lassign [open_channel $top [nets_of $hookups]] ch y
    foreach {inst terminals} $hookups {hook_unit $inst $terminals $ch}
}

# PMOS MIRROR ARRAY
# Each leg's units in turn spread evenly along one sequence, so every leg
# spans the array; the sequence fills pairs of rows, mirrors under cascodes,
# with a dummy at each end of each row. Between the rows lies the channel of
# each leg's feed, the node under its cascodes, with pg and vpc; the
# cascodes' drains rise to the channel above. xmpn has no cascode, and its
# drain rises to the channel between.
set legs {
    n1      {4 7}
    pg      {4 7}
    vnc     {4 1}
    nb_tail {4 7 3 1}
    leg0    {3 1}
    leg1    {3 2}
    leg2    {4 3}
    nj      {4 5}
    nb_cm   {4 2}
    nb_sf   {4 5}
    v_cmref {4 4 3 2}
    vc      {4 20}
}
set order {}
dict for {net sizes} $legs {
    set total 0
    foreach {fingers count} $sizes {incr total $count}
    set k 0
    foreach {fingers count} $sizes {
        for {set i 0} {$i < $count} {incr i} {
            lappend order [list [expr {($k + 0.5) / $total}] $net $fingers]
            incr k
        }
    }
}
set order [lsort -real -index 0 $order]
set supply_lines {}
set per_row 17
set pairs [expr {([llength $order] + $per_row - 1) / $per_row}]
for {set p 0} {$p < $pairs} {incr p} {
    set slice [lrange $order [expr {$p * $per_row}] [expr {($p + 1) * $per_row - 1}]]
    set last [expr {[llength $slice] - 1}]
    set units [list m${p}_w bias_mirror_dummy]
    set outputs {}
    set k 0
    foreach entry $slice {
        lassign $entry f net fingers
        lappend units m${p}_$k [expr {$fingers == 3 ? "bias_mirror3" : "bias_mirror"}]
        if {$net ni $outputs} {lappend outputs $net}
        incr k
    }
    lappend units m${p}_e bias_mirror_dummy
    set top [row $y $units]
    set names [list pg]
    foreach net $outputs {lappend names [expr {$net eq "vnc" ? "vnc" : "feed_$net"}]}
    lappend names vpc
    lassign [open_channel $top $names] ch_between y

    # cascodes over their mirrors
    set ycas $y
    foreach {inst cell} $units {
        set ox [lindex [dict get $at $inst] 1]
        set k [lindex [split $inst _] 1]
        if {$k in {w e}} {
            set cc bias_cascode_dummy
        } else {
            lassign [lindex $slice $k] f net fingers
            if {$net eq "vnc"} continue
            set cc [expr {$fingers == 3 ? "bias_cascode3" : "bias_cascode"}]
        }
        lassign [size $cc] w h
        place c$inst $cc [expr {$ox - $w / 2.0}] $ycas
    }
    set top [expr {$ycas + [lindex [size bias_cascode] 1]}]
    # one well along the row, since some gaps between cascodes are narrower
    # than the wells' spacing
    set x0 [lindex [dict get $at cm${p}_w] 1]
    set x1 [lindex [dict get $at cm${p}_e] 1]
    lassign [dict get $term bias_cascode_dummy box] bx0 by0 bx1 by1
    paintbox nwell [expr {$x0 + $bx0}] $ycas [expr {$x1 + $bx1}] $top
    lassign [open_channel $top [lsearch -all -inline -not $outputs vnc]] ch y

    # supply lines along both rows, to the rails once they stand
    foreach {a b line} [list m${p}_w m${p}_e tie cm${p}_w cm${p}_e tie m${p}_w m${p}_e s] {
        bridge [pin_of $a $line] [pin_of $b $line]
        lappend supply_lines [pin_of $a $line] -1 [pin_of $b $line] 1
    }

    # gates along the rows between the dummies, to the channel between at gaps
    bridge [pin_of m${p}_0 g] [pin_of m${p}_$last g]
    set first_cascode [expr {[lindex $slice 0 1] eq "vnc" ? 1 : 0}]
    set last_cascode [expr {[lindex $slice $last 1] eq "vnc" ? $last - 1 : $last}]
    bridge [pin_of cm${p}_$first_cascode g] [pin_of cm${p}_$last_cascode g]
    set xg [expr {([lindex [pin_of m${p}_0 g] 1] + [lindex [pin_of m${p}_1 g] 0]) / 2.0}]
    drop pg $xg 0.5 [pin_of m${p}_0 g] [dict get $ch_between pg]
    set xg [expr {([lindex [pin_of m${p}_1 g] 1] + [lindex [pin_of m${p}_2 g] 0]) / 2.0}]
    drop vpc $xg 0.5 [pin_of cm${p}_$first_cascode g] [dict get $ch_between vpc]

    # drains and feeds
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $slice $k] f net fingers
        set inst m${p}_$k
        set ox [mid [pin_of $inst g]]
        if {$net eq "vnc"} {
            drop vnc [expr {$ox - 0.8}] 0.5 [pin_of $inst d] [dict get $ch_between vnc]
            continue
        }
        drop feed_$net [expr {$ox - 0.8}] 0.5 [pin_of $inst d] [dict get $ch_between feed_$net]
        drop feed_$net [expr {$ox + 0.8}] 0.5 [pin_of c$inst s] [dict get $ch_between feed_$net]
        drop $net [expr {$ox - 0.8}] 0.5 [pin_of c$inst d] [dict get $ch $net]
    }
}
set ytop [expr {$y + 1.0}]

# SUPPLY RAILS
rails $ytop
foreach {t side} $supply_lines {vdd_line $t $side}

# LANES
# A net on more than one track, a port or a MIM plate gets a vertical m3
# lane beyond the rails, west, or east for the MIM nets, with a via to each
# of its tracks. vdd and vss tracks end on the rails instead.
set mim_nets {}
dict for {name spec} $mim {lappend mim_nets [dict get $spec top]}
set count {}
foreach ch $channels {
    foreach key [dict keys $ch] {dict incr count [net_of $key]}
}
set lanes {}
set west 0
set east 0
dict for {net n} $count {
    if {$net in {vdd vss}} continue
    if {$n < 2 && $net ni $ports && $net ni $mim_nets} continue
    if {$net in $mim_nets} {
        dict set lanes $net [expr {$xss + 2.0 + $east * 0.9}]
        incr east
    } else {
        dict set lanes $net [expr {-$xss - 2.0 - $west * 0.9}]
        incr west
    }
}

# BUSES
foreach ch $channels {
    dict for {key track} $ch {
        if {![dict exists $spans $key]} continue
        set net [net_of $key]
        set xs [dict get $spans $key]
        lassign $track ty0 ty1
        switch $net {
            vdd {set ends [list [expr {-$xdd}] $xdd]}
            vss {set ends [list [expr {-$xss}] $xss]}
            default {set ends {}}
        }
        if {[dict exists $lanes $net]} {set ends [list [dict get $lanes $net]]}
        foreach x $ends {
            set hw [expr {$net in {vdd vss} ? 0.7 : 0.2}]
            lappend xs [expr {$x - $hw - 0.05}] [expr {$x + $hw + 0.05}]
            paintbox via3 [expr {$x - $hw}] [expr {$ty0 + 0.05}] [expr {$x + $hw}] [expr {$ty1 - 0.05}]
        }
        set xs [lsort -real $xs]
        bus $key $ty0 $ty1 [lindex $xs 0] [lindex $xs end]
        if {[dict exists $lanes $net]} {dict lappend reach $net $ty0 $ty1}
    }
}

# DECOUPLING
# The MIMs stand in a column east of the lanes, each top plate on an m4 stub
# to its lane at a height clear of every channel, each bottom plate east to
# an m3 bar of its supply; two m4 lines at the foot join the bars to the rails.
set xe [expr {$xss + 2.0 + $east * 0.9 + 1.5}]
set ymim 4.0
proc clear_of_channels {y0 y1} {
    global channels
    foreach ch $channels {
        dict for {key track} $ch {
            lassign $track ty0 ty1
            if {$y1 + 0.4 > $ty0 && $y0 - 0.4 < $ty1} {return 0}
        }
    }
    return 1
}
set wmim 0
dict for {name spec} $mim {set wmim [expr {max($wmim, [lindex [size bias_c$name] 0])}]}
dict for {name spec} $mim {
    lassign [size bias_c$name] w h
    # the first height whose plate holds a stub clear of the channels
    lassign [dict get $term bias_c$name box] bx0 by0
    lassign [dict get $term bias_c$name top] tx0 tx1 ty0 ty1
    set ys {}
    while {$ys eq ""} {
        set py0 [expr {$ty0 - $by0 + $ymim}]
        set py1 [expr {$ty1 - $by0 + $ymim}]
        for {set ys [expr {$py0 + 0.5}]} {$ys + 0.8 < $py1 - 0.5} {set ys [expr {$ys + 0.2}]} {
            if {[clear_of_channels $ys [expr {$ys + 0.8}]]} break
        }
        if {$ys + 0.8 >= $py1 - 0.5} {
            set ys {}
            set ymim [expr {$ymim + 1.0}]
        }
    }
    place $name bias_c$name [expr {$xe + $wmim - $w}] $ymim
    lassign [pin_of $name top] px0 px1
    set net [dict get $spec top]
    set xl [dict get $lanes $net]
    paintbox m4 [expr {$xl - 0.25}] $ys [expr {$px0 + 1.0}] [expr {$ys + 0.8}]
    paintbox via3 [expr {$xl - 0.2}] [expr {$ys + 0.05}] [expr {$xl + 0.2}] [expr {$ys + 0.75}]
    dict lappend reach $net $ys [expr {$ys + 0.8}]
    set bot [dict get $spec bot]
    lassign [pin_of $name bot] bx0 bx1 by0 by1
    set xb [expr {$xe + $wmim + ($bot eq "vdd" ? 1.0 : 2.5)}]
    set yb [expr {($by0 + $by1) / 2.0}]
    paintbox m4 $bx0 [expr {$yb - 0.4}] [expr {$xb + 0.5}] [expr {$yb + 0.4}]
    paintbox via3 [expr {$xb - 0.45}] [expr {$yb - 0.35}] [expr {$xb + 0.45}] [expr {$yb + 0.35}]
    set ymim [expr {$ymim + $h + 1.5}]
}
set xbar_vdd [expr {$xe + $wmim + 1.0}]
set xbar_vss [expr {$xe + $wmim + 2.5}]
set ymax [expr {max($ytop, $ymim)}]
foreach {x net y0} [list $xbar_vdd vdd 2.2 $xbar_vss vss 0.6] {
    paintbox m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$ymim - 1.5}]
    set xrail [expr {$net eq "vdd" ? $xdd : $xss}]
    paintbox m4 [expr {$xrail - 0.75}] $y0 [expr {$x + 0.5}] [expr {$y0 + 0.8}]
    foreach xv [list $xrail $x] {
        paintbox via3 [expr {$xv - 0.45}] [expr {$y0 + 0.05}] [expr {$xv + 0.45}] [expr {$y0 + 0.75}]
    }
}

# LANE WIRES AND PINS
dict for {net x} $lanes {
    set ys [lsort -real [dict get $reach $net]]
    set y0 [lindex $ys 0]
    set y1 [expr {$net in $ports ? $ymax : [lindex $ys end]}]
    paintbox m3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    if {$net in $ports} {
        label_pin $net m3 [expr {$x - 0.25}] [expr {$ymax - 1.0}] [expr {$x + 0.25}] $ymax
    }
}
rail_pins $ytop

write_top bias
quit -noprompt
