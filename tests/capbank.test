# ------------------------------------------------------------------
# capbank.test   Tests of the capacitor-bank tiler
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

namespace eval tiler {}
source [file join $root layout tilers capbank.tcl]

# Slots of each bit, lowest bit first
proc counts {plan} {
    set result {}
    for {set bit 0} {$bit < [dict get $plan bits]} {incr bit} {
        set count 0
        foreach slot [dict get $plan slots] {
            if {[lindex $slot 0] eq $bit} {
                incr count
            }
        }
        lappend result $count
    }
    return $result
}

# Centroid of every bit, as {x y} in pitches from the centre
proc centroids {plan} {
    set result {}
    for {set bit 0} {$bit < [dict get $plan bits]} {incr bit} {
        set xs {}
        set ys {}
        foreach slot [dict get $plan slots] {
            lassign $slot owner x y
            if {$owner eq $bit} {
                lappend xs $x
                lappend ys $y
            }
        }
        lappend result [list [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] \
                             [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]]
    }
    return $result
}

# Slots whose image through the centre holds another bit
proc asymmetric {plan} {
    set owners [dict create]
    foreach slot [dict get $plan slots] {
        lassign $slot owner x y
        dict set owners [list [expr {$x + 0.0}] $y] $owner
    }
    set result {}
    dict for {place owner} $owners {
        lassign $place x y
        set image [list [expr {-$x + 0.0}] [expr {-$y}]]
        if {![dict exists $owners $image] || [dict get $owners $image] ne $owner} {
            lappend result $place
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Slot plan
# ------------------------------------------------------------------
test capbank-1.1 {3, 4 and 5 bits in 1, 2 and 4 columns: slot counts and centroids on the centre} -body {
    set result {}
    foreach bits {3 4 5} {
        foreach columns {1 2 4} {
            set plan [tiler::capbank_plan $bits $columns]
            set offsets [lsort -unique [concat {*}[centroids $plan]]]
            lappend result "$bits/$columns [counts $plan] $offsets [llength [asymmetric $plan]]"
        }
    }
    join $result \n
} -result [join {
    {3/1 1 2 4 0.0 0}
    {3/2 1 2 4 0.0 0}
    {3/4 1 2 4 0.0 0}
    {4/1 1 2 4 8 0.0 0}
    {4/2 1 2 4 8 0.0 0}
    {4/4 1 2 4 8 0.0 0}
    {5/1 1 2 4 8 16 0.0 0}
    {5/2 1 2 4 8 16 0.0 0}
    {5/4 1 2 4 8 16 0.0 0}} \n]

test capbank-1.2 {one column keeps the stacked order, bit 0 in the middle} -body {
    set plan [tiler::capbank_plan 4 1]
    set order {}
    foreach slot [lsort -index 2 -integer [dict get $plan slots]] {
        lappend order [lindex $slot 0]
    }
    list [dict get $plan rows] $order
} -result {7 {dummy 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 dummy}}

test capbank-1.3 {two columns of 4 bits, bit 0 alone between them} -body {
    dict get [tiler::capbank_plan 4 2] slots
} -result {{0 0.0 0} {1 -0.5 1} {1 0.5 -1} {2 0.5 1} {2 -0.5 -1} {2 -0.5 2} {2 0.5 -2} {3 0.5 2} {3 -0.5 -2} {3 -0.5 3} {3 0.5 -3} {3 0.5 3} {3 -0.5 -3} {3 -0.5 4} {3 0.5 -4} {dummy 0.5 4} {dummy -0.5 -4} {dummy -0.5 5} {dummy -0.5 -5} {dummy 0.5 5} {dummy 0.5 -5}}

test capbank-1.4 {every column ends in a dummy, and fillers sit only in the end rows} -body {
    set result {}
    foreach {bits columns} {3 4 4 2 4 4 5 4} {
        set plan [tiler::capbank_plan $bits $columns]
        set rows [dict get $plan rows]
        set ends 0
        set inner 0
        foreach slot [dict get $plan slots] {
            lassign $slot owner x y
            if {abs($y) == $rows + 1} {
                incr ends [expr {$owner eq "dummy"}]
            } elseif {$owner eq "dummy" && abs($y) != $rows} {
                incr inner
            }
        }
        lappend result [expr {$ends == 2 * $columns}] $inner
    }
    set result
} -result {1 0 1 0 1 0 1 0}

test capbank-1.5 {slot names count each bit from 0, dummies unnamed} -body {
    tiler::capbank_names [tiler::capbank_plan 3 1]
} -result {0_0 1_0 1_1 2_0 2_1 2_2 2_3 {} {}}

test capbank-1.6 {one bit is bit 0 alone, in one column} -body {
    dict get [tiler::capbank_plan 1 1] slots
} -result {{0 0.0 0} {dummy 0.0 1} {dummy 0.0 -1}}

test capbank-1.7 {0 bits is refused} -body {
    tiler::capbank_plan 0 1
} -returnCodes error -match glob -result {*1 or more*}

test capbank-1.8 {a fractional or garbled bit count is refused} -body {
    list [catch {tiler::capbank_plan 2.5 1}] [catch {tiler::capbank_plan four 1}]
} -result {1 1}

test capbank-1.9 {column counts of 0, -1, 2.5 and two are refused} -body {
    lmap columns {0 -1 2.5 two} {catch {tiler::capbank_plan 4 $columns}}
} -result {1 1 1 1}

test capbank-1.10 {3 bits take 4 columns but not 5, a row of dummies} -body {
    list [catch {tiler::capbank_plan 3 4}] [catch {tiler::capbank_plan 3 5} message] $message
} -result {0 1 {columns must be a whole number from 1 to 4 for 3 bits, got 5}}

# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

# Devices on every net of the form pp or pn, bit and index
proc plate_devices {text} {
    set devices [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s} $line -> device]} {
            continue
        }
        foreach word [lrange $line 1 end] {
            if {[regexp {^p[pn][0-9]+_[0-9]+$} $word]} {
                dict lappend devices $word $device
            }
        }
    }
    return $devices
}

test capbank-2.1 {every plate net belongs to one slice: its MIM, its switch and its resistor} -body {
    set devices [plate_devices [tiler::capbank_netlist cb 4 3.5 14 9]]
    set shapes {}
    dict for {net names} $devices {
        regexp {^p([pn])([0-9]+_[0-9]+)$} $net -> side slice
        set wanted [list XC[string toupper $side]$slice XMS$slice XR[string toupper $side]$slice]
        lappend shapes [expr {[lsort $names] eq [lsort $wanted]}]
    }
    list [dict size $devices] [lsort -unique $shapes]
} -result {30 1}

test capbank-2.2 {the 3-bit schematic has seven slices, sizes from the options} -body {
    set text [tiler::capbank_netlist cb3 3 2.5 8 13]
    list [dict size [plate_devices $text]] [regexp -all {cap_cmim w=2.5u l=2.5u} $text] \
        [regexp -all {sg13_lv_nmos w=8u l=0.13u} $text] [regexp -all {rppd w=0.5u l=101.4u} $text] \
        [lindex [split $text \n] 0]
} -result {14 14 7 16 {.subckt cb3 tankp tankn code0 code1 code2 vdd vss}}

test capbank-2.3 {the committed bank schematics are the generator's} -body {
    exec tclsh [file join $root layout capbank_cells.tcl] -check
} -result {}

test capbank-2.4 {a bank schematic edited by hand fails the generator's check} -setup {
    set copy [file join $work stale]
    file mkdir [file join $copy layout tilers] [file join $copy cells] [file join $copy checks]
    file copy [file join $root checks textfile.tcl] [file join $copy checks]
    file copy [file join $root layout capbank_cells.tcl] [file join $copy layout]
    file copy [file join $root layout primitives.tcl] [file join $copy layout]
    file copy [file join $root layout tilers capbank.tcl] [file join $copy layout tilers]
    foreach path [glob [file join $root cells capbank_*.spice]] {
        file copy $path [file join $copy cells]
    }
    set path [file join $copy cells capbank_3b_m35.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{pp1_1 code1} {pp1_0 code1}} $text]
    close $channel
} -body {
    set old [pwd]
    cd $copy
    set code [catch {exec tclsh layout/capbank_cells.tcl -check 2>@1} message]
    cd $old
    list $code $message
} -result {1 {capbank_cells: not as written by the generator: cells/capbank_3b_m35.spice
child process exited abnormally}}

# Generator's check in a copy whose build script is replaced or removed
proc check_with_build_script {name text} {
    set copy [file join $::work $name]
    file mkdir [file join $copy layout tilers] [file join $copy checks]
    file copy [file join $::root checks textfile.tcl] [file join $copy checks]
    file copy [file join $::root layout capbank_cells.tcl] [file join $copy layout]
    file copy [file join $::root layout tilers capbank.tcl] [file join $copy layout tilers]
    if {$text ne ""} {
        set channel [open [file join $copy layout primitives.tcl] w]
        puts -nonewline $channel $text
        close $channel
    }
    set old [pwd]
    cd $copy
    set code [catch {exec tclsh layout/capbank_cells.tcl -check 2>@1} message]
    cd $old
    return [list $code [lindex [split $message \n] 0]]
}

test capbank-2.5 {a missing build script fails the generator's check} -body {
    check_with_build_script nobuild ""
} -result {1 {capbank_cells: no build script at layout/primitives.tcl}}

test capbank-2.6 {a build script with no instance list, a garbled one or no bank in it fails} -body {
    list [check_with_build_script nolist "set cells {}\n"] \
        [check_with_build_script garbled "set instances \x7b\n    capbank_x \x7btiler::capbank -bits\n\x7d\n"] \
        [check_with_build_script nobank "set instances \x7b\n    xpair_2x8 \x7btiler::xpair\x7d\n\x7d\n"]
} -result {{1 {capbank_cells: layout/primitives.tcl: no instance list}} {1 {capbank_cells: layout/primitives.tcl: the instance list is not a list of names and commands}} {1 {capbank_cells: layout/primitives.tcl: no tiler::capbank instance}}}

# ------------------------------------------------------------------
# Drawn in Magic
# ------------------------------------------------------------------

# Centre of each bit's slices from the drawn plate labels, against the
# centre of bit 0's slice, in um
set centre_command {
    set result [tiler::capbank cbc -bits 4 -mim 3.5 -switch 14.0 -bars 9 -columns 2]
    load cbc
    set places {}
    foreach net {pp0_0 pn0_0 pp1_0 pn1_0 pp1_1 pn1_1 pp2_0 pn2_0 pp2_1 pn2_1 pp2_2 pn2_2 pp2_3 pn2_3
                 pp3_0 pn3_0 pp3_1 pn3_1 pp3_2 pn3_2 pp3_3 pn3_3 pp3_4 pn3_4 pp3_5 pn3_5 pp3_6 pn3_6 pp3_7 pn3_7} {
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        lappend places $net [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    list [dict get $result pins] $places
}

test capbank-3.1 {two columns: every bit's drawn centroid is bit 0's} -body {
    lassign [draw cbc $centre_command] answer
    lassign [lindex $answer 1] pins places
    set points [dict create]
    foreach {net x y} $places {
        regexp {^p[pn]([0-9]+)_} $net -> bit
        dict lappend points $bit $x $y
    }
    set centroids {}
    dict for {bit values} $points {
        set x 0.0
        set y 0.0
        foreach {px py} $values {
            set x [expr {$x + $px}]
            set y [expr {$y + $py}]
        }
        set count [expr {[llength $values] / 2}]
        lappend centroids [list [expr {$x / $count}] [expr {$y / $count}]]
    }
    lassign [lindex $centroids 0] x0 y0
    set offsets {}
    foreach centroid $centroids {
        lappend offsets [format %.3f [expr {abs([lindex $centroid 0] - $x0)}]] \
                        [format %.3f [expr {abs([lindex $centroid 1] - $y0)}]]
    }
    list [lsort [dict keys $pins]] [dict size $points] [lsort -unique $offsets]
} -result {{code0 code1 code2 code3 tankn tankp vdd vss} 4 0.000}

test capbank-3.2 {result names the pins, one p+ ring, the slots and two tank leads} -body {
    lassign [draw cb3 {tiler::capbank cb3 -bits 3 -mim 2.5 -switch 8.0 -bars 13}] answer
    set result [lindex $answer 1]
    set ring [lindex [dict get $result rings] 0]
    list [lindex $answer 0] [lsort [dict keys [dict get $result pins]]] \
        [llength [dict get $result rings]] [dict get $ring type] [dict get $ring net] \
        [llength [dict get $result slots]] [lmap lead [dict get $result leads] {dict get $lead layer}]
} -result {result {code0 code1 code2 tankn tankp vdd vss} 1 p vss 9 {TopMetal2 TopMetal1}}

test capbank-3.3 {an even bar count is refused} -body {
    lassign [draw cbe {tiler::capbank cbe -bits 3 -mim 2.5 -switch 8.0 -bars 12}] answer
    lindex $answer 0
} -result error

test capbank-3.4 {a unit MIM too narrow for the bus's TopVia2 is refused, 0.01 um under} -body {
    lassign [draw cbm {tiler::capbank cbm -bits 3 -mim 2.29 -switch 8.0 -bars 13}] answer
    string trim $answer
} -result {error {unit MIM size must be 2.3 um or more for the TopVia2 on its bus, got 2.29}}

test capbank-3.5 {a refused column count stops the tiler} -body {
    lassign [draw cbk {tiler::capbank cbk -bits 3 -mim 2.5 -switch 8.0 -bars 13 -columns 5}] answer
    string trim $answer
} -result {error {columns must be a whole number from 1 to 4 for 3 bits, got 5}}

file delete -force $work
cleanupTests
