# ------------------------------------------------------------------
# lib.tcl   Shared geometry helpers for leaves and tilers
# ------------------------------------------------------------------

namespace eval mt {

    # ------------------------------------------------------------------
    # Front-end rules used by every leaf (um)
    # ------------------------------------------------------------------
    variable grid          0.005
    variable cont          0.16
    variable cont_encl     0.07
    variable cont_to_gate  0.11
    variable endcap        0.18
    variable column_width  0.30
    variable m1_half       0.105
    variable via_half      0.10
    variable well_encl     0.24
    variable ring_min      0.40
    variable rppd_half     0.25
    variable rppd_head     0.45
    variable m1_head       0.13
    variable strip_in      0.55
    variable strip_out     0.95

    # Gate strap and bus heights above the active edge
    variable strap_low     0.36
    variable strap_high    0.66
    variable gate_bus      {0.80 1.30}
    variable drain_bus     {1.60 2.10}
    variable ring_row      {2.40 2.90}

    # Gate centre to contact column centre, set by Cnt.f
    proc half_pitch {length} {
        variable cont
        variable cont_to_gate
        return [snap [expr {$length / 2.0 + $cont_to_gate + $cont / 2.0}]]
    }

    proc pitch {length} {
        return [snap [expr {2.0 * [half_pitch $length]}]]
    }

    proc snap {value} {
        variable grid
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    # Layer and box with the corners on the grid, as pins are written
    proc snap_box {layer x1 y1 x2 y2} {
        return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    }

    proc tag {value {digits 2}} {
        return [string map {. p - m} [format %.${digits}f $value]]
    }

    # Every leaf and tiler, sourced at global level so their qualified
    # names land in ::leaf and ::tiler
    proc load_library {root} {
        namespace eval ::leaf {}
        namespace eval ::tiler {}
        foreach file [glob $root/layout/leaves/*.tcl $root/layout/tilers/*.tcl] {
            uplevel #0 [list source $file]
        }
    }

    # ------------------------------------------------------------------
    # Paint and place
    # ------------------------------------------------------------------
    proc rect {layer x1 y1 x2 y2} {
        box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        paint $layer
    }

    proc pin {name layer x1 y1 x2 y2} {
        box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        label $name c $layer
        port make
    }

    # Leaves are made on first use, often while a tiler is drawing, so
    # the cell being drawn is kept on a stack and loaded again after.
    variable open_cells {}

    proc start_cell {name} {
        variable open_cells
        lappend open_cells $name
        load $name -silent
        box values 0 0 0 0
    }

    proc place {cell x y {orientation 0}} {
        if {$orientation eq "0"} {
            getcell $cell child 0 0 parent [snap $x] [snap $y]
        } else {
            getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
        }
        select clear
    }

    # Contact columns 0 to last and a gate finger between each pair,
    # column 0 at x with the lower active edge at y
    proc finger_row {width length last {x 0} {y 0} {type n}} {
        set pitch  [pitch $length]
        set column [leaf::sdcolumn $width $type]
        set finger [leaf::nfinger $width $length $type]
        for {set index 0} {$index <= $last} {incr index} {
            place $column [expr {$x + $index * $pitch}] $y
        }
        for {set index 0} {$index < $last} {incr index} {
            place $finger [expr {$x + $index * $pitch + [half_pitch $length]}] $y
        }
    }

    # Gate contact of a finger at x = 0 whose active ends at width,
    # contacted above the active
    proc top_gate_contact {width length} {
        variable strap_low
        variable strap_high
        variable column_width
        variable cont
        set gate [expr {$length / 2.0}]
        set pad  [expr {$column_width / 2.0}]
        set cut  [expr {$cont / 2.0}]
        set pad_low  [expr {$width + $strap_low}]
        set pad_high [expr {$width + $strap_high}]
        rect poly -$gate $width $gate $pad_low
        rect poly -$pad $pad_low $pad $pad_high
        rect pc -$cut [expr {$pad_low + 0.07}] $cut [expr {$pad_low + 0.23}]
        rect m1 -0.13 [expr {$pad_low + 0.02}] 0.13 [expr {$pad_high + 0.10}]
    }

    # Via from Metal n to Metal n+1 with 0.4 um pads, centred on x y
    proc via {layer x y} {
        set lower [dict get {v1 m1 v2 m2 v3 m3 v4 m4} $layer]
        set upper [dict get {v1 m2 v2 m3 v3 m4 v4 m5} $layer]
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    proc finish_cell {name} {
        variable open_cells
        save $name
        set open_cells [lrange $open_cells 0 end-1]
        if {[llength $open_cells] > 0} {
            load [lindex $open_cells end] -silent
        }
    }

    # Flat capacitance-only SPICE of the loaded top cell, with every
    # capacitor kept and the top cell as a subcircuit
    proc extract_flat {folder out} {
        select top cell
        extract path $folder
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -p $folder -o $out
    }
}
