# ------------------------------------------------------------------
# ringtest.tcl   One lv NMOS finger inside a p+ and an n+ ring
# ------------------------------------------------------------------

# Test instance of the guard-ring generator. The finger keeps drain,
# gate and source as ports, because LVS drops a device that is shorted
# on every terminal and refuses a schematic that holds none.
proc tiler::ringtest {name args} {
    set options [dict merge {-width 1.0 -length 0.13 -ring 0.5 -clearance 0.6} $args]
    set width     [dict get $options -width]
    set length    [dict get $options -length]
    set ring      [dict get $options -ring]
    set clearance [dict get $options -clearance]

    set half [mt::half_pitch $length]
    set pad  [expr {$mt::column_width / 2.0}]

    mt::start_cell $name

    # ------------------------------------------------------------------
    # Finger
    # ------------------------------------------------------------------
    mt::finger_row $width $length 1 -$half

    # gate contact above the finger
    mt::top_gate_contact $width $length
    set pad_low  [expr {$width + $mt::strap_low}]
    set pad_high [expr {$width + $mt::strap_high}]

    # ------------------------------------------------------------------
    # Rings, p+ on vss inside n+ on vdd
    # ------------------------------------------------------------------
    set inner_box [list [expr {-$half - $pad - $clearance}] [expr {-$mt::endcap - $clearance}] \
        [expr {$half + $pad + $clearance}] [expr {$pad_high + 0.10 + $clearance}]]
    set p_ring [tiler::guardring $inner_box -width $ring -type p -net vss]

    # NW.f keeps the well 0.24 um off the p+ tap, and the well reaches
    # 0.24 um inside the n+ tap.
    set gap [expr {2.0 * $mt::well_encl + 0.12}]
    lassign [dict get $p_ring outer] x1 y1 x2 y2
    set outer_box [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
    set n_ring [tiler::guardring $outer_box -width $ring -type n -net vdd]

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------
    set column_top [expr {$width - 0.02}]
    set pins [dict create \
        d   [mt::snap_box m1 [expr {$half - $mt::m1_half}] 0.02 [expr {$half + $mt::m1_half}] $column_top] \
        g   [mt::snap_box m1 -0.13 [expr {$pad_low + 0.02}] 0.13 [expr {$pad_high + 0.10}]] \
        s   [mt::snap_box m1 [expr {-$half - $mt::m1_half}] 0.02 [expr {-$half + $mt::m1_half}] $column_top] \
        vss [concat m1 [tiler::ringtest_corner $p_ring]] \
        vdd [concat m1 [tiler::ringtest_corner $n_ring]]]
    foreach pin {d g s vss vdd} {
        mt::pin $pin {*}[dict get $pins $pin]
    }
    mt::finish_cell $name

    return [dict create \
        cell   $name \
        bbox   [dict get $n_ring outer] \
        pins   $pins \
        rings  [list $p_ring $n_ring] \
        width  $width \
        length $length]
}

# Lower left corner piece of a ring, as a pin box
proc tiler::ringtest_corner {ring} {
    lassign [dict get $ring outer] x1 y1
    lassign [dict get $ring inner] x2 y2
    return [list $x1 $y1 $x2 $y2]
}
