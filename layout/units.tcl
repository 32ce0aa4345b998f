# Cells are remade from nothing on every run, each top cell in a folder of its
# own, since a stale .mag on the search path would be loaded and painted over.
proc start_layout {top} {
    set folder build/layout/$top
    file delete -force $folder build/layout/$top.gds
    file mkdir $folder
    cd $folder
}

# GEOMETRY HELPERS
proc paintbox {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# the generators need the default units, so these are restored
proc cellbox {} {
    set saved [lindex [units] 0]
    units microns
    select top cell
    set b [box values]
    select clear
    units $saved
    return $b
}

# UNIT CELLS
# Gate bars above and below the fingers, joined by a spine west of them with
# a via to the gate line. Returns the first stripe's x, the pitch and the bars' y.
proc gate_spine {name type w L nf} {
    set he [expr {($nf > 1 && $L < 0.185) ? 0.0925 : $L / 2.0}]
    # Under L = 0.185 the generator spaces fingers as for 0.185, whose half
    # snaps to 0.095 on its grid, so its pitch is 5 nm wider than dx and the
    # spine nears the first stripe. 12 fingers still clear the spacing rule.
    if {$nf > 12 && $L < 0.185} {error "$name: more than 12 fingers at L = $L"}
    set dx [expr {2 * $he + 0.29}]
    set gpc [expr {$type eq "n" ? 0.275 : 0.32}]
    set yg [expr {$w / 2.0 + $gpc}]
    set pad [expr {max($L - 0.16, 0.17) / 2.0 + 0.06}]
    set x0 [expr {-$nf * $dx / 2.0}]
    set xg1 [expr {-$x0 - $dx / 2.0 + $pad}]
    set xs [expr {$x0 - 0.29}]
    paintbox m1 $xs [expr {$yg - 0.115}] $xg1 [expr {$yg + 0.115}]
    paintbox m1 $xs [expr {-$yg - 0.115}] $xg1 [expr {-$yg + 0.115}]
    paintbox m1 [expr {$xs - 0.26}] [expr {-$yg - 0.115}] $xs [expr {$yg + 0.155}]
    paintbox via1 [expr {$xs - 0.26}] [expr {$yg - 0.165}] $xs [expr {$yg + 0.095}]
    return [list $x0 $dx $yg]
}

# A MOS unit: gate bars joined by a spine, then m2 lines for gate, drain,
# source and ring tie. Sources are the even stripes, so the outer ones.
proc mos_unit {name spec {dummy 0}} {
    global term
    dict with spec {}
    if {$dummy} {set units [expr {$NF / 2}]}
    set w [expr {double($W) / $NF}]
    set nf [expr {$NF / $units}]
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
    dict set p w $w
    dict set p l $L
    dict set p nf $nf
    dict set p viagt 100
    sky130::sky130_fd_pr__${type}fet_01v8_draw $p
    lassign [cellbox] bx0 by0 bx1 by1

    lassign [gate_spine $name $type $w $L $nf] x0 dx yg
    set xs [expr {$x0 - 0.29}]

    # m2 lines across the unit
    set xl [expr {$xs - 0.36}]
    set xr [expr {-$xl}]
    set gl [list [expr {$yg - 0.235}] [expr {$yg + 0.165}]]
    # Bands are kept near the stripe ends and at most 2 um high, since each
    # crosses every stripe of the other terminal.
    set band [expr {min($w / 2.0 - 0.39, 2.0)}]
    set dl [list [expr {$w / 2.0 - 0.25 - $band}] [expr {$w / 2.0 - 0.25}]]
    set sl [list [expr {-$w / 2.0 + 0.1}] [expr {-$w / 2.0 + 0.1 + $band}]]
    set ring [expr {$by1 - 0.265}]
    set tl [list [expr {$ring - 0.18}] [expr {$ring + 0.18}]]
    foreach line [list $gl $dl $sl] {
        paintbox m2 $xl [lindex $line 0] $xr [lindex $line 1]
    }
    paintbox m2 $bx0 [lindex $tl 0] $bx1 [lindex $tl 1]

    # stripes to their lines
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $dx}]
        lassign [expr {$k % 2 ? $dl : $sl}] y0 y1
        paintbox m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
        paintbox via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
    }

    ring_tie $bx1 $ring
    # a dummy has every line on its ring
    if {$dummy} {
        paintbox m2 $xl [lindex $sl 0] [expr {$xl + 0.3}] [lindex $tl 1]
    }
    save $name
    dict set term $name [dict create box [list $bx0 $by0 $bx1 $by1] x [list $xl $xr] \
        g $gl d $dl s $sl tie $tl]
}

# ring tie along its top side
proc ring_tie {bx1 ring} {
    set cw [expr {$bx1 - 0.45}]
    paintbox m1 [expr {-$cw}] [expr {$ring - 0.16}] $cw [expr {$ring + 0.16}]
    for {set x [expr {-$cw + 0.1}]} {$x < $cw - 0.3} {set x [expr {$x + 1.0}]} {
        paintbox via1 $x [expr {$ring - 0.13}] [expr {$x + 0.26}] [expr {$ring + 0.13}]
    }
}

# A single-finger unit too narrow for two m2 lines across it: source and
# drain each take a short line at the stripes' middle, west and east to a pad
# beyond the box. The gate line and the ring tie are as in mos_unit.
proc narrow_unit {name spec} {
    global term
    dict with spec {}
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
    dict set p w $W
    dict set p l $L
    dict set p nf 1
    dict set p viagt 100
    sky130::sky130_fd_pr__${type}fet_01v8_draw $p
    lassign [cellbox] bx0 by0 bx1 by1
    lassign [gate_spine $name $type $W $L 1] x0 dx yg
    set xl [expr {$x0 - 0.65}]
    set xr [expr {-$xl}]
    set gl [list [expr {$yg - 0.235}] [expr {$yg + 0.165}]]
    paintbox m2 $xl [lindex $gl 0] $xr [lindex $gl 1]

    # source and drain lines, kept 0.14 under the gate line
    set yc [expr {min(0.0, [lindex $gl 0] - 0.31)}]
    set y0 [expr {$yc - 0.16}]
    set y1 [expr {$yc + 0.16}]
    foreach x [list $x0 [expr {$x0 + $dx}]] {
        paintbox m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
        paintbox via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
    paintbox m2 [expr {$xl - 1.6}] $y0 [expr {$x0 + 0.13}] $y1
    paintbox m2 [expr {$x0 + $dx - 0.13}] $y0 [expr {$xr + 1.6}] $y1
    set spad [list [expr {$xl - 1.6}] [expr {$xl - 1.1}] [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
    set dpad [list [expr {$xr + 1.1}] [expr {$xr + 1.6}] [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
    foreach pad [list $spad $dpad] {
        lassign $pad px0 px1 py0 py1
        paintbox m2 $px0 $py0 $px1 $py1
    }

    set ring [expr {$by1 - 0.265}]
    set tl [list [expr {$ring - 0.18}] [expr {$ring + 0.18}]]
    paintbox m2 $bx0 [lindex $tl 0] $bx1 [lindex $tl 1]
    ring_tie $bx1 $ring
    save $name
    dict set term $name [dict create box [list $bx0 $by0 $bx1 $by1] x [list $xl $xr] \
        g $gl tie $tl spad $spad dpad $dpad]
}

# A resistor array: legs side by side, m2 pads on both ends of each leg.
# The end legs are dummies, tied across and to the ring.
proc res_unit {name spec sides} {
    global term
    dict with spec {}
    set legs [expr {$sides * $legs}]
    load $name -silent
    box values 0 0 0 0
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $W]]
    set p [sky130::${kind}_defaults]
    dict set p l $L
    dict set p nx [expr {$legs + 2}]
    dict set p viagt 100
    sky130::${kind}_draw $p
    lassign [cellbox] bx0 by0 bx1 by1

    set lb [expr {$L - 0.16}]
    set pitch [expr {$W + 0.48}]
    set ring [expr {$lb / 2.0 + 2.725}]
    set y0 [expr {$lb / 2.0 + 0.1}]
    set y1 [expr {$lb / 2.0 + 2.05}]
    set pads {}
    for {set i 0} {$i < $legs + 2} {incr i} {
        set x [expr {($i - ($legs + 1) / 2.0) * $pitch}]
        set hw [expr {max($W / 2.0 - 0.1, 0.25)}]
        if {$i == 0 || $i == $legs + 1} {
            paintbox m1 [expr {$x - 0.3}] [expr {-$y1}] [expr {$x + 0.3}] [expr {$ring + 0.1}]
            continue
        }
        foreach {end a b} [list top $y0 $y1 bot [expr {-$y1}] [expr {-$y0}]] {
            paintbox m2 [expr {$x - $hw}] $a [expr {$x + $hw}] $b
            # the narrowest heads are widened on m1 to hold the via
            if {$W < 0.69} {paintbox m1 [expr {$x - $hw}] $a [expr {$x + $hw}] $b}
            paintbox via1 [expr {$x - $hw + 0.06}] [expr {$a + 0.06}] [expr {$x + $hw - 0.06}] [expr {$b - 0.06}]
            lappend pads $end$i [list [expr {$x - $hw}] [expr {$x + $hw}] $a $b]
        }
    }
    save $name
    dict set term $name [dict create box [list $bx0 $by0 $bx1 $by1] {*}$pads]
}

# MIM: top plate on m4 over the cap, bottom plate on the m4 strip at its east side
proc mim_unit {name spec} {
    global term
    dict with spec {}
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $W
    dict set p l $L
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    lassign [cellbox] bx0 by0 bx1 by1
    save $name
    dict set term $name [dict create box [list $bx0 $by0 $bx1 $by1] \
        top [list [expr {$bx0 + 0.4}] [expr {$bx1 - 1.86}] [expr {$by0 + 0.4}] [expr {$by1 - 0.4}]] \
        bot [list [expr {$bx1 - 0.5}] [expr {$bx1 - 0.02}] [expr {$by0 + 0.2}] [expr {$by1 - 0.2}]]]
}

# PLACEMENT
# place a unit with its lower left corner at x y; returns the instance
proc place {inst cell x y} {
    global term at
    lassign [dict get $term $cell box] bx0 by0
    set saved [lindex [units] 0]
    units microns
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$x - $bx0}] [expr {$y - $by0}]
    units $saved
    dict set at $inst [list $cell [expr {$x - $bx0}] [expr {$y - $by0}]]
    return $inst
}

proc size {cell} {
    global term
    lassign [dict get $term $cell box] bx0 by0 bx1 by1
    return [list [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]]
}

# a terminal of a placed instance as x0 x1 y0 y1
proc pin_of {inst key} {
    global term at
    lassign [dict get $at $inst] cell ox oy
    set t [dict get $term $cell]
    switch $key {
        g - d - s - tie {
            lassign [dict get $t x] x0 x1
            lassign [dict get $t $key] y0 y1
        }
        default {lassign [dict get $t $key] x0 x1 y0 y1}
    }
    return [list [expr {$x0 + $ox}] [expr {$x1 + $ox}] [expr {$y0 + $oy}] [expr {$y1 + $oy}]]
}

proc top_of {inst} {
    global term at
    lassign [dict get $at $inst] cell ox oy
    return [expr {[lindex [dict get $term $cell box] 3] + $oy}]
}
proc mid {t} {return [expr {([lindex $t 0] + [lindex $t 1]) / 2.0}]}

# a row of units centred on x = centre, bottom at y; returns its top
proc row {y units {centre 0}} {
    set width 0
    foreach {inst cell} $units {set width [expr {$width + [lindex [size $cell] 0]}]}
    set x [expr {$centre - $width / 2.0}]
    set top $y
    foreach {inst cell} $units {
        place $inst $cell $x $y
        lassign [size $cell] w h
        set x [expr {$x + $w}]
        set top [expr {max($top, $y + $h)}]
    }
    return $top
}

# x of a slot in an instance, as a fraction of its half width
proc slot {inst f} {
    global term at
    lassign [dict get $at $inst] cell ox
    lassign [dict get $term $cell x] x0 x1
    return [expr {$ox + $f * ($x1 - $x0) / 2.0}]
}

# ROUTING
# A net may take a second track in a channel, keyed NET.PART; that track has
# its own span, and its length counts to the net.
set length {}
set spans {}
proc net_of {key} {return [lindex [split $key .] 0]}
proc addlen {key value} {
    global length
    set net [net_of $key]
    if {![dict exists $length $net]} {dict set length $net 0.0}
    dict set length $net [expr {[dict get $length $net] + $value}]
}

# horizontal m4 bus
proc bus {net y0 y1 x0 x1} {
    global length
    paintbox m4 $x0 $y0 $x1 $y1
    addlen $net [expr {abs($x1 - $x0)}]
}

# m3 drop from an m2 terminal to an m4 bus (y0 y1), with its vias
proc drop {net x w t b} {
    global length spans
    dict lappend spans $net [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}]
    lassign $t tx0 tx1 ty0 ty1
    lassign $b by0 by1
    set hw [expr {$w / 2.0}]
    paintbox via2 [expr {$x - $hw + 0.05}] [expr {$ty0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$ty1 - 0.05}]
    paintbox m3 [expr {$x - $hw}] [expr {min($ty0, $by0)}] [expr {$x + $hw}] [expr {max($ty1, $by1)}]
    paintbox via3 [expr {$x - $hw + 0.05}] [expr {$by0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$by1 - 0.05}]
    paintbox m4 [expr {$x - $hw}] $by0 [expr {$x + $hw}] $by1
    addlen $net [expr {abs(($ty0 + $ty1 - $by0 - $by1) / 2.0)}]
}

# the buses of a channel, each across its drops; pins extend one to the edge,
# and nets in skip are left to pair_buses
proc buses {ch {skip {}}} {
    global spans
    dict for {net track} $ch {
        if {![dict exists $spans $net] || [net_of $net] in $skip} continue
        set xs [lsort -real [dict get $spans $net]]
        bus $net {*}$track [lindex $xs 0] [lindex $xs end]
    }
}
# A pair of mirrored buses: the same span S about the centre, each out to
# its pin's end, then the shorter net's bus is lengthened to even the pair.
proc pair_buses {a b ch ends} {
    global spans length
    set far 0
    foreach net [list $a $b] {
        foreach x [dict get $spans $net] {set far [expr {max($far, abs($x))}]}
    }
    lassign $ends ea eb
    foreach net [list $a $b] end [list $ea $eb] {
        lassign [dict get $ch $net] y0 y1
        set x0 [expr {$end < 0 ? $end : -$far}]
        set x1 [expr {$end > 0 ? $end : $far}]
        bus $net $y0 $y1 $x0 $x1
        dict set spans $net [list $x0 $x1]
    }
    set extra [expr {[dict get $length [net_of $a]] - [dict get $length [net_of $b]]}]
    set net [expr {$extra > 0 ? $b : $a}]
    set end [expr {$extra > 0 ? $eb : $ea}]
    set extra [expr {abs($extra)}]
    lassign [dict get $ch $net] y0 y1
    lassign [dict get $spans $net] x0 x1
    if {$end == 0} {
        bus $net $y0 $y1 [expr {$x0 - $extra / 2.0}] $x0
        bus $net $y0 $y1 $x1 [expr {$x1 + $extra / 2.0}]
    } elseif {$end < 0} {
        bus $net $y0 $y1 $x1 [expr {$x1 + $extra}]
    } else {
        bus $net $y0 $y1 [expr {$x0 - $extra}] $x0
    }
}

proc edge_pin {net ch side} {
    global spans xedge
    set xs [lsort -real [dict get $spans $net]]
    lassign [dict get $ch $net] y0 y1
    set x [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    bus $net $y0 $y1 $x [expr {$side * $xedge}]
    label_pin $net m4 [expr {$side * $xedge - ($side > 0)}] $y0 [expr {$side * $xedge + ($side < 0)}] $y1
}

# Vertical m3 at x from y0 up through the tracks of a channel, with a via to
# each. Joins the two tracks of a net beyond every drop of the channel.
proc riser {x keys ch y0} {
    global spans
    foreach key $keys {
        lassign [dict get $ch $key] ty0 ty1
        dict lappend spans $key [expr {$x - 0.25}] [expr {$x + 0.25}]
        paintbox via3 [expr {$x - 0.2}] [expr {$ty0 + 0.05}] [expr {$x + 0.2}] [expr {$ty1 - 0.05}]
        set y0 [expr {min($y0, $ty0)}]
    }
    addlen [lindex $keys 0] [expr {$ty1 - $y0}]
    paintbox m3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $ty1
}

# x beyond every drop in a channel so far
proc beyond {ch} {
    global spans
    set far 0
    foreach key [dict keys $ch] {
        if {![dict exists $spans $key]} continue
        foreach x [dict get $spans $key] {set far [expr {max($far, abs($x))}]}
    }
    return [expr {$far + 0.8}]
}

# m2 bridge between two terminals on one row
proc bridge {a b} {
    lassign $a ax0 ax1 ay0 ay1
    lassign $b bx0 bx1
    paintbox m2 [expr {min($ax0, $bx0)}] $ay0 [expr {max($ax1, $bx1)}] $ay1
}

# m2 terminal to an m3 rail at x
proc to_rail {t x w} {
    lassign $t tx0 tx1 ty0 ty1
    set hw [expr {$w / 2.0}]
    paintbox m2 [expr {min($tx0, $x - $hw)}] $ty0 [expr {max($tx1, $x + $hw)}] $ty1
    paintbox m2 [expr {$x - $hw}] [expr {$ty0 - 0.1}] [expr {$x + $hw}] [expr {$ty1 + 0.1}]
    paintbox via2 [expr {$x - $hw + 0.05}] [expr {$ty0 - 0.05}] [expr {$x + $hw - 0.05}] [expr {$ty1 + 0.05}]
}

proc label_pin {net layer x0 y0 x1 y1} {
    paintbox $layer $x0 $y0 $x1 $y1
    label $net c $layer
}

# m4 tracks above y: returns the tracks and sets the channel's top
set pitch 1.6
set wide 0.8
proc channel {y names topvar} {
    global pitch wide
    upvar $topvar top
    set tracks {}
    set k 0
    foreach name $names {
        set y0 [expr {$y + 0.6 + $k * $pitch}]
        dict set tracks $name [list $y0 [expr {$y0 + $wide}]]
        incr k
    }
    set top [expr {$y + 0.6 + $k * $pitch + 0.4}]
    return $tracks
}

# m3 jumper between two m2 terminals
proc jumper {x w a b} {
    set hw [expr {$w / 2.0}]
    foreach t [list $a $b] {
        lassign $t tx0 tx1 ty0 ty1
        paintbox via2 [expr {$x - $hw + 0.05}] [expr {$ty0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$ty1 - 0.05}]
    }
    paintbox m3 [expr {$x - $hw}] [expr {min([lindex $a 2], [lindex $b 2])}] [expr {$x + $hw}] [expr {max([lindex $a 3], [lindex $b 3])}]
}

# SUPPLY RAILS
# vdd inside, vss outside on m3, from 0 to ytop, clear of every placed unit
proc rails {ytop} {
    global term at rail xdd xss xedge
    set half 0
    foreach inst [dict keys $at] {
        lassign [dict get $at $inst] cell ox
        lassign [dict get $term $cell box] bx0 by0 bx1 by1
        set half [expr {max($half, abs($ox + $bx0), abs($ox + $bx1))}]
    }
    set rail 1.5
    set xdd [expr {$half + 0.6 + $rail / 2.0}]
    set xss [expr {$xdd + $rail + 0.5}]
    set xedge [expr {$xss + $rail / 2.0 + 1.0}]
    foreach side {-1 1} {
        paintbox m3 [expr {$side * $xdd - $rail / 2.0}] 0 [expr {$side * $xdd + $rail / 2.0}] $ytop
        paintbox m3 [expr {$side * $xss - $rail / 2.0}] 0 [expr {$side * $xss + $rail / 2.0}] $ytop
    }
}
proc vss_line {t side} {global xss rail; to_rail $t [expr {$side * $xss}] $rail}
proc vdd_line {t side} {global xdd rail; to_rail $t [expr {$side * $xdd}] $rail}
# A PMOS ring tie west to the vdd rail. Its rail via grows upward only, since
# the gate line runs just below the tie.
proc vdd_tie {t} {
    global xdd rail
    lassign $t tx0 tx1 ty0 ty1
    set x0 [expr {-$xdd - $rail / 2.0}]
    set x1 [expr {-$xdd + $rail / 2.0}]
    paintbox m2 $x0 $ty0 $tx0 $ty1
    paintbox m2 $x0 $ty0 $x1 [expr {$ty1 + 0.2}]
    paintbox via2 [expr {$x0 + 0.05}] [expr {$ty0 + 0.05}] [expr {$x1 - 0.05}] [expr {$ty1 + 0.15}]
}
# supply pins at the top of the west rails
proc rail_pins {ytop} {
    global xdd xss rail
    label_pin vdd m3 [expr {-$xdd - $rail / 2.0}] [expr {$ytop - 2.0}] [expr {-$xdd + $rail / 2.0}] $ytop
    label_pin vss m3 [expr {-$xss - $rail / 2.0}] [expr {$ytop - 2.0}] [expr {-$xss + $rail / 2.0}] $ytop
}

# OUTPUT
# size of the top cell, then its .mag and, beside the folder, its GDS
proc write_top {top} {
    select top cell
    set saved [lindex [units] 0]
    units microns
    lassign [box values] x0 y0 x1 y1
    units $saved
    puts [format "%s %.2f x %.2f um" $top [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    save $top
    gds write ../$top.gds
}
