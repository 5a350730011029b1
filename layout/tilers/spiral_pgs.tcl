# ------------------------------------------------------------------
# spiral_pgs.tcl   Spiral leaf over its patterned ground shield
# ------------------------------------------------------------------

# The leaf is the kit's inductor3 PCell, written by layout/spiral/spiral.py
# into build/spiral and read here with gds readonly, so Magic writes its
# shapes back unchanged. Magic can't extract an inductor, so a second
# cell, NAME_standin, holds the same shield and tie with only the coil's
# pin pads in place of the leaf. Its extraction is the wiring part of
# the cell's own netlist, to which models/spiral.tcl adds the coil.
proc tiler::spiral_pgs {name args} {
    set options [dict merge {-coil vco -shield 1 -stripe 1.0 -slot 1.0 -root ""} $args]
    set coil   [dict get $options -coil]
    set shield [dict get $options -shield]
    set root   [dict get $options -root]
    if {$root eq ""} {
        set root $::root
    }

    set leaf [tiler::spiral_leaf $root $coil]
    set cell [dict get $leaf cell]

    foreach {target body} [list $name $cell ${name}_standin standin] {
        mt::start_cell $target
        if {$body eq "standin"} {
            tiler::spiral_pads $leaf
        } else {
            mt::place $body 0 0
        }

        # ------------------------------------------------------------------
        # Shield, or the bare tie
        # ------------------------------------------------------------------
        if {$shield} {
            set drawn [tiler::shield [dict get $leaf footprint] \
                -stripe [dict get $options -stripe] -slot [dict get $options -slot]]
            set vss_pin [dict get $drawn pin]
        } else {
            set drawn none
            set vss_pin [tiler::spiral_tie [dict get $leaf footprint]]
        }

        # ------------------------------------------------------------------
        # Pins
        # ------------------------------------------------------------------
        set pins [dict create]
        foreach pin {LA LB LC} {
            lassign [dict get $leaf pins $pin] x1 y1 x2 y2 layer
            dict set pins $pin [mt::snap_box [dict get {TopMetal1 m6 TopMetal2 m7} $layer] $x1 $y1 $x2 $y2]
        }
        dict set pins vss $vss_pin
        dict for {pin box} $pins {
            mt::pin $pin {*}$box
        }
        mt::finish_cell $target
    }

    # ------------------------------------------------------------------
    # Manifest
    # ------------------------------------------------------------------
    set footprint [dict get $leaf footprint]
    set xs [lmap {x y} $footprint {set x}]
    set ys [lmap {x y} $footprint {set y}]
    set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {$drawn ne "none"} {
        set manifest_shield [dict create net [dict get $drawn net] stripe [dict get $drawn stripe] \
            slot [dict get $drawn slot] stripes [list [dict get $drawn stripes]] region [dict get $drawn region]]
        set bbox [dict get $drawn region]
    } else {
        set manifest_shield none
        lassign [dict get $leaf bbox] bx1 by1 bx2 by2
        lassign $vss_pin layer px1 py1 px2 py2
        set bbox [list [expr {min($bx1, $px1)}] [expr {min($by1, $py1)}] $bx2 $by2]
    }
    return [dict create \
        cell       $name \
        bbox       $bbox \
        pins       $pins \
        coils      [list [dict create name L1 coil $coil la LA lb LB lc LC sub vss footprint_index 1]] \
        footprints [list $box] \
        shield     $manifest_shield \
        leads      {} \
        tank       {LA LB} \
        standin    ${name}_standin]
}

# Leaf of a coil, read from build/spiral once, with its description
proc tiler::spiral_leaf {root coil} {
    set description [file join $root build spiral $coil.tcl]
    set gds         [file join $root build spiral $coil.gds]
    foreach path [list $description $gds] {
        if {![file exists $path]} {
            error "spiral_pgs: no $path; layout/spiral/spiral.py writes it"
        }
    }
    set channel [open $description r]
    set text [read $channel]
    close $channel
    set leaf [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        dict set leaf [lindex $line 0] [lindex $line 1]
    }
    foreach key {cell footprint pins bbox} {
        if {![dict exists $leaf $key]} {
            error "spiral_pgs: $description has no $key"
        }
    }

    set cell [dict get $leaf cell]
    if {[cellname list exists $cell] eq 0} {
        set here [cellname list self]
        gds readonly true
        gds read $gds
        gds readonly false
        if {[cellname list exists $cell] eq 0} {
            error "spiral_pgs: $gds holds no cell $cell"
        }
        if {$here ne ""} {
            load $here -silent
        }
    }
    return $leaf
}

# Pin pads of the coil, standing in for the leaf in the extraction
proc tiler::spiral_pads {leaf} {
    foreach pin {LA LB LC} {
        lassign [dict get $leaf pins $pin] x1 y1 x2 y2 layer
        mt::rect [dict get {TopMetal1 m6 TopMetal2 m7} $layer] $x1 $y1 $x2 $y2
    }
}

# Substrate tie of a coil with no shield, below its lower left corner
proc tiler::spiral_tie {footprint} {
    set xs [lmap {x y} $footprint {set x}]
    set ys [lmap {x y} $footprint {set y}]
    set x [mt::snap [expr {[tcl::mathfunc::min {*}$xs] - 5.0}]]
    set y [mt::snap [expr {[tcl::mathfunc::min {*}$ys] - 5.0}]]
    set tap [leaf::tapbar p 6.0 3.0 horizontal]
    mt::place $tap $x $y
    return [mt::snap_box m1 $x $y [expr {$x + 6.0}] [expr {$y + 3.0}]]
}
