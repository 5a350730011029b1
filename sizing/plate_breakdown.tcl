# ------------------------------------------------------------------
# plate_breakdown.tcl   Flat C-only extraction of a capbank, parts erased
# ------------------------------------------------------------------
# Run from the project root, one variant per run:
#   PLATE_VARIANT=tracks magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     sizing/plate_breakdown.tcl < /dev/null
# PLATE_VARIANT is full, tracks or strip. PLATE_CELL and PLATE_TILER
# name the cell and its tiler command (default capbank_4b as in
# layout/primitives.tcl), PLATE_OUT the output folder (build/plate).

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

set cell    [setting PLATE_CELL    capbank_4b]
set tiler   [setting PLATE_TILER   {tiler::capbank -bits 4 -mim 3.5 -switch 14.0 -bars 9}]
set variant [setting PLATE_VARIANT full]
set out     [file normalize [setting PLATE_OUT build/plate]]

# ------------------------------------------------------------------
# Bank geometry, as the tiler derives it
# ------------------------------------------------------------------
# Only the stacked bank, whose bits share plate tracks between vss
# shields, has the parts that the variants erase. A tiler without
# capbank_spans or the plate and shield keys is refused.
proc bank_geometry {tiler} {
    if {[info commands tiler::capbank_spans] eq ""} {
        error "the tiler has no plate tracks (no tiler::capbank_spans)"
    }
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

# Box between distances d1 and d2 from the axis, on the side of sign
proc side_box {sign d1 d2 y1 y2} {
    set x1 [expr {$sign * $d1}]
    set x2 [expr {$sign * $d2}]
    box values [mt::snap [expr {min($x1, $x2)}]] [mt::snap $y1] \
        [mt::snap [expr {max($x1, $x2)}]] [mt::snap $y2]
}

proc point_label {name layer x y} {
    box values [mt::snap $x] [mt::snap $y] [mt::snap $x] [mt::snap $y]
    label $name c $layer
}

# ------------------------------------------------------------------
# Erasures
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
# Labels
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
proc run {root cell tiler variant out} {
    if {$variant ni {full tracks strip}} {
        error "PLATE_VARIANT must be full, tracks or strip, got \"$variant\""
    }
    if {[lindex $tiler 0] ne "tiler::capbank"} {
        error "PLATE_TILER must be a tiler::capbank command, got \"$tiler\""
    }

    source $root/layout/lib.tcl
    mt::load_library $root
    set work [file join $out ${cell}_$variant]
    file delete -force $work
    file mkdir $work
    cd $work

    {*}[linsert $tiler 1 $cell]
    set g [bank_geometry $tiler]

    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand

    switch -- $variant {
        full {
            set lines [track_labels $g]
        }
        tracks {
            erase_tracks $g
            set lines [label_slices $g plate]
        }
        strip {
            erase_tracks $g
            erase_strip $g
            set lines [label_slices $g {plate drain strap}]
        }
    }

    select top cell
    extract path $work
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    set netlist [file join $out ${cell}_$variant.spice]
    file delete $netlist
    ext2spice -p $work -o $netlist
    check_labels $netlist $lines

    set channel [open [file join $out ${cell}_$variant.labels] w]
    puts $channel "# label piece slice_position bit, written by sizing/plate_breakdown.tcl"
    foreach line $lines {
        puts $channel [join $line " "]
    }
    close $channel
    puts "plate_breakdown: wrote $netlist"
}

# Magic exits 0 after a script error, so the error is turned into exit 1
if {[catch {run $root $cell $tiler $variant $out} message]} {
    puts stderr "plate_breakdown.tcl: $::errorInfo"
    exit 1
}
exit 0
