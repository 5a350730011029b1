# ------------------------------------------------------------------
# plate_sum.tcl   Capacitance of one net, grouped by the other net
# ------------------------------------------------------------------

namespace eval plate_sum {
    variable usage "usage: tclsh sizing/plate_sum.tcl ?-weight PATTERN=VALUE ...? NETLIST NET"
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
    return [read_text [tank_symmetry::netlist_text $path] $path]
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
# Weights
# ------------------------------------------------------------------

# PATTERN=VALUE to a pattern and a number. A weight is 1 - V_net/V_plate
# as the bench sees it, so it is negative for the plate's own tank bus,
# which swings further than the plate.
proc plate_sum::parse_weight {text} {
    if {![regexp {^([^=]+)=(.+)$} $text -> pattern value]} {
        error "weight \"$text\" is not PATTERN=VALUE"
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
        || !$finite} {
        error "weight of $pattern is not a number: \"$value\""
    }
    return [list $pattern [expr {double($value)}]]
}

# Weight of every group, 1 where no pattern matches. Patterns are glob
# patterns in any case. A pattern that matches no net of the netlist is
# taken for a typing error, and a group that two patterns match fails
# rather than depend on their order.
proc plate_sum::weigh {netlist groups weights} {
    foreach weight $weights {
        lassign $weight pattern
        set found 0
        foreach node [dict get $netlist nodes] {
            if {[string match -nocase $pattern $node]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "weight pattern $pattern matches no net"
        }
    }

    set result {}
    set total  0.0
    foreach group $groups {
        lassign $group other value
        set factor  1.0
        set matched {}
        foreach weight $weights {
            lassign $weight pattern number
            if {[string match -nocase $pattern $other]} {
                lappend matched $pattern
                set factor $number
            }
        }
        if {[llength $matched] > 1} {
            error "net $other is matched by weights [join $matched { and }]"
        }
        set weighted [expr {$value * $factor}]
        lappend result [list $other $value $factor $weighted]
        set total [expr {$total + $weighted}]
    }
    return [list $result $total]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
proc plate_sum::main {arguments} {
    variable usage
    set weights {}
    while {[lindex $arguments 0] eq "-weight" && [llength $arguments] > 1} {
        if {[catch {parse_weight [lindex $arguments 1]} weight]} {
            puts stderr "plate_sum: $weight"
            return 1
        }
        lappend weights $weight
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2 || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        return 1
    }
    lassign $arguments path net

    if {[catch {
        lassign [measure $path $net] groups total
        if {[llength $weights]} {
            lassign [weigh [read_netlist $path] $groups $weights] weighed weighted
        }
    } message]} {
        puts stderr "plate_sum: [string map {\n " "} $message]"
        return 1
    }

    if {[llength $weights]} {
        foreach group $weighed {
            puts [format "to %s = %.4f x %.4f = %.4f" {*}$group]
        }
        puts [format "total = %.4f" $total]
        puts [format "weighted total = %.4f" $weighted]
        return 0
    }
    foreach group $groups {
        puts [format "to %s = %.4f" {*}$group]
    }
    puts [format "total = %.4f" $total]
    return 0
}

if {[info script] eq $::argv0} {
    exit [plate_sum::main $::argv]
}
