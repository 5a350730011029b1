# ------------------------------------------------------------------
# window.test   Tests of the tail-current window
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing window.tcl]
set cases  [file join $here cases window]

# Run the script as a program
proc run_window {args} {
    lassign [chan pipe] reader writer
    set command [list [info nameofexecutable] $::script {*}$args 2>@ $writer]
    set channel [open |$command r]
    set output  [read $channel]
    set code    0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            close $writer
            close $reader
            error $message
        }
    }
    close $writer
    set errors [read $reader]
    close $reader
    return [dict create code $code output [string trim $output] errors [string trim $errors]]
}

proc window_case {name {low 3.0}} {
    return [run_window -low $low [file join $::cases $name.txt]]
}

# One figure of a run's output
proc value {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> number]} {
            return $number
        }
    }
    return "no $name"
}

proc values {run names} {
    return [lmap name $names {value $run $name}]
}

# A failed run: its exit code, its output and whether the message fits
proc failure {run pattern} {
    return [list [dict get $run code] [dict get $run output] \
                [string match $pattern [dict get $run errors]]]
}

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

# Hand results
# At 0.2 V the device voltage is 1.62 V at 3.0 mA and 1.70 V at 3.5 mA,
# so 1.65 V is reached at 3.0 + 0.5 * 0.03 / 0.08 = 3.1875 mA. At 1.0 V
# it is 1.60 V and 1.66 V there, 3.0 + 0.5 * 0.05 / 0.06 = 3.41667 mA.
# Against 3.0 mA the window is 0.1875 mA.
test window-1.1 {interpolated currents and window against the hand figures} -body {
    set run [window_case first_binds]
    list [dict get $run code] [dict get $run errors] \
        [values $run {i_high_ma_v0200 i_high_ma_v1000 i_high_ma window_ma window_open}]
} -result {0 {} {3.1875 3.4167 3.1875 0.1875 1}}

test window-1.2 {no flag on a curve that crosses between two currents} -body {
    values [window_case first_binds] {lowest_over_v0200 none_over_v0200 monotonic_v0200
        lowest_over_v1000 none_over_v1000 monotonic_v1000}
} -result {0 0 1 0 0 1}

# The swing is read at the same point of each step as the current,
# 450 + 0.375 * 75 = 478.125 mV at 0.2 V and 450 + 75 * 0.05 / 0.06 =
# 512.5 mV at 1.0 V, and the lesser is kept whichever end holds it.
test window-1.3 {swing at the device limit by hand, the lesser at either end} -body {
    list [values [window_case first_binds] {swing_high_mv_v0200 swing_high_mv_v1000 swing_high_mv}] \
        [values [window_case last_binds] {swing_high_mv_v0200 swing_high_mv_v1000 swing_high_mv}]
} -result {{478.1 512.5 478.1} {512.5 478.1 478.1}}

# ------------------------------------------------------------------
# Binding end
# ------------------------------------------------------------------

test window-2.1 {0.2 V end binds} -body {
    values [window_case first_binds] {i_high_ma_v0200 i_high_ma_v1000 i_high_ma}
} -result {3.1875 3.4167 3.1875}

test window-2.2 {1.0 V end binds} -body {
    values [window_case last_binds] {i_high_ma_v0200 i_high_ma_v1000 i_high_ma}
} -result {3.4167 3.1875 3.1875}

# ------------------------------------------------------------------
# Edge of the window
# ------------------------------------------------------------------

# 1.649 V at 3.0 mA: 3.0 + 0.5 * 0.001 / 0.051 = 3.0098 mA.
test window-3.1 {1.649 V at the lower bound leaves the window just open} -body {
    values [window_case just_open] {i_high_ma window_ma window_open}
} -result {3.0098 0.0098 1}

# 1.651 V at 3.0 mA: 2.5 + 0.5 * 0.07 / 0.071 = 2.9930 mA.
test window-3.2 {1.651 V at the lower bound leaves the window just empty} -body {
    values [window_case just_empty] {i_high_ma window_ma window_open}
} -result {2.9930 -0.0070 0}

test window-3.3 {exactly 1.65 V counts as under the limit} -body {
    values [window_case at_limit] {i_high_ma window_ma window_open}
} -result {3.0000 0.0000 1}

test window-3.4 {the lower bound moves the window} -body {
    values [window_case first_binds 3.2] {i_low_ma i_high_ma window_ma window_open}
} -result {3.2000 3.1875 -0.0125 0}

# ------------------------------------------------------------------
# Ends of the current range
# ------------------------------------------------------------------

# Only a bound from above is known, so the window is not reported open
# even where the lowest current lies above the lower bound.
test window-4.1 {lowest current over the limit is flagged} -body {
    values [window_case lowest_over 1.5] {i_high_ma_v0200 lowest_over_v0200 none_over_v0200
        i_high_ma window_ma window_open}
} -result {2.0000 1 0 2.0000 0.5000 0}

test window-4.2 {no current over the limit is flagged} -body {
    values [window_case none_over] {i_high_ma_v0200 none_over_v0200 i_high_ma_v1000
        none_over_v1000 lowest_over_v0200 i_high_ma window_ma window_open}
} -result {4.0000 1 4.0000 1 0 4.0000 1.0000 1}

# 1.60, 1.70, 1.62, 1.64, 1.80 V: the first crossing, 2.0 + 0.5 * 0.05 /
# 0.10 = 2.25 mA, holds and the later dip under the limit is not taken.
test window-4.3 {non-monotonic curve stops at its first crossing} -body {
    values [window_case nonmonotonic] {i_high_ma_v0200 monotonic_v0200 monotonic_v1000 i_high_ma}
} -result {2.2500 0 1 2.2500}

test window-4.4 {a run that did not start still counts} -body {
    values [window_case stalled] {i_high_ma_v0200 i_high_ma_v1000 window_open}
} -result {3.1875 3.4167 1}

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

test window-5.1 {missing file fails} -body {
    failure [window_case no_such_file] {*no bench output at *no_such_file.txt}
} -result {1 {} 1}

test window-5.2 {empty file fails} -body {
    failure [window_case empty] {*empty.txt is empty}
} -result {1 {} 1}

test window-5.3 {missing point fails} -body {
    failure [window_case missing_point] {*no point at i3500_v1000}
} -result {1 {} 1}

test window-5.4 {point without its device voltage fails} -body {
    failure [window_case missing_figure] {*vdev_max_v_i3000_v0200 missing}
} -result {1 {} 1}

test window-5.5 {garbled value fails} -body {
    failure [window_case garbled_value] {*vdev_max_v is not a number: "1.6x2000000e+00"}
} -result {1 {} 1}

test window-5.6 {garbled name fails} -body {
    failure [window_case garbled_name] {*cannot parse "vdev_max_v_i3000_v02 = 1.62000000e+00"}
} -result {1 {} 1}

test window-5.7 {nan fails} -body {
    failure [window_case nan] {*vdev_max_v is not a number: "nan"}
} -result {1 {} 1}

test window-5.8 {figure printed twice fails} -body {
    failure [window_case twice] {*vdev_max_v_i3000_v0200 printed twice}
} -result {1 {} 1}

test window-5.9 {one VCTRL level fails} -body {
    failure [window_case one_level] {*figures at 1 VCTRL level, both ends needed}
} -result {1 {} 1}

test window-5.10 {device voltage under one of its parts fails} -body {
    failure [window_case not_largest] {*vdev_max_v_i3000_v0200 is not the largest*}
} -result {1 {} 1}

test window-5.11 {missing lower bound fails} -body {
    failure [run_window [file join $cases first_binds.txt]] {usage:*}
} -result {1 {} 1}

test window-5.12 {garbled lower bound fails} -body {
    failure [window_case first_binds 3.0mA] {*-low is not a current in mA: "3.0mA"}
} -result {1 {} 1}

cleanupTests
