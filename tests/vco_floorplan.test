# ------------------------------------------------------------------
# vco_floorplan.test   Tests of the VCO floorplan procedure
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases vco_floorplan]
set script [file join $root layout blocks vco_floorplan.tcl]
source $script

set pi  [expr {acos(-1.0)}]
set mu0 [expr {4e-7 * $pi}]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Parts of the chosen design from the committed cases, with the drawn coil
proc case_parts {} {
    set outlines [vco_floorplan::read_outlines [file join $::root layout blocks vco_outlines.tcl]]
    return [dict create \
        coil     [vco_floorplan::coil_outline 2 10.2 2.1 93.44] \
        pair     [vco_floorplan::read_manifest [file join $::cases xpair_2x8_w2.manifest]] \
        bank     [vco_floorplan::read_manifest [file join $::cases capbank_4b_m35.manifest]] \
        varactor [vco_floorplan::read_manifest [file join $::cases varpair_s1_n8.manifest]] \
        coupling [dict get $outlines coupling_mim] \
        resistor [dict get $outlines gate_resistor] \
        buffer   [dict get $outlines cmlbuf] \
        bias     [dict get $outlines vcobias]]
}

proc case_floorplan {args} {
    return [vco_floorplan::floorplan [case_parts] -varactors 4 {*}$args]
}

# Error message of a failing call, or "passed"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return passed
}

proc lead {floorplan name} {
    foreach run [dict get $floorplan leads] {
        if {[dict get $run name] eq $name} {
            return $run
        }
    }
    error "no run $name"
}

# ------------------------------------------------------------------
# Outline readers
# ------------------------------------------------------------------

test vco_floorplan-1.1 {the reader takes bbox, pins and tank from a manifest the project wrote} -body {
    set outline [vco_floorplan::read_manifest [file join $cases xpair_2x8_w2.manifest]]
    list [dict get $outline cell] [dict get $outline bbox] [dict get $outline pins tankp] \
        [dict get $outline pins tail] [dict get $outline tank]
} -result {xpair_2x8_w2 {-2.0 -2.9 11.18 4.9} {m2 8.68 3.6 9.18 4.1} {m2 0.0 0.2 0.5 1.8} {tankp tankn}}

test vco_floorplan-1.2 {a missing manifest fails} -body {
    failure {vco_floorplan::read_manifest [file join $cases no_such.manifest]}
} -match glob -result {no manifest at *no_such.manifest}

test vco_floorplan-1.3 {a garbled number fails} -body {
    failure {vco_floorplan::read_manifest [file join $cases bad_number.manifest]}
} -match glob -result {*bbox: "-2.9o0" is no number}

test vco_floorplan-1.4 {a manifest with no bbox fails} -body {
    failure {vco_floorplan::read_manifest [file join $cases no_bbox.manifest]}
} -match glob -result {*no_bbox.manifest: no bbox}

test vco_floorplan-1.5 {a tank net with no pin fails} -body {
    failure {vco_floorplan::read_manifest [file join $cases no_pin.manifest]}
} -match glob -result {*no_pin.manifest: tank net tankn has no pin}

test vco_floorplan-1.6 {every committed estimate is marked, with its reason and arithmetic} -body {
    set outlines [vco_floorplan::read_outlines [file join $root layout blocks vco_outlines.tcl]]
    lmap name [dict keys $outlines] {
        list $name [dict get $outlines $name source estimate] \
            [expr {[dict get $outlines $name source reason] ne ""}] \
            [string match *.lib* [dict get $outlines $name source arithmetic]]
    }
} -result {{coupling_mim 1 1 1} {gate_resistor 1 1 1} {cmlbuf 1 1 0} {vcobias 1 1 0}}

test vco_floorplan-1.7 {an outline not marked as an estimate fails} -body {
    failure {vco_floorplan::read_outlines [file join $cases unmarked.tcl]}
} -match glob -result {*unmarked.tcl: cmlbuf: no estimate}

# The coupling MIM's side from the kit's own density and fringe
test vco_floorplan-1.8 {the coupling MIM estimate holds its 250 fF at the kit's cap_carea} -body {
    set text [textfile::read_whole $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib kit]
    regexp {\.param cap_carea = ([0-9.E+-]+)} $text -> area
    set mim [dict get [vco_floorplan::read_outlines [file join $root layout blocks vco_outlines.tcl]] coupling_mim]
    lassign [lrange [dict get $mim pins plus] 1 end] x0 y0 x1 y1
    set side [expr {$x1 - $x0 + 0.4}]
    format %.1f [expr {$area * 1e15 * $side * $side + 0.04 * 4.0 * $side}]
} -result 250.1

test vco_floorplan-1.9 {the reader takes the bank's bars, each holding its tank pin} -body {
    set outline [vco_floorplan::read_manifest [file join $cases capbank_4b_m35.manifest]]
    list [dict get $outline bars] [dict get $outline pins tankn]
} -result {{tankp {m7 -29.9 21.925 29.9 26.325} tankn {m7 -29.9 15.425 29.9 19.825}}\
{m7 25.5 15.425 29.9 19.825}}

test vco_floorplan-1.10 {a garbled bars entry fails} -body {
    lmap name {bad_bar bar_off_pin bars_odd} {
        failure {vco_floorplan::read_manifest [file join $cases $name.manifest]}
    }
} -match glob -result {{*bar tankp: "29.9o0" is no number}\
{*pin tankn m7 25.5 15.425 29.9 19.825 does not lie on its bar m7 -29.900 -5.475 29.900 -1.075}\
{*bars is no list of named boxes}}

# ------------------------------------------------------------------
# Coil outline
# ------------------------------------------------------------------

# The drawn cell's manifest is a copy of build/spiral_pgs_vco.manifest.
test vco_floorplan-2.1 {the coil outline of coils.tcl's vco is the drawn cell's outline and pins} -body {
    set coils [spiral::read_coils [file join $root layout spiral coils.tcl]]
    dict with coils vco {}
    set outline [vco_floorplan::coil_outline $turns $width $space $diameter]
    set drawn [vco_floorplan::read_manifest [file join $cases spiral_pgs_vco.manifest]]
    set worst 0.0
    foreach {key} {bbox LA LB LC vss} {
        if {$key eq "bbox"} {
            set ours [dict get $outline bbox]
            set theirs [dict get $drawn bbox]
        } else {
            set ours [dict get $outline pins $key]
            set theirs [dict get $drawn pins $key]
            if {[lindex $ours 0] ne [lindex $theirs 0]} {
                error "pin $key on [lindex $ours 0], drawn on [lindex $theirs 0]"
            }
            set ours [lrange $ours 1 end]
            set theirs [lrange $theirs 1 end]
        }
        foreach a $ours b $theirs {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    expr {$worst < 0.001}
} -result 1

test vco_floorplan-2.2 {an odd turn count fails in the model's own check} -body {
    failure {vco_floorplan::coil_outline 3 10.2 2.1 120.0}
} -match glob -result {*odd number of turns (3)}

# ------------------------------------------------------------------
# Orientations
# ------------------------------------------------------------------

# The box {1 2 3 7} as Magic 8.3's getcell places a cell holding it at
# the origin in each orientation, moved here by 10 and 20 um. Magic's 90
# turns clockwise, taking x and y to y and -x.
test vco_floorplan-2.3 {a pin box turned each way, against Magic's own placement} -body {
    set outline [dict create cell leaf bbox {0 0 4 8} pins {a {m2 1 2 3 7}}]
    lmap orientation {0 h v 180 90 270 90h 90v} {
        lrange [dict get [vco_floorplan::placed $outline $orientation 10 20] pins a] 1 end
    }
} -result {{11 22 13 27} {7 22 9 27} {11 13 13 18} {7 13 9 18}\
{12 17 17 19} {3 21 8 23} {3 17 8 19} {12 21 17 23}}

test vco_floorplan-2.4 {an orientation Magic has no name for fails} -body {
    failure {vco_floorplan::placed [dict create bbox {0 0 1 1} pins {}] r90 0 0}
} -result {orientation "r90" is none of 0 h v 180 90 270 90h 90v}

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

test vco_floorplan-3.1 {every part is placed, the pair under the coil and the bias on its tail side} -body {
    set floorplan [case_floorplan]
    set placements [dict get $floorplan placements]
    set spine_end [dict get $floorplan bus ends right]
    lassign [dict get $placements pair bbox] - - - pair_top
    lassign [dict get $placements bias bbox] bias_left
    list [dict size $placements] [dict get $placements pair orientation] \
        [format %.3f [expr {[lindex [dict get $placements coil bbox] 1] - $pair_top}]] \
        [expr {$bias_left > $spine_end}] [dict get $placements bank orientation]
} -result {25 h 0.600 1 270}

test vco_floorplan-3.2 {a missing outline fails} -body {
    failure {vco_floorplan::floorplan [dict remove [case_parts] bank] -varactors 4}
} -result {no outline of bank}

test vco_floorplan-3.3 {a garbled outline fails} -body {
    set parts [case_parts]
    dict set parts buffer bbox {0 0 42.55}
    failure {vco_floorplan::floorplan $parts -varactors 4}
} -result {outline of buffer: bbox "0 0 42.55" is not four numbers}

test vco_floorplan-3.4 {placed with no clearance, the coil and the pair fail} -body {
    failure {case_floorplan -clearance 0}
} -result {outlines coil and pair are 0.000 um apart, under the 0.6 um clearance}

test vco_floorplan-3.5 {the bias forced onto the pair fails, naming both} -body {
    failure {case_floorplan -place {bias {-3 -27.8 0}}}
} -result {outlines pair and bias overlap}

test vco_floorplan-3.6 {the bias forced to just the clearance under the coil passes} -body {
    set bias [dict get [case_floorplan] placements bias]
    set placed [case_floorplan -place [list bias [list [dict get $bias x] -27.8 0]]]
    format %.3f [expr {-5.0 - [lindex [dict get $placed placements bias bbox] 3]}]
} -result 0.600

test vco_floorplan-3.7 {the bias 5 nm closer fails} -body {
    set bias [dict get [case_floorplan] placements bias]
    failure {case_floorplan -place [list bias [list [dict get $bias x] -27.795 0]]}
} -result {outlines coil and bias are 0.595 um apart, under the 0.6 um clearance}

# Two of the four rows each side, the first row's top under the coil
# and each half 0.6 um clear of the coil's lead on its side
test vco_floorplan-3.8 {the varactor halves sit either side of the pair, under the coil} -body {
    set placements [dict get [case_floorplan] placements]
    lmap name {cp0 cn1 cp2 cn3} {
        lassign [dict get $placements $name bbox] x0 y0 x1 y1
        list [format %.3f $x0] [format %.3f $y1]
    }
} -result {{-85.220 -5.600} {-33.060 -20.260} {18.000 -5.600} {70.160 -20.260}}

test vco_floorplan-3.9 {a part the bus does not enter, nearer the bus than the clearance, fails} -body {
    set placements [dict create bias [dict create bbox {0 0 1 1}]]
    list [failure {vco_floorplan::check_bus $placements {spine {1.595 0 3 1}} {}}] \
        [failure {vco_floorplan::check_bus $placements {spine {1.6 0 3 1}} {}}] \
        [failure {vco_floorplan::check_bus $placements {spine {1.5 0 3 1}} bias}]
} -result {{outline bias is 0.595 um from the bus's spine, under the 0.6 um clearance} passed passed}

# Turned, the bars run down the feed and end 15.2 um inside the ring;
# flat, the feed must cross 120.7 um of the bank to reach them. By hand:
# the spine's line lies at the pair's bottom, -13.4 um, less the 0.6 um
# clearance, a 4.4 um strip and half the 2.1 um space, -19.45 um. The
# spine's bottom, -24.9 um, now lies above the lower varactor rows, so
# the bank's top is their bottom, -34.32 um, less 0.6 um, -34.92 um, and
# the trunk 15.47 um. Turned, the join is 15.2 um inside the bank,
# 30.67 um in all; flat, it is the bars' mean centre line, 147.07 um
# less 20.875 um, 126.195 um inside, 141.665 um in all.
test vco_floorplan-3.10 {the bank takes the orientation of the shortest feed, whichever is tried first} -body {
    set floorplan [case_floorplan]
    set bus  [dict get $floorplan bus]
    set bank [dict get [case_parts] bank]
    set top  [dict get $bus bank_top]
    set from [dict get $bus spine_y]
    set turned [vco_floorplan::bank_orientation $bank $top $from 270]
    set flat   [vco_floorplan::bank_orientation $bank $top $from 0]
    list [dict get [vco_floorplan::bank_orientation $bank $top $from {0 270}] orientation] \
        [dict get [vco_floorplan::bank_orientation $bank $top $from {270 0}] orientation] \
        [format %.3f [dict get $turned feed]] [format %.3f [dict get $flat feed]] \
        [expr {[dict get $turned feed] < [dict get $flat feed]}] \
        [dict get [vco_floorplan::bank_orientation $bank $top $from] orientation] \
        [format %.3f [dict get $bus feed]]
} -result {270 270 30.670 141.665 1 270 30.670}

test vco_floorplan-3.11 {a bank outline with no bars fails} -body {
    set parts [case_parts]
    dict set parts bank [dict remove [dict get $parts bank] bars]
    failure {vco_floorplan::floorplan $parts -varactors 4}
} -result {outline of bank gives no bars of its tank nets}

# ------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------

# Two strips of width w and thickness t at centre distance d over l have
# a loop L of (mu0 l / pi) (ln(d / (w + t)) + 1.5) for l >> d, taking the
# rectangle's own distance as 0.2235 (w + t). The model's ends take
# about d / l of the logarithm's 2.62 (0.76 % at l = 50 d) and the bars'
# distance to each other about 0.1 %, so 2 % holds it, while a factor of
# 2 lies far outside.
test vco_floorplan-4.1 {a 2 mm lead pair on TopMetal2 against the hand formula} -body {
    set l 2000.0
    set w 10.0
    set d 40.0
    set hand [expr {$mu0 * $l * 1e-6 / $pi * (log($d / ($w + 3.0)) + 1.5)}]
    set model [dict get [spiral::lead_pair TopMetal2 $l $w [expr {$d - $w}]] l]
    list [format %.3f [expr {$hand * 1e9}]] [expr {abs($model / $hand - 1.0) < 0.02}]
} -result {2.099 1}

test vco_floorplan-4.2 {each group's L and R are the sums of its runs} -body {
    set floorplan [case_floorplan]
    set worst 0.0
    dict for {group sums} [dict get $floorplan groups] {
        if {[llength [dict get $sums parallel]]} continue
        set l 0.0
        set r 0.0
        foreach name [dict get $sums runs] {
            set run [lead $floorplan $name]
            set l [expr {$l + [dict get $run l]}]
            set r [expr {$r + [dict get $run r slow]}]
        }
        set worst [expr {max($worst, abs($l - [dict get $sums l]) / $l, abs($r - [dict get $sums r slow]) / $r)}]
    }
    list [dict keys [dict get $floorplan groups]] [expr {$worst < 1e-12}]
} -result {{pair_leads bank_bus varactor_left varactor_right varactor_bus buffer_tap} 1}

# The bank's path drawn by hand: each 10.2 um lead down to its 4.4 um
# spine strip, the second crossing under the first's on TopMetal1, then
# each strip in to the trunk, down past the crossing under the lower
# strip to the bank's edge, and on down its bar to the bar's end. The
# trunk's strips, 4.4 um at 2.1 um, lie on the bars' centre lines at
# +-3.25 um, so no jog to the bars remains. The floorplan's drawn path
# must give the greenhouse sum of these segments, 30.8 pH, taken by
# spiral::greenhouse over this path at the hand figures of 3.10 (32.3 pH
# on the 10.2 um spine). The runs' sum leaves out the coupling of each
# run with the next, which on runs only a few strip pitches long comes to
# about a third of the whole here.
test vco_floorplan-4.3 {the bank bus against the model's sum over its drawn path} -body {
    set floorplan [case_floorplan]
    set bus [dict get $floorplan bus]
    dict with bus {}
    set w  $width
    set s  $spacing
    set tx [expr {($w + $s) / 2.0}]
    set upper [expr {$spine_top - $w / 2.0}]
    set lower [expr {$spine_top - 1.5 * $w - $s}]
    lassign $join - end_y
    set first  [list [list -$lead_x $node_y $lead_width TopMetal2] [list -$lead_x $upper $w TopMetal2] \
        [list -$tx $upper $w TopMetal2] [list -$tx [expr {$spine_top - $w}] $w TopMetal1] \
        [list -$tx [expr {$spine_bottom - $s}] $w TopMetal2] [list -$tx $bank_top 4.4 TopMetal2] \
        [list -$tx $end_y]]
    set second [list [list $lead_x $node_y $lead_width TopMetal2] \
        [list $lead_x [expr {$spine_top + $s}] $lead_width TopMetal1] \
        [list $lead_x [expr {$spine_top - $w - $s}] $lead_width TopMetal2] [list $lead_x $lower $w TopMetal2] \
        [list $tx $lower $w TopMetal2] [list $tx $bank_top 4.4 TopMetal2] [list $tx $end_y]]
    set path {}
    foreach points [list $first $second] half {A B} {
        set pieces {}
        foreach start [lrange $points 0 end-1] stop [lrange $points 1 end] {
            lassign $start x1 y1 width layer
            lassign $stop  x2 y2
            if {$half eq "A"} {
                lappend pieces [list $x1 $y1 $x2 $y2 $width $layer A]
            } else {
                lappend pieces [list $x2 $y2 $x1 $y1 $width $layer B]
            }
        }
        lappend path {*}$pieces
    }
    set whole [dict get [spiral::greenhouse $path] ldiff]
    set drawn [dict get $floorplan groups bank_bus path_l]
    set runs  [dict get $floorplan groups bank_bus l]
    list [format %.2f $tx] [expr {abs($drawn / $whole - 1.0) < 1e-9}] [format %.1f [expr {$whole * 1e12}]] \
        [expr {$runs / $whole > 0.6 && $runs / $whole < 0.75}]
} -result {3.25 1 30.8 1}

test vco_floorplan-4.4 {the pair leads run from y = 0 to the pair's pins, at the coil's own pitch} -body {
    set run [lead [case_floorplan] pair_leads]
    list [dict get $run layer] [format %.3f [dict get $run length]] [dict get $run width] \
        [format %.3f [dict get $run spacing]]
} -result {TopMetal1 7.050 10.2 14.400}

# The drop from the tank node carries the whole group's current and the
# two mirrored feeds half each, so the group is the drop and the feeds in
# parallel, L_feed / 2 for equal feeds. By hand, each pair is 2 (Ls - M):
# Grover's bar, Ls = mu0 l / 2 pi (ln(2 l / (w + t)) + 0.50049
# + (w + t) / 3 l), and two filaments at Greenhouse's distance D of the
# bars, M = mu0 / 2 pi (l asinh(l / D) - sqrt(l^2 + D^2) + D), with
# t = 3.0 um. A feed, 4.4 um strips 6.5 um apart (D = 6.230 um) over
# 51.61 um, gives 25.993 pH; the drop, 10.2 um strips 24.6 um apart
# (D = 24.237 um) over 12.4 um, from the tank node at -7.05 um to the
# spine's line at -19.45 um, 6.127 pH; the group 6.127 + 25.993 / 2
# = 19.124 pH. The same sums on the 10.2 um spine gave the 25.533 pH and
# 22.932 pH this test held before.
test vco_floorplan-4.5 {the varactor halves' equivalent L and R by hand} -body {
    set floorplan [case_floorplan]
    set drop  [lead $floorplan node_drop]
    set left  [lead $floorplan varactor_left_feed]
    set right [lead $floorplan varactor_right_feed]
    set l1 [dict get $left l]
    set l2 [dict get $right l]
    set hand  [expr {[dict get $drop l] + $l1 * $l2 / ($l1 + $l2)}]
    set half  [expr {[dict get $drop l] + $l1 / 2.0}]
    set r_hand [expr {[dict get $drop r tt] + [dict get $left r tt] / 2.0}]
    set group [dict get $floorplan groups varactor_bus]
    list [format %.3f [expr {$l1 * 1e12}]] [expr {abs($l1 - $l2) < 1e-18}] \
        [format %.3f [expr {$hand * 1e12}]] [expr {abs([dict get $group l] - $hand) < 1e-18}] \
        [expr {abs($half - $hand) < 1e-18}] [expr {abs([dict get $group r tt] - $r_hand) < 1e-12}]
} -result {25.993 1 19.124 1 1 1}

# TM2.bR asks 5.0 um between TopMetal2 lines where one is wider than
# 5.0 um and they run side by side over more than 50 um. Every tight run
# keeps to 4.4 um strips, and the floorplan checks its own runs, so a bus
# of 5.01 um strips fails at the first feed over 50 um, the left one at
# 51.61 um. A run of 5.01 um strips over 50.1 um at 2.1 um lies just past
# the rule, while 5.0 um strips, a 50.0 um run or a 5.0 um space each
# keep within it.
test vco_floorplan-4.6 {no tight run has strips wider than 5.0 um side by side over more than 50 um} -setup {
    set kept $vco_floorplan::bus_width
} -body {
    set floorplan [case_floorplan]
    set widths {}
    set broken {}
    foreach name {bank_trunk bank_entry varactor_left_feed varactor_right_feed buffer_spine} {
        set run [lead $floorplan $name]
        lappend widths [dict get $run width]
        if {[dict get $run width] > 5.0 && [dict get $run length] > 50.0 && [dict get $run spacing] < 5.0} {
            lappend broken $name
        }
    }
    set corners [vco_floorplan::corners tt]
    set trials {}
    foreach {width length spacing} {5.01 50.1 2.1  5.0 50.1 2.1  5.01 50.0 2.1  5.01 50.1 5.0} {
        set run [vco_floorplan::run trial spine "spine end" TopMetal2 $length $width $spacing 0.0 $corners]
        lappend trials [failure {vco_floorplan::check_wide [list $run]}]
    }
    set vco_floorplan::bus_width 5.01
    list $widths $broken [failure {vco_floorplan::check_wide [dict get $floorplan leads]}] {*}$trials \
        [failure case_floorplan]
} -cleanup {
    set vco_floorplan::bus_width $kept
} -result {{4.4 4.4 4.4 4.4 4.4} {} passed\
{run trial: strips 5.010 um wide side by side over 50.100 um are 2.100 um apart,\
under the 5 um TM2.bR asks beside a line wider than 5 um over more than 50 um} passed passed passed\
{run varactor_left_feed: strips 5.010 um wide side by side over 51.610 um are 2.100 um apart,\
under the 5 um TM2.bR asks beside a line wider than 5 um over more than 50 um}}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# On the copies of the chosen parts' manifests
test vco_floorplan-5.1 {the design command prints figures only, with the pair leads beside the plan's} -body {
    set output [exec [info nameofexecutable] $script design -build $cases 2>@1]
    set odd 0
    set figures [dict create]
    foreach line [split $output \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            incr odd
            continue
        }
        dict set figures $name $value
    }
    list $odd [dict get $figures plan_pair_leads_ph] [dict get $figures varactors] \
        [expr {[dict get $figures floorplan_pair_leads_ph] == [dict get $figures group_pair_leads_l_ph]}]
} -result {0 20.000 4 1}

cleanupTests
