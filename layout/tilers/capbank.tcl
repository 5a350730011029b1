# ------------------------------------------------------------------
# capbank.tcl   Binary cap_cmim bank of mirrored unit slices
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Slice plan
# ------------------------------------------------------------------

# Bit of every slice position from bottom to top, dummies left out. Bit
# k holds 2^k slices in two equal groups on either side of the centre
# slice, which is bit 0, so every centroid is the centre. Each bit's
# plate track then spans 2^(k+1) - 1 pitches, one less than twice its
# slices, and a half pitch more at each end makes its length scale with
# weight.
proc tiler::capbank_plan {bits mim switch} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bits must be a whole number of 1 or more, got $bits"
    }
    foreach {what value} [list "unit MIM size" $mim "unit switch width" $switch] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what must be positive, got $value"
        }
    }
    set outer {}
    for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
        lappend outer {*}[lrepeat [expr {1 << ($bit - 1)}] $bit]
    }
    return [concat $outer 0 [lreverse $outer]]
}

# Track span of each bit, in pitches from the bottom of position 0 (the
# lower dummy)
proc tiler::capbank_spans {order} {
    set spans {}
    set bits [expr {[tcl::mathfunc::max {*}$order] + 1}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set first [expr {[lsearch -exact $order $bit] + 1}]
        set last  [expr {[lindex [lsearch -exact -all $order $bit] end] + 1}]
        lappend spans $bit [list [expr {$first - 0.5}] [expr {$last + 1.5}]]
    }
    return $spans
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

# Distances from the mirror axis on the tankp side, in um. The bottom
# plate drops to the switch drain through a via strip as tall as the
# switch, with the MIM 0.85 um past its Via4 (MIM.i), so the plate
# current meets no single via. Outside the MIM come the code tracks, then
# the plate tracks, each between two vss shield tracks so that every one
# sees the same neighbours over its whole length, then the bias resistor
# bars and the bias tracks. Tracks are 0.3 um Metal3.
proc tiler::capbank_geometry {bits width mim bars} {
    set g [dict create bits $bits width $width mim $mim bars $bars]
    dict set g pitch  [expr {$width + 2.6}]
    dict set g mid    [mt::snap [expr {$width / 2.0}]]
    dict set g bar    [expr {$width - 0.2}]
    set mim_in  1.7
    set mim_out [expr {$mim_in + $mim}]
    set code {}
    set shield {}
    set plate {}
    set bias {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend code [expr {$mim_out + 1.0 + 0.7 * $bit}]
    }
    set first_shield [expr {[lindex $code end] + 0.9}]
    for {set bit 0} {$bit <= $bits} {incr bit} {
        lappend shield [expr {$first_shield + 1.8 * $bit}]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend plate [expr {$first_shield + 0.9 + 1.8 * $bit}]
    }
    set first_bar [expr {[lindex $shield end] + 1.1}]
    set last_bar  [expr {$first_bar + 0.9 * ($bars - 1)}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bias [expr {$last_bar + 0.85 + 0.7 * $bit}]
    }
    dict set g code      $code
    dict set g shield    $shield
    dict set g plate     $plate
    dict set g bias      $bias
    dict set g code_end  [expr {[lindex $code end] + 0.2}]
    dict set g first_bar $first_bar
    dict set g last_bar  $last_bar
    dict set g bias_end  [expr {[lindex $bias end] + 0.2}]
    dict set g mim_in    $mim_in
    dict set g mim_out   $mim_out
    # dummy top-plate tie, TopVia1 1.2 um off the top-plate contact
    dict set g tie_in    [expr {$mim_out + 1.0}]
    dict set g edge      [expr {max([lindex $bias end] + 0.2, $mim_out + 1.94)}]
    return $g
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

    # plate strap out to the tracks and the bias resistor
    mt::rect m2 [expr {-$first_bar - 0.15}] [expr {$mid - 0.15}] -$mt::strip_in [expr {$mid + 0.15}]

    # Metal1 out from the drain column, then a via strip up to the bottom
    # plate. Keeping Metal2 to Metal5 0.55 um off the axis holds the
    # plate-to-plate coupling, which bridges an off switch, to the facing
    # drain and source columns.
    set strip_low  0.1
    set strip_high [expr {$width - 0.1}]
    mt::rect m1 -$mt::strip_out $strip_low [expr {-$half + 0.1}] $strip_high
    foreach layer {m2 m3 m4} {
        mt::rect $layer -$mt::strip_out $strip_low -$mt::strip_in $strip_high
    }
    mt::rect m5 -$mim_in $strip_low -$mt::strip_in $strip_high
    set via_x [expr {($mt::strip_in + $mt::strip_out) / 2.0}]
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

# Every net of a dummy slice goes to vss on the ring, and its MIM is
# shorted through a TopVia1 past its edge, so LVS drops every device.
proc tiler::capbank_dummy {g y ring_x} {
    dict with g {}
    set bands [tiler::capbank_bands $width]
    lassign [dict get $bands code] code_low code_high
    lassign [dict get $bands bias] bias_low bias_high
    set top_y  [expr {$y + $mid}]
    set cc_low  [expr {$top_y - $mim / 2.0 + 0.2}]
    set cc_high [expr {$top_y + $mim / 2.0 - 0.2}]

    foreach sign {-1 1} {
        set s [expr {double($sign)}]
        tiler::capbank_hrect m2 $s 0 [expr {$ring_x + 0.2}] [expr {$y + $code_low}] [expr {$y + $code_high}]
        tiler::capbank_hrect m2 $s [expr {$first_bar - 0.15}] [expr {$first_bar + 0.15}] \
            [expr {$y + $mid}] [expr {$y + $code_high}]
        tiler::capbank_hrect m2 $s [expr {$last_bar - 0.15}] $bias_end \
            [expr {$y + $bias_low}] [expr {$y + $code_high}]
        set via_x [expr {$s * $ring_x}]
        mt::rect v1 [expr {$via_x - 0.1}] [expr {$y + $code_low + 0.05}] \
            [expr {$via_x + 0.1}] [expr {$y + $code_low + 0.25}]

        # top plate to bottom plate
        set via_in  $tie_in
        set via_out [expr {$tie_in + 0.62}]
        tiler::capbank_hrect m6 $s [expr {$mim_in + 0.2}] [expr {$via_out + 0.32}] $cc_low $cc_high
        tiler::capbank_hrect m5 $s [expr {$mim_out}] [expr {$via_out + 0.1}] \
            [expr {$top_y - 0.41}] [expr {$top_y + 0.41}]
        tiler::capbank_hrect v5 $s $via_in $via_out [expr {$top_y - 0.31}] [expr {$top_y + 0.31}]
    }
}

# Box between distances d1 and d2 from the axis on one side
proc tiler::capbank_hrect {layer sign d1 d2 y1 y2} {
    set x1 [expr {$sign * $d1}]
    set x2 [expr {$sign * $d2}]
    mt::rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------
proc tiler::capbank {name args} {
    set options [dict merge {-bits 4 -mim 3.5 -switch 14.0 -bars 9 -ring 0.5} $args]
    set bits   [dict get $options -bits]
    set mim    [dict get $options -mim]
    set switch [dict get $options -switch]
    set bars   [dict get $options -bars]
    set ring   [dict get $options -ring]
    if {$bars % 2 == 0} {
        error "the bias resistor needs an odd count of bars, got $bars"
    }

    set order [tiler::capbank_plan $bits $mim $switch]
    set spans [tiler::capbank_spans $order]
    set g [tiler::capbank_geometry $bits $switch $mim $bars]
    dict with g {}
    set count [llength $order]
    set bands [tiler::capbank_bands $width]
    lassign [dict get $bands code] code_low code_high
    lassign [dict get $bands bias] bias_low bias_high
    set slice_cell [tiler::capbank_slice $g ${name}_slice]

    mt::start_cell $name

    # ------------------------------------------------------------------
    # Slices, dummies at both ends
    # ------------------------------------------------------------------
    set clearance 0.6
    set ring_in  [expr {$edge + $clearance}]
    set ring_x   [expr {$ring_in + $ring / 2.0}]

    # A p+ tap across the bank above every slice keeps each switch
    # within the 20 um of LU.b, which the ring alone misses.
    set tap_cell [leaf::tapbar p [expr {2.0 * $ring_in}] 0.5 horizontal]
    for {set position 0} {$position <= $count + 1} {incr position} {
        set y [expr {$position * $pitch}]
        mt::place $slice_cell 0 $y
        mt::place $tap_cell -$ring_in [expr {$y + $width + 1.2}]
    }

    # the block above the upper dummy
    set block    [expr {($count + 2) * $pitch}]

    # ------------------------------------------------------------------
    # Bias block
    # ------------------------------------------------------------------
    set block_result [tiler::capbank_block $g $block $ring_x]
    set top [dict get $block_result top]

    # ------------------------------------------------------------------
    # Tracks and taps
    # ------------------------------------------------------------------
    set track_low [expr {$pitch - 0.5}]
    foreach sign {-1 1} {
        set s [expr {double($sign)}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set c [lindex $code $bit]
            set b [lindex $bias $bit]
            set p [lindex $plate $bit]
            lassign [dict get $spans $bit] from to
            tiler::capbank_hrect m3 $s [expr {$c - 0.15}] [expr {$c + 0.15}] $track_low $top
            tiler::capbank_hrect m3 $s [expr {$b - 0.15}] [expr {$b + 0.15}] $track_low \
                [expr {[tiler::capbank_join $block $bit] + 0.2}]
            tiler::capbank_hrect m3 $s [expr {$p - 0.15}] [expr {$p + 0.15}] \
                [expr {$from * $pitch - 0.5}] [expr {$to * $pitch - 0.5}]

            # The label names the plate net at the track's centre, which
            # the rc extraction then keeps as the piece that benches probe.
            # Unlabelled, the name fell on one end slice's bottom plate.
            set centre [expr {($from + $to) / 2.0 * $pitch - 0.5}]
            set x [expr {$s * $p}]
            box values [mt::snap [expr {$x - 0.15}]] [mt::snap [expr {$centre - 0.15}]] \
                [mt::snap [expr {$x + 0.15}]] [mt::snap [expr {$centre + 0.15}]]
            label [expr {$sign < 0 ? "pp$bit" : "pn$bit"}] c m3
        }

        # shields, tied to vss at every tap bar
        foreach track $shield {
            tiler::capbank_hrect m3 $s [expr {$track - 0.15}] [expr {$track + 0.15}] -0.5 [expr {$block - 0.5}]
            for {set position 0} {$position <= $count + 1} {incr position} {
                set y [expr {$position * $pitch + $width + 1.45}]
                mt::via v1 [expr {$s * $track}] $y
                mt::via v2 [expr {$s * $track}] $y
            }
        }

        for {set position 1} {$position <= $count} {incr position} {
            set bit [lindex $order [expr {$position - 1}]]
            set y [expr {$position * $pitch}]
            mt::via v2 [expr {$s * [lindex $code $bit]}] [expr {$y + ($code_low + $code_high) / 2.0}]
            mt::via v2 [expr {$s * [lindex $plate $bit]}] [expr {$y + $mid}]
            mt::via v2 [expr {$s * [lindex $bias $bit]}] [expr {$y + ($bias_low + $bias_high) / 2.0}]
        }
    }

    # Tank buses over the top-plate contacts. They run 2.6 um past the
    # end MIMs, so the end slices see the bus over their bottom plates as
    # the inner ones do.
    set bus_low  [expr {$pitch + $mid - $mim / 2.0 - 2.6}]
    set bus_high [expr {$count * $pitch + $mid + $mim / 2.0 + 2.6}]
    tiler::capbank_hrect m6 -1.0 [expr {$mim_in + 0.2}] [expr {$mim_out - 0.2}] $bus_low $bus_high
    tiler::capbank_hrect m6 1.0 [expr {$mim_in + 0.2}] [expr {$mim_out - 0.2}] $bus_low $bus_high

    foreach position [list 0 [expr {$count + 1}]] {
        tiler::capbank_dummy $g [expr {$position * $pitch}] $ring_x
    }

    # ------------------------------------------------------------------
    # Ring and pins
    # ------------------------------------------------------------------
    set box [list -$ring_in [expr {-0.5 - $clearance}] $ring_in [expr {$top + $clearance}]]
    set p_ring [tiler::guardring $box -width $ring -type p -net vss]

    set pins [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set c [lindex $code $bit]
        dict set pins code$bit [mt::snap_box m3 [expr {-$c - 0.15}] [expr {$top - 0.6}] [expr {-$c + 0.15}] $top]
    }
    set bus_mid [expr {($bus_low + $bus_high) / 2.0}]
    dict set pins tankp [mt::snap_box m6 [expr {-$mim_out + 0.2}] [expr {$bus_mid - 0.5}] [expr {-$mim_in - 0.2}] [expr {$bus_mid + 0.5}]]
    dict set pins tankn [mt::snap_box m6 [expr {$mim_in + 0.2}] [expr {$bus_mid - 0.5}] [expr {$mim_out - 0.2}] [expr {$bus_mid + 0.5}]]
    dict set pins vdd [dict get $block_result vdd]
    lassign [dict get $p_ring outer] x1 y1 x2 y2
    dict set pins vss [mt::snap_box m1 $x1 $y1 [expr {$x1 + $ring}] [expr {$y1 + $ring}]]
    dict for {pin box} $pins {
        mt::pin $pin {*}$box
    }

    mt::finish_cell $name

    set slices {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend slices $bit [lsearch -exact -all $order $bit]
    }
    return [dict create \
        cell   $name \
        bbox   [dict get $p_ring outer] \
        pins   $pins \
        rings  [list $p_ring] \
        order  $order \
        slices $slices \
        tank   {tankp tankn}]
}

# ------------------------------------------------------------------
# Bias block: half-rail inverters and the divider
# ------------------------------------------------------------------

# Inverters on the tankp side between the shields and the bias tracks,
# their outputs joined to both copies of each bias track on Metal4. The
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
    set start  [expr {[lindex $shield end] + 1.0}]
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
