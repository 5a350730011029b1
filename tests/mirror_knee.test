# ------------------------------------------------------------------
# mirror_knee.test   Tests of the mirrors' saturation edge
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing mirror_knee.tcl]
source $script

# Points {current_ma c g vtail} of one pair
proc points {pairs} {
    return [lmap {current vtail} $pairs {list $current 1e-13 -1e-3 $vtail}]
}

# Data folder with one knee at every corner and one pair table each
# knees maps a corner to its three knee voltages, tails maps a pair to
# its {current_ma vtail_v} pairs, and left names files to leave out.
proc data_folder {knees tails {left {}}} {
    set folder [file join [temporaryDirectory] mirror_knee_data]
    file delete -force $folder
    file mkdir $folder

    set lines {"# hand-made knee table"}
    foreach corner $::mirror_knee::corners {
        foreach mirror $::mirror_knee::mirrors voltage [dict get $knees $corner] {
            lappend lines "knee_v_${mirror}_$corner = $voltage" "knee_ma_${mirror}_$corner = 2.5"
        }
    }
    if {"mirror_knee" ni $left} {
        write_file [file join $folder mirror_knee.txt] [join $lines \n]
    }

    foreach corner $::mirror_knee::corners {
        if {"pair_$corner" in $left} {
            continue
        }
        set lines {"# hand-made pair table"}
        foreach pair $::mirror_knee::pairs {
            foreach {current vtail} [dict get $tails $pair] {
                set tag [expr {int($current * 1000)}]
                lappend lines "cdiff_ff_${pair}_i$tag = 100" "gdiff_ms_${pair}_i$tag = -1" \
                    "vtail_v_${pair}_i$tag = $vtail"
            }
        }
        write_file [file join $folder pair_$corner.txt] [join $lines \n]
    }
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc same_knees {voltage} {
    set knees {}
    foreach corner $::mirror_knee::corners {
        dict set knees $corner [list $voltage $voltage $voltage]
    }
    return $knees
}

proc same_tails {pairs} {
    set tails {}
    foreach pair $::mirror_knee::pairs {
        dict set tails $pair $pairs
    }
    return $tails
}

proc figure {text name} {
    foreach line [split $text \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return "no $name"
}

# ------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------

# By hand: 0.30 V at 2.0 mA and 0.20 V at 3.0 mA put 0.25 V at 2.5 mA.
test mirror_knee-1.1 {crossing between two currents by hand} -body {
    format %.4f [mirror_knee::crossing [points {1.0 0.40 2.0 0.30 3.0 0.20}] 0.25 case]
} -result 2.5000

test mirror_knee-1.2 {tail node above the knee over the whole table gives none} -body {
    mirror_knee::crossing [points {1.0 0.40 2.0 0.30 3.0 0.2501}] 0.25 case
} -result {}

test mirror_knee-1.3 {tail node just under the knee at the last current} -body {
    format %.4f [mirror_knee::crossing [points {1.0 0.40 2.0 0.30 3.0 0.2499}] 0.25 case]
} -result 2.9980

test mirror_knee-1.4 {tail node under the knee at the first current gives that current} -body {
    mirror_knee::crossing [points {1.0 0.24 2.0 0.20}] 0.25 case
} -result 1.0

test mirror_knee-1.5 {tail voltage rising with current fails} -body {
    mirror_knee::crossing [points {1.0 0.40 2.0 0.41 3.0 0.20}] 0.25 case
} -returnCodes error -result {case: tail voltage does not fall from 1.0 mA to 2.0 mA}

# ------------------------------------------------------------------
# Knee per corner
# ------------------------------------------------------------------

proc knee_figures {first second third} {
    set figures {}
    foreach mirror $::mirror_knee::mirrors voltage [list $first $second $third] {
        dict set figures knee_v_${mirror}_tt $voltage
    }
    return $figures
}

test mirror_knee-2.1 {knees within 1 mV give the greatest, rising order} -body {
    mirror_knee::knee [knee_figures 0.2000 0.2004 0.2009] case tt
} -result 0.2009

test mirror_knee-2.2 {knees within 1 mV give the greatest, falling order} -body {
    mirror_knee::knee [knee_figures 0.2009 0.2004 0.2000] case tt
} -result 0.2009

test mirror_knee-2.3 {knees just past 1 mV apart fail} -body {
    mirror_knee::knee [knee_figures 0.2000 0.2004 0.2011] case tt
} -returnCodes error -result {case: knees at tt spread from 0.2000 V to 0.2011 V}

test mirror_knee-2.4 {a mirror's knee missing fails} -body {
    mirror_knee::knee [dict remove [knee_figures 0.2 0.2 0.2] knee_v_mirror_2x60_tt] case tt
} -returnCodes error -result {case: no knee_v_mirror_2x60_tt}

# ------------------------------------------------------------------
# Report on a data folder
# ------------------------------------------------------------------

test mirror_knee-3.1 {report gives the hand crossing at every corner} -body {
    set text [mirror_knee::report [data_folder [same_knees 0.25] [same_tails {1.0 0.40 2.0 0.30 3.0 0.20}]]]
    list [figure $text knee_v_slow] [figure $text tail_ma_xpair_2x8_w2_slow] \
        [figure $text tail_ma_xpair_2x24_w2_fast_mos_slow_rc] [figure $text knee_ma_mirror_2x70_tt]
} -result {0.2500 2.500 2.500 2.5000}

test mirror_knee-3.2 {a corner's pair table missing fails} -body {
    mirror_knee::report [data_folder [same_knees 0.25] [same_tails {1.0 0.40 2.0 0.30}] pair_slow_cold]
} -returnCodes error -match glob -result {*pair_slow_cold.txt*}

test mirror_knee-3.3 {the knee table missing fails} -body {
    mirror_knee::report [data_folder [same_knees 0.25] [same_tails {1.0 0.40 2.0 0.30}] mirror_knee]
} -returnCodes error -match glob -result {*mirror_knee.txt*}

test mirror_knee-3.4 {a garbled knee fails} -body {
    set knees [same_knees 0.25]
    dict set knees fast {0.25 0.2x5 0.25}
    mirror_knee::report [data_folder $knees [same_tails {1.0 0.40 2.0 0.30}]]
} -returnCodes error -match glob -result {*knee_v_mirror_2x60_fast is not a number*}

test mirror_knee-3.5 {the command line runs on a data folder and fails on a bad one} -body {
    set good [data_folder [same_knees 0.25] [same_tails {1.0 0.40 2.0 0.30 3.0 0.20}]]
    set first [catch {exec [info nameofexecutable] $script -data $good} output]
    set line [lindex [split $output \n] 3]
    set bad [data_folder [same_knees 0.25] [same_tails {1.0 0.40 2.0 0.30}] pair_tt]
    set second [catch {exec [info nameofexecutable] $script -data $bad 2>@1} message]
    list $first $line $second [string match "mirror_knee: *pair_tt.txt*" $message]
} -result {0 {knee_ma_mirror_2x48_tt = 2.5000} 1 1}

file delete -force [file join [temporaryDirectory] mirror_knee_data]
cleanupTests
