# ------------------------------------------------------------------
# mirror.test   Tests of the mirror tiler
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

namespace eval tiler {}
source [file join $root layout tilers mirror.tcl]

# Unit positions of one device
proc positions {order device} {
    return [lsearch -all $order $device]
}

# ------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------
test mirror-1.1 {one reference unit sits in the centre of nine} -body {
    join [tiler::mirror_order 1 8] ""
} -result OOOOROOOO

test mirror-1.2 {two reference units are spread to the quarter points} -body {
    positions [tiler::mirror_order 2 48] R
} -result {12 37}

test mirror-1.3 {odd counts on both devices are refused} -body {
    tiler::mirror_order 3 5
} -returnCodes error -match glob -result {*both odd*}

test mirror-1.4 {fewer output than reference units are refused} -body {
    tiler::mirror_order 4 2
} -returnCodes error -match glob -result {*at least as many*}

test mirror-1.5 {no reference unit is refused} -body {
    tiler::mirror_order 0 8
} -returnCodes error -match glob -result {*1 or more*}

test mirror-1.6 {every order is a palindrome with both centroids on the centre} -body {
    set bad {}
    for {set reference 1} {$reference <= 6} {incr reference} {
        for {set output $reference} {$output <= 40} {incr output} {
            if {$reference % 2 == 1 && $output % 2 == 1} {
                continue
            }
            set order [tiler::mirror_order $reference $output]
            if {$order ne [lreverse $order]
                    || [llength [positions $order R]] != $reference
                    || [llength [positions $order O]] != $output
                    || abs([tiler::mirror_centroid $order R]) > 1e-9
                    || abs([tiler::mirror_centroid $order O]) > 1e-9} {
                lappend bad $reference:$output
            }
        }
    }
    set bad
} -result {}

test mirror-1.7 {centroid offset has the sign of the side, in both orders} -body {
    list [tiler::mirror_centroid {R O O} R] [tiler::mirror_centroid {O O R} R] \
        [tiler::mirror_centroid {R O O} O] [tiler::mirror_centroid {O O R} O]
} -result {-1.0 1.0 0.5 -0.5}

# ------------------------------------------------------------------
# Drawn in Magic
# ------------------------------------------------------------------
test mirror-2.1 {result names the pins, one p+ ring and the finger counts} -body {
    lassign [draw m18 {tiler::mirror m18 -reference 1 -output 8}] answer
    set result [lindex $answer 1]
    set ring [lindex [dict get $result rings] 0]
    list [lindex $answer 0] [lsort [dict keys [dict get $result pins]]] \
        [llength [dict get $result rings]] [dict get $ring type] [dict get $ring net] \
        [dict get $result fingers] [dict get $result order]
} -result {result {out ref vss} 1 p vss {ref 2 out 16 dummy 2} OOOOROOOO}

test mirror-2.2 {the ring guards the whole row} -body {
    lassign [draw m28 {tiler::mirror m28 -reference 2 -output 8 -length 0.5}] answer
    set result [lindex $answer 1]
    lassign [dict get [lindex [dict get $result rings] 0] guards] x1 y1 x2 y2
    set pitch [expr {2 * (0.25 + 0.11 + 0.08)}]
    list [expr {$x1 < 0}] [expr {$x2 > 22 * $pitch}]
} -result {1 1}

test mirror-2.3 {finger width under 0.6 um is refused} -body {
    lassign [draw mw {tiler::mirror mw -width 0.55}] answer
    lindex $answer 0
} -result error

test mirror-2.4 {gate length under 0.13 um is refused} -body {
    lassign [draw ml {tiler::mirror ml -length 0.12}] answer
    lindex $answer 0
} -result error

test mirror-2.5 {both counts odd is refused in Magic too} -body {
    lassign [draw mo {tiler::mirror mo -reference 1 -output 7}] answer
    lindex $answer 0
} -result error

file delete -force $work
cleanupTests
