# ------------------------------------------------------------------
# capbank.tcl   Binary cap_cmim bank of slices in columns
# ------------------------------------------------------------------

# Options of tiler::capbank, which layout/capbank_cells.tcl reads too
namespace eval tiler {
    variable capbank_defaults {-bits 4 -mim 3.5 -switch 14.0 -bars 9 -ring 0.5 -columns 1}
}

# ------------------------------------------------------------------
# Slot plan
# ------------------------------------------------------------------

# Bit 0 sits on the bank's centre in a spine row of its own, and every
# other bit is made of pairs of slots that are each other's image through
# the centre, so every centroid is the centre in both axes. A slot is
# {bit x y}: x in column pitches from the centre, which is a half pitch
# for an even column count, and y in rows from the spine, with rows 1
# to H above it and -1 to -H below. The pairs nearest the spine go to
# the lowest bits. Pairs left over are dummies at the ends of the outer
# columns, and every column ends in a dummy at rows H + 1 and -(H + 1).
# Slots are listed bit 0 first, then pair by pair, the upper slot of a
# pair before its image, then the column-end dummies.
proc tiler::capbank_plan {bits columns} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bits must be a whole number of 1 or more, got $bits"
    }
    set pairs [expr {(1 << ($bits - 1)) - 1}]
    set most  [expr {max(1, $pairs + 1)}]
    if {![string is integer -strict $columns] || $columns < 1 || $columns > $most} {
        error "columns must be a whole number from 1 to $most for $bits bits, got $columns"
    }
    set rows [expr {$pairs == 0 ? 0 : ($pairs + $columns - 1) / $columns}]
    set centre [expr {($columns - 1) / 2.0}]

    # upper slots, nearest the spine first, then left before right
    set upper {}
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column - $centre}]
            lappend upper [list [expr {abs($x)}] $x $row]
        }
    }
    set upper [lsort -index 2 -integer [lsort -index 0 -real [lsort -index 1 -real $upper]]]

    set slots [list {0 0.0 0}]
    set bit 1
    set left [expr {1 << ($bit - 1)}]
    foreach slot $upper {
        lassign $slot distance x row
        if {$bit < $bits} {
            set owner $bit
            incr left -1
            if {$left == 0} {
                incr bit
                set left [expr {1 << ($bit - 1)}]
            }
        } else {
            set owner dummy
        }
        lappend slots [list $owner [expr {$x + 0.0}] $row] [list $owner [expr {-$x + 0.0}] [expr {-$row}]]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column - $centre}]
        lappend slots [list dummy $x [expr {$rows + 1}]] [list dummy $x [expr {-$rows - 1}]]
    }
    return [dict create bits $bits columns $columns rows $rows slots $slots]
}

# Index of every slot within its bit, in plan order, dummies left out
proc tiler::capbank_names {plan} {
    set seen  [dict create]
    set names {}
    foreach slot [dict get $plan slots] {
        set bit [lindex $slot 0]
        if {$bit eq "dummy"} {
            lappend names {}
            continue
        }
        dict incr seen $bit
        lappend names "${bit}_[expr {[dict get $seen $bit] - 1}]"
    }
    return $names
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

# Distances from the slice's axis on the tankp side, in um. The bottom
# plate drops to the switch drain through a via strip as tall as the
# switch, with the MIM 0.85 um past its Via4 (MIM.i), so the plate
# current meets no single via. Outside the MIM come the code tracks,
# the bias resistor bars and the bias tracks. Tracks are 0.3 um Metal3.
# No track carries a plate, so each plate is a net of its slice alone.
proc tiler::capbank_geometry {bits width mim bars} {
    set g [dict create bits $bits width $width mim $mim bars $bars]
    dict set g pitch  [expr {$width + 2.6}]
    dict set g mid    [mt::snap [expr {$width / 2.0}]]
    dict set g bar    [expr {$width - 0.2}]
    set strip_in  2.0
    set strip_out 2.4
    set mim_in  [expr {$strip_out + 0.75}]
    set mim_out [expr {$mim_in + $mim}]
    set code {}
    set bias {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend code [expr {$mim_out + 1.0 + 0.7 * $bit}]
    }
    set first_bar [expr {[lindex $code end] + 1.1}]
    set last_bar  [expr {$first_bar + 0.9 * ($bars - 1)}]

    # The block's inverters sit between the code and bias tracks, and
    # their drain risers must clear every bias track on Metal3.
    set inverters [expr {[lindex $code end] + 1.9}]
    set bias_start [expr {max($last_bar + 0.85, $inverters + 2.5 * ($bits - 1) + 0.3)}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bias [expr {$bias_start + 0.7 * $bit}]
    }
    dict set g code      $code
    dict set g bias      $bias
    dict set g code_end  [expr {[lindex $code end] + 0.2}]
    dict set g first_bar $first_bar
    dict set g last_bar  $last_bar
    dict set g bias_end  [expr {[lindex $bias end] + 0.2}]
    dict set g strip_in  $strip_in
    dict set g strip_out $strip_out
    dict set g mim_in    $mim_in
    dict set g mim_out   $mim_out
    dict set g inverters $inverters
    # dummy top-plate tie, TopVia1 1.2 um off the top-plate contact
    dict set g tie_in    [expr {$mim_out + 1.0}]
    dict set g edge      [expr {max([lindex $bias end] + 0.2, $mim_out + 1.94)}]

    # A band above and one below the spine row hold the Metal4 tracks
    # that join the columns, one a net, code0 up to the top bit and then
    # bias0 up, and over them two TopMetal2 bars that join the tank
    # strips, tankp above tankn, 2.1 um apart. A TopVia2 cut is 1.1 ohm
    # (2.2 ohm at the high-resistance corner), so every crossing of a bar
    # and a strip holds 2 x 2 cuts in a 3.9 um square, for which the
    # strips widen outward in the bands.
    dict set g bar_width 4.4
    dict set g bar_off   3.25
    dict set g tv2_box   3.9
    dict set g band      [expr {max(0.7 * 2 * $bits + 0.3, 11.8)}]
    return $g
}

# Centre lines of the tank bars, {net y} from the upper band down
proc tiler::capbank_bars {g} {
    set pitch [dict get $g pitch]
    set band  [dict get $g band]
    set offset [dict get $g bar_off]
    set upper [expr {$pitch + ($band - 1.25) / 2.0}]
    set lower [expr {$upper - $pitch - $band}]
    return [list tankp [expr {$upper + $offset}] tankn [expr {$upper - $offset}] \
                 tankp [expr {$lower + $offset}] tankn [expr {$lower - $offset}]]
}

# Vertical bands of the straps above the active, relative to the width
proc tiler::capbank_bands {width} {
    return [dict create \
        code [list [expr {$width + 0.42}] [expr {$width + 0.72}]] \
        bias [list [expr {$width + 0.02}] [expr {$width + 0.32}]]]
}

# Height of the Metal4 strap that joins both copies of a bit's bias
# track above the slices
proc tiler::capbank_join {block bit} {
    return [expr {$block + 0.6 + 0.8 * $bit}]
}

# Bottom of the slot in row y, with a band between the spine row and
# each half
proc tiler::capbank_row_y {g row} {
    if {$row == 0} {
        return 0.0
    }
    set sign [expr {$row > 0 ? 1 : -1}]
    return [expr {$row * [dict get $g pitch] + $sign * [dict get $g band]}]
}

# Centre line of band track index (code0 first) above or below the spine
proc tiler::capbank_band_y {g index side} {
    set upper [expr {[dict get $g pitch] - 0.5 + 0.7 * ($index + 1)}]
    if {$side > 0} {
        return $upper
    }
    return [expr {$upper - [dict get $g pitch] - [dict get $g band]}]
}

# Rppd bars side by side from x, step apart, bodies from y up, joined in
# series on Metal1 at the top after an even bar and at the bottom after
# an odd one
proc tiler::capbank_serpentine {bar x y step count} {
    set bar_cell [leaf::rppdbar $bar]
    set low  [expr {$y - 0.27}]
    set high [expr {$y + $bar + 0.27}]
    for {set index 0} {$index < $count} {incr index} {
        set here [expr {$x + $step * $index}]
        mt::place $bar_cell $here $y
        if {$index < $count - 1} {
            set join_y [expr {$index % 2 == 0 ? $high : $low}]
            set next   [expr {$here + $step}]
            mt::rect m1 [expr {min($here, $next) - $mt::m1_head}] [expr {$join_y - 0.18}] \
                [expr {max($here, $next) + $mt::m1_head}] [expr {$join_y + 0.18}]
        }
    }
}

# ------------------------------------------------------------------
# Half slice, tankp side
# ------------------------------------------------------------------

# Drawn at x <= 0 with the active from y = 0 to the width. The slice
# flips it about the axis for the tankn side.
proc tiler::capbank_half {g name} {
    dict with g {}
    set half [mt::half_pitch 0.13]
    set bands [tiler::capbank_bands $width]
    lassign [dict get $bands code] code_low code_high
    lassign [dict get $bands bias] bias_low bias_high

    mt::start_cell $name

    # switch drain column
    mt::place [leaf::sdcolumn $width] -$half 0

    # plate strap out to the bias resistor, under the code tracks
    mt::rect m2 [expr {-$first_bar - 0.15}] [expr {$mid - 0.15}] -$strip_in [expr {$mid + 0.15}]

    # Metal1 fingers out from the drain column, then a via strip up to
    # the bottom plate. The plates of an off switch are in antiphase, so
    # their coupling counts twice in the plate capacitance, and the strip
    # is kept 2 um off the axis. Fingers in place of a solid Metal1 plate
    # halve its area over the substrate for 0.04 ohm.
    set strip_low  0.1
    set strip_high [expr {$width - 0.1}]
    mt::rect m1 -$strip_out $strip_low -$strip_in $strip_high
    for {set y $strip_low} {$y + 0.3 <= $strip_high + 0.001} {set y [expr {$y + 1.0}]} {
        mt::rect m1 -$strip_in $y [expr {-$half + 0.1}] [expr {$y + 0.3}]
    }
    mt::rect m1 -$strip_in [expr {$strip_high - 0.3}] [expr {-$half + 0.1}] $strip_high
    foreach layer {m2 m3 m4} {
        mt::rect $layer -$strip_out $strip_low -$strip_in $strip_high
    }
    mt::rect m5 -$mim_in $strip_low -$strip_in $strip_high
    set via_x [expr {($strip_in + $strip_out) / 2.0}]
    foreach layer {v1 v2 v3 v4} offset {0.0 0.25 0.0 0.25} {
        for {set y [expr {$strip_low + 0.15 + $offset}]} {$y + 0.25 <= $strip_high} {set y [expr {$y + 0.5}]} {
            mt::rect $layer [expr {-$via_x - 0.1}] $y [expr {-$via_x + 0.1}] [expr {$y + 0.2}]
        }
    }

    # code strap to the gate
    mt::rect m2 -$code_end $code_low 0 $code_high

    # bias resistor, a serpentine from the plate to the bias strap
    tiler::capbank_serpentine $bar -$first_bar 0.1 -0.9 $bars
    set low  [expr {0.1 - 0.27}]
    set high [expr {0.1 + $bar + 0.27}]
    mt::rect v1 [expr {-$first_bar - 0.1}] [expr {$low - 0.1}] [expr {-$first_bar + 0.1}] [expr {$low + 0.1}]
    mt::rect m2 [expr {-$first_bar - 0.15}] [expr {$low - 0.15}] [expr {-$first_bar + 0.15}] [expr {$mid + 0.15}]
    mt::rect v1 [expr {-$last_bar - 0.1}] [expr {$high - 0.1}] [expr {-$last_bar + 0.1}] [expr {$high + 0.1}]
    mt::rect m2 -$bias_end $bias_low [expr {-$last_bar + 0.15}] $bias_high

    # MIM
    mt::place [leaf::mimunit $mim $mim] [expr {-$mim_in - $mim / 2.0}] $mid

    mt::finish_cell $name
    return $name
}

# ------------------------------------------------------------------
# Slice, both halves and the switch gate
# ------------------------------------------------------------------
proc tiler::capbank_slice {g name} {
    dict with g {}
    set half_cell [tiler::capbank_half $g ${name}_half]

    mt::start_cell $name
    mt::place $half_cell 0 0
    mt::place $half_cell 0 0 h
    mt::place [leaf::nfinger $width 0.13] 0 0

    # gate contact above the active, with its via to the code strap
    mt::top_gate_contact $width 0.13
    mt::rect v1 -0.1 [expr {$width + 0.47}] 0.1 [expr {$width + 0.67}]

    mt::finish_cell $name
    return $name
}

# ------------------------------------------------------------------
# Dummy ties
# ------------------------------------------------------------------

# Every net of a dummy slice goes to vss on the tap bar above it, and its
# MIM is shorted through a TopVia1 past its edge, so LVS drops every
# device.
proc tiler::capbank_dummy {g x y} {
    dict with g {}
    set bands [tiler::capbank_bands $width]
    lassign [dict get $bands code] code_low code_high
    lassign [dict get $bands bias] bias_low bias_high
    set top_y  [expr {$y + $mid}]
    set cc_low  [expr {$top_y - $mim / 2.0 + 0.2}]
    set cc_high [expr {$top_y + $mim / 2.0 - 0.2}]
    set tap_y   [expr {$y + $width + 1.45}]

    foreach sign {-1 1} {
        set s [expr {double($sign)}]
        tiler::capbank_hrect m2 $x $s 0 $edge [expr {$y + $code_low}] [expr {$y + $code_high}]
        tiler::capbank_hrect m2 $x $s [expr {$first_bar - 0.15}] [expr {$first_bar + 0.15}] \
            [expr {$y + $mid}] [expr {$y + $code_high}]
        tiler::capbank_hrect m2 $x $s [expr {$last_bar - 0.15}] $bias_end \
            [expr {$y + $bias_low}] [expr {$y + $code_high}]

        # up to the tap bar
        set tie_x [expr {$x + $s * ($edge - 0.2)}]
        mt::rect m2 [expr {$tie_x - 0.15}] [expr {$y + $code_low}] [expr {$tie_x + 0.15}] [expr {$tap_y + 0.15}]
        mt::rect v1 [expr {$tie_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tie_x + 0.1}] [expr {$tap_y + 0.1}]

        # top plate to bottom plate
        set via_in  $tie_in
        set via_out [expr {$tie_in + 0.62}]
        tiler::capbank_hrect m6 $x $s [expr {$mim_in + 0.2}] [expr {$via_out + 0.32}] $cc_low $cc_high
        tiler::capbank_hrect m5 $x $s [expr {$mim_out}] [expr {$via_out + 0.1}] \
            [expr {$top_y - 0.41}] [expr {$top_y + 0.41}]
        tiler::capbank_hrect v5 $x $s $via_in $via_out [expr {$top_y - 0.31}] [expr {$top_y + 0.31}]
    }
}

# Box between distances d1 and d2 from the axis at x on one side
proc tiler::capbank_hrect {layer x sign d1 d2 y1 y2} {
    set x1 [expr {$x + $sign * $d1}]
    set x2 [expr {$x + $sign * $d2}]
    mt::rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------
proc tiler::capbank {name args} {
    set options [dict merge $tiler::capbank_defaults $args]
    set bits    [dict get $options -bits]
    set mim     [dict get $options -mim]
    set switch  [dict get $options -switch]
    set bars    [dict get $options -bars]
    set ring    [dict get $options -ring]
    set columns [dict get $options -columns]
    foreach {what value} [list "unit MIM size" $mim "unit switch width" $switch] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what must be positive, got $value"
        }
    }
    if {![string is integer -strict $bars] || $bars < 1 || $bars % 2 == 0} {
        error "the bias resistor needs an odd count of bars, got $bars"
    }
    # A TopVia2 on the bus needs 1.9 um of TopMetal1, and the bus is
    # the MIM less 0.2 um a side.
    if {$mim < 2.3} {
        error "unit MIM size must be 2.3 um or more for the TopVia2 on its bus, got $mim"
    }

    set plan  [tiler::capbank_plan $bits $columns]
    set names [tiler::capbank_names $plan]
    set rows  [dict get $plan rows]
    set g [tiler::capbank_geometry $bits $switch $mim $bars]
    dict with g {}
    set bands [tiler::capbank_bands $width]
    lassign [dict get $bands code] code_low code_high
    lassign [dict get $bands bias] bias_low bias_high
    set column_pitch [expr {2.0 * $edge + 1.0}]
    set slice_cell [tiler::capbank_slice $g ${name}_slice]

    set clearance 0.6
    set first_x  [expr {-($columns - 1) / 2.0 * $column_pitch}]
    set last_x   [expr {-$first_x}]
    set ring_in  [expr {$last_x + $edge + $clearance}]
    set ring_x   [expr {$edge + $clearance + $ring / 2.0}]
    set top_row  [expr {$rows + 1}]
    set bottom_y [tiler::capbank_row_y $g -$top_row]
    set block    [expr {[tiler::capbank_row_y $g $top_row] + $pitch}]

    # The block is drawn first, over the leftmost column, as a cell of
    # its own so that it keeps its distances to the ring.
    mt::start_cell ${name}_block
    set block_result [tiler::capbank_block $g $block $ring_x]
    mt::finish_cell ${name}_block
    set top [dict get $block_result top]

    mt::start_cell $name
    mt::place ${name}_block $first_x 0

    # ------------------------------------------------------------------
    # Slices and dummies
    # ------------------------------------------------------------------

    # A p+ tap across the bank above every row keeps each switch within
    # the 20 um of LU.b, which the ring alone misses.
    set tap_cell [leaf::tapbar p [expr {2.0 * $ring_in}] 0.5 horizontal]
    for {set row -$top_row} {$row <= $top_row} {incr row} {
        set y [tiler::capbank_row_y $g $row]
        mt::place $tap_cell -$ring_in [expr {$y + $width + 1.2}]
    }

    set real {}
    foreach slot [dict get $plan slots] slot_name $names {
        lassign $slot bit column row
        set x [expr {$column * $column_pitch}]
        set y [tiler::capbank_row_y $g $row]
        mt::place $slice_cell $x $y
        if {$bit eq "dummy"} {
            tiler::capbank_dummy $g $x $y
            continue
        }
        lappend real [list $bit $x $y]

        foreach sign {-1 1} {
            set s [expr {double($sign)}]
            mt::via v2 [expr {$x + $s * [lindex $code $bit]}] [expr {$y + ($code_low + $code_high) / 2.0}]
            mt::via v2 [expr {$x + $s * [lindex $bias $bit]}] [expr {$y + ($bias_low + $bias_high) / 2.0}]
        }

        # Each plate is named on a piece of its strap, which the rc
        # extraction then keeps as the node that benches probe.
        foreach sign {-1 1} prefix {pp pn} {
            set label_x [expr {$x + $sign * ($strip_out + 0.35)}]
            box values [mt::snap [expr {$label_x - 0.15}]] [mt::snap [expr {$y + $mid - 0.15}]] \
                [mt::snap [expr {$label_x + 0.15}]] [mt::snap [expr {$y + $mid + 0.15}]]
            paint m2
            label $prefix$slot_name c m2
        }
    }

    # ------------------------------------------------------------------
    # Code and bias tracks
    # ------------------------------------------------------------------

    # Every column carries a code and a bias track of every bit on both
    # sides. With one column they run through the spine. With more, each
    # half of a column ends at a band of Metal4 tracks beside the spine,
    # and the tracks of bit 0's slice cross the spine between the bands.
    set track_bottom [expr {$bottom_y - 0.5}]
    set dummy_top    [expr {[tiler::capbank_row_y $g $top_row] + $pitch - 0.5}]
    set lower_end    [expr {[tiler::capbank_band_y $g [expr {2 * $bits - 1}] -1] + 0.2}]
    set upper_start  [expr {[tiler::capbank_band_y $g 0 1] - 0.2}]
    # Each span is {x from to block}. The upper half of the leftmost
    # column runs into the block, its code tracks to the pins and its
    # bias tracks to their joins.
    set spans {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$first_x + $column * $column_pitch}]
        set block_column [expr {$column == 0}]
        set upper_to [expr {$block_column ? $top : $dummy_top}]
        if {$columns == 1} {
            lappend spans [list $x $track_bottom $upper_to $block_column]
        } else {
            lappend spans [list $x $track_bottom $lower_end 0] [list $x $upper_start $upper_to $block_column]
        }
    }
    if {$columns > 1} {
        lappend spans [list 0.0 [expr {[tiler::capbank_band_y $g 0 -1] - 0.2}] \
                           [expr {[tiler::capbank_band_y $g [expr {2 * $bits - 1}] 1] + 0.2}] 0]
    }
    foreach span $spans {
        lassign $span x from to block_column
        foreach sign {-1 1} {
            set s [expr {double($sign)}]
            for {set bit 0} {$bit < $bits} {incr bit} {
                set c [lindex $code $bit]
                set b [lindex $bias $bit]
                set bias_to [expr {$block_column ? [tiler::capbank_join $block $bit] + 0.2 : $to}]
                tiler::capbank_hrect m3 $x $s [expr {$c - 0.15}] [expr {$c + 0.15}] $from $to
                tiler::capbank_hrect m3 $x $s [expr {$b - 0.15}] [expr {$b + 0.15}] $from $bias_to
            }
        }
    }

    # bands, with a via wherever a track of the same net crosses
    if {$columns > 1} {
        set band_left  [expr {$first_x - [lindex $bias end] - 0.2}]
        set band_right [expr {$last_x + [lindex $bias end] + 0.2}]
        set track_xs [list 0.0]
        for {set column 0} {$column < $columns} {incr column} {
            lappend track_xs [expr {$first_x + $column * $column_pitch}]
        }
        set track_xs [lsort -unique -real $track_xs]
        foreach side {-1 1} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                foreach index [list $bit [expr {$bits + $bit}]] offset [list [lindex $code $bit] [lindex $bias $bit]] {
                    set y [tiler::capbank_band_y $g $index $side]
                    mt::rect m4 $band_left [expr {$y - 0.15}] $band_right [expr {$y + 0.15}]
                    foreach x $track_xs {
                        mt::via v3 [expr {$x - $offset}] $y
                        mt::via v3 [expr {$x + $offset}] $y
                    }
                }
            }
        }
    }

    # ------------------------------------------------------------------
    # Tank bus
    # ------------------------------------------------------------------

    # A TopMetal1 strip runs over each column's MIMs on either side, 2.6 um
    # past its end MIMs, so the end slices see the strip over their bottom
    # plates as the inner ones do, and at least across both bands. The
    # TopMetal2 bars in the bands join the strips and stay off the spine
    # row, so bit 0's slice has no bar over its plates.
    set bars [tiler::capbank_bars $g]
    set bar_ys [lmap {net bar_y} $bars {set bar_y}]
    set bar_low  [expr {[tcl::mathfunc::min {*}$bar_ys] - $bar_width / 2.0}]
    set bar_high [expr {[tcl::mathfunc::max {*}$bar_ys] + $bar_width / 2.0}]
    set strips {}
    set strip_runs {}
    set column_ys [dict create]
    foreach slot $real {
        lassign $slot bit slot_x slot_y
        dict lappend column_ys $slot_x $slot_y
    }
    dict for {slot_x ys} $column_ys {
        set low  [expr {min([tcl::mathfunc::min {*}$ys] + $mid - $mim / 2.0 - 2.6, $bar_low)}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + $mid + $mim / 2.0 + 2.6, $bar_high)}]
        lappend strips [list $slot_x $low $high]
        set wide_out [expr {max($mim_out - 0.2, $mim_in + 0.2 + $tv2_box)}]
        foreach sign {-1.0 1.0} {
            tiler::capbank_hrect m6 $slot_x $sign [expr {$mim_in + 0.2}] [expr {$mim_out - 0.2}] $low $high
            foreach {net bar_y} $bars {
                tiler::capbank_hrect m6 $slot_x $sign [expr {$mim_in + 0.2}] $wide_out \
                    [expr {$bar_y - $bar_width / 2.0}] [expr {$bar_y + $bar_width / 2.0}]
            }
        }

        # farthest point of the strip from a bar of its own net
        foreach net {tankp tankn} {
            set own {}
            foreach {bar_net bar_y} $bars {
                if {$bar_net eq $net} {
                    lappend own $bar_y
                }
            }
            lassign [lsort -real $own] lower upper
            lappend strip_runs [expr {$lower - $low}] [expr {$high - $upper}] [expr {($upper - $lower) / 2.0}]
        }
    }
    set strip_centre [expr {$mim_in + $mim / 2.0}]
    set bar_left  [expr {$first_x - $mim_out - 1.0}]
    set bar_right [expr {$last_x + $mim_out + 1.0}]
    set half_bar  [expr {$bar_width / 2.0}]
    foreach {net bar_y} $bars {
        set sign [expr {$net eq "tankp" ? -1 : 1}]
        mt::rect m7 $bar_left [expr {$bar_y - $half_bar}] $bar_right [expr {$bar_y + $half_bar}]
        foreach strip $strips {
            set via_x [expr {[lindex $strip 0] + $sign * ($mim_in + 0.2 + $tv2_box / 2.0)}]
            set half_via [expr {$tv2_box / 2.0}]
            mt::rect v6 [expr {$via_x - $half_via}] [expr {$bar_y - $half_via}] \
                [expr {$via_x + $half_via}] [expr {$bar_y + $half_via}]
        }
    }

    # ------------------------------------------------------------------
    # Ring and pins
    # ------------------------------------------------------------------
    set box [list -$ring_in [expr {$bottom_y - 0.5 - $clearance}] $ring_in [expr {$top + $clearance}]]
    set p_ring [tiler::guardring $box -width $ring -type p -net vss]

    set pins [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set c [expr {$first_x - [lindex $code $bit]}]
        dict set pins code$bit [mt::snap_box m3 [expr {$c - 0.15}] [expr {$top - 0.6}] [expr {$c + 0.15}] $top]
    }
    lassign $bars - tankp_y - tankn_y
    dict set pins tankp [mt::snap_box m7 $bar_left [expr {$tankp_y - $half_bar}] \
                             [expr {$bar_left + $bar_width}] [expr {$tankp_y + $half_bar}]]
    dict set pins tankn [mt::snap_box m7 [expr {$bar_right - $bar_width}] [expr {$tankn_y - $half_bar}] \
                             $bar_right [expr {$tankn_y + $half_bar}]]

    # bars that carry the tank pins, which a bus may join anywhere
    set pin_bars [dict create]
    foreach net {tankp tankn} bar_y [list $tankp_y $tankn_y] {
        dict set pin_bars $net [mt::snap_box m7 $bar_left [expr {$bar_y - $half_bar}] \
                                    $bar_right [expr {$bar_y + $half_bar}]]
    }

    lassign [dict get $block_result vdd] layer x1 y1 x2 y2
    dict set pins vdd [mt::snap_box $layer [expr {$x1 + $first_x}] $y1 [expr {$x2 + $first_x}] $y2]
    lassign [dict get $p_ring outer] x1 y1 x2 y2
    dict set pins vss [mt::snap_box m1 $x1 $y1 [expr {$x1 + $ring}] [expr {$y1 + $ring}]]
    dict for {pin box} $pins {
        mt::pin $pin {*}$box
    }

    mt::finish_cell $name

    # Tank leads, from a pin along its bar to the farthest strip, and
    # along a strip from its nearest bar to its farthest point
    set farthest [expr {($last_x - $strip_centre) - ($bar_left + $bar_width / 2.0)}]
    set leads [list \
        [dict create layer TopMetal2 length [mt::snap $farthest] width $bar_width \
             spacing [mt::snap [expr {2.0 * $bar_off - $bar_width}]]] \
        [dict create layer TopMetal1 length [mt::snap [tcl::mathfunc::max {*}$strip_runs]] \
             width [mt::snap [expr {$mim - 0.4}]] spacing [mt::snap [expr {2.0 * $mim_in + 0.4}]]]]

    return [dict create \
        cell    $name \
        bbox    [dict get $p_ring outer] \
        pins    $pins \
        bars    $pin_bars \
        rings   [list $p_ring] \
        columns $columns \
        slots   [dict get $plan slots] \
        leads   $leads \
        tank    {tankp tankn}]
}

# ------------------------------------------------------------------
# Bias block: half-rail inverters and the divider
# ------------------------------------------------------------------

# Inverters on the tankp side between the code and bias tracks, their
# outputs joined to both copies of each bias track on Metal4. The
# divider is two serpentines on the tankn side, joined at vmid.
proc tiler::capbank_block {g block ring_x} {
    dict with g {}
    set half [mt::half_pitch 0.13]
    set gate [expr {0.13 / 2.0}]
    set pad  [expr {$mt::column_width / 2.0}]
    set cut  [expr {$mt::cont / 2.0}]

    # bias joins on Metal4
    for {set bit 0} {$bit < $bits} {incr bit} {
        set b [lindex $bias $bit]
        set y [tiler::capbank_join $block $bit]
        mt::rect m4 [expr {-$b - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
        mt::via v3 -$b $y
        mt::via v3 $b $y
    }

    # inverters
    set nmos_y [expr {$block + 4.0 + 0.6 * $bits}]
    set pmos_y [expr {$nmos_y + 2.7}]
    set start  $inverters
    set vss_y  [expr {$nmos_y + 0.5}]
    set vmid_y [expr {$pmos_y + 0.5}]
    set xs {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {-$start - 2.5 * $bit}]
        lappend xs $x
        mt::finger_row 1.0 0.13 1 [expr {$x - $half}] $nmos_y
        mt::finger_row 1.0 0.13 1 [expr {$x - $half}] $pmos_y p

        # shared gate, contacted below the NMOS
        set gate_y [expr {$nmos_y - 0.9 - 0.6 * $bit}]
        mt::rect poly [expr {$x - $gate}] [expr {$gate_y + 0.15}] [expr {$x + $gate}] $nmos_y
        mt::rect poly [expr {$x - $gate}] [expr {$nmos_y + 1.0}] [expr {$x + $gate}] $pmos_y
        mt::rect poly [expr {$x - $pad}] [expr {$gate_y - 0.15}] [expr {$x + $pad}] [expr {$gate_y + 0.15}]
        mt::rect pc [expr {$x - $cut}] [expr {$gate_y - $cut}] [expr {$x + $cut}] [expr {$gate_y + $cut}]
        mt::rect m1 [expr {$x - 0.13}] [expr {$gate_y - 0.19}] [expr {$x + 0.13}] [expr {$gate_y + 0.19}]
        mt::rect v1 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
        set c [lindex $code $bit]
        mt::rect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {-$c + 0.2}] [expr {$gate_y + 0.15}]
        mt::via v2 -$c $gate_y

        # drains joined, output down to the bias join
        set drain [expr {$x + $half}]
        mt::rect m1 [expr {$drain - $mt::m1_half}] [expr {$nmos_y + 0.9}] \
            [expr {$drain + $mt::m1_half}] [expr {$pmos_y + 0.1}]
        set riser_y [expr {$nmos_y + 1.6}]
        mt::rect v1 [expr {$drain - 0.1}] [expr {$riser_y - 0.1}] [expr {$drain + 0.1}] [expr {$riser_y + 0.1}]
        mt::via v2 $drain $riser_y
        set join_y [tiler::capbank_join $block $bit]
        mt::rect m3 [expr {$drain - 0.15}] [expr {$join_y - 0.15}] [expr {$drain + 0.15}] $riser_y
        mt::via v3 $drain $join_y

        # sources
        set source [expr {$x - $half}]
        mt::rect v1 [expr {$source - 0.1}] [expr {$vss_y - 0.1}] [expr {$source + 0.1}] [expr {$vss_y + 0.1}]
        mt::rect v1 [expr {$source - 0.1}] [expr {$vmid_y - 0.1}] [expr {$source + 0.1}] [expr {$vmid_y + 0.1}]
    }
    set left  [expr {[lindex $xs end] - 1.0}]
    set right [expr {[lindex $xs 0] + 1.0}]

    # vss rail to the ring
    mt::rect m2 [expr {-$ring_x - 0.2}] [expr {$vss_y - 0.15}] [expr {$right - 0.5}] [expr {$vss_y + 0.15}]
    mt::rect v1 [expr {-$ring_x - 0.1}] [expr {$vss_y - 0.1}] [expr {-$ring_x + 0.1}] [expr {$vss_y + 0.1}]

    # n-well and its tap on vmid
    set tap_y [expr {$pmos_y + 1.9}]
    mt::rect nwell [expr {$left - 0.5}] [expr {$pmos_y - 0.4}] [expr {$right + 0.5}] [expr {$tap_y + 0.8}]
    mt::place [leaf::tapbar n [expr {$right - $left}] 0.5 horizontal] $left $tap_y
    set tap_via [expr {$right - 0.4}]
    mt::rect v1 [expr {$tap_via - 0.1}] [expr {$tap_y + 0.15}] [expr {$tap_via + 0.1}] [expr {$tap_y + 0.35}]
    mt::rect m2 [expr {$tap_via - 0.15}] [expr {$vmid_y - 0.15}] [expr {$tap_via + 0.15}] [expr {$tap_y + 0.4}]

    # divider on the tankn side, vdd to vmid in the lower row and vmid
    # to vss in the upper row, which runs back from right to left
    set first [expr {[lindex $code end] + 1.2}]
    set last  [expr {$first + 0.9 * ($bars - 1)}]
    set rows  [list [expr {$tap_y + 2.0}] [expr {$tap_y + 2.0 + $bar + 1.2}]]
    tiler::capbank_serpentine $bar $first [lindex $rows 0] 0.9 $bars
    tiler::capbank_serpentine $bar $last [lindex $rows 1] -0.9 $bars
    lassign $rows lower upper
    set vdd_y   [expr {$lower - 0.27}]
    set join_y  [expr {$lower + $bar + 0.27}]
    set vss_top [expr {$upper + $bar + 0.27}]

    # vmid between the rows, and down to the rail
    mt::rect m1 [expr {$last - $mt::m1_head}] $join_y [expr {$last + $mt::m1_head}] [expr {$upper - 0.27}]
    mt::rect v1 [expr {$last - 0.1}] [expr {$join_y - 0.1}] [expr {$last + 0.1}] [expr {$join_y + 0.1}]
    mt::rect m2 [expr {[lindex $xs end] - $half - 0.15}] [expr {$vmid_y - 0.15}] [expr {$last + 0.15}] [expr {$vmid_y + 0.15}]
    mt::rect m2 [expr {$last - 0.15}] [expr {$vmid_y - 0.15}] [expr {$last + 0.15}] [expr {$join_y + 0.15}]

    # vss end up to the ring
    set top [expr {$vss_top + 0.5}]
    mt::rect m1 [expr {$first - $mt::m1_head}] $vss_top [expr {$first + $mt::m1_head}] [expr {$top + 0.6 + 0.25}]

    return [dict create top $top vdd \
        [mt::snap_box m1 [expr {$first - $mt::m1_head}] [expr {$vdd_y - 0.18}] [expr {$first + $mt::m1_head}] [expr {$vdd_y + 0.18}]]]
}

# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

# Subcircuit of a bank with every plate a net of its slice, pp and pn
# with the bit and the slice's index within the bit, as
# tiler::capbank_names counts them in the layout
proc tiler::capbank_netlist {name bits mim switch bars} {
    set body  [format %g [expr {round($bars * ($switch - 0.2) * 1000) / 1000.0}]]
    set side  [format %g $mim]
    set width [format %g $switch]
    set codes {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend codes code$bit
    }

    set lines [list ".subckt $name tankp tankn [join $codes] vdd vss"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set count [expr {1 << $bit}]
        lappend lines "" "* bit $bit, $count [expr {$count == 1 ? "slice" : "slices"}]"
        for {set index 0} {$index < $count} {incr index} {
            set slice ${bit}_$index
            lappend lines \
                "XCP$slice tankp pp$slice cap_cmim w=${side}u l=${side}u" \
                "XCN$slice tankn pn$slice cap_cmim w=${side}u l=${side}u" \
                "XMS$slice pp$slice code$bit pn$slice vss sg13_lv_nmos w=${width}u l=0.13u ng=1" \
                "XRP$slice pp$slice bias$bit vss rppd w=0.5u l=${body}u" \
                "XRN$slice pn$slice bias$bit vss rppd w=0.5u l=${body}u"
        }
    }
    lappend lines "" "* code complements at half rail"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines \
            "XMN$bit bias$bit code$bit vss vss sg13_lv_nmos w=1u l=0.13u ng=1" \
            "XMP$bit bias$bit code$bit vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1"
    }
    lappend lines "" "* half-rail bias" \
        "XRT vdd vmid vss rppd w=0.5u l=${body}u" \
        "XRB vmid vss vss rppd w=0.5u l=${body}u" \
        ".ends $name"
    return [join $lines \n]
}
