# ------------------------------------------------------------------
# xpair.test   Tests of the xpair tiler in Magic
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

# Draw one pair
proc draw_pair {name options} {
    return [draw $name [concat [list tiler::xpair $name] $options]]
}

# Transforms of the child uses in a saved .mag file
proc uses {folder cell} {
    set channel [open [file join $folder $cell.mag] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            use       { set child [lindex $line 1] }
            transform { lappend found [list $child [lrange $line 1 end]] }
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
test xpair-1.1 {fingers that are no multiple of 8 are refused} -body {
    lassign [draw_pair t12 {-fingers 12}] answer
    list [lindex $answer 0] [string match *multiple* [lindex $answer 1]]
} -result {error 1}

test xpair-1.2 {fewer than 8 fingers are refused} -body {
    lassign [draw_pair t4 {-fingers 4}] answer
    lindex $answer 0
} -result error

test xpair-1.3 {finger width under 0.6 um is refused} -body {
    lassign [draw_pair tw {-width 0.5}] answer
    lindex $answer 0
} -result error

test xpair-1.4 {gate length under 0.13 um is refused} -body {
    lassign [draw_pair tl {-length 0.12}] answer
    lindex $answer 0
} -result error

# ------------------------------------------------------------------
# Result and structure
# ------------------------------------------------------------------
test xpair-2.1 {result names the tank nets and the pins} -body {
    lassign [draw_pair t8 {}] answer
    set result [lindex $answer 1]
    list [lindex $answer 0] [dict get $result tank] [lsort [dict keys [dict get $result pins]]]
} -result {result {tankp tankn} {tail tankn tankp vss}}

test xpair-2.2 {bounding box grows with the fingers} -body {
    lassign [draw_pair t8 {}] small
    lassign [draw_pair t16 {-fingers 16}] large
    set small [dict get [lindex $small 1] bbox]
    set large [dict get [lindex $large 1] bbox]
    expr {[lindex $large 2] - [lindex $large 0] > [lindex $small 2] - [lindex $small 0]}
} -result 1

# Each use's rotation part (a b d e), so an h flip paired with a v flip
# cannot pass for the identity and a turn
test xpair-2.3 {right half is the left half turned by 180 degrees} -body {
    lassign [draw_pair tr {}] answer folder
    set turns {}
    foreach use [uses $folder tr] {
        lassign $use child transform
        if {$child eq "tr_half"} {
            lappend turns [concat [lrange $transform 0 1] [lrange $transform 3 4]]
        }
    }
    lsort $turns
} -result {{-1 0 0 -1} {1 0 0 1}}

# tankn is joined to its drain bus by the left link, tankp by the right one
test xpair-2.4 {each tank pin is at the end of its own crossing link} -body {
    lassign [draw_pair tp {-fingers 16}] answer
    set result [lindex $answer 1]
    lassign [dict get $result bbox] left bottom right top
    set middle [expr {($left + $right) / 2.0}]
    set sides {}
    foreach pin {tankn tankp} {
        lassign [dict get $result pins $pin] layer x0 y0 x1 y1
        lappend sides $pin [expr {($x0 + $x1) / 2.0 < $middle ? "left" : "right"}]
    }
    set sides
} -result {tankn left tankp right}

file delete -force $work
cleanupTests
