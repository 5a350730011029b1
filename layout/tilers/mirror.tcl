# ------------------------------------------------------------------
# mirror.tcl   Common-centroid lv NMOS current mirror
# ------------------------------------------------------------------

# A unit is two fingers around a shared drain, and neighbouring units
# share their sources. The reference units are spread evenly along the
# row and the row is a palindrome, so both devices have their centroid
# on the centre column. All gates sit on one poly strap below the row,
# which the reference drains join through a Metal2 plate (the diode).
# Output drains rise to a Metal2 bus above the row, and every source
# column runs up in Metal1 into the substrate ring.

# Unit order of the row, R for reference and O for output
proc tiler::mirror_order {reference output} {
    if {$reference < 1 || $output < $reference} {
        error "mirror: needs 1 or more reference units and at least as many output units"
    }
    if {$reference % 2 == 1 && $output % 2 == 1} {
        error "mirror: $reference and $output units are both odd, so no order is symmetric"
    }
    set total [expr {$reference + $output}]
    set order [lrepeat $total O]
    for {set k 0} {$k < $reference / 2} {incr k} {
        set position [expr {int(floor(($k + 0.5) * $total / double($reference)))}]
        lset order $position R
        lset order [expr {$total - 1 - $position}] R
    }
    if {$reference % 2 == 1} {
        lset order [expr {($total - 1) / 2}] R
    }
    if {[llength [lsearch -all $order R]] != $reference} {
        error "mirror: reference units collide in the order $order"
    }
    return $order
}

# Centroid of one device's units, in units from the row centre
proc tiler::mirror_centroid {order device} {
    set positions [lsearch -all $order $device]
    set sum 0.0
    foreach position $positions {
        set sum [expr {$sum + $position}]
    }
    return [expr {$sum / [llength $positions] - ([llength $order] - 1) / 2.0}]
}

proc tiler::mirror {name args} {
    set options [dict merge {-width 2.0 -length 0.5 -reference 1 -output 8 -ring 0.5} $args]
    set width     [dict get $options -width]
    set length    [dict get $options -length]
    set reference [dict get $options -reference]
    set output    [dict get $options -output]
    set ring_width [dict get $options -ring]

    if {$width < 0.6} {
        error "mirror: finger width under 0.6 um leaves no room for the contacts, got $width"
    }
    if {$length < 0.13} {
        error "mirror: gate length under the 0.13 um minimum, got $length"
    }

    # ------------------------------------------------------------------
    # Row plan
    # ------------------------------------------------------------------
    set order [tiler::mirror_order $reference $output]
    foreach device {R O} {
        if {abs([tiler::mirror_centroid $order $device]) > 1e-9} {
            error "mirror: centroid of $device is off the centre in $order"
        }
    }
    set units   [llength $order]
    set pitch   [mt::pitch $length]
    set half    [mt::half_pitch $length]
    set last    [expr {2 * $units + 2}]
    set right_x [expr {$last * $pitch}]
    set edge    [expr {$length / 2.0}]
    set pad     [expr {$mt::column_width / 2.0}]

    lassign $mt::gate_bus  gate_low gate_high
    lassign $mt::drain_bus drain_low drain_high
    lassign $mt::ring_row  ring_low ring_high
    set clearance 0.60

    # The output bus carries the whole output current to a pin at the
    # centre, so it is three times the usual bus width to keep the drop
    # off the output devices' drain voltage.
    set out_high [expr {$drain_low + 1.50}]
    set ring_top [expr {$out_high + 0.30}]

    mt::start_cell $name

    set head_cell  [leaf::gatehead]
    set riser_cell [leaf::drainriser]
    set tie_cell   [leaf::dummytie $length]

    # ------------------------------------------------------------------
    # Columns, fingers and dummies
    # ------------------------------------------------------------------
    mt::finger_row $width $length $last

    # Dummy gates are tied above the row, where no gate strap runs
    mt::place $tie_cell $half $width v
    mt::place $tie_cell [expr {$right_x - $half}] $width 180

    # ------------------------------------------------------------------
    # Gates, one strap below the row
    # ------------------------------------------------------------------
    set first_source $pitch
    set last_source  [expr {($last - 1) * $pitch}]
    mt::rect poly [expr {$first_source - $pad}] -$mt::strap_high \
        [expr {$last_source + $pad}] -$mt::strap_low
    for {set gate 1} {$gate < $last - 1} {incr gate} {
        set x [expr {$gate * $pitch + $half}]
        mt::rect poly [expr {$x - $edge}] -$mt::strap_high [expr {$x + $edge}] 0
    }
    for {set column 1} {$column < $last} {incr column 2} {
        mt::place $head_cell [expr {$column * $pitch}] 0 v
    }

    # ------------------------------------------------------------------
    # Drains
    # ------------------------------------------------------------------
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {(2 + 2 * $unit) * $pitch}]
        if {[lindex $order $unit] eq "R"} {
            mt::place $riser_cell $x 0 v
        } else {
            mt::place $riser_cell $x $width
        }
    }

    # ref plate takes the gate heads and the reference drains
    mt::rect m2 0 -$drain_high $right_x -$gate_low
    mt::rect m2 0 [expr {$width + $drain_low}] $right_x [expr {$width + $out_high}]

    # ------------------------------------------------------------------
    # Sources and outer columns up into the ring
    # ------------------------------------------------------------------
    set source_columns [list 0 $last]
    for {set column 1} {$column < $last} {incr column 2} {
        lappend source_columns $column
    }
    foreach column $source_columns {
        set x [expr {$column * $pitch}]
        mt::rect m1 [expr {$x - $mt::m1_half}] [expr {$width - 0.10}] \
            [expr {$x + $mt::m1_half}] [expr {$width + $ring_top + 0.10}]
    }

    # ------------------------------------------------------------------
    # Ring and pins
    # ------------------------------------------------------------------
    set box [list [expr {-$pad - $clearance}] -$ring_low \
        [expr {$right_x + $pad + $clearance}] [expr {$width + $ring_top}]]
    set ring [tiler::guardring $box -width $ring_width -type p -net vss]
    lassign [dict get $ring outer] outer_left outer_bottom outer_right outer_top

    set middle [expr {$right_x / 2.0}]
    set pins [dict create \
        ref [list m2 [expr {$middle - 0.25}] -$drain_high [expr {$middle + 0.25}] -$gate_low] \
        out [list m2 [expr {$middle - 0.25}] [expr {$width + $drain_low}] \
            [expr {$middle + 0.25}] [expr {$width + $out_high}]] \
        vss [list m1 [expr {$middle - 0.25}] [expr {$width + $ring_top}] \
            [expr {$middle + 0.25}] $outer_top]]
    foreach pin {ref out vss} {
        mt::pin $pin {*}[dict get $pins $pin]
    }
    mt::finish_cell $name

    return [dict create \
        cell      $name \
        bbox      [dict get $ring outer] \
        pins      $pins \
        rings     [list $ring] \
        order     [join $order ""] \
        reference $reference \
        output    $output \
        fingers   [dict create ref [expr {2 * $reference}] out [expr {2 * $output}] dummy 2] \
        width     $width \
        length    $length]
}
