# ------------------------------------------------------------------
# shield.test   Tests of the patterned ground shield check
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] checks shield.py]
set cases  [file join $here cases shield]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set temp /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temp $env(TMPDIR)
}

# Layouts drawn once for every test
set work [file join $temp shield_test_[pid]]
file delete -force $work
file mkdir $work
exec $python [file join $cases draw.py] $work 2>@1

proc gds {name} {
    return [file join $::work $name.gds]
}

proc manifest {name} {
    return [file join $::cases $name.manifest]
}

proc netlist {name} {
    return [file join $::cases $name.spice]
}

# Run the check as a program
# An interpreter that cannot be started gives code -1 and its message.
proc run_check {args} {
    set python [list $::python]
    if {[lindex $args 0] eq "-python"} {
        set python [lindex $args 1]
        set args   [lrange $args 2 end]
    }
    lassign [chan pipe] reader writer
    set command [list {*}$python $::script {*}$args 2>@ $writer]
    if {[catch {open |$command r} channel]} {
        close $writer
        close $reader
        return [dict create code -1 output "" errors $channel]
    }
    set output [read $channel]
    set code   0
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

# Exit code and printed lines
proc shield {gds_name manifest_name} {
    set run [run_check [gds $gds_name] [manifest $manifest_name]]
    return [list [dict get $run code] {*}[split [string trim [dict get $run output]] \n]]
}

# One field of the first line that starts with the given words
proc field {lines prefix name} {
    foreach line $lines {
        if {[string match "$prefix *" $line]} {
            return [dict get [lrange $line 2 end] $name]
        }
    }
    return ""
}

# Failure seen from the command line
proc failure {run} {
    set errors [string trim [dict get $run errors]]
    return [list [dict get $run code] [dict get $run output] \
        [llength [split $errors \n]] [expr {$errors ne ""}]]
}

proc fails_with {run pattern} {
    list {*}[failure $run] [string match $pattern [dict get $run errors]]
}

# Octagon of the test coil: 60 um flat to flat, corners cut by 17.575 um
set corner    17.575
set side      [expr {60.0 - 2 * $corner}]
set footprint [expr {3600.0 - 2 * $corner * $corner}]

# Each triangle of the 1 um stripe and 1 um slot grid holds 21 stripes
# inside the octagon (k = -10 to 10 at a 2 um pitch), so 84 in all.
set clean_line "footprint 1 coverage_pct 45.86 stripes 84 joins 0 loops 0"


# ------------------------------------------------------------------
# One coil
# ------------------------------------------------------------------
test shield-1.1 {clean shield has no violation} -body {
    shield clean clean
} -result [list 0 $clean_line {shield_pieces 1} {shield_violations = 0}]

# Plate over the bottom 20 um of the octagon, a trapezoid under the cut
# corners and a rectangle above them, and three 2 um stripes across the
# straight sides. The octagon's bounding box in its place would give
# 1560 um2 of 3600 um2, or 43.33 %.
test shield-1.2 {coverage and stripes against a hand calculation} -body {
    set lines   [shield hand hand]
    set covered [expr {$corner * ($side + $corner) + 60.0 * (20.0 - $corner) + 3 * 2.0 * 60.0}]
    set hand    [expr {100.0 * $covered / $footprint}]
    list [lindex $lines 0] [format %.2f $hand] \
        [expr {abs([field $lines footprint coverage_pct] - $hand) < 0.01}] \
        [field $lines footprint stripes] [lindex $lines end]
} -result {0 41.95 1 4 {shield_violations = 0}}

# A Metal1 pin box and label over a slot sit on datatypes 2 and 25
test shield-1.3 {pin and label over a slot are no bridge} -body {
    shield pin_over_slot clean
} -result [list 0 $clean_line {shield_pieces 1} {shield_violations = 0}]

# The hole between the bridge at u = 10 to 11 um and the spine at 36 um
# is 25 um by 1 um, of which 19 um by 1 um lies inside the straight side.
test shield-1.4 {bridged slot inside the footprint is a join and a loop} -body {
    shield bridge clean
} -result {0 {footprint 1 coverage_pct 45.89 stripes 83 joins 1 loops 1} {loop 1 footprint 1 area_um2 19.000 perimeter_um 52.000} {shield_pieces 1} {shield_violations = 2}}

test shield-1.5 {bridge between the footprint and the spine is no violation} -body {
    shield bridge_outside clean
} -result [list 0 $clean_line {shield_pieces 1} {shield_violations = 0}]

# The hole of a closed spine holds every slot, so its part inside the
# footprint is the footprint less its coverage.
test shield-1.6 {spine closed into a ring is a loop} -body {
    set lines [shield closed_spine clean]
    set open  [expr {$footprint * (1.0 - [field $lines footprint coverage_pct] / 100.0)}]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] [lindex $lines end] \
        [expr {abs([field $lines loop area_um2] - $open) < 0.2}]
} -result [list 0 [string map {"loops 0" "loops 1"} $clean_line] \
    {shield_pieces 1} {shield_violations = 1} 1]

test shield-1.7 {stripe cut off from the spine makes two nets} -body {
    shield cut_stripe clean
} -result [list 0 $clean_line {shield_pieces 2} {shield_violations = 1}]

# The four triangles meet only at corners, so four pieces are left in the
# footprint, and 80 joins are counted against the manifest's 84.
test shield-1.8 {solid shield is over coverage and has joins} -body {
    shield solid solid
} -result {0 {footprint 1 coverage_pct 97.17 stripes 4 joins 80 loops 0} {shield_pieces 1} {shield_violations = 81}}


# ------------------------------------------------------------------
# Coverage limits
# ------------------------------------------------------------------
test shield-2.1 {coverage of 39 % is one violation} -body {
    shield coverage_39 coverage_39
} -result {0 {footprint 1 coverage_pct 39.13 stripes 68 joins 0 loops 0} {shield_pieces 1} {shield_violations = 1}}

test shield-2.2 {coverage of 41 % is no violation} -body {
    shield coverage_41 coverage_41
} -result {0 {footprint 1 coverage_pct 41.19 stripes 76 joins 0 loops 0} {shield_pieces 1} {shield_violations = 0}}

test shield-2.3 {coverage of 89 % is no violation} -body {
    shield coverage_89 coverage_89
} -result {0 {footprint 1 coverage_pct 89.39 stripes 84 joins 0 loops 0} {shield_pieces 1} {shield_violations = 0}}

test shield-2.4 {coverage of 91 % is one violation} -body {
    shield coverage_91 coverage_91
} -result {0 {footprint 1 coverage_pct 91.06 stripes 84 joins 0 loops 0} {shield_pieces 1} {shield_violations = 1}}


# ------------------------------------------------------------------
# Two coils
# ------------------------------------------------------------------
test shield-3.1 {two clean footprints have no violation} -body {
    shield two_coils two_coils
} -result [list 0 $clean_line [string map {"footprint 1" "footprint 2"} $clean_line] \
    {shield_pieces 1} {shield_violations = 0}]

test shield-3.2 {bridge in the first footprint is reported under it} -body {
    shield two_coils_first two_coils
} -result [list 0 {footprint 1 coverage_pct 45.89 stripes 83 joins 1 loops 1} \
    {loop 1 footprint 1 area_um2 19.000 perimeter_um 52.000} \
    [string map {"footprint 1" "footprint 2"} $clean_line] \
    {shield_pieces 1} {shield_violations = 2}]

# This bridge sits 2 um further out, so its loop is smaller
test shield-3.3 {bridge in the second footprint is reported under it} -body {
    shield two_coils_second two_coils
} -result [list 0 $clean_line \
    {footprint 2 coverage_pct 45.89 stripes 83 joins 1 loops 1} \
    {loop 1 footprint 2 area_um2 17.000 perimeter_um 48.000} \
    {shield_pieces 1} {shield_violations = 2}]


# ------------------------------------------------------------------
# Unshielded coil
# ------------------------------------------------------------------
test shield-4.1 {bare coil without a shield is one coverage violation} -body {
    shield bare none
} -result {0 {footprint 1 coverage_pct 0.00 stripes 0 joins 0 loops 0} {shield_pieces 0} {shield_violations = 1}}

test shield-4.2 {shield none over Metal1 in the footprint fails} -body {
    fails_with [run_check [gds clean] [manifest none]] {*shield none*Metal1*footprint 1*}
} -result {1 {} 1 1 1}


# ------------------------------------------------------------------
# Layout against the manifest
# ------------------------------------------------------------------
test shield-5.1 {layout without IND fails} -body {
    fails_with [run_check [gds no_ind] [manifest clean]] {*no IND*}
} -result {1 {} 1 1 1}

test shield-5.2 {two IND polygons for one footprint fails} -body {
    fails_with [run_check [gds two_coils] [manifest clean]] {*2 IND polygons for 1 footprints*}
} -result {1 {} 1 1 1}

test shield-5.3 {two footprints over one coil fails} -body {
    fails_with [run_check [gds clean] [manifest two_coils]] {*footprint 2*matches 0 IND*}
} -result {1 {} 1 1 1}

test shield-5.4 {shield manifest over a bare coil fails} -body {
    fails_with [run_check [gds bare] [manifest clean]] {*footprint 1*no shield Metal1*}
} -result {1 {} 1 1 1}

test shield-5.5 {footprint 10 nm off the IND outline is matched} -body {
    shield clean footprint_near
} -result [list 0 $clean_line {shield_pieces 1} {shield_violations = 0}]

test shield-5.6 {footprint 15 nm off the IND outline fails} -body {
    fails_with [run_check [gds clean] [manifest footprint_off]] {*footprint 1*matches 0 IND*}
} -result {1 {} 1 1 1}


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------
test shield-6.1 {missing GDS fails} -body {
    fails_with [run_check [gds absent] [manifest clean]] {*no GDS*}
} -result {1 {} 1 1 1}

test shield-6.2 {text file named .gds fails} -body {
    fails_with [run_check [gds garbled] [manifest clean]] {*no GDS stream*}
} -result {1 {} 1 1 1}

test shield-6.3 {missing manifest fails} -body {
    fails_with [run_check [gds clean] [manifest absent]] {*no manifest*}
} -result {1 {} 1 1 1}

test shield-6.4 {manifest with an unbalanced brace fails} -body {
    fails_with [run_check [gds clean] [manifest garbled]] {*unbalanced braces*}
} -result {1 {} 1 1 1}

test shield-6.5 {footprint box with a word for a number fails} -body {
    fails_with [run_check [gds clean] [manifest bad_box]] {*'forty' is no number*}
} -result {1 {} 1 1 1}

test shield-6.6 {manifest without footprints or shield fails} -body {
    list [fails_with [run_check [gds clean] [manifest no_footprints]] {*no footprints key*}] \
        [fails_with [run_check [gds clean] [manifest no_shield]] {*no shield key*}]
} -result {{1 {} 1 1 1} {1 {} 1 1 1}}

test shield-6.7 {negative stripe width fails} -body {
    fails_with [run_check [gds clean] [manifest negative_stripe]] {*stripe width -1.0 is not positive*}
} -result {1 {} 1 1 1}

test shield-6.8 {stripe list longer than the footprint list fails} -body {
    fails_with [run_check [gds clean] [manifest stripe_counts]] {*2 stripe counts for 1 footprints*}
} -result {1 {} 1 1 1}

test shield-6.9 {shield region that cuts the footprint fails} -body {
    fails_with [run_check [gds clean] [manifest region_short]] {*not inside the shield region*}
} -result {1 {} 1 1 1}

test shield-6.10 {quotes, comments and other keys are read} -body {
    shield clean quoted
} -result [list 0 $clean_line {shield_pieces 1} {shield_violations = 0}]

test shield-6.11 {wrong number of arguments prints the usage} -body {
    set short [run_check [gds clean]]
    set flag  [run_check -netlist]
    list [dict get $short code] [dict get $short output] [string match usage:* [dict get $short errors]] \
        [dict get $flag code] [string match usage:* [dict get $flag errors]]
} -result {1 {} 1 1 1}

# Isolated mode without site packages hides klayout from the interpreter.
test shield-6.12 {check without a python that has klayout fails} -body {
    set bare [run_check -python [list $python -I -S] [gds clean] [manifest clean]]
    fails_with $bare {*klayout*}
} -result {1 {} 1 1 1}


# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------
test shield-7.1 {shield net that is a port of the extracted cell passes} -body {
    set run [run_check -netlist [netlist ports] [gds clean] [manifest clean]]
    list [dict get $run code] [lindex [split [string trim [dict get $run output]] \n] end]
} -result {0 {shield_violations = 0}}

test shield-7.2 {shield net missing from the ports fails} -body {
    fails_with [run_check -netlist [netlist no_shield_port] [gds clean] [manifest clean]] \
        {*shield net vss is no port*}
} -result {1 {} 1 1 1}

test shield-7.3 {missing netlist fails} -body {
    fails_with [run_check -netlist [netlist absent] [gds clean] [manifest clean]] {*no netlist*}
} -result {1 {} 1 1 1}

file delete -force $work
cleanupTests
