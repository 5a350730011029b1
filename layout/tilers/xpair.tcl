# ------------------------------------------------------------------
# xpair.tcl   Common-centroid cross-coupled lv NMOS pair
# ------------------------------------------------------------------

# Device A has its drain on tankp and its gate on tankn, device B the
# reverse. Drains and gates of A are wired above the row, those of B
# below it. The right half is the left half turned by 180 degrees about
# the centre column, which maps A onto B and tankp onto tankn, so both
# tank nets carry the same wiring by construction. A mirror cannot do
# this, because each tank net must cross the mirror axis and the two
# crossings would land on the same point.

proc tiler::xpair {name args} {
    set options [dict merge {-width 1.0 -fingers 8 -length 0.13} $args]
    set width   [dict get $options -width]
    set fingers [dict get $options -fingers]
    set length  [dict get $options -length]

    if {$fingers < 8 || $fingers % 8 != 0} {
        error "xpair: fingers per side must be a multiple of 8, got $fingers"
    }
    if {$width < 0.6} {
        error "xpair: finger width under 0.6 um leaves no room for the tail via"
    }
    if {$length < 0.13} {
        error "xpair: gate length under the 0.13 um minimum, got $length"
    }

    # ------------------------------------------------------------------
    # Row plan
    # ------------------------------------------------------------------
    set pitch  [mt::pitch $length]
    set half   [mt::half_pitch $length]
    set units  [expr {$fingers / 2}]
    set order  {}
    for {set group 0} {$group < $fingers / 8} {incr group} {
        lappend order A B B A
    }
    set centre_column [expr {1 + 2 * $units}]
    set centre_x      [expr {$centre_column * $pitch}]

    lassign $mt::gate_bus  gate_low gate_high
    lassign $mt::drain_bus drain_low drain_high
    lassign $mt::ring_row  ring_low ring_high

    set bus_left   -0.30
    set link_right [expr {$bus_left - 0.30}]
    set link_left  [expr {$link_right - 0.50}]
    set ring_inner [expr {$link_left - 0.40}]
    set ring_outer [expr {$ring_inner - ($ring_high - $ring_low)}]

    # ------------------------------------------------------------------
    # Left half
    # ------------------------------------------------------------------
    set half_cell "${name}_half"
    mt::start_cell $half_cell

    set head_cell  [leaf::gatehead]
    set riser_cell [leaf::drainriser]
    set tie_cell   [leaf::dummytie $length]

    mt::finger_row $width $length $centre_column
    mt::place $tie_cell $half 0

    # units, A wired above and B below
    set heads {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set device [lindex $order $unit]
        set source_left  [expr {(1 + 2 * $unit) * $pitch}]
        set drain        [expr {(2 + 2 * $unit) * $pitch}]
        set source_right [expr {(3 + 2 * $unit) * $pitch}]
        set gate_left    [expr {$source_left + $half}]
        set gate_right   [expr {$drain + $half}]
        set edge         [expr {$length / 2.0}]
        set pad          [expr {$mt::column_width / 2.0}]

        if {$device eq "A"} {
            set strap [list [expr {$width + $mt::strap_low}] [expr {$width + $mt::strap_high}]]
            set reach [list $width [expr {$width + $mt::strap_high}]]
            mt::place $riser_cell $drain $width
            set side top
        } else {
            set strap [list -$mt::strap_high -$mt::strap_low]
            set reach [list -$mt::strap_high 0]
            mt::place $riser_cell $drain 0 v
            set side bottom
        }

        # gate strap over both fingers and out to the source columns
        mt::rect poly [expr {$source_left - $pad}] [lindex $strap 0] \
            [expr {$source_right + $pad}] [lindex $strap 1]
        foreach gate [list $gate_left $gate_right] {
            mt::rect poly [expr {$gate - $edge}] [lindex $reach 0] \
                [expr {$gate + $edge}] [lindex $reach 1]
        }
        foreach source [list $source_left $source_right] {
            if {[lsearch -exact $heads [list $source $side]] < 0} {
                lappend heads [list $source $side]
            }
        }
    }
    foreach head $heads {
        lassign $head x side
        if {$side eq "top"} {
            mt::place $head_cell $x $width
        } else {
            mt::place $head_cell $x 0 v
        }
    }

    # tail strap over the row, one via strip on each source column
    set via_low  0.25
    set via_high [expr {$width - 0.25}]
    mt::rect m2 $bus_left [expr {$via_low - 0.05}] $centre_x [expr {$via_high + 0.05}]
    set sources [list 0]
    for {set column 1} {$column <= $centre_column} {incr column 2} {
        lappend sources $column
    }
    foreach column $sources {
        set x [expr {$column * $pitch}]
        mt::rect v1 [expr {$x - $mt::via_half}] $via_low [expr {$x + $mt::via_half}] $via_high
    }

    # buses: gates of A and drains of B take tankn, the others tankp
    mt::rect m2 $link_left [expr {$width + $gate_low}] $centre_x [expr {$width + $gate_high}]
    mt::rect m2 $bus_left  [expr {$width + $drain_low}] $centre_x [expr {$width + $drain_high}]
    mt::rect m2 $bus_left  -$gate_high $centre_x -$gate_low
    mt::rect m2 $link_left -$drain_high $centre_x -$drain_low

    # crossing from the upper gate bus to the lower drain bus
    mt::rect m2 $link_left -$drain_high $link_right [expr {$width + $gate_high}]

    mt::finish_cell $half_cell

    # ------------------------------------------------------------------
    # Whole pair
    # ------------------------------------------------------------------
    mt::start_cell $name
    mt::place $half_cell 0 0
    mt::place $half_cell [expr {2.0 * $centre_x}] $width 180

    # substrate ring, centred on the pair so the turn maps it onto itself
    set right_inner [expr {2.0 * $centre_x - $ring_inner}]
    set ring [tiler::guardring [list $ring_inner -$ring_low $right_inner [expr {$width + $ring_low}]] \
        -width [expr {$ring_high - $ring_low}] -type p -net vss]

    set right [expr {2.0 * $centre_x - $ring_outer}]
    set top   [expr {$width + $ring_high}]
    set pins [dict create \
        tankp [list m2 [expr {2.0 * $centre_x - 0.5}] [expr {$width + $drain_low}] [expr {2.0 * $centre_x}] [expr {$width + $drain_high}]] \
        tankn [list m2 0 [expr {$width + $gate_low}] 0.5 [expr {$width + $gate_high}]] \
        tail  [list m2 0 [expr {$via_low - 0.05}] 0.5 [expr {$via_high + 0.05}]] \
        vss   [list m1 0 [expr {$width + $ring_low}] 0.5 $top]]

    # Each tank pin is placed at the end where its crossing link joins the
    # gate bus to the drain bus. A tankp pin at the left end would let the
    # drain current of A drop along the whole bus before it reached the
    # gates of B, which the nres bench reads as a negative gds.
    foreach pin {tankp tankn tail vss} {
        mt::pin $pin {*}[dict get $pins $pin]
    }
    mt::finish_cell $name

    return [dict create \
        cell     $name \
        bbox     [list [mt::snap $ring_outer] [mt::snap -$ring_high] [mt::snap $right] [mt::snap $top]] \
        pins     $pins \
        tank     {tankp tankn} \
        rings    [list $ring] \
        devices  [dict create A [list tankp tankn tail] B [list tankn tankp tail]] \
        fingers  $fingers \
        width    $width \
        length   $length]
}
