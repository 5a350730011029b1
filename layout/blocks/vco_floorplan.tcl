# ------------------------------------------------------------------
# vco_floorplan.tcl   Part placement and tank leads of the VCO
# ------------------------------------------------------------------

namespace eval vco_floorplan {
    variable usage [join {
        "usage: tclsh layout/blocks/vco_floorplan.tcl design ?-plan FILE? ?-data DIR? ?-build DIR?\
                ?-outlines FILE? ?-clearance UM? ?-corners LIST? ?-place LIST?"
    } \n]

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Least distance between two placed outlines, and between the tank
    # bus and a part, in um. The tilers keep 0.6 um between a ring and
    # what it guards, and the ring test as much between its two rings
    # (NW.f).
    variable clearance 0.6

    # Strips of the tight runs, the spine, the bank's trunk, the varactor
    # feeds and the buffer's spine, as wide as the bank's own tank bars.
    # The pair leads and the drop from the tank node are the coil's own
    # leads and keep its pin width.
    variable bus_width 4.4

    # Space between the two strips of a tank run, the bank's own between
    # its bars, above TopMetal2's 2.0 um (TM2.b). The kit's recommended
    # TM2.bR asks 5.0 um beside a line wider than 5.0 um over more than
    # 50 um. The tight runs meet it, as their 4.4 um strips are not wider
    # than 5.0 um. No run wider than 5.0 um lies beside another over more
    # than 50 um. The only wider TopMetal2 is the drop from the tank node,
    # the coil's own leads 14.4 um apart, which reaches only from the
    # pair's pins to the spine (12.4 um on the chosen design). The pair
    # leads above it are TopMetal1, and the coil's turns lie in its IND
    # region, where the rule is not checked.
    variable bus_spacing 2.1

    # TM2.bR, from the kit's deck 5_25_topmetal2.drc
    variable wide_width  5.0
    variable wide_run    50.0
    variable wide_space  5.0

    # Orientations as Magic's getcell takes them, each the matrix
    # {xx xy yx yy} that takes a cell's x and y into the parent. Magic's
    # 90 turns the cell clockwise.
    variable orientations {
        0   { 1  0  0  1}
        h   {-1  0  0  1}
        v   { 1  0  0 -1}
        180 {-1  0  0 -1}
        90  { 0  1 -1  0}
        270 { 0 -1  1  0}
        90h { 0 -1 -1  0}
        90v { 0  1  1  0}
    }

    # Kit's inductor3: pins 1 um each side of y = 0, IND outline 30 um
    # past the outer turn. The shield tiler's reach and spine put the
    # shield 5 um past that, with its 6 um by 3 um tie at the corner.
    variable pin_half      1.0
    variable ind_margin    30.0
    variable shield_margin 5.0
    variable tie           {6.0 3.0}

    # The study's varactor table is measured on this cell
    variable varactor_cell varpair_s1_n8

    variable corner_files {signoff/vco.limits.toml signoff/vco_crossings.limits.toml}
    variable corner_table {}
}

source [file join $vco_floorplan::root sizing tune_study.tcl]
source [file join $vco_floorplan::root sizing coil_table.tcl]

proc vco_floorplan::fail {message} {
    return -code error -errorcode {FLOORPLAN} $message
}

# Numbers are checked as the coil table checks its own
interp alias {} vco_floorplan::number {} coil_table::number

# ------------------------------------------------------------------
# Outlines
# ------------------------------------------------------------------

# Layer and box of a pin or bar, inside the outline
proc vco_floorplan::layer_box {shape what where box} {
    if {[catch {llength $shape} count] || $count != 5} {
        fail "$where: $what \"$shape\" is not a layer and four numbers"
    }
    set corners [lmap value [lrange $shape 1 end] {number $value "$where $what"}]
    lassign $corners px0 py0 px1 py1
    lassign $box x0 y0 x1 y1
    if {$px0 > $px1 || $py0 > $py1
            || $px0 < $x0 - 1e-6 || $px1 > $x1 + 1e-6 || $py0 < $y0 - 1e-6 || $py1 > $y1 + 1e-6} {
        fail "$where: $what $shape lies outside the outline $box"
    }
    return [list [lindex $shape 0] {*}$corners]
}

# Box, pins, tank nets and bars of one part, checked
# Every pin is a layer and a box inside the outline, and every tank net
# names a pin. Bars, where given, are one a tank net, each on its pin's
# layer and holding the pin.
proc vco_floorplan::check_outline {entries where} {
    if {[catch {dict size $entries}]} {
        fail "$where: \"$entries\" is no key and value list"
    }
    foreach key {bbox pins} {
        if {![dict exists $entries $key]} {
            fail "$where: no $key"
        }
    }
    set box [dict get $entries bbox]
    if {[catch {llength $box} count] || $count != 4} {
        fail "$where: bbox \"$box\" is not four numbers"
    }
    lassign [lmap value $box {number $value "$where bbox"}] x0 y0 x1 y1
    if {!($x0 < $x1 && $y0 < $y1)} {
        fail "$where: bbox $box is empty"
    }
    set box [list $x0 $y0 $x1 $y1]

    set pins [dict get $entries pins]
    if {[catch {dict size $pins} count] || !$count} {
        fail "$where: pins is no list of named boxes"
    }
    set checked [dict create]
    dict for {pin shape} $pins {
        dict set checked $pin [layer_box $shape "pin $pin" $where $box]
    }

    set tank {}
    if {[dict exists $entries tank]} {
        set tank [dict get $entries tank]
        foreach net $tank {
            if {![dict exists $checked $net]} {
                fail "$where: tank net $net has no pin"
            }
        }
    }

    set bars [dict create]
    if {[dict exists $entries bars] && [dict get $entries bars] ne ""} {
        set given [dict get $entries bars]
        if {[catch {dict size $given}]} {
            fail "$where: bars is no list of named boxes"
        }
        dict for {net shape} $given {
            if {$net ni $tank} {
                fail "$where: bar of $net, which is no tank net"
            }
            set bar [layer_box $shape "bar $net" $where $box]
            lassign [dict get $checked $net] layer px0 py0 px1 py1
            lassign $bar bar_layer bx0 by0 bx1 by1
            if {$bar_layer ne $layer || $px0 < $bx0 - 1e-6 || $px1 > $bx1 + 1e-6
                    || $py0 < $by0 - 1e-6 || $py1 > $by1 + 1e-6} {
                fail "$where: pin $net [dict get $checked $net] does not lie on its bar $shape"
            }
            dict set bars $net $bar
        }
        foreach net $tank {
            if {![dict exists $bars $net]} {
                fail "$where: tank net $net has no bar"
            }
        }
    }
    set cell [expr {[dict exists $entries cell] ? [dict get $entries cell] : ""}]
    return [dict create cell $cell bbox $box pins $checked tank $tank bars $bars]
}

proc vco_floorplan::read_manifest {path} {
    set entries [spiral::read_pairs $path manifest]
    if {![dict exists $entries cell]} {
        fail "manifest $path: no cell"
    }
    return [check_outline $entries "manifest $path"]
}

# Estimates of the parts that are not signed off
proc vco_floorplan::read_outlines {path} {
    set text [spiral::read_text $path "outline file"]
    set kept [lmap line [split $text \n] {
        if {[string index [string trim $line] 0] eq "#"} continue
        set line
    }]
    set entries [join $kept \n]
    if {[catch {dict size $entries} count] || !$count} {
        fail "$path: no outline entries"
    }
    set outlines [dict create]
    dict for {name entry} $entries {
        set where "$path: $name"
        set outline [check_outline $entry $where]
        foreach key {estimate reason arithmetic} {
            if {![dict exists $entry $key]} {
                fail "$where: no $key"
            }
        }
        if {[dict get $entry estimate] ne "1"} {
            fail "$where: an outline here is an estimate, marked estimate 1"
        }
        dict set outline cell $name
        dict set outline source [dict remove $entry bbox pins tank bars]
        dict set outlines $name $outline
    }
    return $outlines
}

# Outline of a coil from the PCell's own arithmetic
# The diameter is taken to the PCell's 10 nm grid, as the leaf would be
# drawn.
proc vco_floorplan::coil_outline {turns width space diameter} {
    variable pin_half
    variable ind_margin
    variable shield_margin
    variable tie
    set diameter [expr {round([number $diameter "coil diameter"] / 0.01) * 0.01}]
    set coil [spiral::check_coil outline [dict create \
        width $width space $space diameter $diameter turns $turns]]

    set geometry [spiral::pcell_turns $coil]
    set w     [dict get $coil width]
    set lead  [dict get $geometry x_lead]
    set outer [dict get [lindex [dict get $geometry turns] end] outer]
    set side  [expr {$outer + 2.0 * [dict get $geometry g] + 2.0 * $ind_margin}]

    set pins [dict create \
        LA  [snap m6 [expr {-$lead - $w / 2}] -$pin_half [expr {-$lead + $w / 2}] $pin_half] \
        LB  [snap m6 [expr {$lead - $w / 2}] -$pin_half [expr {$lead + $w / 2}] $pin_half] \
        LC  [snap m7 [expr {-$w / 2}] -$pin_half [expr {$w / 2}] $pin_half]]
    set box [lrange [snap - [expr {-$side / 2.0 - $shield_margin}] -$shield_margin \
        [expr {$side / 2.0 + $shield_margin}] [expr {$side + $shield_margin}]] 1 end]
    lassign $box x0 y0
    dict set pins vss [snap m1 $x0 $y0 [expr {$x0 + [lindex $tie 0]}] [expr {$y0 + [lindex $tie 1]}]]
    return [check_outline [dict create cell spiral_pgs bbox $box pins $pins tank {LA LB}] "coil outline"]
}

# Layer and box on the 5 nm grid, as the tilers write pins
proc vco_floorplan::snap {layer args} {
    return [list $layer {*}[lmap value $args {format %.3f [expr {round($value / 0.005) * 0.005}]}]]
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

# Box turned by an orientation's matrix about the origin, then moved
proc vco_floorplan::turn_box {box matrix x y} {
    lassign $box x0 y0 x1 y1
    lassign $matrix xx xy yx yy
    set xs {}
    set ys {}
    foreach {px py} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$x + $xx * $px + $xy * $py}]
        lappend ys [expr {$y + $yx * $px + $yy * $py}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Outline turned about its origin and moved by x and y
proc vco_floorplan::placed {outline orientation x y} {
    variable orientations
    if {![dict exists $orientations $orientation]} {
        fail "orientation \"$orientation\" is none of [dict keys $orientations]"
    }
    set matrix [dict get $orientations $orientation]
    set result [dict merge $outline [dict create x $x y $y orientation $orientation]]
    dict set result bbox [turn_box [dict get $outline bbox] $matrix $x $y]
    foreach key {pins bars} {
        if {![dict exists $outline $key]} continue
        dict set result $key [dict map {name shape} [dict get $outline $key] {
            list [lindex $shape 0] {*}[turn_box [lrange $shape 1 end] $matrix $x $y]
        }]
    }
    return $result
}

proc vco_floorplan::centre {outline pin} {
    if {![dict exists $outline pins $pin]} {
        fail "[dict get $outline cell] has no pin $pin"
    }
    lassign [dict get $outline pins $pin] layer x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc vco_floorplan::mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# Mean centre of some pins
proc vco_floorplan::middle {outline pins} {
    return [list [mean [lmap pin $pins {lindex [centre $outline $pin] 0}]] \
        [mean [lmap pin $pins {lindex [centre $outline $pin] 1}]]]
}

# Orientation that brings two pins nearest the top of the outline
# The first pin must lie left of the second, as LA of the coil lies left
# of LB. Ties go to the first orientation listed.
proc vco_floorplan::facing {outline pins} {
    variable orientations
    set best ""
    foreach orientation [dict keys $orientations] {
        set shape [placed $outline $orientation 0 0]
        set top [lindex [dict get $shape bbox] 3]
        set first  [lindex [centre $shape [lindex $pins 0]] 0]
        set second [lindex [centre $shape [lindex $pins 1]] 0]
        if {$first > $second + 1e-9} continue
        set distance [expr {$top - [lindex [middle $shape $pins] 1]}]
        if {$best eq "" || $distance < [lindex $best 1] - 1e-9} {
            set best [list $orientation $distance]
        }
    }
    if {$best eq ""} {
        fail "[dict get $outline cell]: no orientation puts [lindex $pins 0] left of [lindex $pins 1]"
    }
    return [lindex $best 0]
}

# Distance between two boxes, negative when they share area
proc vco_floorplan::gap {first second} {
    lassign $first  ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$dx > 0 && $dy > 0} {
        return [expr {hypot($dx, $dy)}]
    }
    return [expr {max($dx, $dy)}]
}

proc vco_floorplan::check_clear {placements} {
    variable clearance
    set names [dict keys $placements]
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch -exact $names $first] + 1}] end] {
            set distance [gap [dict get $placements $first bbox] [dict get $placements $second bbox]]
            if {$distance < 0} {
                fail "outlines $first and $second overlap"
            }
            if {$distance < $clearance - 1e-9} {
                fail [format "outlines %s and %s are %.3f um apart, under the %g um clearance" \
                    $first $second $distance $clearance]
            }
        }
    }
}

# Every part the bus does not enter kept clear of it
proc vco_floorplan::check_bus {placements bus entered} {
    variable clearance
    dict for {name placement} $placements {
        if {$name in $entered} continue
        dict for {piece box} $bus {
            set distance [gap $box [dict get $placement bbox]]
            if {$distance < $clearance - 1e-9} {
                fail [format "outline %s is %.3f um from the bus's %s, under the %g um clearance" \
                    $name $distance $piece $clearance]
            }
        }
    }
}

# ------------------------------------------------------------------
# Bank feed and side parts
# ------------------------------------------------------------------

# Point where a feed from above joins both bars of a placed bank
# Bars that run along the feed are joined at their top ends, between
# them, and give the feed their width and space, to the nanometre, as
# the model takes strips side by side at Greenhouse's distance only when
# their widths are exactly equal. Bars lying across the feed are joined
# on the middle of their common span, at the mean of their centre lines,
# the second net crossing under the first's bar.
proc vco_floorplan::bar_join {shape} {
    lassign [dict get $shape tank] first second
    lassign [dict get $shape bars $first]  - ax0 ay0 ax1 ay1
    lassign [dict get $shape bars $second] - bx0 by0 bx1 by1
    if {$ay1 - $ay0 > $ax1 - $ax0} {
        return [dict create along 1 \
            x       [expr {($ax0 + $ax1 + $bx0 + $bx1) / 4.0}] \
            y       [expr {min($ay1, $by1)}] \
            width   [expr {round(min($ax1 - $ax0, $bx1 - $bx0) * 1000.0) / 1000.0}] \
            spacing [expr {round(max($bx0 - $ax1, $ax0 - $bx1) * 1000.0) / 1000.0}] \
            swapped [expr {$ax0 > $bx0}]]
    }
    return [dict create along 0 \
        x       [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2.0}] \
        y       [expr {($ay0 + $ay1 + $by0 + $by1) / 4.0}] \
        width   {} \
        spacing {} \
        swapped [expr {$ay0 < $by0}]]
}

# Orientation and origin of the bank with the shortest feed
# The bank's top sits at top and its join on the axis, and the feed runs
# down from the height from. Ties go to the orientation that puts the
# first tank net's bar left, as the coil's first lead lies, or on top for
# bars lying across, as the spine's first strip lies; then to the first
# listed.
proc vco_floorplan::bank_orientation {bank top from {names {}}} {
    variable orientations
    if {![llength $names]} {
        set names [dict keys $orientations]
    }
    set best {}
    foreach orientation $names {
        set shape [placed $bank $orientation 0 0]
        set join  [bar_join $shape]
        set y     [expr {$top - [lindex [dict get $shape bbox] 3]}]
        set feed  [expr {$from - $y - [dict get $join y]}]
        set swapped [dict get $join swapped]
        if {$best ne "" && ($feed > [dict get $best feed] + 1e-9
                || ($feed > [dict get $best feed] - 1e-9 && $swapped >= [dict get $best swapped]))} {
            continue
        }
        set best [dict create orientation $orientation x [expr {-[dict get $join x]}] y $y \
            feed $feed swapped $swapped]
    }
    return $best
}

# Orientation and origin of a part set beside the others
# Each orientation is tried at the heights that put the pins level with
# the target, the part's top at roof, or an edge at the clearance from
# an obstacle. At each height the part comes in from the side (1 right,
# -1 left) to the limit, or to the clearance from an obstacle level with
# it. The pins' shortest walk to the target wins, ties to the first
# tried.
proc vco_floorplan::beside {outline pins target side limit obstacles space roof} {
    variable orientations
    lassign $target tx ty
    set best {}
    foreach orientation [dict keys $orientations] {
        set shape [placed $outline $orientation 0 0]
        lassign [dict get $shape bbox] x0 y0 x1 y1
        lassign [middle $shape $pins] px py
        set heights [list [expr {$ty - $py}] [expr {$roof - $y1}]]
        foreach box $obstacles {
            lassign $box ox0 oy0 ox1 oy1
            lappend heights [expr {$oy0 - $space - $y1}] [expr {$oy1 + $space - $y0}]
        }
        foreach y $heights {
            set x [expr {$side > 0 ? $limit + $space - $x0 : $limit - $space - $x1}]
            foreach box $obstacles {
                lassign $box ox0 oy0 ox1 oy1
                if {$oy0 - $space >= $y + $y1 - 1e-9 || $oy1 + $space <= $y + $y0 + 1e-9} continue
                set x [expr {$side > 0 ? max($x, $ox1 + $space - $x0) : min($x, $ox0 - $space - $x1)}]
            }
            set walk [expr {abs($x + $px - $tx) + abs($y + $py - $ty)}]
            if {$best eq "" || $walk < [lindex $best 3] - 1e-9} {
                set best [list $orientation $x $y $walk]
            }
        }
    }
    return [lrange $best 0 2]
}

# ------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------

# Temperature and sheets of the named corners, from the limits files
proc vco_floorplan::corners {names} {
    variable root
    variable corner_files
    variable corner_table
    if {![dict size $corner_table]} {
        set corner_table [coil_table::read_corners [lmap path $corner_files {file join $root $path}]]
    }
    return [coil_table::pick_corners $corner_table $names]
}

# Sheet of a layer at 10 GHz at one corner, on a strip of the width
proc vco_floorplan::sheet {layer width values} {
    set key [dict get {TopMetal2 rs_tm2 TopMetal1 rs_tm1} $layer]
    return [spiral::skin_sheet $layer [expr {$width * 1e-6}] [dict get $values $key] \
        [dict get $values temp] $spiral::f0]
}

# One run of the tank wiring with its loop L and its R at each corner
# The loop R is both strips of the pair, each its squares at the model's
# sheet of the layer at 10 GHz for the corner (spiral::skin_sheet, on the
# run's own width). Where one strip crosses under the other, the length
# crossing of that strip is TopMetal1, which changes the R alone.
proc vco_floorplan::run {name from to layer length width spacing crossing corners} {
    if {!($length > 0) || !($width > 0) || !($spacing > 0) || $crossing < 0 || $crossing > $length} {
        fail [format "run %s: length %.3f, width %.3f and spacing %.3f um must be positive,\
            and its crossing %.3f um no longer than the run" $name $length $width $spacing $crossing]
    }
    set pair [spiral::lead_pair $layer $length $width $spacing]
    set under [expr {$crossing / $width}]
    set r [dict map {corner values} $corners {
        set own [sheet $layer $width $values]
        expr {(2.0 * [dict get $pair squares] - $under) * $own + $under * [sheet TopMetal1 $width $values]}
    }]
    return [dict create name $name from $from to $to layer $layer length $length width $width \
        spacing $spacing crossing $crossing l [dict get $pair l] squares [dict get $pair squares] r $r]
}

# Runs on TopMetal2 held to TM2.bR
# Each run is taken on its own length. The spine's strips run on unbroken
# past the axis, longer than any one of its runs, which the check would
# have to count if they were wider than the rule's width.
proc vco_floorplan::check_wide {leads} {
    variable wide_width
    variable wide_run
    variable wide_space
    foreach lead $leads {
        set width   [dict get $lead width]
        set length  [dict get $lead length]
        set spacing [dict get $lead spacing]
        if {[dict get $lead layer] ne "TopMetal2" || $width <= $wide_width + 1e-9
                || $length <= $wide_run + 1e-9 || $spacing >= $wide_space - 1e-9} {
            continue
        }
        fail [format "run %s: strips %.3f um wide side by side over %.3f um are %.3f um apart,\
            under the %g um TM2.bR asks beside a line wider than %g um over more than %g um" \
            [dict get $lead name] $width $length $spacing $wide_space $wide_width $wide_run]
    }
}

# Sums of a group's runs in series, then of two runs in parallel
# Two runs in parallel are combined as parallel L and parallel R, which
# is exact while their ratios R/L match, as two mirrored halves' do.
proc vco_floorplan::group {leads series {parallel {}}} {
    set byname [dict create]
    foreach lead $leads {
        dict set byname [dict get $lead name] $lead
    }
    set l 0.0
    set r [dict map {corner value} [dict get [lindex $leads 0] r] {expr 0.0}]
    foreach name $series {
        set l [expr {$l + [dict get $byname $name l]}]
        set r [dict map {corner value} $r {expr {$value + [dict get $byname $name r $corner]}}]
    }
    if {[llength $parallel]} {
        lassign $parallel first second
        set l1 [dict get $byname $first l]
        set l2 [dict get $byname $second l]
        set l [expr {$l + $l1 * $l2 / ($l1 + $l2)}]
        set r [dict map {corner value} $r {
            set r1 [dict get $byname $first r $corner]
            set r2 [dict get $byname $second r $corner]
            expr {$value + $r1 * $r2 / ($r1 + $r2)}
        }]
    }
    return [dict create runs $series parallel $parallel l $l r $r]
}

# Segments of one strip through its points, each point {x y width layer}
# giving the width and layer of the piece that leaves it
proc vco_floorplan::strip {points share} {
    set segments {}
    foreach start [lrange $points 0 end-1] stop [lrange $points 1 end] {
        lassign $start x1 y1 width layer
        lassign $stop  x2 y2
        if {hypot($x2 - $x1, $y2 - $y1) < 1e-9} continue
        lappend segments [list $x1 $y1 $x2 $y2 $width $layer $share]
    }
    return $segments
}

# Both strips of a path, the first drawn from the tank node out and the
# second back to it, as the current runs
proc vco_floorplan::drawn {first second share} {
    set segments [strip $first $share]
    foreach segment [lreverse [strip $second $share]] {
        lassign $segment x1 y1 x2 y2 width layer
        lappend segments [list $x2 $y2 $x1 $y1 $width $layer $share]
    }
    return $segments
}

# Loop L of a drawn path, each segment carrying its share of the current
# The greenhouse sum, each self and mutual term weighted by the shares of
# its segments; with every share 1 it is spiral::greenhouse's ldiff.
proc vco_floorplan::path_l {segments} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $segments $i]
        set share [lindex $first 6]
        set total [expr {$total + $share * $share * [spiral::segment_self $first]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $segments $j]
            set total [expr {$total + 2.0 * $share * [lindex $second 6]
                             * [spiral::mutual_inductance $first $second]}]
        }
    }
    return $total
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Placements and tank leads of one set of parts
# The coil sits at the origin with LA and LB on y = 0, and the pair
# hangs under them between the coil's leads, whose ends are the tank
# node. Under the pair runs the spine, a tight pair across both varactor
# halves, which sit either side of the pair under the coil. The bank
# lies under all of them, fed down the axis from the spine. The bias
# takes the pair's tail side and the buffer the other, both off the bus.
# -clearance sets the spacing the placement works to, while the checks
# always hold the clearance above.
proc vco_floorplan::floorplan {parts args} {
    variable clearance
    variable bus_width
    variable bus_spacing
    set options [dict merge [dict create -clearance $clearance -varactors 2 -place {} \
        -corners {tt slow fast}] $args]
    dict for {key value} $options {
        if {$key ni {-clearance -varactors -place -corners}} {
            fail "unknown option $key"
        }
    }
    set space [number [dict get $options -clearance] "-clearance"]
    set count [dict get $options -varactors]
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        fail "-varactors \"$count\" is no even count for two halves"
    }
    set corners [corners [dict get $options -corners]]

    foreach part {coil pair bank varactor coupling resistor buffer bias} {
        if {![dict exists $parts $part]} {
            fail "no outline of $part"
        }
        dict set parts $part [check_outline [dict get $parts $part] "outline of $part"]
    }
    foreach {part pins} {coil {LA LB} pair {tail} varactor {g1 g2} coupling {plus minus}
                         resistor {gate bias} bias {tail}} {
        foreach pin $pins {
            centre [dict get $parts $part] $pin
        }
    }
    foreach part {pair bank buffer} {
        if {[llength [dict get $parts $part tank]] != 2} {
            fail "outline of $part names no two tank nets"
        }
    }
    if {![dict size [dict get $parts bank bars]]} {
        fail "outline of bank gives no bars of its tank nets"
    }

    set placements [dict create]
    set sources    [dict create]
    set put {{name part orientation x y} {
        upvar placements placements sources sources parts parts
        dict set placements $name [vco_floorplan::placed [dict get $parts $part] $orientation $x $y]
        dict set sources $name $part
        return [dict get $placements $name]
    }}

    # Coil
    set coil [apply $put coil coil 0 0 0]
    set lead_x [expr {([lindex [centre $coil LB] 0] - [lindex [centre $coil LA] 0]) / 2.0}]
    set lead_y [lindex [centre $coil LA] 1]
    lassign [dict get $coil pins LB] - bx0 - bx1
    set lead_width [expr {$bx1 - $bx0}]
    set roof [expr {[lindex [dict get $coil bbox] 1] - $space}]

    # Pair
    set pair [dict get $parts pair]
    set tank [dict get $pair tank]
    set orientation [facing $pair $tank]
    set shape [placed $pair $orientation 0 0]
    set pair [apply $put pair pair $orientation [expr {-[lindex [middle $shape $tank] 0]}] \
        [expr {$roof - [lindex [dict get $shape bbox] 3]}]]

    # Tank node and spine
    # The spine's upper strip carries the first tank net. The coil's first
    # lead drops into it, and the second crosses under it on TopMetal1 to
    # the lower strip.
    set node_y       [lindex [middle $pair $tank] 1]
    set spine_top    [expr {[lindex [dict get $pair bbox] 1] - $space}]
    set spine_y      [expr {$spine_top - $bus_width - $bus_spacing / 2.0}]
    set spine_bottom [expr {$spine_top - 2.0 * $bus_width - $bus_spacing}]

    # Varactor halves
    # The first half of the rows goes left of the pair and the rest right,
    # each half stacked down from the coil and clear of the lead beside it.
    set inner  [expr {$lead_x + $lead_width / 2.0 + $space}]
    set halves [dict create left {} right {}]
    set tops   [dict create left $roof right $roof]
    for {set index 0} {$index < $count} {incr index} {
        set half [expr {$index < $count / 2 ? "left" : "right"}]
        set row [list cp$index coupling 0 rp$index resistor 0 var$index varactor 0 \
                     rn$index resistor h cn$index coupling h]
        set shapes [dict create]
        set width  [expr {-$space}]
        set height 0.0
        foreach {name part orientation} $row {
            dict set shapes $name [placed [dict get $parts $part] $orientation 0 0]
            lassign [dict get $shapes $name bbox] x0 y0 x1 y1
            set width  [expr {$width + $x1 - $x0 + $space}]
            set height [expr {max($height, $y1 - $y0)}]
        }
        set left [expr {$half eq "left" ? -$inner - $width : $inner}]
        set mid  [expr {[dict get $tops $half] - $height / 2.0}]
        foreach {name part orientation} $row {
            lassign [dict get $shapes $name bbox] x0 y0 x1 y1
            apply $put $name $part $orientation [expr {$left - $x0}] [expr {$mid - ($y0 + $y1) / 2.0}]
            set left [expr {$left + $x1 - $x0 + $space}]
        }
        dict set tops $half [expr {$mid - $height / 2.0 - $space}]
        dict lappend halves $half $index
    }
    set ends [dict create]
    foreach {half pick} {left min right max} {
        set edges {}
        foreach index [dict get $halves $half] {
            foreach name [list cp$index cn$index] {
                lassign [dict get $placements $name bbox] x0 - x1
                lappend edges $x0 $x1
            }
        }
        dict set ends $half [tcl::mathfunc::$pick {*}$edges]
    }

    # Bank
    set floor [expr {min($spine_bottom, [dict get $tops left] + $space, [dict get $tops right] + $space)}]
    set bank_top [expr {$floor - $space}]
    set feed [bank_orientation [dict get $parts bank] $bank_top $spine_y]
    apply $put bank bank [dict get $feed orientation] [dict get $feed x] [dict get $feed y]

    # Bus outline
    set trunk_half  [expr {$bus_spacing / 2.0 + $bus_width}]
    set coil_bottom [lindex [dict get $coil bbox] 1]
    set bus_boxes [dict create \
        lead_a [list [expr {-$lead_x - $lead_width / 2.0}] $spine_top \
                    [expr {-$lead_x + $lead_width / 2.0}] $coil_bottom] \
        lead_b [list [expr {$lead_x - $lead_width / 2.0}] $spine_top \
                    [expr {$lead_x + $lead_width / 2.0}] $coil_bottom] \
        spine  [list [dict get $ends left] $spine_bottom [dict get $ends right] $spine_top] \
        trunk  [list -$trunk_half $bank_top $trunk_half $spine_bottom]]

    # Bias and buffer
    # The bias takes the pair's tail side, its tail pin as near the pair's
    # as it will come, and the buffer the other side, its inputs as near
    # the spine's end there.
    lassign [dict get $pair bbox] px0 - px1
    set tail  [centre $pair tail]
    set side  [expr {[lindex $tail 0] > ($px0 + $px1) / 2.0 ? 1 : -1}]
    set sides [dict create 1 right -1 left]
    set obstacles [concat [lmap {name placement} $placements {dict get $placement bbox}] \
        [dict values $bus_boxes]]
    set limit [dict get $ends [dict get $sides $side]]
    lassign [beside [dict get $parts bias] tail $tail $side $limit $obstacles $space $roof] orientation x y
    set bias [apply $put bias bias $orientation $x $y]
    lappend obstacles [dict get $bias bbox]

    set inputs [dict get $parts buffer tank]
    set far    [dict get $sides [expr {-$side}]]
    set end    [list [dict get $ends $far] $spine_y]
    lassign [beside [dict get $parts buffer] $inputs $end [expr {-$side}] [dict get $ends $far] \
        $obstacles $space $roof] orientation x y
    apply $put buffer buffer $orientation $x $y

    # Moves asked for
    dict for {name where} [dict get $options -place] {
        if {![dict exists $sources $name]} {
            fail "-place names $name, which is not placed"
        }
        if {[llength $where] != 3} {
            fail "-place $name \"$where\" is not x, y and an orientation"
        }
        lassign $where x y orientation
        apply $put $name [dict get $sources $name] $orientation [number $x "-place $name x"] \
            [number $y "-place $name y"]
    }

    # Buffer tap
    # Inputs one above the other take the tap's strips at their height,
    # and a crossing where the first input lies below, as the spine's
    # first net lies above. Inputs side by side always take one.
    set buffer [dict get $placements buffer]
    lassign [dict get $buffer pins [lindex $inputs 0]] - ax0 ay0 ax1 ay1
    lassign [dict get $buffer pins [lindex $inputs 1]] - bx0 by0 bx1 by1
    lassign [middle $buffer $inputs] input_x input_y
    lassign $end end_x end_y
    if {abs(($ay0 + $ay1) - ($by0 + $by1)) >= abs(($ax0 + $ax1) - ($bx0 + $bx1))} {
        set tap_width [expr {min($ay1 - $ay0, $by1 - $by0)}]
        set tap_turned [expr {$ay0 + $ay1 < $by0 + $by1}]
    } else {
        set tap_width [expr {min($ax1 - $ax0, $bx1 - $bx0)}]
        set tap_turned 1
    }
    set tap_length [expr {abs($input_x - $end_x) + abs($input_y - $end_y)}]
    set tap_half   [expr {$tap_width + $bus_spacing / 2.0}]
    dict set bus_boxes tap [list [expr {min($input_x, $end_x)}] [expr {$end_y - $tap_half}] \
        [expr {max($input_x, $end_x)}] [expr {$end_y + $tap_half}]]

    check_clear $placements
    set entered [list coil bank buffer]
    foreach index [concat {*}[dict values $halves]] {
        lappend entered cp$index rp$index var$index rn$index cn$index
    }
    check_bus $placements $bus_boxes $entered

    # Runs
    # Each run is measured on the line between its two strips. The leads
    # keep the coil's pitch down to the spine, where they end at the mean
    # of the strips they join; from there every run is a tight pair. The
    # drop to the spine and the trunk from it each hold one crossing, a
    # strip's width and a space either side, the trunk's as far as it
    # reaches before the bank's edge and the rest in the bank's entry.
    set lead_spacing [expr {2.0 * $lead_x - $lead_width}]
    set crossing     [expr {$bus_width + 2.0 * $bus_spacing}]
    set bank         [dict get $placements bank]
    set join         [bar_join $bank]
    set bank_edge    [lindex [dict get $bank bbox] 3]
    set trunk_length [expr {$spine_y - $bank_edge}]
    set entry_length [expr {$bank_edge - [dict get $join y]}]
    set trunk_crossing [expr {min($crossing, $trunk_length)}]
    set entry_crossing [expr {min($crossing - $trunk_crossing, $entry_length)}]
    if {[dict get $join along]} {
        set entry_width   [dict get $join width]
        set entry_spacing [dict get $join spacing]
    } else {
        set entry_width   $bus_width
        set entry_spacing $bus_spacing
    }
    set leads [list \
        [run pair_leads "coil LA LB" "pair [join $tank]" TopMetal1 [expr {$lead_y - $node_y}] \
            $lead_width $lead_spacing 0.0 $corners] \
        [run node_drop "tank node" "spine" TopMetal2 [expr {$node_y - $spine_y}] \
            $lead_width $lead_spacing [expr {min($crossing, $node_y - $spine_y)}] $corners] \
        [run bank_trunk "spine" "bank edge" TopMetal2 $trunk_length \
            $bus_width $bus_spacing $trunk_crossing $corners] \
        [run bank_entry "bank edge" "bank bars [join [dict get $bank tank]]" TopMetal2 $entry_length \
            $entry_width $entry_spacing $entry_crossing $corners]]
    set feed_x [dict create]
    foreach half {left right} {
        set xs {}
        foreach index [dict get $halves $half] {
            lappend xs [lindex [centre [dict get $placements cp$index] plus] 0] \
                [lindex [centre [dict get $placements cn$index] plus] 0]
        }
        dict set feed_x $half [mean $xs]
        lappend leads [run varactor_${half}_feed "spine" \
            "coupling MIMs of rows [join [dict get $halves $half] {, }]" \
            TopMetal2 [expr {abs([dict get $feed_x $half])}] $bus_width $bus_spacing 0.0 $corners]
    }
    lappend leads \
        [run buffer_spine "spine" "spine end" TopMetal2 [expr {abs($end_x)}] $bus_width $bus_spacing 0.0 \
            $corners] \
        [run buffer_tap "spine end" "buffer [join $inputs]" TopMetal2 $tap_length $tap_width $bus_spacing \
            [expr {$tap_turned ? min($tap_width + 2.0 * $bus_spacing, $tap_length) : 0.0}] $corners]
    check_wide $leads

    # Groups, each its whole path from the tank node
    # The varactor group's figure is the drop it shares, then its halves'
    # feeds in parallel. Mirrored halves each carry half the group's
    # current, so their feeds come to L/2 and R/2 of one; the drop carries
    # all of it and counts once.
    set groups [dict create \
        pair_leads     [group $leads pair_leads] \
        bank_bus       [group $leads {node_drop bank_trunk bank_entry}] \
        varactor_left  [group $leads {node_drop varactor_left_feed}] \
        varactor_right [group $leads {node_drop varactor_right_feed}] \
        varactor_bus   [group $leads node_drop {varactor_left_feed varactor_right_feed}] \
        buffer_tap     [group $leads {node_drop buffer_spine buffer_tap}]]

    # Drawn paths
    # The runs' sums leave out the coupling between one run and the next,
    # which on runs only a few strip pitches long is a large part of the
    # whole. So each group also takes the loop L of its drawn path: the
    # centre lines of both strips, with their jogs and crossings.
    set upper_y      [expr {$spine_top - $bus_width / 2.0}]
    set lower_y      [expr {$spine_top - 1.5 * $bus_width - $bus_spacing}]
    set under_top    [expr {$spine_top + $bus_spacing}]
    set under_bottom [expr {$spine_top - $bus_width - $bus_spacing}]
    set lead_first   [list [list -$lead_x $lead_y $lead_width TopMetal1] \
        [list -$lead_x $node_y $lead_width TopMetal1]]
    set lead_second  [list [list $lead_x $lead_y $lead_width TopMetal1] \
        [list $lead_x $node_y $lead_width TopMetal1]]
    set drop_first   [list [list -$lead_x $node_y $lead_width TopMetal2] \
        [list -$lead_x $upper_y $bus_width TopMetal2]]
    set drop_second  [list [list $lead_x $node_y $lead_width TopMetal2] \
        [list $lead_x $under_top $lead_width TopMetal1] [list $lead_x $under_bottom $lead_width TopMetal2] \
        [list $lead_x $lower_y $bus_width TopMetal2]]
    set paths [dict create pair_leads [drawn $lead_first $lead_second 1.0]]

    # bank, each strip jogging to its bar once its crossing is past
    lassign [dict get $bank tank] first_net second_net
    lassign [dict get $bank bars $first_net]  - fx0 fy0 fx1 fy1
    lassign [dict get $bank bars $second_net] - sx0 sy0 sx1 sy1
    set offset [expr {($bus_width + $bus_spacing) / 2.0}]
    set turn_y [expr {min($bank_edge, $spine_bottom - $bus_spacing)}]
    if {[dict get $join along]} {
        set first_x  [expr {($fx0 + $fx1 < $sx0 + $sx1 ? -1 : 1) * $offset}]
        set first_end  [list [expr {($fx0 + $fx1) / 2.0}] [dict get $join y]]
        set second_end [list [expr {($sx0 + $sx1) / 2.0}] [dict get $join y]]
    } else {
        set first_x  -$offset
        set first_end  [list -$offset [expr {($fy0 + $fy1) / 2.0}]]
        set second_end [list $offset [expr {($sy0 + $sy1) / 2.0}]]
    }
    set second_x [expr {-$first_x}]
    set first [concat $drop_first [list \
        [list $first_x $upper_y $bus_width TopMetal2] \
        [list $first_x [expr {$spine_top - $bus_width}] $bus_width TopMetal1] \
        [list $first_x [expr {$spine_bottom - $bus_spacing}] $bus_width TopMetal2] \
        [list $first_x $turn_y $entry_width TopMetal2] \
        [list [lindex $first_end 0] $turn_y $entry_width TopMetal2] $first_end]]
    set second [concat $drop_second [list \
        [list $second_x $lower_y $bus_width TopMetal2] \
        [list $second_x $turn_y $entry_width TopMetal2] \
        [list [lindex $second_end 0] $turn_y $entry_width TopMetal2] $second_end]]
    dict set paths bank_bus [drawn $first $second 1.0]

    # varactor halves, alone and together
    set shared [drawn $drop_first $drop_second 1.0]
    set feeds {}
    foreach half {left right} {
        set x [dict get $feed_x $half]
        set first  [list [list -$lead_x $upper_y $bus_width TopMetal2] [list $x $upper_y]]
        set second [list [list $lead_x $lower_y $bus_width TopMetal2] [list $x $lower_y]]
        dict set paths varactor_$half [concat $shared [drawn $first $second 1.0]]
        lappend feeds {*}[drawn $first $second 0.5]
    }
    dict set paths varactor_bus [concat $shared $feeds]

    # buffer, its tap's strips either side of the spine's line
    set tap_offset [expr {($tap_width + $bus_spacing) / 2.0}]
    set first [concat $drop_first [list \
        [list $end_x $upper_y $tap_width TopMetal2] \
        [list $end_x [expr {$end_y + $tap_offset}] $tap_width TopMetal2] \
        [list $input_x [expr {$end_y + $tap_offset}] $tap_width TopMetal2] \
        [list $input_x [expr {$input_y + $tap_offset}]]]]
    set second [concat $drop_second [list \
        [list $end_x $lower_y $tap_width TopMetal2] \
        [list $end_x [expr {$end_y - $tap_offset}] $tap_width TopMetal2] \
        [list $input_x [expr {$end_y - $tap_offset}] $tap_width TopMetal2] \
        [list $input_x [expr {$input_y - $tap_offset}]]]]
    dict set paths buffer_tap [drawn $first $second 1.0]

    dict for {name segments} $paths {
        dict set groups $name path_l [path_l $segments]
    }

    set result [dict create]
    dict for {name placement} $placements {
        dict set result placements $name [dict create cell [dict get $placement cell] \
            x [dict get $placement x] y [dict get $placement y] orientation [dict get $placement orientation] \
            bbox [dict get $placement bbox]]
    }
    dict set result leads  $leads
    dict set result groups $groups
    dict set result bus [dict create width $bus_width spacing $bus_spacing lead_width $lead_width \
        lead_x $lead_x lead_y $lead_y node_y $node_y spine_top $spine_top spine_y $spine_y \
        spine_bottom $spine_bottom bank_top $bank_top feed [dict get $feed feed] \
        join [list [dict get $join x] [dict get $join y]] ends $ends boxes $bus_boxes]
    dict set result paths $paths
    return $result
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Turns, width and space of a coil family of the coil table
proc vco_floorplan::family_coil {path family} {
    set figures [dict get [tune_study::read_bench $path "coil table"] figures]
    set found {}
    dict for {name value} $figures {
        if {![regexp {^coil_(t\d+_w[0-9p]+)_d[0-9p]+_(turns|width_um|space_um)$} $name -> member key]} {
            continue
        }
        if {$member ne $family} continue
        if {[dict exists $found $key] && [dict get $found $key] != $value} {
            fail "$path: the members of $family differ in $key"
        }
        dict set found $key $value
    }
    foreach key {turns width_um space_um} {
        if {![dict exists $found $key]} {
            fail "$path: no coil of family $family"
        }
    }
    return [list [expr {int([dict get $found turns])}] [dict get $found width_um] [dict get $found space_um]]
}

proc vco_floorplan::design {arguments} {
    variable root
    variable usage
    variable varactor_cell
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set options [dict create -plan sizing/tune_plan.tcl -data sizing/tune -build build \
        -outlines layout/blocks/vco_outlines.tcl -clearance "" -corners {tt slow fast} -place {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail $usage
        }
        dict set options $key $value
    }
    set path {{key} {
        upvar options options
        set value [dict get $options $key]
        expr {[file pathtype $value] eq "relative" ? [file join $::vco_floorplan::root $value] : $value}
    }}

    # Chosen design and its coil
    set plan   [tune_study::read_plan [apply $path -plan]]
    set design [dict get $plan design]
    set coils_path [file join [apply $path -data] coils.txt]
    set coils  [tune_study::read_coils $coils_path {tt}]
    set family [dict get $design coil]
    if {![dict exists $coils families $family]} {
        fail "$coils_path: no coil family $family"
    }
    lassign [tune_study::coil_at $coils $family [expr {[dict get $design inductance_nh] * 1e-9}] tt] \
        inductance diameter
    lassign [family_coil $coils_path $family] turns width space

    # Varactor instances and their coupling
    set gates 0
    foreach segment [dict get $design segments] {
        incr gates [lindex $segment 0]
    }
    set count [expr {$gates / $tune_study::table_gates}]
    if {$gates % $tune_study::table_gates || !$count} {
        fail "$gates gates are no whole number of $varactor_cell cells"
    }
    set coupling [expr {[dict get $plan coupling_ff] / $count}]

    # Parts
    set outlines [read_outlines [apply $path -outlines]]
    foreach name {coupling_mim gate_resistor cmlbuf vcobias} {
        if {![dict exists $outlines $name]} {
            fail "[apply $path -outlines]: no outline of $name"
        }
    }
    set drawn [dict get $outlines coupling_mim source capacitance_ff]
    if {abs($drawn - $coupling) > 1e-6} {
        fail "the coupling MIM is estimated at $drawn fF, the plan asks [format %g $coupling] fF"
    }
    set build [apply $path -build]
    set parts [dict create \
        coil     [coil_outline $turns $width $space $diameter] \
        pair     [read_manifest [file join $build [dict get $design pair].manifest]] \
        bank     [read_manifest [file join $build [dict get $design bank].manifest]] \
        varactor [read_manifest [file join $build $varactor_cell.manifest]] \
        coupling [dict get $outlines coupling_mim] \
        resistor [dict get $outlines gate_resistor] \
        buffer   [dict get $outlines cmlbuf] \
        bias     [dict get $outlines vcobias]]
    dict set parts coil cell "spiral $family"

    set settings [list -varactors $count -corners [dict get $options -corners] \
        -place [dict get $options -place]]
    if {[dict get $options -clearance] ne ""} {
        lappend settings -clearance [dict get $options -clearance]
    }
    set floorplan [floorplan $parts {*}$settings]

    # Report
    set lines [list \
        "# Floorplan of the design in [dict get $options -plan]" \
        "# coil $family, pair [dict get $design pair], bank [dict get $design bank],\
           $count x $varactor_cell, mirror [dict get $design mirror]" \
        [format "coil_l_nh = %.4f" [expr {$inductance * 1e9}]] \
        [format "coil_diameter_um = %.2f" $diameter] \
        [format "coil_width_um = %g" $width] \
        [format "coil_space_um = %g" $space] \
        "coil_turns = $turns" \
        "varactors = $count" \
        [format "coupling_ff = %g" $coupling] \
        "" "# Placements, origin and outline in um"]
    dict for {name placement} [dict get $floorplan placements] {
        dict with placement {
            lappend lines "# $name: $cell, orientation $orientation"
            lassign $bbox x0 y0 x1 y1
            foreach {key value} [list x $x y $y x0 $x0 y0 $y0 x1 $x1 y1 $y1] {
                lappend lines [format "%s_%s_um = %.3f" $name $key [expr {abs($value) < 5e-4 ? 0.0 : $value}]]
            }
        }
    }
    lappend lines "" "# Leads, lengths in um, loop L in pH, loop R in ohm at 10 GHz;\
        crossing is the length of one strip on TopMetal1"
    foreach lead [dict get $floorplan leads] {
        dict with lead {
            lappend lines "# $name: $from to $to, $layer"
            foreach key {length width spacing crossing} {
                lappend lines [format "%s_%s_um = %.3f" $name $key [set $key]]
            }
            lappend lines [format "%s_l_ph = %.3f" $name [expr {$l * 1e12}]]
            dict for {corner value} $r {
                lappend lines [format "%s_r_ohm_%s = %.4f" $name $corner $value]
            }
        }
    }
    lappend lines "" "# Groups, each its whole path from the tank node: l the sum of its runs,\
        path_l the loop L of the drawn path with its jogs"
    dict for {group sums} [dict get $floorplan groups] {
        set path [join [dict get $sums runs] {, }]
        if {[llength [dict get $sums parallel]]} {
            append path ", then [join [dict get $sums parallel] { parallel to }]"
        }
        lappend lines "# $group: $path"
        lappend lines [format "group_%s_l_ph = %.3f" $group [expr {[dict get $sums l] * 1e12}]]
        lappend lines [format "group_%s_path_l_ph = %.3f" $group [expr {[dict get $sums path_l] * 1e12}]]
        dict for {corner value} [dict get $sums r] {
            lappend lines [format "group_%s_r_ohm_%s = %.4f" $group $corner $value]
        }
    }
    set pair_l [expr {[dict get $floorplan groups pair_leads l] * 1e12}]
    lappend lines "" "# Pair leads against the plan's estimate, with a fifth of the L as allowance" \
        [format "plan_pair_leads_ph = %.3f" [expr {[dict get $plan lead_nh] * 1e3}]] \
        [format "floorplan_pair_leads_ph = %.3f" $pair_l] \
        [format "floorplan_pair_leads_allowance_ph = %.3f" [expr {$pair_l / 5.0}]]
    return [join $lines \n]
}

proc vco_floorplan::main {arguments} {
    variable usage
    if {[lindex $arguments 0] ne "design"} {
        puts stderr $usage
        return 1
    }
    if {[catch {design [lrange $arguments 1 end]} output]} {
        puts stderr "vco_floorplan: $output"
        return 1
    }
    puts $output
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [vco_floorplan::main $::argv]
}
