# ------------------------------------------------------------------
# plate_sum.tcl   Capacitance of one net, grouped by the other net
# ------------------------------------------------------------------

namespace eval plate_sum {
    variable usage "usage: tclsh sizing/plate_sum.tcl NETLIST NET"
}

source [file join [file dirname [file normalize [info script]]] .. checks tank_symmetry.tcl]

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# Physical lines to records, each continuation joined onto the line it
# continues and left blank in its place, so that line numbers hold.
# ext2spice ends some capacitor lines with an inline comment ("$
# **FLOATING" on the substrate capacitance), which is cut off.
proc plate_sum::join_lines {text} {
    set lines {}
    set last  -1
    foreach line [split $text \n] {
        if {[regexp -indices {\s\$} $line where]} {
            set line [string range $line 0 [lindex $where 0]]
        }
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && $last >= 0} {
            lset lines $last "[lindex $lines $last] [string range $trimmed 1 end]"
            lappend lines ""
            continue
        }
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set last [llength $lines]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A capacitor line must hold exactly a name, two nodes and a value, so
# that a stray field is never dropped
proc plate_sum::check_capacitors {text source} {
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string toupper [string index $line 0]] ne "C"} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        if {[llength [regexp -all -inline {\S+} $line]] != 4} {
            error "$source:$number: cannot parse capacitor line \"$line\""
        }
    }
}

proc plate_sum::read_text {text {source netlist}} {
    set text [join_lines $text]
    check_capacitors $text $source
    return [tank_symmetry::parse_text $text $source]
}

proc plate_sum::read_netlist {path} {
    if {![file exists $path]} {
        error "no netlist at $path"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read netlist $path"
    }
    set text [read $channel]
    close $channel
    return [read_text $text $path]
}

# ------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------

# Other net and total of every capacitor on net, in fF. Names match in
# any case, and each group keeps the spelling first seen. A capacitor
# with the net on both sides adds nothing.
proc plate_sum::groups {netlist net} {
    set key [string tolower $net]
    set totals {}
    set names  {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        set first_on  [expr {[string tolower $first] eq $key}]
        set second_on [expr {[string tolower $second] eq $key}]
        if {$first_on == $second_on} {
            continue
        }
        set other [expr {$first_on ? $second : $first}]
        set other_key [string tolower $other]
        if {![dict exists $totals $other_key]} {
            dict set totals $other_key 0.0
            dict set names  $other_key $other
        }
        dict set totals $other_key [expr {[dict get $totals $other_key] + $value}]
    }

    set result {}
    dict for {other_key total} $totals {
        lappend result [list [dict get $names $other_key] $total]
    }
    return [lsort -real -decreasing -index 1 [lsort -dictionary -index 0 $result]]
}

# Groups and their sum, failing on a net that is absent or carries no
# capacitance
proc plate_sum::measure {path net} {
    set netlist [read_netlist $path]
    if {[string tolower $net] ni [dict get $netlist nodes]} {
        error "net $net not found in $path"
    }
    set groups [groups $netlist $net]
    set total  0.0
    foreach group $groups {
        set total [expr {$total + [lindex $group 1]}]
    }
    if {$total <= 0.0} {
        error "net $net has no capacitance in $path"
    }
    return [list $groups $total]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
proc plate_sum::main {arguments} {
    variable usage
    if {[llength $arguments] != 2 || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        return 1
    }
    lassign $arguments path net

    if {[catch {measure $path $net} result]} {
        puts stderr "plate_sum: [string map {\n " "} $result]"
        return 1
    }
    lassign $result groups total

    foreach group $groups {
        puts [format "to %s = %.4f" {*}$group]
    }
    puts [format "total = %.4f" $total]
    return 0
}

if {[info script] eq $::argv0} {
    exit [plate_sum::main $::argv]
}
