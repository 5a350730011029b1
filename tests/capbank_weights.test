# ------------------------------------------------------------------
# capbank_weights.test   Tests of the capbank weight post script
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches capbank weights.tcl]
set cases  [file join $here cases capbank]
source $script

# Run the script as a program
proc run_weights {args} {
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
    return [run_weights [file join $::cases $name.runlog]]
}

# Log written at run time
# An empty log cannot carry a banner, so it is made here.
proc log_file {text} {
    set channel [file tempfile path .runlog]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hand results
# C(0) 100 fF and a 10 fF unit, bit 1 at 20.2 fF, bit 2 at 39.6 fF and
# bit 3 at 80 fF. The step is 9.4 fF where bit 2 takes over from the
# bits below it, and 10.2 fF where bit 1 or bit 3 does. The plates add
# up to 226.5 fF, 15.1 fF a slice, against a unit MIM of 18.935 fF.
set clean16 [join {
    "weight_err_pct_capbank_4b_m35_b1 = 1.0000"
    "weight_err_pct_capbank_4b_m35_b2 = -1.0000"
    "weight_err_pct_capbank_4b_m35_b3 = 0.0000"
    "off_ratio_capbank_4b_m35_b1 = 1.01000"
    "off_ratio_capbank_4b_m35_b2 = 1.00000"
    "off_ratio_capbank_4b_m35_b3 = 1.01000"
    "on_off_ratio_capbank_4b_m35 = 2.25397"
    "step_min_ff_capbank_4b_m35 = 9.4000"
    "step_max_ff_capbank_4b_m35 = 10.2000"
    "step_ratio_capbank_4b_m35 = 1.08511"} \n]

# C(0) 20 fF and a 2.2 fF unit, bit 2 at 8.844 fF, and plates of
# 84.48 fF, 12.0686 fF a slice, against a unit MIM of 9.775 fF
set eight [join {
    "weight_err_pct_capbank_3b_m35_b1 = 0.0000"
    "weight_err_pct_capbank_3b_m35_b2 = 0.5000"
    "off_ratio_capbank_3b_m35_b1 = 1.00000"
    "off_ratio_capbank_3b_m35_b2 = 1.01000"
    "on_off_ratio_capbank_3b_m35 = 1.80996"
    "step_min_ff_capbank_3b_m35 = 2.2000"
    "step_max_ff_capbank_3b_m35 = 2.2440"
    "step_ratio_capbank_3b_m35 = 1.02000"} \n]

test capbank-1.1 {sixteen codes give the hand weights, ratios and steps} -body {
    set run [run_case clean16]
    list [dict get $run code] [expr {[dict get $run output] eq $clean16}] [dict get $run errors]
} -result {0 1 {}}

test capbank-1.2 {eight codes give three bits} -body {
    set run [run_case eight]
    list [dict get $run code] [expr {[dict get $run output] eq $eight}] [dict get $run errors]
} -result {0 1 {}}

test capbank-1.3 {two cells interleaved come out one after the other} -body {
    set run [run_case both]
    list [dict get $run code] [expr {[dict get $run output] eq "$clean16\n$eight"}]
} -result {0 1}

# Least and greatest step in either order
test capbank-2.1 {least step at the lowest code, greatest at the top} -body {
    lrange [split [dict get [run_case min_low] output] \n] end-2 end
} -result {{step_min_ff_capbank_3b_m35 = 4.0000} {step_max_ff_capbank_3b_m35 = 6.0000} {step_ratio_capbank_3b_m35 = 1.50000}}

test capbank-2.2 {least step at the top code, greatest at the lowest} -body {
    lrange [split [dict get [run_case min_high] output] \n] end-2 end
} -result {{step_min_ff_capbank_3b_m35 = 4.0000} {step_max_ff_capbank_3b_m35 = 6.0000} {step_ratio_capbank_3b_m35 = 1.50000}}

test capbank-2.3 {weights follow the unit step of each order} -body {
    list [lrange [split [dict get [run_case min_low] output] \n] 0 1] \
        [lrange [split [dict get [run_case min_high] output] \n] 0 1]
} -result {{{weight_err_pct_capbank_3b_m35_b1 = 12.5000} {weight_err_pct_capbank_3b_m35_b2 = 18.7500}} {{weight_err_pct_capbank_3b_m35_b1 = -8.3333} {weight_err_pct_capbank_3b_m35_b2 = -12.5000}}}

# Just past a limit
# Code 8 sits 0.01 fF below code 7, so bit 3 weighs 69.99 fF of 80.
test capbank-3.1 {a code below its neighbour gives a negative least step} -body {
    set run   [run_case past_limit]
    set lines [split [dict get $run output] \n]
    list [dict get $run code] [lindex $lines 2] {*}[lrange $lines end-2 end]
} -result {0 {weight_err_pct_capbank_4b_m35_b3 = -12.5125} {step_min_ff_capbank_4b_m35 = -0.0100} {step_max_ff_capbank_4b_m35 = 10.0000} {step_ratio_capbank_4b_m35 = -1000.00000}}

# Bit 1 steps 20.502 fF and bit 2 38.996 fF on a 10 fF unit, worked by
# hand, each 2.51 % off its weight, just past the 2.5 % of the rows, and
# plates of 1.031 and 0.969 times their weight, past 0.97 to 1.03
test capbank-3.3 {weights and off ratios just past their rows, both signs} -body {
    set run [run_case just_past]
    list [dict get $run code] {*}[lrange [split [dict get $run output] \n] 0 3]
} -result {0 {weight_err_pct_capbank_3b_m35_b1 = 2.5100} {weight_err_pct_capbank_3b_m35_b2 = -2.5100} {off_ratio_capbank_3b_m35_b1 = 1.03100} {off_ratio_capbank_3b_m35_b2 = 0.96900}}

# The step from code 3 to 4 is 7.1378 fF against 10 fF elsewhere, so the
# ratio is 1.40099, just past the 1.4 of the row.
test capbank-3.4 {step ratio just past its row} -body {
    set run [run_case ratio_past]
    list [dict get $run code] {*}[lrange [split [dict get $run output] \n] end-2 end]
} -result {0 {step_min_ff_capbank_3b_m35 = 7.1378} {step_max_ff_capbank_3b_m35 = 10.0000} {step_ratio_capbank_3b_m35 = 1.40099}}

test capbank-3.2 {a value rounding to zero is printed without its sign} -body {
    weights::figure weight_err_pct_case %.4f -1e-9
} -result {weight_err_pct_case = 0.0000}

# Missing and garbled figures
test capbank-4.1 {fifteen codes fail} -body {
    set run [run_case fifteen]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_4b_m35 has codes up to 14, so 15 codes, not a power of two} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.2 {a code lost between others fails} -body {
    set run [run_case gap]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_4b_m35 has no cdiff_ff for code 9 of 16} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.3 {garbled value fails} -body {
    set run [run_case garbled]
    list [dict get $run code] [dict get $run output] \
        [string match {*garbled.runlog:8: cdiff_ff of capbank_3b_m35 is not a number: "2.8o44e+01"} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.4 {nan value fails} -body {
    set run [run_case nan]
    list [dict get $run code] [dict get $run output] \
        [string match {*nan.runlog:13: c_plate_ff of capbank_3b_m35 is not a number: "nan"} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.5 {figure line with no value fails} -body {
    set run [run_case unparsed]
    list [dict get $run code] [dict get $run output] \
        [string match {*unparsed.runlog:8: cannot parse "cdiff_ff_capbank_3b_m35_c4 ="} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.6 {code printed twice fails} -body {
    set run [run_case twice]
    list [dict get $run code] [dict get $run output] \
        [string match {*twice.runlog:9: cdiff_ff_capbank_3b_m35_c4 printed twice} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.7 {codes without plate figures fail} -body {
    set run [run_case no_plate]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_3b_m35 has no c_plate_ff figure} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.8 {log without any figure fails} -body {
    set run [run_case no_figures]
    list [dict get $run code] [dict get $run output] \
        [string match {*no cdiff_ff, c_plate_ff or cunit_ff figure} [dict get $run errors]]
} -result {1 {} 1}

test capbank-4.9 {equal adjacent codes as the least step fail} -body {
    set run [run_case zero_step]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_3b_m35: codes 5 and 6 are equal*} [dict get $run errors]]
} -result {1 {} 1}

# Missing and empty logs
test capbank-5.1 {missing log fails} -body {
    set run [run_weights [file join $cases absent.runlog]]
    list [dict get $run code] [dict get $run output] [string match *absent.runlog* [dict get $run errors]]
} -result {1 {} 1}

test capbank-5.2 {empty log fails} -setup {
    set path [log_file ""]
} -body {
    set run [run_weights $path]
    list [dict get $run code] [dict get $run output] [string match {*is empty} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test capbank-5.3 {blank log fails} -setup {
    set path [log_file "\n  \n\n"]
} -body {
    set run [run_weights $path]
    list [dict get $run code] [dict get $run output] [string match {*is empty} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

# Log from the sign-off run folder
test capbank-6.1 {with no argument the run folder's run.log is read} -setup {
    set folder [file join [temporaryDirectory] capbank_run]
    file mkdir $folder
    file copy -force [file join $cases eight.runlog] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set run [run_weights]
    list [dict get $run code] [expr {[dict get $run output] eq $eight}]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
} -result {0 1}

test capbank-6.2 {with no argument and no run folder it fails} -setup {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set saved $::env(SIGNOFF_DIR)
        unset ::env(SIGNOFF_DIR)
    }
} -body {
    set run [run_weights]
    list [dict get $run code] [dict get $run output] [string match usage:* [dict get $run errors]]
} -cleanup {
    if {[info exists saved]} {
        set ::env(SIGNOFF_DIR) $saved
        unset saved
    }
} -result {1 {} 1}

# Slice on-to-off ratio
# Plates of 12, 19 and 39 fF are 70 fF over seven slices, 10 fF a slice,
# so a 9 fF unit MIM gives 1 + 9/10 = 1.9. Bit 0's plate alone would
# give 1.75, the mean over three bits 1.386 and over eight slices 2.029.
test capbank-7.1 {slice ratio on the mean plate of every slice} -body {
    set run [run_case on_off]
    list [dict get $run code] [lindex [split [dict get $run output] \n] 4]
} -result {0 {on_off_ratio_capbank_3b_m35 = 1.90000}}

# 10 fF a slice with a unit MIM of 7.99 fF and of 8.01 fF, either side
# of the 1.8 of the row
test capbank-7.2 {slice ratio just under the row} -body {
    set run [run_case on_off_low]
    list [dict get $run code] [lindex [split [dict get $run output] \n] 4]
} -result {0 {on_off_ratio_capbank_3b_m35 = 1.79900}}

test capbank-7.3 {slice ratio just over the row} -body {
    set run [run_case on_off_high]
    list [dict get $run code] [lindex [split [dict get $run output] \n] 4]
} -result {0 {on_off_ratio_capbank_3b_m35 = 1.80100}}

test capbank-7.4 {codes and plates without the unit MIM fail} -body {
    set run [run_case no_unit]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_3b_m35 has no cunit_ff figure} [dict get $run errors]]
} -result {1 {} 1}

test capbank-7.5 {garbled unit MIM fails} -body {
    set run [run_case unit_garbled]
    list [dict get $run code] [dict get $run output] \
        [string match {*unit_garbled.runlog:15: cunit_ff of capbank_3b_m35 is not a number: "9,775"} [dict get $run errors]]
} -result {1 {} 1}

test capbank-7.6 {unit MIM line with no value fails} -body {
    set run [run_case unit_unparsed]
    list [dict get $run code] [dict get $run output] \
        [string match {*unit_unparsed.runlog:15: cannot parse "cunit_ff_capbank_3b_m35 ="} [dict get $run errors]]
} -result {1 {} 1}

test capbank-7.7 {unit MIM printed twice fails} -body {
    set run [run_case unit_twice]
    list [dict get $run code] [dict get $run output] \
        [string match {*unit_twice.runlog:16: cunit_ff_capbank_3b_m35 printed twice} [dict get $run errors]]
} -result {1 {} 1}

test capbank-7.8 {unit MIM and plates without codes fail} -body {
    set run [run_case unit_only]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_3b_m35 has plate or unit figures but no code capacitance} [dict get $run errors]]
} -result {1 {} 1}

test capbank-7.9 {plates that add up to zero fail} -body {
    set run [run_case plates_zero]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_3b_m35: plate capacitances add up to zero*} [dict get $run errors]]
} -result {1 {} 1}

cleanupTests
