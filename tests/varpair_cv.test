# ------------------------------------------------------------------
# varpair_cv.test   Tests of the varicap pair C-V post script
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches varpair cv.tcl]
set cases  [file join $here cases varpair_cv]
source $script

# Run the script as a program
proc run_cv {args} {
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

proc run_case {name} {
    return [run_cv [file join $::cases $name.runlog]]
}

# Log written at run time
# An empty log cannot carry a banner, so it is made here.
proc log_file {text} {
    set channel [file tempfile path .runlog]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Six figure lines of one table
proc figures {suffix c02 c10 slope_max slope_min ratio tune} {
    return [join [list \
        "c02_ff_$suffix = $c02" \
        "c10_ff_$suffix = $c10" \
        "slope_max_ff_v_$suffix = $slope_max" \
        "slope_min_ff_v_$suffix = $slope_min" \
        "seg_ratio_$suffix = $ratio" \
        "tune_ff_$suffix = $tune"] \n]
}

# Hand results
# C is 40 fF at 0.2 V and 29.6 fF at 1 V, so the tuning is 10.4 fF. The
# four segments fall by 4.2, 3.0, 2.0 and 1.2 fF, or 21, 15, 10 and
# 6 fF/V, so the segment ratio is 21 / 6 = 3.5. The 50 mV steps fall by
# 1.2 fF at most (24 fF/V) and 0.2 fF at least (4 fF/V). Below 0.2 V the
# first step falls 3 fF (60 fF/V) and above 1 V each falls 0.1 fF
# (2 fF/V), and neither may count. steep_last holds the same steps in the
# reverse order inside the control range.
set clean [figures varpair_s1_n8_a0000 40.0000 29.6000 24.0000 4.0000 3.50000 10.4000]

# The 600 mV table is steep_last less 1 fF
set large [join [list \
    [figures varpair_s1_n8_a0300 40.0000 29.6000 24.0000 4.0000 3.50000 10.4000] \
    [figures varpair_s1_n8_a0600 39.0000 28.6000 24.0000 4.0000 3.50000 10.4000]] \n]

test varpair_cv-1.1 {small-signal table gives the hand figures} -body {
    set run [run_case clean]
    list [dict get $run code] [expr {[dict get $run output] eq $clean}] [dict get $run errors]
} -result {0 1 {}}

test varpair_cv-1.2 {two cells interleaved come out one after the other} -body {
    set run [run_case both]
    set s3  [figures varpair_s3_n10_a0000 100.0000 89.6000 24.0000 4.0000 3.50000 10.4000]
    list [dict get $run code] [expr {[dict get $run output] eq "$clean\n$s3"}]
} -result {0 1}

test varpair_cv-1.3 {large-signal tables give one set of figures per amplitude} -body {
    set run [run_case check_inside_high]
    list [dict get $run code] [expr {[dict get $run output] eq $large}] [dict get $run errors]
} -result {0 1 {}}

# Steepest and shallowest in either order
test varpair_cv-2.1 {steepest segment and step first} -body {
    dict get [run_case clean] output
} -result $clean

test varpair_cv-2.2 {steepest segment and step last} -body {
    dict get [run_case steep_last] output
} -result $clean

# Self-check just past and just inside its 1 %
test varpair_cv-3.1 {check ratio 1.0101 fails} -body {
    set run [run_case check_past_high]
    list [dict get $run code] [dict get $run output] \
        [string match {*lscv_check_ratio is 1.01010, more than 1 % from the small-signal C} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-3.2 {check ratio 0.9899 fails} -body {
    set run [run_case check_past_low]
    list [dict get $run code] [dict get $run output] \
        [string match {*lscv_check_ratio is 0.98990, more than 1 % from the small-signal C} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-3.3 {check ratio 1.0099 passes} -body {
    set run [run_case check_inside_high]
    list [dict get $run code] [dict get $run errors]
} -result {0 {}}

test varpair_cv-3.4 {check ratio 0.9901 passes} -body {
    set run [run_case check_inside_low]
    list [dict get $run code] [expr {[dict get $run output] eq $large}] [dict get $run errors]
} -result {0 1 {}}

test varpair_cv-3.5 {large-signal tables without the check ratio fail} -body {
    set run [run_case check_missing]
    list [dict get $run code] [dict get $run output] \
        [string match {*large-signal tables but no lscv_check_ratio} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-3.6 {nan check ratio fails} -body {
    set run [run_case check_nan]
    list [dict get $run code] [dict get $run output] \
        [string match {*check_nan.runlog:13: lscv_check_ratio is not a number: "nan"} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-3.7 {check ratio printed twice fails} -body {
    set run [run_case check_twice]
    list [dict get $run code] [dict get $run output] \
        [string match {*check_twice.runlog:14: lscv_check_ratio printed twice} [dict get $run errors]]
} -result {1 {} 1}

# C against the cathode
test varpair_cv-4.1 {C rising inside the control range fails} -body {
    set run [run_case rising]
    list [dict get $run code] [dict get $run output] \
        [string match {*varpair_s1_n8 at a0000: C rises from 32.2000 fF at w = 650 mV to 32.3000 fF at 700 mV, but C must fall as w rises} \
             [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-4.2 {C flat over one step fails} -body {
    set run [run_case flat]
    list [dict get $run code] [dict get $run output] \
        [string match {*varpair_s1_n8 at a0000: C is flat at 32.2000 fF from w = 650 mV to 700 mV, but C must fall as w rises} \
             [dict get $run errors]]
} -result {1 {} 1}

# Above 1 V the cathode is outside the control range, so a rise there
# leaves every figure as it is.
test varpair_cv-4.3 {C rising above 1 V passes} -body {
    set run [run_case rising_outside]
    list [dict get $run code] [expr {[dict get $run output] eq $clean}]
} -result {0 1}

# Missing and garbled figures
test varpair_cv-5.1 {a point lost inside the sweep fails} -body {
    set run [run_case gap]
    list [dict get $run code] [dict get $run output] \
        [string match {*varpair_s1_n8 at a0000 has no point at w = 300 mV} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.2 {the top point of one amplitude lost fails} -body {
    set run [run_case gap_large]
    list [dict get $run code] [dict get $run output] \
        [string match {*varpair_s1_n8 at a0600 has no point at w = 1200 mV} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.3 {garbled value fails} -body {
    set run [run_case garbled]
    list [dict get $run code] [dict get $run output] \
        [string match {*garbled.runlog:22: cv of varpair_s1_n8 is not a number: "3.58o0e+01"} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.4 {nan value fails} -body {
    set run [run_case nan]
    list [dict get $run code] [dict get $run output] \
        [string match {*nan.runlog:31: cv of varpair_s1_n8 is not a number: "nan"} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.5 {point printed twice fails} -body {
    set run [run_case twice]
    list [dict get $run code] [dict get $run output] \
        [string match {*twice.runlog:25: cv_varpair_s1_n8_w0500 printed twice} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.6 {figure line with no value fails} -body {
    set run [run_case unparsed]
    list [dict get $run code] [dict get $run output] \
        [string match {*unparsed.runlog:22: cannot parse "cv_varpair_s1_n8_w0400 ="} [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.7 {point off the 50 mV grid fails} -body {
    set run [run_case off_grid]
    list [dict get $run code] [dict get $run output] \
        [string match {*off_grid.runlog:21: cv_varpair_s1_n8_w0325 is off the 50 mV grid from 0 to 1200 mV} \
             [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-5.8 {log with Q and gate-sweep figures only fails} -body {
    set run [run_case no_table]
    list [dict get $run code] [dict get $run output] \
        [string match {*no cv_ or lscv_ table} [dict get $run errors]]
} -result {1 {} 1}

# Missing and empty logs
test varpair_cv-6.1 {missing log fails} -body {
    set run [run_cv [file join $cases absent.runlog]]
    list [dict get $run code] [dict get $run output] [string match *absent.runlog* [dict get $run errors]]
} -result {1 {} 1}

test varpair_cv-6.2 {empty log fails} -setup {
    set path [log_file ""]
} -body {
    set run [run_cv $path]
    list [dict get $run code] [dict get $run output] [string match {*is empty} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test varpair_cv-6.3 {blank log fails} -setup {
    set path [log_file "\n  \n\n"]
} -body {
    set run [run_cv $path]
    list [dict get $run code] [dict get $run output] [string match {*is empty} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

# Log from the sign-off run folder
test varpair_cv-7.1 {with no argument the run folder's run.log is read} -setup {
    set folder [file join [temporaryDirectory] varpair_cv_run]
    file mkdir $folder
    file copy -force [file join $cases clean.runlog] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set run [run_cv]
    list [dict get $run code] [expr {[dict get $run output] eq $clean}]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
} -result {0 1}

test varpair_cv-7.2 {with no argument and no run folder it fails} -setup {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set saved $::env(SIGNOFF_DIR)
        unset ::env(SIGNOFF_DIR)
    }
} -body {
    set run [run_cv]
    list [dict get $run code] [dict get $run output] [string match usage:* [dict get $run errors]]
} -cleanup {
    if {[info exists saved]} {
        set ::env(SIGNOFF_DIR) $saved
        unset saved
    }
} -result {1 {} 1}

cleanupTests
