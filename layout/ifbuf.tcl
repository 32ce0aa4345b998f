# GAYMIX IF buffer, drawn with the kit's device generators

# SIZES
# as in the cell, the follower in two units of 12 fingers and the sink's
# twelve 4/1 fingers in one
set mos {
    follower {type n W 120 L 0.18 NF 24 units 2}
    sink     {type n W 48  L 1    NF 12 units 1}
}

source [file join [file dirname [info script]] units.tcl]
start_layout ifbuf

# DRAW THE UNITS
# Names carry the cell's prefix, since both GDS are read into one top level.
mos_unit ifbuf_follower [dict get $mos follower]
mos_unit ifbuf_sink [dict get $mos sink]
mos_unit ifbuf_sink_dummy [dict get $mos sink] 1

load ifbuf
box values 0 0 0 0

# FLOORPLAN
# the nb_sf line at the bottom, then the sinks with a dummy at each end, then
# the follower on top
set strip {0.3 0.8}
set top [row 1.0 {dw ifbuf_sink_dummy sink ifbuf_sink de ifbuf_sink_dummy}]
set top [row $top {f0 ifbuf_follower f1 ifbuf_follower}]
set ytop [expr {$top + 0.5}]

# SUPPLY RAILS
rails $ytop

# FOLLOWER
# The gate leaves west and the ring tie east, since the tie's rail via would
# come too close to the gate line.
foreach line {g d s} {bridge [pin_of f0 $line] [pin_of f1 $line]}
vdd_line [pin_of f0 d] -1
vdd_line [pin_of f1 d] 1
vss_line [pin_of f1 tie] 1
lassign [pin_of f0 g] x0 x1 y0 y1
paintbox m2 [expr {-$xedge}] $y0 $x0 $y1
label_pin in m2 [expr {-$xedge}] $y0 [expr {1 - $xedge}] $y1
lassign [pin_of f1 s] x0 x1 y0 y1
paintbox m2 $x1 $y0 $xedge $y1
label_pin out m2 [expr {$xedge - 1}] $y0 $xedge $y1

# SINKS
# The dummies hold every line of the row's ends, so the sink's lines leave on
# m3: drains up to the follower's source, sources up to the ring tie, which
# runs through the dummies to the vss rails, and the gate down to nb_sf.
vss_line [pin_of dw tie] -1
vss_line [pin_of de tie] 1
foreach f {-0.54 -0.18 0.18 0.54} {
    jumper [slot sink $f] 1.0 [pin_of sink d] [pin_of f0 s]
}
# The tie is too thin for a via, so each gets a pad that grows upward only,
# away from the gate line just below the tie.
lassign [pin_of sink tie] x0 x1 y0 y1
foreach f {-0.72 -0.36 0 0.36 0.72} {
    set x [slot sink $f]
    set pad [list [expr {$x - 0.4}] [expr {$x + 0.4}] $y0 [expr {$y1 + 0.2}]]
    paintbox m2 [lindex $pad 0] $y0 [lindex $pad 1] [lindex $pad 3]
    jumper $x 0.8 [pin_of sink s] $pad
}
set x [slot sink -0.9]
lassign $strip y0 y1
paintbox m2 [expr {-$xedge}] $y0 [expr {$x + 0.25}] $y1
jumper $x 0.5 [pin_of sink g] [list [expr {-$xedge}] [expr {$x + 0.25}] $y0 $y1]
label_pin nb_sf m2 [expr {-$xedge}] $y0 [expr {1 - $xedge}] $y1

rail_pins $ytop
write_top ifbuf
quit -noprompt
