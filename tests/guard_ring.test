# ------------------------------------------------------------------
# guard_ring.test   Tests of the guard-ring closure check
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] checks guard_ring.py]
set cases  [file join $here cases guard_ring]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set temp /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temp $env(TMPDIR)
}

# Layouts drawn once for every test
set work [file join $temp guard_ring_test_[pid]]
file delete -force $work
file mkdir $work
exec $python [file join $cases draw.py] $work 2>@1

proc gds {name} {
    return [file join $::work $name.gds]
}

proc manifest {name} {
    return [file join $::cases $name.manifest]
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

# Exit code and break count
proc breaks {gds_name manifest_name} {
    set run    [run_check [gds $gds_name] [manifest $manifest_name]]
    set counts {}
    foreach line [split [string trim [dict get $run output]] \n] {
        if {[regexp {^guard_ring_breaks = (\S+)$} $line -> count]} {
            lappend counts $count
        }
    }
    return [list [dict get $run code] {*}$counts]
}

# Ring lines, the figure line left out
proc ring_lines {gds_name manifest_name} {
    set run [run_check [gds $gds_name] [manifest $manifest_name]]
    return [lrange [split [string trim [dict get $run output]] \n] 0 end-1]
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


# ------------------------------------------------------------------
# One p+ ring
# ------------------------------------------------------------------
test guard_ring-1.1 {closed p+ ring has no break} -body {
    set run [run_check [gds closed] [manifest closed]]
    list [dict get $run code] [dict get $run output]
} -result [list 0 "ring 1 vss p: diffusion closed, metal1 closed\nguard_ring_breaks = 0\n"]

test guard_ring-1.2 {ring with one side left out has one break} -body {
    list {*}[breaks side_missing closed] [ring_lines side_missing closed]
} -result {0 1 {{ring 1 vss p: diffusion open, metal1 open}}}

# The pin and label shapes over the gap must not close it
test guard_ring-1.3 {gap in Metal1 alone is one break} -body {
    list {*}[breaks metal_gap closed] [ring_lines metal_gap closed]
} -result {0 1 {{ring 1 vss p: diffusion closed, metal1 open}}}

test guard_ring-1.4 {gap in the tap diffusion alone is one break} -body {
    list {*}[breaks diffusion_gap closed] [ring_lines diffusion_gap closed]
} -result {0 1 {{ring 1 vss p: diffusion open, metal1 closed}}}

test guard_ring-1.5 {diffusion gap of one 5 nm grid step is one break} -body {
    list {*}[breaks grid_gap closed] [ring_lines grid_gap closed]
} -result {0 1 {{ring 1 vss p: diffusion open, metal1 closed}}}

test guard_ring-1.6 {closed ring inside its guarded box is one break} -body {
    list {*}[breaks closed guards_larger] [ring_lines closed guards_larger]
} -result {0 1 {{ring 1 vss p: diffusion hole misses guards, metal1 hole misses guards}}}

test guard_ring-1.7 {guarded box 5 nm past the inner edge is one break} -body {
    breaks closed guards_past
} -result {0 1}

# Contacts are not read, so a side whose tap and Metal1 are never joined
# still passes. Listed in tests/misses.
test guard_ring-1.8 {side with tap and Metal1 but no contacts is one break} -body {
    breaks side_uncontacted closed
} -result {0 1}


# ------------------------------------------------------------------
# Straps and n+ rings
# ------------------------------------------------------------------
test guard_ring-2.1 {straps from the ring into the box do not open it} -body {
    list [breaks strap_metal closed] [breaks strap_tap closed]
} -result {{0 0} {0 0}}

test guard_ring-2.2 {n+ ring in an n-well without nSD has no break} -body {
    list {*}[breaks n_ring n_ring] [ring_lines n_ring n_ring]
} -result {0 0 {{ring 1 vdd n: diffusion closed, metal1 closed}}}

test guard_ring-2.3 {n+ ring under pSD is not found} -body {
    fails_with [run_check [gds n_ring_psd] [manifest n_ring]] {*not found*ring 1 vdd n*}
} -result {1 {} 1 1 1}


# ------------------------------------------------------------------
# p+ ring inside an n+ ring
# ------------------------------------------------------------------
test guard_ring-3.1 {break in the first ring} -body {
    list {*}[breaks two_rings_first_open two_rings] [ring_lines two_rings_first_open two_rings]
} -result {0 1 {{ring 1 vss p: diffusion open, metal1 closed} {ring 2 vdd n: diffusion closed, metal1 closed}}}

test guard_ring-3.2 {break in the second ring} -body {
    list {*}[breaks two_rings_second_open two_rings] [ring_lines two_rings_second_open two_rings]
} -result {0 1 {{ring 1 vss p: diffusion closed, metal1 closed} {ring 2 vdd n: diffusion closed, metal1 open}}}

test guard_ring-3.3 {both rings broken} -body {
    list [breaks two_rings two_rings] [breaks two_rings_both_open two_rings]
} -result {{0 0} {0 2}}


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------
test guard_ring-4.1 {layout without a ring fails} -body {
    fails_with [run_check [gds no_ring] [manifest closed]] {*no ring*}
} -result {1 {} 1 1 1}

test guard_ring-4.2 {missing GDS fails} -body {
    fails_with [run_check [gds absent] [manifest closed]] {*no GDS*}
} -result {1 {} 1 1 1}

test guard_ring-4.3 {text file named .gds fails} -body {
    fails_with [run_check [gds garbled] [manifest closed]] {*no GDS stream*}
} -result {1 {} 1 1 1}

test guard_ring-4.4 {missing manifest fails} -body {
    fails_with [run_check [gds closed] [manifest absent]] {*no manifest*}
} -result {1 {} 1 1 1}

test guard_ring-4.5 {manifest with an unbalanced brace fails} -body {
    fails_with [run_check [gds closed] [manifest garbled]] {*unbalanced braces*}
} -result {1 {} 1 1 1}

test guard_ring-4.6 {two rings listed where the layout has one fails} -body {
    fails_with [run_check [gds closed] [manifest two_listed]] {*not found*ring 2 vdd n*}
} -result {1 {} 1 1 1}

test guard_ring-4.7 {manifest without rings, or with an empty list, fails} -body {
    list [failure [run_check [gds closed] [manifest no_rings_key]]] \
        [failure [run_check [gds closed] [manifest empty_rings]]]
} -result {{1 {} 1 1} {1 {} 1 1}}

test guard_ring-4.8 {cell missing from the GDS fails} -body {
    fails_with [run_check [gds closed] [manifest other_cell]] {*no cell xpair_2x8*}
} -result {1 {} 1 1 1}

# Isolated mode without site packages hides klayout from the interpreter.
test guard_ring-4.9 {check without a python that has klayout fails} -body {
    set absent [run_check -python [list [file join $work no_python python3]] [gds closed] [manifest closed]]
    set bare   [run_check -python [list $python -I -S] [gds closed] [manifest closed]]
    list [expr {[dict get $absent code] != 0}] [dict get $absent output] \
        {*}[fails_with $bare {*klayout*}]
} -result {1 {} 1 {} 1 1 1}


# ------------------------------------------------------------------
# Manifest syntax
# ------------------------------------------------------------------
test guard_ring-5.1 {line of three words fails} -body {
    failure [run_check [gds closed] [manifest three_words]]
} -result {1 {} 1 1}

test guard_ring-5.2 {box of three numbers fails} -body {
    failure [run_check [gds closed] [manifest short_box]]
} -result {1 {} 1 1}

test guard_ring-5.3 {box with x1 above x2 fails} -body {
    failure [run_check [gds closed] [manifest flipped_box]]
} -result {1 {} 1 1}

test guard_ring-5.4 {inner box on the outer edge fails} -body {
    failure [run_check [gds closed] [manifest inner_touching]]
} -result {1 {} 1 1}

test guard_ring-5.5 {unknown ring type fails} -body {
    failure [run_check [gds closed] [manifest unknown_type]]
} -result {1 {} 1 1}

test guard_ring-5.6 {ring without a guards box fails} -body {
    failure [run_check [gds closed] [manifest no_guards]]
} -result {1 {} 1 1}

test guard_ring-5.7 {width that is no number fails} -body {
    failure [run_check [gds closed] [manifest bad_width]]
} -result {1 {} 1 1}

test guard_ring-5.8 {quotes, comments and other keys are read} -body {
    breaks closed quoted
} -result {0 0}

test guard_ring-5.9 {wrong number of arguments prints the usage} -body {
    set run [run_check [gds closed]]
    list [dict get $run code] [dict get $run output] [string match usage:* [dict get $run errors]]
} -result {1 {} 1}

# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------
proc netlist {name} {
    return [file join $::cases $name.spice]
}

test guard_ring-6.1 {ring net that is a port of the extracted cell passes} -body {
    set run [run_check -netlist [netlist ports] [gds closed] [manifest closed]]
    list [dict get $run code] [lindex [split [string trim [dict get $run output]] \n] end]
} -result {0 {guard_ring_breaks = 0}}

test guard_ring-6.2 {ring net missing from the ports fails} -body {
    fails_with [run_check -netlist [netlist no_ring_port] [gds closed] [manifest closed]] {*net vss is no port*}
} -result {1 {} 1 1 1}

test guard_ring-6.3 {netlist without the cell fails} -body {
    fails_with [run_check -netlist [netlist other_subckt] [gds closed] [manifest closed]] {*no subcircuit guard_case*}
} -result {1 {} 1 1 1}

test guard_ring-6.4 {netlist of comments only fails} -body {
    failure [run_check -netlist [netlist comments_only] [gds closed] [manifest closed]]
} -result {1 {} 1 1}

test guard_ring-6.5 {missing netlist fails} -body {
    fails_with [run_check -netlist [netlist absent] [gds closed] [manifest closed]] {*no netlist*}
} -result {1 {} 1 1 1}

test guard_ring-6.6 {netlist flag without a value prints the usage} -body {
    set run [run_check -netlist]
    list [dict get $run code] [string match usage:* [dict get $run errors]]
} -result {1 1}

file delete -force $work
cleanupTests
