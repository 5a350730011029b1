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

# ------------------------------------------------------------------
# Coil outline
# ------------------------------------------------------------------

# Needs make layout, which writes build/spiral_pgs_vco.manifest, and
# fails without it.
test vco_floorplan-2.1 {the coil outline of coils.tcl's vco is the drawn cell's outline and pins} -body {
    set coils [spiral::read_coils [file join $root layout spiral coils.tcl]]
    dict with coils vco {}
    set outline [vco_floorplan::coil_outline $turns $width $space $diameter]
    set drawn [vco_floorplan::read_manifest [file join $root build spiral_pgs_vco.manifest]]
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
# Placement
# ------------------------------------------------------------------

test vco_floorplan-3.1 {every part is placed, the pair under the coil and the bias on its tail side} -body {
    set floorplan [case_floorplan]
    set placements [dict get $floorplan placements]
    set rail [dict get $floorplan rails x]
    lassign [dict get $placements pair bbox] - - - pair_top
    lassign [dict get $placements bias bbox] bias_left
    list [dict size $placements] [dict get $placements pair orientation] \
        [format %.3f [expr {[lindex [dict get $placements coil bbox] 1] - $pair_top}]] \
        [expr {$bias_left > $rail}] [dict get $placements bank orientation]
} -result {25 h 0.600 1 v}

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
    set placed [case_floorplan -place [list bias [list [dict get $bias x] [dict get $bias y] 0]]]
    format %.3f [expr {-5.0 - [lindex [dict get $placed placements bias bbox] 3]}]
} -result 0.600

test vco_floorplan-3.7 {the bias 5 nm closer fails} -body {
    set bias [dict get [case_floorplan] placements bias]
    failure {case_floorplan -place [list bias [list [dict get $bias x] [expr {[dict get $bias y] + 0.005}] 0]]}
} -result {outlines coil and bias are 0.595 um apart, under the 0.6 um clearance}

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
} -result {{pair_leads bank_bus varactor_bus buffer_tap} 1}

# The runs leave out the mutual terms between pieces that are not each
# other's partner (the two turns, a turn and the far rail), which the
# model's sum over the whole path keeps. On this bus they come to about
# 6 %, so 10 % holds it.
test vco_floorplan-4.3 {the bank bus against the model's sum over the same path} -body {
    set floorplan [case_floorplan]
    set rails [dict get $floorplan rails]
    set bank  [dict get $floorplan placements bank]
    set pins  [vco_floorplan::placed [dict get [case_parts] bank] [dict get $bank orientation] \
        [dict get $bank x] [dict get $bank y]]
    lassign [vco_floorplan::centre $pins tankp] pin_x
    set pin_y [lindex [vco_floorplan::middle $pins {tankp tankn}] 1]
    set pair_y [expr {-[dict get [lead $floorplan pair_leads] length]}]
    set lead_x 12.3
    set x [dict get $rails x]
    set y [dict get $rails turn_y]
    set w [dict get $rails width]
    set points [list [list -$lead_x $pair_y TopMetal1] [list -$lead_x $y TopMetal2] \
        [list -$x $y TopMetal2] [list -$x $pin_y TopMetal2] [list $pin_x $pin_y]]
    set path {}
    foreach start [lrange $points 0 end-1] stop [lrange $points 1 end] {
        lassign $start x1 y1 layer
        lassign $stop  x2 y2
        lappend path [list $x1 $y1 $x2 $y2 $w $layer A]
    }
    foreach piece [lreverse $path] {
        lassign $piece x1 y1 x2 y2 width layer
        lappend path [list [expr {-$x2}] $y2 [expr {-$x1}] $y1 $width $layer B]
    }
    set whole [dict get [spiral::greenhouse $path] ldiff]
    set runs  [dict get $floorplan groups bank_bus l]
    expr {abs($runs / $whole - 1.0) < 0.10}
} -result 1

test vco_floorplan-4.4 {the pair leads run from y = 0 to the pair's pins, at the coil's own pitch} -body {
    set run [lead [case_floorplan] pair_leads]
    list [dict get $run layer] [format %.3f [dict get $run length]] [dict get $run width] \
        [format %.3f [dict get $run spacing]]
} -result {TopMetal1 7.050 10.2 14.400}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Needs make layout for the manifests of the chosen parts
test vco_floorplan-5.1 {the design command prints figures only, with the pair leads beside the plan's} -body {
    set output [exec [info nameofexecutable] $script design 2>@1]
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
