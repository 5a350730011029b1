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

# Slices of each bit, lowest bit first
proc counts {order} {
    set bits [expr {[tcl::mathfunc::max {*}$order] + 1}]
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend result [llength [lsearch -exact -all $order $bit]]
    }
    return $result
}

# Centroid of one bit about the centre position
proc centroid {order bit} {
    set positions [lsearch -exact -all $order $bit]
    set centre [expr {([llength $order] - 1) / 2.0}]
    return [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions]) - $centre}]
}

# ------------------------------------------------------------------
# Slice plan
# ------------------------------------------------------------------
test capbank-1.1 {a 4-bit plan holds 1, 2, 4 and 8 slices} -body {
    counts [tiler::capbank_plan 4 3.5 12]
} -result {1 2 4 8}

test capbank-1.2 {the 4-bit order} -body {
    tiler::capbank_plan 4 3.5 12
} -result {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}

test capbank-1.3 {a 3-bit plan} -body {
    list [counts [tiler::capbank_plan 3 2.5 8]] [tiler::capbank_plan 3 2.5 8]
} -result {{1 2 4} {2 2 1 0 1 2 2}}

test capbank-1.4 {a 5-bit plan holds 31 slices with the centroids on the centre} -body {
    set order [tiler::capbank_plan 5 3.5 12]
    set offsets {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend offsets [centroid $order $bit]
    }
    list [counts $order] [expr {$order eq [lreverse $order]}] $offsets
} -result {{1 2 4 8 16} 1 {0.0 0.0 0.0 0.0 0.0}}

test capbank-1.5 {one bit is a single slice} -body {
    tiler::capbank_plan 1 3.5 12
} -result 0

test capbank-1.6 {0 bits is refused} -body {
    tiler::capbank_plan 0 3.5 12
} -returnCodes error -match glob -result {*1 or more*}

test capbank-1.7 {a negative unit MIM size is refused} -body {
    tiler::capbank_plan 4 -3.5 12
} -returnCodes error -match glob -result {*unit MIM size must be positive*}

test capbank-1.8 {a negative unit switch width is refused} -body {
    tiler::capbank_plan 4 3.5 -12
} -returnCodes error -match glob -result {*unit switch width must be positive*}

test capbank-1.9 {a fractional or garbled bit count is refused} -body {
    list [catch {tiler::capbank_plan 2.5 3.5 12}] [catch {tiler::capbank_plan four 3.5 12}]
} -result {1 1}

test capbank-1.10 {a unit MIM size of zero is refused} -body {
    tiler::capbank_plan 4 0 12
} -returnCodes error -match glob -result {*positive*}

# ------------------------------------------------------------------
# Plate tracks
# ------------------------------------------------------------------
test capbank-2.1 {every plate track is 2^(k+1) pitches long} -body {
    set lengths {}
    foreach bits {3 4 5} {
        dict for {bit span} [tiler::capbank_spans [tiler::capbank_plan $bits 3.5 12]] {
            lassign $span from to
            lappend lengths [expr {$to - $from}]
        }
    }
    set lengths
} -result {2.0 4.0 8.0 2.0 4.0 8.0 16.0 2.0 4.0 8.0 16.0 32.0}

test capbank-2.2 {every plate track is centred on the centre slice} -body {
    set order [tiler::capbank_plan 4 3.5 12]
    set centre [expr {([llength $order] + 2) / 2.0}]
    set offsets {}
    dict for {bit span} [tiler::capbank_spans $order] {
        lassign $span from to
        lappend offsets [expr {($from + $to) / 2.0 - $centre}]
    }
    set offsets
} -result {0.0 0.0 0.0 0.0}

# ------------------------------------------------------------------
# Drawn in Magic
# ------------------------------------------------------------------
test capbank-3.1 {result names the pins, one p+ ring and the slices of each bit} -body {
    lassign [draw cb3 {tiler::capbank cb3 -bits 3 -mim 2.5 -switch 8.0 -bars 13}] answer
    set result [lindex $answer 1]
    set ring [lindex [dict get $result rings] 0]
    list [lindex $answer 0] [lsort [dict keys [dict get $result pins]]] \
        [llength [dict get $result rings]] [dict get $ring type] [dict get $ring net] \
        [dict get $result slices]
} -result {result {code0 code1 code2 tankn tankp vdd vss} 1 p vss {0 3 1 {2 4} 2 {0 1 5 6}}}

test capbank-3.2 {an even bar count is refused} -body {
    lassign [draw cbe {tiler::capbank cbe -bits 3 -mim 2.5 -switch 8.0 -bars 12}] answer
    lindex $answer 0
} -result error

file delete -force $work
cleanupTests
