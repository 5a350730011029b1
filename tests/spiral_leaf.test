# ------------------------------------------------------------------
# spiral_leaf.test   Tests of the spiral leaf script
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root layout spiral spiral.py]
set model  [file join $root models spiral.tcl]
set cases  [file join $here cases spiral_leaf]
set coils  [file join $cases coils.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spiral_leaf_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# The kit's klayout folder, or a made-up one that holds no PCell library
proc klayout_folder {{kit ""}} {
    if {$kit ne ""} {
        return [file join $::scratch $kit]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}

# Run the leaf script into a fresh folder
# Returns the exit code, the output, the errors and the files written.
proc run_leaf {coil args} {
    set options [dict merge [list -coils $::coils -kit "" -segments ""] $args]
    set out [file join $::scratch out_[incr ::run_count]]
    set command [list env KLAYOUT_PATH=[klayout_folder [dict get $options -kit]] \
        klayout -zz -rd coil=$coil -rd coils=[dict get $options -coils]]
    if {[dict get $options -out] ne "none"} {
        lappend command -rd out=$out
    }
    if {[dict get $options -segments] ne ""} {
        lappend command -rd segments=[dict get $options -segments]
    }
    lappend command -r $::script

    lassign [chan pipe] reader writer
    set channel [open |[concat $command [list 2>@ $writer]] r]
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
    set errors [string trim [read $reader]]
    close $reader
    set written [lsort [lmap path [glob -nocomplain -directory $out *] {file tail $path}]]
    return [dict create code $code output [string trim $output] errors $errors written $written]
}
set run_count 0

# Exit code, files written and whether the message matches
proc failure {coil pattern args} {
    set run [run_leaf $coil {*}[dict merge {-out ""} $args]]
    list [dict get $run code] [dict get $run written] [string match $pattern [dict get $run errors]]
}

# The model's segment list of a coil, written to a file, one line edited
proc segment_file {name coil {line -1} {edit {}}} {
    set lines [split [string trim [exec tclsh $::model segments $coil -coils $::coils]] \n]
    if {$line >= 0} {
        lset lines $line [{*}$edit [lindex $lines $line]]
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A segment moved 20 um right, off the drawn metal
proc shifted {text} {
    lassign $text x1 y1 x2 y2 width layer half
    return [list [expr {$x1 + 20.0}] $y1 [expr {$x2 + 20.0}] $y2 $width $layer $half]
}

# Keys of a written leaf description
proc description_keys {folder coil} {
    set channel [open [file join $folder $coil.tcl] r]
    set keys {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend keys [lindex $line 0]
        }
    }
    close $channel
    return $keys
}

# ------------------------------------------------------------------
# A coil at the PCell's least diameter
# ------------------------------------------------------------------
test spiral_leaf-1.1 {least diameter draws the leaf and its description} -body {
    set run [run_leaf least -out "" -segments [segment_file least.segments least]]
    set folder [file join $::scratch out_$::run_count]
    list [dict get $run code] [dict get $run written] \
        [regexp {26 model segments inside the drawn metal} [dict get $run output]] \
        [description_keys $folder least]
} -result {0 {least.gds least.tcl} 1 {coil cell width space diameter turns footprint bbox pins tm2_area tm2_perimeter tm1_area tm1_perimeter tm2_over_tm1 crossing_area vias}}

# ------------------------------------------------------------------
# Coil dictionary
# ------------------------------------------------------------------
test spiral_leaf-2.1 {10 nm under the least diameter fails} -body {
    failure under {*diameter 93.43 is under the PCell's minimum 93.44*} -coils [file join $cases under.tcl]
} -result {1 {} 1}

test spiral_leaf-2.2 {a diameter off the 10 nm grid fails} -body {
    failure offgrid {*diameter 93.445 is not on the 10 nm grid*} -coils [file join $cases offgrid.tcl]
} -result {1 {} 1}

test spiral_leaf-2.3 {one turn fails} -body {
    failure one {*inductor3 needs a whole number of 2 or more turns*} -coils [file join $cases one.tcl]
} -result {1 {} 1}

test spiral_leaf-2.4 {a coil without its width fails} -body {
    failure nowidth {*nowidth: no width*} -coils [file join $cases nowidth.tcl]
} -result {1 {} 1}

test spiral_leaf-2.5 {a negative width fails} -body {
    failure negative {*negative: width must be positive*} -coils [file join $cases negative.tcl]
} -result {1 {} 1}

test spiral_leaf-2.6 {a coil not in the dictionary fails} -body {
    failure nokit {*no coil nokit in*}
} -result {1 {} 1}

test spiral_leaf-2.7 {a garbled dictionary fails} -body {
    failure least {*unbalanced braces*} -coils [file join $cases garbled.tcl]
} -result {1 {} 1}

test spiral_leaf-2.8 {a missing dictionary fails} -body {
    failure least {*no coil dictionary at*} -coils [file join $scratch absent.tcl]
} -result {1 {} 1}

# ------------------------------------------------------------------
# Segment list
# ------------------------------------------------------------------
test spiral_leaf-3.1 {one segment off the drawn metal fails} -body {
    failure least {*1 of 26 model segments leave the drawn metal*} \
        -segments [segment_file shifted.segments least 3 shifted]
} -result {1 {} 1}

test spiral_leaf-3.2 {a segment line without its half fails} -body {
    failure least {*a segment needs x1 y1 x2 y2 width layer half*} \
        -segments [file join $cases garbled.segments]
} -result {1 {} 1}

test spiral_leaf-3.3 {a segment list holding no segment fails} -body {
    failure least {*holds no segment*} -segments [file join $cases comments.segments]
} -result {1 {} 1}

test spiral_leaf-3.4 {a missing segment list fails} -body {
    failure least {*no segment list at*} -segments [file join $scratch absent.segments]
} -result {1 {} 1}

# ------------------------------------------------------------------
# Run set-up
# ------------------------------------------------------------------
test spiral_leaf-4.1 {a klayout folder without the kit's PCells fails} -body {
    failure least {*has no inductor3; is KLAYOUT_PATH set to the kit's klayout folder?*} -kit nokit
} -result {1 {} 1}

test spiral_leaf-4.2 {no output folder fails} -body {
    set run [run_leaf least -out none]
    list [dict get $run code] [string match {*no -rd out=...*} [dict get $run errors]]
} -result {1 1}

file delete -force $scratch
cleanupTests
