# ------------------------------------------------------------------
# ownnet.test   Tests of the varicap own-netlist merge
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout ownnet.py]
set cases  [file join $here cases ownnet]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set temp /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temp $env(TMPDIR)
}
set work [file join $temp ownnet_test_[pid]]
file delete -force $work
file mkdir $work

# Merge as a program, returning the exit code, output, errors and the
# written netlist
proc merge {cir spice {schematic schematic.spice} {cell varpair_s1_n8}} {
    set out [file join $::work out.spice]
    file delete -force $out
    lassign [chan pipe] reader writer
    set command [list $::python $::script merge $cell \
        [file join $::cases $cir] [file join $::cases $spice] \
        [file join $::cases $schematic] $out 2>@ $writer]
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
    set netlist ""
    if {[file exists $out]} {
        set handle [open $out r]
        set netlist [read $handle]
        close $handle
    }
    return [dict create code $code output [string trim $output] \
        errors [string trim $errors] netlist $netlist]
}

proc code {args} {
    return [dict get [merge {*}$args] code]
}

# Lines of the written netlist that begin with a prefix
proc lines_with {netlist prefix} {
    set found {}
    foreach line [split $netlist \n] {
        if {[string match $prefix* $line]} {
            lappend found $line
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Clean merge
# ------------------------------------------------------------------
test ownnet-1.1 {the clean extraction merges, with every capacitance} -body {
    set run [merge clean.cir clean.spice]
    list [dict get $run code] [dict get $run output]
} -result {0 {varpair_s1_n8: 2 devices, 15.067 fF of wiring}}

test ownnet-1.2 {devices keep the kit's terminal order and sizes} -body {
    set run [merge clean.cir clean.spice]
    lines_with [dict get $run netlist] XV
} -result {{XV0 g1 w g2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=4} {XV1 g1 w g2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=4}}

test ownnet-1.3 {ports follow the schematic's order} -body {
    set run [merge clean.cir clean.spice]
    lines_with [dict get $run netlist] .subckt
} -result {{.subckt varpair_s1_n8 g1 g2 w vss}}

test ownnet-1.4 {Magic's two-terminal combs are not written} -body {
    set run [merge clean.cir clean.spice]
    list [llength [lines_with [dict get $run netlist] N]] \
        [llength [lines_with [dict get $run netlist] C]]
} -result {0 6}

# ------------------------------------------------------------------
# Devices that differ from the schematic
# ------------------------------------------------------------------
test ownnet-2.1 {one device fewer than the schematic fails} -body {
    code one_device.cir clean.spice
} -result 1

test ownnet-2.2 {a gate 1 nm long fails} -body {
    code long_gate.cir clean.spice
} -result 1

test ownnet-2.3 {a gate 1 nm wide fails} -body {
    code wide_gate.cir clean.spice
} -result 1

test ownnet-2.4 {one gate fewer a side fails} -body {
    code nx3.cir clean.spice
} -result 1

test ownnet-2.5 {a substrate terminal on a gate net fails} -body {
    set run [merge substrate_g1.cir clean.spice]
    list [dict get $run code] [string match *vss* [dict get $run errors]]
} -result {1 1}

test ownnet-2.6 {a substrate terminal on an inner net fails} -body {
    code substrate_inner.cir clean.spice
} -result 1

# ------------------------------------------------------------------
# Magic's combs and capacitors
# ------------------------------------------------------------------
test ownnet-3.1 {three combs for two devices fail} -body {
    code clean.cir three_combs.spice
} -result 1

test ownnet-3.2 {a comb over another well fails} -body {
    code clean.cir comb_off_well.spice
} -result 1

test ownnet-3.3 {capacitance on an unlabelled net fails} -body {
    code clean.cir stray_net.spice
} -result 1

test ownnet-3.4 {a resistor in Magic's netlist fails} -body {
    code clean.cir resistor.spice
} -result 1

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------
test ownnet-4.1 {a garbled capacitance fails} -body {
    code clean.cir garbled.spice
} -result 1

test ownnet-4.2 {a nan capacitance fails} -body {
    code clean.cir nan.spice
} -result 1

test ownnet-4.3 {an empty Magic netlist fails} -body {
    code clean.cir empty.spice
} -result 1

test ownnet-4.4 {a missing KLayout netlist fails} -body {
    code no_such.cir clean.spice
} -result 1

test ownnet-4.5 {a schematic without the cell fails} -body {
    code clean.cir clean.spice other_cell.spice
} -result 1

test ownnet-4.6 {a failed merge writes no netlist} -body {
    dict get [merge one_device.cir clean.spice] netlist
} -result {}

file delete -force $work
cleanupTests
