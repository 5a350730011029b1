# ------------------------------------------------------------------
# plate_breakdown.tcl   Flat C-only extraction of a capbank, parts erased
# ------------------------------------------------------------------
# Run from the project root, one variant per run:
#   PLATE_VARIANT=strip magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     sizing/plate_breakdown.tcl < /dev/null
# PLATE_VARIANT is full, tracks or strip, and tracks exists only for
# the stacked bank. PLATE_CELL and PLATE_TILER name the cell and its
# tiler command (default the 3.5 um bank of layout/primitives.tcl),
# PLATE_OUT the output folder (build/plate).

set root [pwd]

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set cell    [setting PLATE_CELL    ""]
set tiler   [setting PLATE_TILER   ""]
set variant [setting PLATE_VARIANT full]
set out     [file normalize [setting PLATE_OUT build/plate]]

# ------------------------------------------------------------------
# Bank layouts
# ------------------------------------------------------------------

# The stacked bank shares plate tracks between vss shields and has
# tiler::capbank_spans. The bank in columns has slice-local plates and
# names its slices with tiler::capbank_names.
proc bank_layout {} {
    if {[info commands tiler::capbank_spans] ne ""} {
        return stacked
    }
    if {[info commands tiler::capbank_names] ne ""} {
        return columns
    }
    error "the capbank tiler is neither the stacked bank nor the bank in columns"
}

set defaults {
    stacked {capbank_4b     {tiler::capbank -bits 4 -mim 3.5 -switch 14.0 -bars 9}
             {full tracks strip}}
    columns {capbank_4b_m35 {tiler::capbank -bits 4 -mim 3.5 -switch 14.0 -bars 9 -columns 2}
             {full strip}}
}

# Box between distances d1 and d2 from the axis, on the side of sign
proc side_box {sign d1 d2 y1 y2 {axis 0.0}} {
    set x1 [expr {$axis + $sign * $d1}]
    set x2 [expr {$axis + $sign * $d2}]
    box values [mt::snap [expr {min($x1, $x2)}]] [mt::snap $y1] \
        [mt::snap [expr {max($x1, $x2)}]] [mt::snap $y2]
}

proc point_label {name layer x y} {
    box values [mt::snap $x] [mt::snap $y] [mt::snap $x] [mt::snap $y]
    label $name c $layer
}

# ------------------------------------------------------------------
# Stacked bank geometry, as the tiler derives it
# ------------------------------------------------------------------
proc bank_geometry {tiler} {
    set options [dict merge {-bits 4 -mim 3.5 -switch 14.0 -bars 9} [lrange $tiler 1 end]]
    set order [tiler::capbank_plan [dict get $options -bits] [dict get $options -mim] \
        [dict get $options -switch]]
    set g [tiler::capbank_geometry [dict get $options -bits] [dict get $options -switch] \
        [dict get $options -mim] [dict get $options -bars]]
    foreach key {plate shield} {
        if {![dict exists $g $key]} {
            error "the tiler's geometry has no $key tracks"
        }
    }
    dict set g order $order
    dict set g spans [tiler::capbank_spans $order]
    return $g
}

# ------------------------------------------------------------------
# Stacked bank erasures
# ------------------------------------------------------------------

# Plate tracks and vss shields on Metal3, with the pads of their Via2
# stacks (0.4 um, wider than the 0.3 um track). The Via2 under a pad
# keeps its Metal2 side, so the plate strap below is left whole. The
# tiler's plate labels go with the track they sit on.
proc erase_tracks {g} {
    dict with g {}
    set block [expr {([llength $order] + 2) * $pitch}]
    foreach sign {-1.0 1.0} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set p [lindex $plate $bit]
            lassign [dict get $spans $bit] from to
            side_box $sign [expr {$p - 0.2}] [expr {$p + 0.2}] \
                [expr {$from * $pitch - 0.5}] [expr {$to * $pitch - 0.5}]
            erase m3
        }
        foreach track $shield {
            side_box $sign [expr {$track - 0.2}] [expr {$track + 0.2}] -0.5 [expr {$block - 0.5}]
            erase m3
        }
    }
}

# Metal2 to Metal4 of the via strip in every slice. Via1 keeps its
# Metal1 side and Via4 its Metal5 side, so the drain column, the plate
# strap and the bottom plate become three pieces.
proc erase_strip {g} {
    dict with g {}
    for {set position 1} {$position <= [llength $order]} {incr position} {
        set y [expr {$position * $pitch}]
        foreach sign {-1.0 1.0} {
            side_box $sign $mt::strip_in $mt::strip_out [expr {$y + 0.1}] [expr {$y + $width - 0.1}]
            erase m2,m3,m4
        }
    }
}

# ------------------------------------------------------------------
# Stacked bank labels
# ------------------------------------------------------------------

# Bottom plate on the Metal5 between the strip and the MIM, drain on
# the Metal1 of the strip, plate strap on its Metal2 just outside it.
# Returns one line per label: name, piece, slice position, bit.
proc label_slices {g pieces} {
    dict with g {}
    set lines {}
    set plate_x [expr {($mim_in + $mt::strip_in) / 2.0 + 0.1}]
    set drain_x [expr {($mt::strip_in + $mt::strip_out) / 2.0}]
    set strap_x [expr {$mt::strip_out + 0.3}]
    for {set position 1} {$position <= [llength $order]} {incr position} {
        set bit [lindex $order [expr {$position - 1}]]
        set y [expr {$position * $pitch + $mid}]
        foreach sign {-1.0 1.0} side {p n} {
            set name $side$position
            point_label $name m5 [expr {$sign * $plate_x}] $y
            lappend lines [list $name plate $position $bit]
            if {"drain" in $pieces} {
                point_label ${name}_drain m1 [expr {$sign * $drain_x}] $y
                lappend lines [list ${name}_drain drain $position $bit]
            }
            if {"strap" in $pieces} {
                point_label ${name}_strap m2 [expr {$sign * $strap_x}] $y
                lappend lines [list ${name}_strap strap $position $bit]
            }
        }
    }
    return $lines
}

# The tiler's own labels name the plate nets pp0 to pn3 when the
# tracks are kept
proc track_labels {g} {
    dict with g {}
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set positions [lsearch -exact -all $order $bit]
        set positions [lmap index $positions {expr {$index + 1}}]
        foreach side {p n} {
            lappend lines [list p$side$bit track [join $positions ,] $bit]
        }
    }
    return $lines
}

# ------------------------------------------------------------------
# Bank in columns
# ------------------------------------------------------------------

# Box of a label in the edit cell, in um. findlabel leaves the box where
# it was when no label has the name, so the box is parked far off the
# bank first.
proc label_box {name} {
    set parked {-9000.0 -9000.0 -9000.0 -9000.0}
    box values {*}$parked
    findlabel $name
    set found [lmap value [box values] {expr {double($value)}}]
    if {$found eq $parked} {
        error "no label $name in the bank"
    }
    return $found
}

# Geometry and real slices of a bank in columns. Every slice is found
# by the tiler's labels on its two plate straps, which sit at the same
# height on either side of the switch, so their midpoint is the axis.
proc column_geometry {tiler} {
    set options [dict merge {-bits 4 -mim 3.5 -switch 14.0 -bars 9 -columns 1} [lrange $tiler 1 end]]
    set bits [dict get $options -bits]
    set g [tiler::capbank_geometry $bits [dict get $options -switch] \
        [dict get $options -mim] [dict get $options -bars]]
    foreach key {strip_in strip_out mim_in width mid} {
        if {![dict exists $g $key]} {
            error "the tiler's geometry has no $key"
        }
    }
    set plan [tiler::capbank_plan $bits [dict get $options -columns]]

    set slices {}
    foreach slot [dict get $plan slots] name [tiler::capbank_names $plan] {
        if {$name eq ""} {
            continue
        }
        set p_box [label_box pp$name]
        set n_box [label_box pn$name]
        lassign $p_box px1 py1 px2 py2
        lassign $n_box nx1 ny1 nx2 ny2
        set p_x    [expr {($px1 + $px2) / 2.0}]
        set n_x    [expr {($nx1 + $nx2) / 2.0}]
        set height [expr {($py1 + $py2) / 2.0}]
        if {abs($height - ($ny1 + $ny2) / 2.0) > 0.001} {
            error "labels pp$name and pn$name are at different heights"
        }
        if {$n_x - $p_x <= 2.0 * [dict get $g strip_out]} {
            error "labels pp$name and pn$name are not outside the via strips"
        }
        lappend slices [dict create name $name bit [lindex $slot 0] \
            axis [expr {($p_x + $n_x) / 2.0}] height $height pp $p_box pn $n_box]
    }
    if {[llength $slices] == 0} {
        error "the plan has no real slice"
    }
    dict set g slices $slices
    return $g
}

# Metal2 to Metal4 of both via strips of every real slice, as in the
# stacked bank
proc erase_column_strips {g} {
    dict with g {}
    foreach slice $slices {
        set axis   [dict get $slice axis]
        set bottom [expr {[dict get $slice height] - $mid}]
        foreach sign {-1.0 1.0} {
            side_box $sign $strip_in $strip_out [expr {$bottom + 0.1}] \
                [expr {$bottom + $width - 0.1}] $axis
            erase m2,m3,m4
        }
    }
}

# Plate labels of a bank in columns, one line per label: name, piece,
# slice name, bit. The full bank keeps the tiler's labels. With the
# strip erased, the tiler's label is moved to _strap and the bottom
# plate and drain get labels of their own.
proc label_columns {g variant} {
    dict with g {}
    set lines {}
    set plate_x [expr {($mim_in + $strip_in) / 2.0 + 0.1}]
    set drain_x [expr {($strip_in + $strip_out) / 2.0}]
    foreach slice $slices {
        set name [dict get $slice name]
        set bit  [dict get $slice bit]
        set axis [dict get $slice axis]
        set y    [dict get $slice height]
        foreach sign {-1.0 1.0} side {pp pn} {
            set net $side$name
            if {$variant eq "full"} {
                lappend lines [list $net whole $name $bit]
                continue
            }
            lassign [dict get $slice $side] x1 y1 x2 y2
            box values $x1 $y1 $x2 $y2
            erase labels
            point_label ${net}_strap m2 [expr {($x1 + $x2) / 2.0}] $y
            point_label ${net}_plate m5 [expr {$axis + $sign * $plate_x}] $y
            point_label ${net}_drain m1 [expr {$axis + $sign * $drain_x}] $y
            lappend lines [list ${net}_plate plate $name $bit] \
                [list ${net}_drain drain $name $bit] [list ${net}_strap strap $name $bit]
        }
    }
    return $lines
}

# ------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------

# Every label must name a net of the netlist, so that a label placed
# off its metal fails here and not as a missing group later
proc check_labels {netlist lines} {
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "ext2spice wrote no netlist at $netlist"
    }
    set channel [open $netlist r]
    set nodes {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] in {X C}} {
            foreach field [lrange $line 1 end] {
                dict set nodes $field 1
            }
        }
    }
    close $channel
    foreach line $lines {
        if {![dict exists $nodes [lindex $line 0]]} {
            error "label [lindex $line 0] names no net in $netlist"
        }
    }
}

# ------------------------------------------------------------------
# Build, erase, label and extract
# ------------------------------------------------------------------
proc run {root cell tiler variant out defaults} {
    source $root/layout/lib.tcl
    mt::load_library $root
    set layout [bank_layout]
    lassign [dict get $defaults $layout] default_cell default_tiler variants
    if {$cell eq ""} {
        set cell $default_cell
    }
    if {$tiler eq ""} {
        set tiler $default_tiler
    }
    if {$variant ni $variants} {
        set allowed "[join [lrange $variants 0 end-1] {, }] or [lindex $variants end]"
        error "PLATE_VARIANT must be $allowed for the $layout bank, got \"$variant\""
    }
    if {[lindex $tiler 0] ne "tiler::capbank"} {
        error "PLATE_TILER must be a tiler::capbank command, got \"$tiler\""
    }

    set work [file join $out ${cell}_$variant]
    file delete -force $work
    file mkdir $work
    cd $work

    {*}[linsert $tiler 1 $cell]
    if {$layout eq "stacked"} {
        set g [bank_geometry $tiler]
    }

    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand

    switch -- $layout,$variant {
        stacked,full {
            set lines [track_labels $g]
        }
        stacked,tracks {
            erase_tracks $g
            set lines [label_slices $g plate]
        }
        stacked,strip {
            erase_tracks $g
            erase_strip $g
            set lines [label_slices $g {plate drain strap}]
        }
        columns,full {
            set g [column_geometry $tiler]
            set lines [label_columns $g full]
        }
        columns,strip {
            set g [column_geometry $tiler]
            erase_column_strips $g
            set lines [label_columns $g strip]
        }
    }

    set netlist [file join $out ${cell}_$variant.spice]
    file delete $netlist
    mt::extract_flat $work $netlist
    check_labels $netlist $lines

    set channel [open [file join $out ${cell}_$variant.labels] w]
    puts $channel "# label piece slice bit, written by sizing/plate_breakdown.tcl"
    foreach line $lines {
        puts $channel [join $line " "]
    }
    close $channel
    puts "plate_breakdown: wrote $netlist"
}

# Magic exits 0 after a script error, so the error is turned into exit 1
if {[catch {run $root $cell $tiler $variant $out $defaults} message]} {
    puts stderr "plate_breakdown.tcl: $::errorInfo"
    exit 1
}
exit 0
