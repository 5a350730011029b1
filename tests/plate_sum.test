# ------------------------------------------------------------------
# plate_sum.test   Tests of the plate capacitance grouping
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing plate_sum.tcl]
set cases  [file join $here cases plate_sum]
source $script

proc case {name} {
    return [file join $::cases $name.spice]
}

# Run the script as a program
proc run_sum {args} {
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
    return [dict create code $code output $output errors $errors]
}

# Exit code, output, and whether a message went to stderr
proc failure {run} {
    return [list [dict get $run code] [dict get $run output] \
        [expr {[string trim [dict get $run errors]] ne ""}]]
}

# ------------------------------------------------------------------
# Grouping worked by hand
# ------------------------------------------------------------------
test plate_sum-1.1 {groups and total match the hand sums} -body {
    dict get [run_sum [case grouping] pp0] output
} -result [join {
    "to pn0 = 5.5000"
    "to vss = 3.7500"
    "to tankp = 0.7500"
    "to code0 = 0.1250"
    "to a_n3550_26580# = 0.0000"
    "total = 10.1250"
    ""
} \n]

test plate_sum-1.2 {the procedure gives the same sums} -body {
    lassign [plate_sum::measure [case grouping] pp0] groups total
    list [expr {$total == 2.5 + 1.25 + 4.0 + 1.5 + 0.75 + 0.125}] \
        [lmap group $groups {lindex $group 0}]
} -result {1 {pn0 vss tankp code0 a_n3550_26580#}}

test plate_sum-1.3 {the other plate sees the same pair of capacitors} -body {
    dict get [run_sum [case grouping] pn0] output
} -result "to vss = 9.0000\nto pp0 = 5.5000\ntotal = 14.5000\n"

test plate_sum-1.4 {net names match in any case} -body {
    lindex [split [dict get [run_sum [case grouping] PP0] output] \n] end-1
} -result {total = 10.1250}

test plate_sum-1.5 {continued lines are joined and the comment cut} -body {
    dict get [run_sum [case continued] pp0] output
} -result "to vss = 2.0000\nto tankp = 0.5000\ntotal = 2.5000\n"

# ------------------------------------------------------------------
# Net on either side, larger capacitor in either order
# ------------------------------------------------------------------
test plate_sum-2.1 {plate on the left, larger capacitor first} -body {
    dict get [run_sum [case larger_first] p8] output
} -result "to tankp = 5.0000\nto vss = 3.0000\ntotal = 8.0000\n"

test plate_sum-2.2 {plate on the right, larger capacitor second} -body {
    dict get [run_sum [case larger_second] p8] output
} -result "to tankp = 5.0000\nto vss = 3.0000\ntotal = 8.0000\n"

test plate_sum-2.3 {a capacitor counts on the net at either end} -body {
    set netlist [tank_symmetry::parse_text "C0 p8 vss 1f\nC1 vss p8 2f\nC2 p8 tankp 4f"]
    list [plate_sum::groups $netlist p8] [plate_sum::groups $netlist vss] \
        [plate_sum::groups $netlist tankp]
} -result {{{tankp 4.0} {vss 3.0}} {{p8 3.0}} {{p8 4.0}}}

test plate_sum-2.4 {equal groups are listed by name} -body {
    set netlist [tank_symmetry::parse_text "C0 p8 vss 1f\nC1 code0 p8 1f"]
    plate_sum::groups $netlist p8
} -result {{code0 1.0} {vss 1.0}}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------
test plate_sum-3.1 {missing file fails} -body {
    set run [run_sum [case absent] pp0]
    list {*}[failure $run] [string match {*no netlist at*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-3.2 {folder in place of a file fails} -body {
    failure [run_sum $cases pp0]
} -result {1 {} 1}

test plate_sum-3.3 {missing net fails} -body {
    set run [run_sum [case grouping] pp9]
    list {*}[failure $run] [string match {*net pp9 not found*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-3.4 {net with no capacitor fails} -body {
    set run [run_sum [case no_cap] pp0]
    list {*}[failure $run] [string match {*has no capacitance*} [dict get $run errors]]
} -result {1 {} 1 1}

# The empty file is made at run time, as a file in the tree carries a banner
test plate_sum-3.5 {empty file fails} -setup {
    close [file tempfile empty .spice]
} -body {
    failure [run_sum $empty pp0]
} -cleanup {
    file delete $empty
} -result {1 {} 1}

test plate_sum-3.6 {no arguments print the usage} -body {
    set run [run_sum]
    list [dict get $run code] [string match usage:* [dict get $run errors]]
} -result {1 1}

# ------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------
test plate_sum-4.1 {capacitance that is not a number fails} -body {
    set run [run_sum [case garbled_value] pp0]
    list {*}[failure $run] [string match {*garbled_value.spice:6:*0.7.5f*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-4.2 {capacitor line without a value fails} -body {
    set run [run_sum [case short_line] pp0]
    list {*}[failure $run] [string match {*short_line.spice:6: cannot parse*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-4.3 {capacitor line with a field after its value fails} -body {
    set run [run_sum [case extra_field] pp0]
    list {*}[failure $run] [string match {*extra_field.spice:6: cannot parse*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-4.4 {values that are not numbers fail in the reader} -body {
    set failed {}
    foreach value {abc 1x 1..5f {} -1f 1e400} {
        lappend failed [catch {plate_sum::read_text "C0 pp0 vss $value"}]
    }
    set failed
} -result {1 1 1 1 1 1}

test plate_sum-4.5 {line that is no element fails} -body {
    plate_sum::read_text "C0 pp0 vss 1f\n0 pp0 vss 1f"
} -returnCodes error -match glob -result {netlist:2: cannot parse line*}

# ------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------
test plate_sum-5.1 {weighted groups and total match the hand sums} -body {
    dict get [run_sum -weight pn0=2 -weight tankp=-1.2 [case grouping] pp0] output
} -result [join {
    "to pn0 = 5.5000 x 2.0000 = 11.0000"
    "to vss = 3.7500 x 1.0000 = 3.7500"
    "to tankp = 0.7500 x -1.2000 = -0.9000"
    "to code0 = 0.1250 x 1.0000 = 0.1250"
    "to a_n3550_26580# = 0.0000 x 1.0000 = 0.0000"
    "total = 10.1250"
    "weighted total = 13.9750"
    ""
} \n]

test plate_sum-5.2 {pieces of the slice weigh 0, the other plate 2, the tank buses by r} -body {
    lindex [split [dict get [run_sum -weight pp*=0 -weight pn*=2 -weight tankp=-1.25 \
        -weight tankn=3.25 [case pieces] pp0_0_plate] output] \n] end-1
} -result {weighted total = 0.6250}

test plate_sum-5.3 {patterns match in any case} -body {
    lindex [split [dict get [run_sum -weight PN*=2 -weight VSS=0 [case grouping] pp0] output] \n] end-1
} -result {weighted total = 11.8750}

test plate_sum-5.4 {the procedure gives the same weighted sum} -body {
    set netlist [plate_sum::read_text "C0 p8 vss 1f\nC1 tankp p8 2f\nC2 p8 tankn 4f"]
    lassign [plate_sum::weigh $netlist [plate_sum::groups $netlist p8] {{tankp -1.25} {tankn 3.25}}] \
        groups total
    list $groups $total
} -result {{{tankn 4.0 3.25 13.0} {tankp 2.0 -1.25 -2.5} {vss 1.0 1.0 1.0}} 11.5}

test plate_sum-5.5 {a pattern that matches no net fails} -body {
    set run [run_sum -weight pnx0=2 [case grouping] pp0]
    list {*}[failure $run] [string match {*pattern pnx0 matches no net*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-5.6 {a group matched by two weights fails, narrow pattern first} -body {
    set run [run_sum -weight pn0=2 -weight p*=0 [case grouping] pp0]
    list {*}[failure $run] [string match {*pn0 is matched by weights pn0 and p\**} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-5.7 {a group matched by two weights fails, wide pattern first} -body {
    set run [run_sum -weight p*=0 -weight pn0=2 [case grouping] pp0]
    list {*}[failure $run] [string match {*pn0 is matched by weights p\* and pn0*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-5.8 {garbled weights fail in the parser} -body {
    set failed {}
    foreach text {pn0 pn0= =2 pn0=abc pn0=1x pn0=1e400 pn0=inf pn0=nan} {
        lappend failed [catch {plate_sum::parse_weight $text}]
    }
    lappend failed [catch {plate_sum::parse_weight pn0=-0.5e1} weight] $weight
} -result {1 1 1 1 1 1 1 1 0 {pn0 -5.0}}

test plate_sum-5.9 {a garbled weight on the command line prints no figure} -body {
    set run [run_sum -weight pn0=two [case grouping] pp0]
    list {*}[failure $run] [string match {*weight of pn0 is not a number*} [dict get $run errors]]
} -result {1 {} 1 1}

test plate_sum-5.10 {-weight without a value prints the usage} -body {
    set run [run_sum [case grouping] pp0 -weight]
    list [dict get $run code] [dict get $run output] [string match usage:* [dict get $run errors]]
} -result {1 {} 1}

cleanupTests
