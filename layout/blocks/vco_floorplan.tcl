# ------------------------------------------------------------------
# vco_floorplan.tcl   Part placement and tank leads of the VCO
# ------------------------------------------------------------------

namespace eval vco_floorplan {
    variable usage [join {
        "usage: tclsh layout/blocks/vco_floorplan.tcl design ?-plan FILE? ?-data DIR? ?-build DIR?\
                ?-outlines FILE? ?-clearance UM? ?-corners LIST? ?-order LIST? ?-place LIST?"
    } \n]

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Least distance between two placed outlines, and between the tank
    # bus and a part, in um. The tilers keep 0.6 um between a ring and
    # what it guards, and the ring test as much between its two rings
    # (NW.f).
    variable clearance 0.6

    # Orientations as Magic's getcell takes them, with their x and y signs
    variable orientations {0 {1 1} h {-1 1} v {1 -1} 180 {-1 -1}}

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

proc vco_floorplan::number {value where} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) > 1e300} {
        fail "$where: \"$value\" is no number"
    }
    return $number
}

# ------------------------------------------------------------------
# Outlines
# ------------------------------------------------------------------

# Box, pins and tank nets of one part, checked
# Every pin is a layer and a box inside the outline, and every tank net
# names a pin.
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

    set pins [dict get $entries pins]
    if {[catch {dict size $pins} count] || !$count} {
        fail "$where: pins is no list of named boxes"
    }
    set checked [dict create]
    dict for {pin shape} $pins {
        if {[catch {llength $shape} count] || $count != 5} {
            fail "$where: pin $pin \"$shape\" is not a layer and four numbers"
        }
        set corners [lmap value [lrange $shape 1 end] {number $value "$where pin $pin"}]
        lassign $corners px0 py0 px1 py1
        if {$px0 > $px1 || $py0 > $py1
                || $px0 < $x0 - 1e-6 || $px1 > $x1 + 1e-6 || $py0 < $y0 - 1e-6 || $py1 > $y1 + 1e-6} {
            fail "$where: pin $pin $shape lies outside the outline $box"
        }
        dict set checked $pin [list [lindex $shape 0] {*}$corners]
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
    set cell [expr {[dict exists $entries cell] ? [dict get $entries cell] : ""}]
    return [dict create cell $cell bbox [list $x0 $y0 $x1 $y1] pins $checked tank $tank]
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
        dict set outline source [dict remove $entry bbox pins tank]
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

# Box turned about the origin by the signs sx and sy, then moved
proc vco_floorplan::turn_box {box sx sy x y} {
    lassign $box x0 y0 x1 y1
    set xs [list [expr {$x + $sx * $x0}] [expr {$x + $sx * $x1}]]
    set ys [list [expr {$y + $sy * $y0}] [expr {$y + $sy * $y1}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Outline turned about its origin and moved by x and y
proc vco_floorplan::placed {outline orientation x y} {
    variable orientations
    if {![dict exists $orientations $orientation]} {
        fail "orientation \"$orientation\" is none of [dict keys $orientations]"
    }
    lassign [dict get $orientations $orientation] sx sy
    set result [dict merge $outline [dict create x $x y $y orientation $orientation]]
    dict set result bbox [turn_box [dict get $outline bbox] $sx $sy $x $y]
    dict set result pins [dict map {pin shape} [dict get $outline pins] {
        list [lindex $shape 0] {*}[turn_box [lrange $shape 1 end] $sx $sy $x $y]
    }]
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

# Orientation that turns the pins nearest one edge of the outline
# Facing the top, the first pin must lie left of the second, as LA of the
# coil lies left of LB. Ties go to the first orientation listed.
proc vco_floorplan::facing {outline edge pins} {
    variable orientations
    set best ""
    foreach orientation [dict keys $orientations] {
        set shape [placed $outline $orientation 0 0]
        lassign [dict get $shape bbox] x0 y0 x1 y1
        lassign [middle $shape $pins] x y
        if {$edge eq "top" && [llength $pins] == 2} {
            set first  [lindex [centre $shape [lindex $pins 0]] 0]
            set second [lindex [centre $shape [lindex $pins 1]] 0]
            if {$first > $second + 1e-9} continue
        }
        set distance [dict get [dict create top [expr {$y1 - $y}] left [expr {$x - $x0}] \
            right [expr {$x1 - $x}]] $edge]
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

# One run of the tank wiring with its loop L and its R at each corner
# The loop R is both strips of the pair, each its squares at the model's
# sheet of the layer at 10 GHz for the corner (spiral::skin_sheet, on the
# run's own width).
proc vco_floorplan::run {name group from to layer length width spacing corners} {
    if {!($length > 0) || !($width > 0) || !($spacing > 0)} {
        fail [format "run %s: length %.3f, width %.3f and spacing %.3f um must be positive" \
            $name $length $width $spacing]
    }
    set pair [spiral::lead_pair $layer $length $width $spacing]
    set sheet [dict get {TopMetal2 rs_tm2 TopMetal1 rs_tm1} $layer]
    set r [dict map {corner values} $corners {
        expr {2.0 * [dict get $pair squares] * [spiral::skin_sheet $layer [expr {$width * 1e-6}] \
            [dict get $values $sheet] [dict get $values temp] $spiral::f0]}
    }]
    return [dict create name $name group $group from $from to $to layer $layer length $length \
        width $width spacing $spacing l [dict get $pair l] squares [dict get $pair squares] r $r]
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Placements and tank leads of one set of parts
# The coil sits at the origin with LA and LB on y = 0. The pair hangs
# under them, between the coil's leads. Below it the bus turns out to two
# rails wide enough for the widest part, and the bank and the varactor
# rows sit between the rails in the order given, each fed at its own
# height. The buffer and the bias cell sit off the rails, the bias on the
# pair's tail side. -clearance sets the spacing the placement works to,
# while the check always holds the clearance above.
proc vco_floorplan::floorplan {parts args} {
    variable clearance
    set options [dict merge [dict create -clearance $clearance -varactors 1 -order {bank varactor} \
        -place {} -corners {tt slow fast}] $args]
    dict for {key value} $options {
        if {$key ni {-clearance -varactors -order -place -corners}} {
            fail "unknown option $key"
        }
    }
    set space [number [dict get $options -clearance] "-clearance"]
    set count [dict get $options -varactors]
    if {![string is integer -strict $count] || $count < 1} {
        fail "-varactors \"$count\" is no count"
    }
    if {[lsort [dict get $options -order]] ne {bank varactor}} {
        fail "-order \"[dict get $options -order]\" must name bank and varactor"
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
    set bus  [expr {$bx1 - $bx0}]
    set roof [expr {[lindex [dict get $coil bbox] 1] - $space}]

    # Pair
    set pair [dict get $parts pair]
    set tank [dict get $pair tank]
    set orientation [facing $pair top $tank]
    set shape [placed $pair $orientation 0 0]
    set pair [apply $put pair pair $orientation [expr {-[lindex [middle $shape $tank] 0]}] \
        [expr {$roof - [lindex [dict get $shape bbox] 3]}]]

    # Turn of the bus
    # It runs under the coil unless the pair reaches out under it.
    lassign [dict get $pair bbox] px0 py0 px1 py1
    set turn_top $roof
    if {max(-$px0, $px1) > $lead_x - $bus / 2.0 - $space} {
        set turn_top [expr {$py0 - $space}]
    }
    set turn_y [expr {min($turn_top - $bus / 2.0, [lindex [middle $pair $tank] 1])}]
    set floor  [expr {min($py0, $turn_y - $bus / 2.0) - $space}]

    # Bank and varactor rows
    # The bank holds most of the tank's capacitance, so by default it takes
    # the place nearest the pair.
    foreach rung [dict get $options -order] {
        if {$rung eq "bank"} {
            set bank  [dict get $parts bank]
            set orientation [facing $bank top [dict get $bank tank]]
            set shape [placed $bank $orientation 0 0]
            set x     [expr {-[lindex [middle $shape [dict get $bank tank]] 0]}]
            set bank  [apply $put bank bank $orientation $x [expr {$floor - [lindex [dict get $shape bbox] 3]}]]
            set floor [expr {[lindex [dict get $bank bbox] 1] - $space}]
            continue
        }
        for {set index 0} {$index < $count} {incr index} {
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
            set left [expr {-$width / 2.0}]
            set mid  [expr {$floor - $height / 2.0}]
            foreach {name part orientation} $row {
                lassign [dict get $shapes $name bbox] x0 y0 x1 y1
                apply $put $name $part $orientation [expr {$left - $x0}] [expr {$mid - ($y0 + $y1) / 2.0}]
                set left [expr {$left + $x1 - $x0 + $space}]
            }
            set floor [expr {$mid - $height / 2.0 - $space}]
        }
    }

    # Rails
    set rail_x $lead_x
    dict for {name placement} $placements {
        if {$name in {coil pair}} continue
        lassign [dict get $placement bbox] x0 y0 x1 y1
        set rail_x [expr {max($rail_x, max(-$x0, $x1) + $space + $bus / 2.0)}]
    }
    set outside [expr {$rail_x + $bus / 2.0 + $space}]

    # Buffer and bias, the bias on the pair's tail side
    lassign [dict get $pair bbox] px0 - px1
    set side [expr {[lindex [centre $pair tail] 0] > ($px0 + $px1) / 2.0 ? 1 : -1}]
    set inputs [dict get $parts buffer tank]
    foreach {name part pins sign} [list bias bias tail $side buffer buffer $inputs [expr {-$side}]] {
        set outline [dict get $parts $part]
        set orientation [facing $outline [expr {$sign > 0 ? "left" : "right"}] $pins]
        set shape [placed $outline $orientation 0 0]
        lassign [dict get $shape bbox] x0 y0 x1 y1
        set x [expr {$sign > 0 ? $outside - $x0 : -$outside - $x1}]
        apply $put $name $part $orientation $x [expr {$roof - $y1}]
    }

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
    check_clear $placements

    # Runs
    # Each vertical stretch pairs rail a with rail b. The two turns carry
    # the current the same way along one line, so neither is the other's
    # partner; each pairs with the row of pins below it, the loop's other
    # horizontal side. Terms between pieces that are not partners are left
    # out, about 6 % of the bank's bus. A group's runs end at the mean
    # height of its tank pins, and each group lists the trunk and turns it
    # shares, so its sum is its whole path from the tank node.
    set pair   [dict get $placements pair]
    set pair_y [lindex [middle $pair $tank] 1]
    set rail_spacing [expr {2.0 * $rail_x - $bus}]
    set lead_spacing [expr {2.0 * $lead_x - $bus}]
    set leads [list [run pair_leads pair_leads "coil LA LB" "pair [join $tank]" TopMetal1 \
        [expr {$lead_y - $pair_y}] $bus $lead_spacing $corners]]
    foreach group {bank varactor} {
        if {$group eq "bank"} {
            set bank [dict get $placements bank]
            set pins_y [lindex [middle $bank [dict get $bank tank]] 1]
            set target "bank [join [dict get $bank tank]]"
        } else {
            set ys {}
            for {set index 0} {$index < $count} {incr index} {
                lappend ys [lindex [centre [dict get $placements cp$index] plus] 1] \
                    [lindex [centre [dict get $placements cn$index] plus] 1]
            }
            set pins_y [mean $ys]
            set target "coupling MIMs cp0..cn[expr {$count - 1}]"
        }
        if {$pair_y - $turn_y > 1e-9} {
            lappend leads [run ${group}_trunk ${group}_bus "pair [join $tank]" "bus turn" TopMetal1 \
                [expr {$pair_y - $turn_y}] $bus $lead_spacing $corners]
        }
        foreach net {a b} {
            lappend leads [run ${group}_turn_$net ${group}_bus "trunk" "rail $net" TopMetal2 \
                [expr {$rail_x - $lead_x}] $bus [expr {$turn_y - $pins_y - $bus}] $corners]
        }
        lappend leads [run ${group}_rails ${group}_bus "bus turn" $target TopMetal2 \
            [expr {$turn_y - $pins_y}] $bus $rail_spacing $corners]
    }

    # Buffer tap, from the axis to the buffer's inputs
    # The line of the far rail crosses under the trunk on TopMetal1.
    set buffer [dict get $placements buffer]
    lassign [dict get $buffer pins [lindex $inputs 0]] - ax0 ay0 ax1 ay1
    lassign [dict get $buffer pins [lindex $inputs 1]] - bx0 by0 bx1 by1
    set tap_width [expr {min($ay1 - $ay0, $by1 - $by0)}]
    set tap_gap   [expr {abs(($ay0 + $ay1) - ($by0 + $by1)) / 2.0 - $tap_width}]
    set tap_x     [expr {min(abs($ax0), abs($ax1), abs($bx0), abs($bx1))}]
    lappend leads [run buffer_tap buffer_tap "tank node" "buffer [join $inputs]" TopMetal1 \
        $tap_x $tap_width $tap_gap $corners]

    # Sums of each group
    set groups [dict create]
    foreach lead $leads {
        set group [dict get $lead group]
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create runs {} l 0.0 r [dict map {corner values} $corners {expr 0.0}]]
        }
        dict with groups $group {
            lappend runs [dict get $lead name]
            set l [expr {$l + [dict get $lead l]}]
            set r [dict map {corner value} $r {expr {$value + [dict get $lead r $corner]}}]
        }
    }

    set result [dict create]
    dict for {name placement} $placements {
        dict set result placements $name [dict create cell [dict get $placement cell] \
            x [dict get $placement x] y [dict get $placement y] orientation [dict get $placement orientation] \
            bbox [dict get $placement bbox]]
    }
    dict set result leads  $leads
    dict set result groups $groups
    dict set result rails  [dict create x $rail_x turn_y $turn_y width $bus]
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
        -outlines layout/blocks/vco_outlines.tcl -clearance "" -corners {tt slow fast} \
        -order {bank varactor} -place {}]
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
    set diameter [expr {round($diameter / 0.01) * 0.01}]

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
        -order [dict get $options -order] -place [dict get $options -place]]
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
    lappend lines "" "# Leads, lengths in um, loop L in pH, loop R in ohm at 10 GHz"
    foreach lead [dict get $floorplan leads] {
        dict with lead {
            lappend lines "# $name: $from to $to, $layer"
            foreach key {length width spacing} {
                lappend lines [format "%s_%s_um = %.3f" $name $key [set $key]]
            }
            lappend lines [format "%s_l_ph = %.3f" $name [expr {$l * 1e12}]]
            dict for {corner value} $r {
                lappend lines [format "%s_r_ohm_%s = %.4f" $name $corner $value]
            }
        }
    }
    lappend lines "" "# Groups, each its whole path from the tank node"
    dict for {group sums} [dict get $floorplan groups] {
        lappend lines "# $group: [join [dict get $sums runs] {, }]"
        lappend lines [format "group_%s_l_ph = %.3f" $group [expr {[dict get $sums l] * 1e12}]]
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
