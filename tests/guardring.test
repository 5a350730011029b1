# ------------------------------------------------------------------
# guardring.test   Tests of the guard-ring generator in Magic
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here draw.tcl]

# One ring in a cell of its own
proc draw_ring {name box options} {
    return [draw $name [string map [list @NAME@ $name @BOX@ [list $box] @OPTIONS@ $options] {
        mt::start_cell @NAME@
        set ring [tiler::guardring @BOX@ @OPTIONS@]
        mt::finish_cell @NAME@
        set ring
    }]]
}

# Children of a saved cell, with their count
proc children {folder cell} {
    set channel [open [file join $folder $cell.mag] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "use"} {
            dict incr found [lindex $line 1]
        }
    }
    return [lsort -stride 2 $found]
}

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
test guardring-1.1 {a tap type other than p or n is refused} -body {
    lassign [draw_ring rt {0 0 4 3} {-type x}] answer
    lindex $answer 0
} -result error

test guardring-1.2 {a ring 5 nm under the 0.40 um minimum is refused} -body {
    lassign [draw_ring rw {0 0 4 3} {-width 0.395}] answer
    lindex $answer 0
} -result error

test guardring-1.3 {a ring of exactly 0.40 um is drawn} -body {
    lassign [draw_ring rm {0 0 4 3} {-width 0.40}] answer
    lindex $answer 0
} -result result

test guardring-1.4 {an empty box is refused} -body {
    lassign [draw_ring re {0 0 0 3} {}] answer
    lindex $answer 0
} -result error

# ------------------------------------------------------------------
# Result and structure
# ------------------------------------------------------------------
test guardring-2.1 {p+ ring boxes, net and guarded box} -body {
    lassign [draw_ring rp {0 0 4 3} {-width 0.5}] answer
    set ring [lindex $answer 1]
    list [dict get $ring type] [dict get $ring net] [dict get $ring outer] \
        [dict get $ring inner] [dict get $ring guards]
} -result {p vss {-0.500 -0.500 4.500 3.500} {0.000 0.000 4.000 3.000} {0.000 0.000 4.000 3.000}}

test guardring-2.2 {n+ ring defaults to vdd} -body {
    lassign [draw_ring rn {0 0 4 3} {-type n -width 1.0}] answer
    set ring [lindex $answer 1]
    list [dict get $ring type] [dict get $ring net] [dict get $ring outer]
} -result {n vdd {-1.000 -1.000 5.000 4.000}}

test guardring-2.3 {four corner pieces and two bars of each length} -body {
    lassign [draw_ring rc {0 0 4 3} {-width 0.5}] answer folder
    children $folder rc
} -result {ptapbar_h4p000_t0p500 2 ptapbar_v3p000_t0p500 2 ptapcorner_t0p500 4}

file delete -force $work
cleanupTests
