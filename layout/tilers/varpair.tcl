# ------------------------------------------------------------------
# varpair.tcl   Common-cathode svaricap pair tiler
# ------------------------------------------------------------------

# Each segment is one row of two svaricaps, the right one the mirror
# image of the left, so the gates of g1 and of g2 each have their
# centroid on the row's centre. Every gate on the lower bar is g1 and
# every gate on the upper bar is g2; the finger pair is its own image
# under a half turn with g1 and g2 exchanged, so both sides see the same
# wiring. The cathodes of all rows are one net, w.
proc tiler::varpair {name args} {
    set options [dict merge {-width 3.74 -length 0.3 -gates 8 -segments 1 -ring 0.5} $args]
    set width    [dict get $options -width]
    set length   [dict get $options -length]
    set gates    [dict get $options -gates]
    set segments [dict get $options -segments]
    set ring     [dict get $options -ring]
    if {$gates % 2 != 0 || $gates < 2 || $gates > 20} {
        error "a segment needs an even count of 2 to 20 gates a side, got $gates"
    }
    if {$segments < 1} {
        error "a pair needs one segment or more, got $segments"
    }

    set g [tiler::varpair_geometry $width $length $gates $segments]
    dict with g {}
    set end [leaf::varend $width $length]

    mt::start_cell ${name}_tiles

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------
    for {set row 0} {$row < $segments} {incr row} {
        set y [expr {$row * $row_pitch}]
        foreach x [list $left_device $right_device] flip {0 h} {
            mt::place $end $x $y
            for {set index 0} {$index < $nx} {incr index} {
                set cell [tiler::varpair_finger $width $length $nx $index $flip]
                if {$flip eq "0"} {
                    mt::place $cell [expr {$x + $index * $pitch}] $y
                } else {
                    mt::place $cell [expr {$x + ($index + 1) * $pitch}] $y h
                }
            }
            mt::place $end [expr {$x + $nx * $pitch}] $y h
        }

        # bars across the gap between the two varactors
        set gap_left  [expr {$left_device + $nx * $pitch + $end_width}]
        set gap_right [expr {$right_device - $end_width}]
        mt::rect m1 $gap_left [expr {$y + $g2_low}] $gap_right [expr {$y + $g2_high}]
        mt::rect m1 $gap_left [expr {$y + $g1_low}] $gap_right [expr {$y + $g1_high}]

        # cathode strip along the row centre
        set mid [expr {$y + $row_mid}]
        mt::rect m3 [expr {[lindex $columns 0] - 0.2}] [expr {$mid - 0.2}] \
            [expr {[lindex $columns 3] + 0.2}] [expr {$mid + 0.2}]
        foreach x $columns {
            mt::via v2 $x $mid
        }
    }

    # cathode buses joining the rows at both outer columns
    set top_mid [expr {($segments - 1) * $row_pitch + $row_mid}]
    foreach x [list [lindex $columns 0] [lindex $columns 3]] {
        mt::rect m3 [expr {$x - 0.2}] [expr {$row_mid - 0.2}] [expr {$x + 0.2}] [expr {$top_mid + 0.2}]
    }

    # ------------------------------------------------------------------
    # Ring and pins
    # ------------------------------------------------------------------
    set clearance 1.5
    set box [list [expr {$well_left - $clearance}] [expr {$outline_low - $clearance}] \
        [expr {$well_right + $clearance}] [expr {$outline_high + $clearance}]]
    set p_ring [tiler::guardring $box -width $ring -type p -net vss]
    mt::finish_cell ${name}_tiles

    # Magic derives the tabs' pSD, ThickGateOx and nBuLay cell by cell,
    # and in the hierarchy the tab's outer pSD came out short on some
    # rows, so the pair is written flat.
    load ${name}_tiles -silent
    flatten $name
    mt::start_cell $name

    set pins [dict create]
    set gap_mid_low  [expr {($left_device + $nx * $pitch + $end_width + $right_device - $end_width) / 2.0 - 0.4}]
    set gap_mid_high [expr {$gap_mid_low + 0.8}]
    for {set row 0} {$row < $segments} {incr row} {
        set y [expr {$row * $row_pitch}]
        set suffix [expr {$segments == 1 ? "" : "_$row"}]
        dict set pins g1$suffix [mt::snap_box m1 $gap_mid_low [expr {$y + $g1_low}] $gap_mid_high [expr {$y + $g1_high}]]
        dict set pins g2$suffix [mt::snap_box m1 $gap_mid_low [expr {$y + $g2_low}] $gap_mid_high [expr {$y + $g2_high}]]
    }
    dict set pins w [mt::snap_box m3 [expr {[lindex $columns 0] - 0.2}] [expr {$row_mid - 0.2}] \
        [expr {[lindex $columns 0] + 0.2}] [expr {$row_mid + 0.2}]]
    lassign [dict get $p_ring outer] x1 y1 x2 y2
    dict set pins vss [mt::snap_box m1 $x1 $y1 [expr {$x1 + $ring}] [expr {$y1 + $ring}]]
    dict for {pin box} $pins {
        mt::pin $pin {*}$box
    }

    mt::finish_cell $name

    set gate_nets {}
    dict for {pin box} $pins {
        if {[string match g* $pin]} {
            lappend gate_nets $pin
        }
    }
    return [dict create \
        cell     $name \
        bbox     [dict get $p_ring outer] \
        pins     $pins \
        rings    [list $p_ring] \
        devices  [expr {2 * $segments}] \
        nx       $nx \
        segments $segments \
        tank     [lrange $gate_nets 0 1]]
}

# Finger pair leaf at an index of a varactor: the middle one carries the
# substrate tabs, the outer ones stop the bars at the outer gates. A
# mirrored varactor has its leaves flipped, so its left end is the
# leaf's right side.
proc tiler::varpair_finger {width length nx index flip} {
    set first [expr {$index == 0}]
    set last  [expr {$index == $nx - 1}]
    if {$flip ne "0"} {
        lassign [list $first $last] last first
    }
    set trim [lindex {none left right both} [expr {$first + 2 * $last}]]
    return [leaf::varfinger $width $length [expr {$index == $nx / 2}] $trim]
}

# Positions of the rows, varactors and cathode columns, centred on x = 0
proc tiler::varpair_geometry {width length gates segments} {
    set leaf [leaf::var_geometry $width $length]
    set pitch [dict get $leaf pitch]
    set space [dict get $leaf space]
    set nx [expr {$gates / 2}]
    if {$nx > 10} {
        error "the kit's svaricap model takes at most 10 gates a side, got $nx"
    }

    # nBuLay, drawn by Magic over the diffusion, keeps 1.5 um between
    # varactors (NBL.b)
    set end_width 0.5
    set nbl_space 1.5
    set device [expr {$nx * $pitch + 2.0 * $end_width}]
    set row_width [expr {2.0 * $device + $nbl_space}]
    set left_device [mt::snap [expr {-$row_width / 2.0 + $end_width}]]
    set right_device [mt::snap [expr {$left_device + $device + $nbl_space}]]

    set bar_high [dict get $leaf bar_high]
    set bar_low  [dict get $leaf bar_low]
    set row_pitch [mt::snap [expr {$bar_high - $bar_low + 1.8}]]
    set column 0.34
    set columns [list \
        [expr {$left_device - $column}] \
        [expr {$left_device + $nx * $pitch + $column}] \
        [expr {$right_device - $column}] \
        [expr {$right_device + $nx * $pitch + $column}]]
    set well [expr {$end_width + $mt::well_encl}]

    return [dict create \
        pitch        $pitch \
        nx           $nx \
        end_width    $end_width \
        left_device  $left_device \
        right_device $right_device \
        row_pitch    $row_pitch \
        row_mid      [expr {($width - $space) / 2.0}] \
        g2_low       [expr {$width + 0.12}] \
        g2_high      [expr {$width + 0.38}] \
        g1_low       [expr {-$space - 0.38}] \
        g1_high      [expr {-$space - 0.12}] \
        columns      $columns \
        well_left    [expr {$left_device - $well}] \
        well_right   [expr {$right_device + $nx * $pitch + $well}] \
        outline_low  $bar_low \
        outline_high [expr {($segments - 1) * $row_pitch + $bar_high}]]
}
