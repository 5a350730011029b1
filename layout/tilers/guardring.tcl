# ------------------------------------------------------------------
# guardring.tcl   Closed tap ring around a box
# ------------------------------------------------------------------

# The ring is tiled into the cell being drawn from four corner pieces
# and four bars, which abut, so tap, contacts and Metal1 run all the way
# round. Its inner edge is the box it encloses. An n+ ring sits in its
# own n-well, which reaches 0.24 um past the tap on both sides, so the
# caller must leave room for it inside the box.
proc tiler::guardring {box args} {
    set options [dict merge {-width 0.5 -type p -net ""} $args]
    set width [dict get $options -width]
    set type  [dict get $options -type]
    set net   [dict get $options -net]

    if {$type ni {p n}} {
        error "guardring: tap type must be p or n, got $type"
    }
    if {$width < $mt::ring_min} {
        error "guardring: ring width under $mt::ring_min um, got $width"
    }
    if {$net eq ""} {
        set net [expr {$type eq "p" ? "vss" : "vdd"}]
    }
    lassign [lmap value $box {mt::snap $value}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guardring: empty box $box"
    }

    # ------------------------------------------------------------------
    # Corners and bars
    # ------------------------------------------------------------------
    set left   [mt::snap [expr {$x1 - $width}]]
    set bottom [mt::snap [expr {$y1 - $width}]]
    set corner [leaf::tapcorner $type $width]
    foreach {x y} [list $left $bottom $x2 $bottom $x2 $y2 $left $y2] {
        mt::place $corner $x $y
    }

    set across [leaf::tapbar $type [expr {$x2 - $x1}] $width horizontal]
    set upward [leaf::tapbar $type [expr {$y2 - $y1}] $width vertical]
    mt::place $across $x1 $bottom
    mt::place $across $x1 $y2
    mt::place $upward $left $y1
    mt::place $upward $x2 $y1

    set outer [list $left $bottom [mt::snap [expr {$x2 + $width}]] [mt::snap [expr {$y2 + $width}]]]
    return [dict create \
        net    $net \
        type   $type \
        width  $width \
        outer  $outer \
        inner  [list $x1 $y1 $x2 $y2] \
        guards [list $x1 $y1 $x2 $y2]]
}
