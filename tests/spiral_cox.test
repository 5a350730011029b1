# ------------------------------------------------------------------
# spiral_cox.test   Model oxide capacitance against Magic's extraction
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases spiral_cox]
set coils  [file join $root layout spiral coils.tcl]
source [file join $root models spiral.tcl]

set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set work [exec mktemp -d]

# ------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------

# A missing tool or kit folder is an error, so every test that needs it
# fails rather than being skipped.
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on the PATH"
    }
    return $path
}

proc kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech {*}$args]
    if {![file exists $path]} {
        error "no $path in the kit"
    }
    return $path
}

# Output of a program, or an error naming it
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[file tail [lindex $args 0]] failed: $output"
    }
    return $output
}

# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

# The kit's leaf of one coil, drawn once, with its description
proc leaf {coil {klayout_folder ""}} {
    if {$klayout_folder eq "" && [dict exists $::leaves $coil]} {
        return [dict get $::leaves $coil]
    }
    if {$klayout_folder eq ""} {
        set klayout_folder [kit_path klayout]
        set folder [file join $::work leaf]
    } else {
        set folder [file join $::work leaf_[file tail $klayout_folder]]
    }
    run env KLAYOUT_PATH=$klayout_folder [tool klayout] -zz -rd coil=$coil -rd coils=$::coils \
        -rd out=$folder -r [file join $::root layout spiral spiral.py]
    foreach extension {gds tcl} {
        if {![file isfile [file join $folder $coil.$extension]]} {
            error "spiral.py wrote no $coil.$extension"
        }
    }
    dict set ::leaves $coil $folder
    return $folder
}
set leaves [dict create]

# The leaf stripped to its coil metals (bare), over a Metal1 plate
# (plate), or whole, each with the coil's net labelled
proc layout {coil mode} {
    set target [file join $::work ${coil}_$mode.gds]
    run $::python [file join $::cases strip.py] $mode [file join [leaf $coil] $coil.gds] $target
    return $target
}

proc bars {mode} {
    set target [file join $::work bars_$mode.gds]
    run $::python [file join $::cases bars.py] $mode $target
    return $target
}

# ------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------
set extract_script {
crashbackups stop
drc off
if {[catch {
    cd @FOLDER@
    gds read @GDS@
    load @CELL@
    select top cell
    expand
    extract do capacitance
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o @SPICE@
} problem]} {
    puts "extraction failed: $problem"
} else {
    puts "extraction finished"
}
quit -noprompt
}

# Capacitance from the net coil to every other net, in F
# nets lists every net the netlist must hold, so a plate merged into the
# coil or a label that was lost fails.
proc coil_capacitance {gds cell nets {rcfile ""}} {
    if {$rcfile eq ""} {
        set rcfile [kit_path magic ihp-sg13g2.magicrc]
    } elseif {![file isfile $rcfile]} {
        error "no Magic startup file at $rcfile"
    }
    set folder [file rootname $gds]_magic
    file delete -force $folder
    file mkdir $folder
    set spice  [file join $folder $cell.spice]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ [list $folder] @GDS@ [list $gds] @CELL@ $cell \
        @SPICE@ [list $spice]] $::extract_script]
    close $channel

    set output [run [tool magic] -dnull -noconsole -rcfile $rcfile $script < /dev/null]
    if {![string match "*extraction finished*" $output]} {
        error "Magic did not finish: [string range $output end-400 end]"
    }
    if {![file isfile $spice]} {
        error "Magic wrote no $spice"
    }
    return [read_capacitance $spice $nets]
}

proc read_capacitance {path nets} {
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    if {![string match "*technology: ihp-sg13g2*" $text]} {
        error "$path was not extracted with the kit's technology"
    }

    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    set found  {}
    set total  0.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)(\s+\*\*FLOATING)?$} \
                $line -> first second value unit]} {
            error "$path:$number: cannot read \"$line\""
        }
        set farad [expr {$value * ($unit eq "" ? 1.0 : [dict get $scales $unit])}]
        foreach net [list $first $second] {
            if {$net ni $found} {
                lappend found $net
            }
        }
        if {($first eq "coil") != ($second eq "coil")} {
            set total [expr {$total + $farad}]
        }
    }
    if {[lsort $found] ne [lsort $nets]} {
        error "$path holds nets [lsort $found], not [lsort $nets]"
    }
    if {!($total > 0)} {
        error "$path holds no capacitance on coil"
    }
    return $total
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# Model's Cox of one coil, unshielded or shielded, in F
proc model_cox {coil kind} {
    set coil_values [spiral::coil_of [spiral::read_coils $::coils] $coil $::coils]
    set description [spiral::read_leaf [leaf $coil] $coil $coil_values]
    return [dict get [spiral::oxide $description] $kind]
}

# "within" when Magic is within the tolerance of the reference, else
# both values and the difference
proc compare {magic reference tolerance} {
    set difference [expr {$magic / $reference - 1.0}]
    if {abs($difference) <= $tolerance} {
        return within
    }
    return [format "off by %+.1f %%: Magic %.2f fF, reference %.2f fF" \
        [expr {100.0 * $difference}] [expr {$magic * 1e15}] [expr {$reference * 1e15}]]
}

# ------------------------------------------------------------------
# Extraction against a hand calculation
# ------------------------------------------------------------------

# A 1000 um by 10 um TopMetal2 bar over the substrate has
# 10000 um2 x 3.233 aF/um2 = 32.330 fF of area and
# 2020 um x 31.175 aF/um = 62.974 fF of edge, 95.304 fF in all.
#
# Two such bars 2.1 um apart, joined by a 2 um strap, have
# 20004.2 um2 x 3.233 aF/um2 = 64.674 fF and an outline of 4040.2 um,
# x 31.175 aF/um = 125.953 fF, 190.627 fF with every edge counted.
# Magic screens the fringe of the two 998 um edges that face each
# other, about 62 fF, so it gives much less.
test spiral_cox-1.1 {a straight bar extracts to its area and edge terms} -body {
    compare [coil_capacitance [bars one] bars {coil sub}] 95.304e-15 0.001
} -result within

test spiral_cox-1.2 {two bars 2.1 um apart lose most of their facing fringe} -body {
    set ratio [expr {[coil_capacitance [bars two] bars {coil sub}] / 190.627e-15}]
    list [expr {$ratio < 0.8}] [expr {$ratio > 0.6}]
} -result {1 1}

# ------------------------------------------------------------------
# Model Cox against Magic
# ------------------------------------------------------------------

# The leaf is stripped to TopMetal2, TopMetal1 and TopVia2 because the
# kit's PCell also draws the no-fill layers (Metal1.nofill and the like)
# over the whole outline, and Magic reads them as obstruction types that
# screen the coil's fringe. On the leaf as drawn Magic gives only about
# a third of the model's Cox, about its area terms alone (spiral_cox-3.1).
# The plate stands in for a shield of full coverage.
test spiral_cox-2.1 {vco coil over the substrate within 10 %} -body {
    compare [coil_capacitance [layout vco bare] spiral_vco {coil sub}] \
        [model_cox vco unshielded] 0.10
} -result within

test spiral_cox-2.2 {vco coil over a Metal1 plate within 10 %} -body {
    compare [coil_capacitance [layout vco plate] spiral_vco {coil plate sub}] \
        [model_cox vco shielded] 0.10
} -result within

test spiral_cox-2.3 {l110 coil over the substrate within 10 %} -body {
    compare [coil_capacitance [layout l110 bare] spiral_l110 {coil sub}] \
        [model_cox l110 unshielded] 0.10
} -result within

test spiral_cox-2.4 {l110 coil over a Metal1 plate within 10 %} -body {
    compare [coil_capacitance [layout l110 plate] spiral_l110 {coil plate sub}] \
        [model_cox l110 shielded] 0.10
} -result within

# ------------------------------------------------------------------
# Leaf as the kit draws it
# ------------------------------------------------------------------

# Magic's reading of the no-fill layers, kept as an expectation so that
# a change in Magic or the kit shows here
test spiral_cox-3.1 {whole vco leaf gives under half of the model's Cox} -body {
    set magic [coil_capacitance [layout vco whole] spiral_vco {coil sub}]
    expr {$magic < 0.5 * [model_cox vco unshielded]}
} -result 1

test spiral_cox-3.2 {whole l110 leaf gives under half of the model's Cox} -body {
    set magic [coil_capacitance [layout l110 whole] spiral_l110 {coil sub}]
    expr {$magic < 0.5 * [model_cox l110 unshielded]}
} -result 1

# ------------------------------------------------------------------
# Missing kit
# ------------------------------------------------------------------
test spiral_cox-4.1 {drawing with no kit fails} -body {
    leaf vco [file join $work nokit]
} -returnCodes error -match glob -result {*SG13_dev has no inductor3*}

test spiral_cox-4.2 {extraction with no kit startup file fails} -body {
    coil_capacitance [bars one] bars {coil sub} [file join $work nokit ihp-sg13g2.magicrc]
} -returnCodes error -match glob -result {no Magic startup file at *nokit*}

test spiral_cox-4.3 {a netlist with another net fails} -setup {
    set path [file join $work other_net.spice]
    set channel [open $path w]
    puts $channel "* SPICE3 file created from bars.ext - technology: ihp-sg13g2\n"
    puts $channel "C0 coil sub 84.2f\nC1 coil ghost 1.0f"
    close $channel
} -body {
    read_capacitance $path {coil sub}
} -returnCodes error -match glob -result {*holds nets coil ghost sub, not coil sub}

file delete -force $work
cleanupTests
