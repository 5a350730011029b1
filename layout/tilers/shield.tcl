# ------------------------------------------------------------------
# shield.tcl   Patterned Metal1 ground shield under a coil
# ------------------------------------------------------------------

# Stripes run across the coil's current in four triangles that meet on
# the footprint's diagonals. Every stripe reaches out past the footprint
# into a square spine, and nowhere else, so inside the footprint the
# stripes stay apart. The spine is cut at the middle of its top side, on
# the centre slot, so no loop of it encircles the coil. A slot sits on
# each axis, so the shield is its own mirror image about the coil's
# axis of symmetry. One p+ tap under the spine's lower left corner ties
# it and the substrate to the net.
proc tiler::shield {footprint args} {
    set options [dict merge {-stripe 1.0 -slot 1.0 -reach 2.0 -spine 3.0 -net vss} $args]
    set stripe [dict get $options -stripe]
    set slot   [dict get $options -slot]
    set reach  [dict get $options -reach]
    set spine  [dict get $options -spine]
    set net    [dict get $options -net]
    if {$stripe < 0.5} {
        error "shield: stripe width under 0.5 um, got $stripe"
    }
    if {$slot < 0} {
        error "shield: negative slot width $slot"
    }
    if {$reach <= 0 || $spine < 1.0} {
        error "shield: reach must be positive and the spine 1 um or wider"
    }
    if {[llength $footprint] < 6 || [llength $footprint] % 2} {
        error "shield: a footprint is a list of x y points, got $footprint"
    }

    # ------------------------------------------------------------------
    # Square around the footprint
    # ------------------------------------------------------------------
    set xs [lmap {x y} $footprint {set x}]
    set ys [lmap {x y} $footprint {set y}]
    set left   [tcl::mathfunc::min {*}$xs]
    set right  [tcl::mathfunc::max {*}$xs]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top    [tcl::mathfunc::max {*}$ys]
    if {abs(($right - $left) - ($top - $bottom)) > 0.01} {
        error "shield: the footprint's bounding box is not square"
    }
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set inner [mt::snap [expr {($right - $left) / 2.0 + $reach}]]
    set outer [mt::snap [expr {$inner + $spine}]]

    # ------------------------------------------------------------------
    # Stripes of the lower triangle, turned four times
    # ------------------------------------------------------------------
    # A stripe stops where its outer corner is half a slot off the
    # diagonal, so stripes of neighbouring triangles keep a whole slot
    # between their corners.
    set pitch [expr {$stripe + $slot}]
    set diagonal_gap [expr {max($slot, 0.5) / sqrt(2.0)}]
    set stripes {}
    for {set k 0} {1} {incr k} {
        set near [expr {$slot / 2.0 + $k * $pitch}]
        set far  [expr {$near + $stripe}]
        set tip  [shield_floor [expr {$far + $diagonal_gap}]]
        if {$tip > $inner - $stripe} {
            break
        }
        foreach sign {1 -1} {
            lappend stripes [list [expr {$sign * $near}] [expr {$sign * $far}] $tip]
        }
    }
    if {[llength $stripes] == 0} {
        error "shield: no stripe fits the footprint"
    }

    set count 0
    set end [expr {$inner + $spine / 2.0}]
    foreach turn {0 1 2 3} {
        foreach entry $stripes {
            lassign $entry a b tip
            set box [shield_turn $turn $cx $cy [expr {min($a, $b)}] -$end [expr {max($a, $b)}] -$tip]
            mt::rect m1 {*}$box
            if {[shield_meets $box $footprint]} {
                incr count
            }
        }
    }

    # ------------------------------------------------------------------
    # Spine, open at the top centre
    # ------------------------------------------------------------------
    set x1 [expr {$cx - $outer}]
    set y1 [expr {$cy - $outer}]
    set x2 [expr {$cx + $outer}]
    set y2 [expr {$cy + $outer}]
    mt::rect m1 $x1 $y1 $x2 [expr {$cy - $inner}]
    mt::rect m1 $x1 [expr {$cy - $inner}] [expr {$cx - $inner}] $y2
    mt::rect m1 [expr {$cx + $inner}] [expr {$cy - $inner}] $x2 $y2
    set opening [expr {max($slot, 1.0) / 2.0}]
    mt::rect m1 [expr {$cx - $inner}] [expr {$cy + $inner}] [expr {$cx - $opening}] $y2
    mt::rect m1 [expr {$cx + $opening}] [expr {$cy + $inner}] [expr {$cx + $inner}] $y2

    # ------------------------------------------------------------------
    # Tie to the substrate and the net
    # ------------------------------------------------------------------
    set tie_length 6.0
    set tap [leaf::tapbar p $tie_length $spine horizontal]
    mt::place $tap $x1 $y1
    set pin [mt::snap_box m1 $x1 $y1 [expr {$x1 + $tie_length}] [expr {$y1 + $spine}]]

    return [dict create \
        net     $net \
        stripe  $stripe \
        slot    $slot \
        stripes $count \
        region  [lmap value [list $x1 $y1 $x2 $y2] {mt::snap $value}] \
        pin     $pin]
}

# Grid step at or beyond a value, away from the centre
proc tiler::shield_floor {value} {
    set step $mt::grid
    return [format %.3f [expr {ceil($value / $step - 1e-9) * $step}]]
}

# Box of the lower triangle (x1 y1 x2 y2 about the centre) turned by
# quarter turns about the centre
proc tiler::shield_turn {turn cx cy x1 y1 x2 y2} {
    set corners {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        switch -- $turn {
            0 { lappend corners [expr {$cx + $x}] [expr {$cy + $y}] }
            1 { lappend corners [expr {$cx - $y}] [expr {$cy + $x}] }
            2 { lappend corners [expr {$cx - $x}] [expr {$cy - $y}] }
            3 { lappend corners [expr {$cx + $y}] [expr {$cy - $x}] }
        }
    }
    lassign $corners ax ay bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# A box meets a convex footprint in more than an edge when the two
# overlap along both axes of every edge normal (separating axes).
proc tiler::shield_meets {box footprint} {
    lassign $box x1 y1 x2 y2
    set corners [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
    set points  [llength $footprint]
    set axes {{1 0} {0 1}}
    for {set index 0} {$index < $points} {incr index 2} {
        set ax [lindex $footprint $index]
        set ay [lindex $footprint [expr {$index + 1}]]
        set bx [lindex $footprint [expr {($index + 2) % $points}]]
        set by [lindex $footprint [expr {($index + 3) % $points}]]
        lappend axes [list [expr {$ay - $by}] [expr {$bx - $ax}]]
    }
    foreach axis $axes {
        lassign $axis nx ny
        set box_low  [set box_high  [expr {$nx * $x1 + $ny * $y1}]]
        foreach {x y} $corners {
            set value [expr {$nx * $x + $ny * $y}]
            set box_low  [expr {min($box_low, $value)}]
            set box_high [expr {max($box_high, $value)}]
        }
        set foot_low [set foot_high [expr {$nx * [lindex $footprint 0] + $ny * [lindex $footprint 1]}]]
        foreach {x y} $footprint {
            set value [expr {$nx * $x + $ny * $y}]
            set foot_low  [expr {min($foot_low, $value)}]
            set foot_high [expr {max($foot_high, $value)}]
        }
        if {$box_high <= $foot_low + 1e-6 || $foot_high <= $box_low + 1e-6} {
            return 0
        }
    }
    return 1
}
