# ------------------------------------------------------------------
# tank_symmetry.tcl   Capacitance balance of two extracted nets
# ------------------------------------------------------------------

namespace eval tank_symmetry {
    variable usage \
        "usage: tclsh checks/tank_symmetry.tcl ?-name FIGURE? (-manifest FILE NETLIST | NETLIST NET_A NET_B)"

    # Scale suffixes with factor and power of ten
    # The longer prefixes come first so that meg and mil are not read as milli.
    variable scales {
        meg  1     6
        mil  25.4  -6
        t    1     12
        g    1     9
        k    1     3
        m    1     -3
        u    1     -6
        n    1     -9
        p    1     -12
        f    1     -15
    }

    variable element_letters ABCDEFGHIJKLMNOPQRSTUVWXYZ
}

# Capacitance value to femtofarads
proc tank_symmetry::parse_value {text} {
    variable scales

    set number {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?([A-Za-z]*)$}
    if {![regexp $number $text -> mantissa exponent letters]} {
        error "cannot read capacitance value \"$text\""
    }
    set mantissa [scan $mantissa %f]
    set power    [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set factor   1

    set letters [string tolower $letters]
    if {$letters ne ""} {
        set known 0
        foreach {prefix scale shift} $scales {
            if {[string first $prefix $letters] == 0} {
                set factor $scale
                incr power $shift
                set known 1
                break
            }
        }
        if {!$known} {
            error "unknown scale suffix in capacitance value \"$text\""
        }
    }

    # Scale by an exact power of ten, since a product with 1e-15 and 1e15
    # leaves rounding noise in sums that should be exact in fF.
    incr power 15
    if {[catch {
        if {$power >= 0} {
            set value [expr {$mantissa * $factor * 10.0 ** $power}]
        } else {
            set value [expr {$mantissa * $factor / 10.0 ** (-$power)}]
        }
        if {$value > 1.7976931348623157e308} {
            error overflow
        }
    }]} {
        error "capacitance value \"$text\" is out of range"
    }

    if {$value < 0} {
        error "negative capacitance \"$text\""
    }
    return $value
}

# Fields of one capacitor line
proc tank_symmetry::parse_capacitor {fields} {
    if {[llength $fields] < 4} {
        error "capacitor line needs two nodes and a value"
    }
    lassign $fields name first second field

    set equals [string first = $field]
    if {$equals >= 0} {
        set keyword [string tolower [string range $field 0 [expr {$equals - 1}]]]
        if {$keyword ni {c value}} {
            error "cannot read capacitance value \"$field\""
        }
        set field [string range $field [expr {$equals + 1}] end]
    }

    return [list $first $second [parse_value $field]]
}

# Netlist text to capacitors and nodes
proc tank_symmetry::parse_text {text {source netlist}} {
    variable element_letters

    # Join continuation lines
    set records {}
    set number  0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $records]} {
                error "$source:$number: continuation line with no line before it"
            }
            lset records end 1 "[lindex $records end 1] [string range $line 1 end]"
            continue
        }
        lappend records [list $number $line]
    }

    # Read each record
    set capacitors {}
    set nodes      {}
    set elements   0
    foreach record $records {
        lassign $record number line
        regsub -all {\s*=\s*} $line = line
        set fields [regexp -all -inline {\S+} $line]
        set letter [string toupper [string index $line 0]]

        if {$letter eq "."} {
            set directive [string tolower [lindex $fields 0]]
            # Stop at .end, as SPICE reads nothing after it
            if {$directive eq ".end"} {
                break
            }
            if {$directive eq ".subckt"} {
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} {
                        dict set nodes [string tolower $field] 1
                    }
                }
            }
            continue
        }

        if {[string first $letter $element_letters] < 0} {
            error "$source:$number: cannot parse line starting \"[string range $line 0 19]\""
        }
        incr elements
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] < 0} {
                dict set nodes [string tolower $field] 1
            }
        }

        if {$letter eq "C"} {
            if {[catch {parse_capacitor $fields} capacitor]} {
                error "$source:$number: $capacitor"
            }
            lappend capacitors $capacitor
        }
    }

    if {$elements == 0} {
        error "$source holds no element lines"
    }
    return [dict create capacitors $capacitors nodes [dict keys $nodes] elements $elements]
}

# Netlist file to capacitors and nodes
proc tank_symmetry::read_netlist {path} {
    return [parse_text [netlist_text $path] $path]
}

proc tank_symmetry::netlist_text {path} {
    if {![file exists $path]} {
        error "no netlist at $path"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read netlist $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Node belongs to net or to a piece of it
proc tank_symmetry::on_net {node net} {
    set node [string tolower $node]
    set net  [string tolower $net]
    return [expr {$node eq $net || [string first ${net}__ $node] == 0}]
}

proc tank_symmetry::net_found {netlist net} {
    foreach node [dict get $netlist nodes] {
        if {[on_net $node $net]} {
            return 1
        }
    }
    return 0
}

# Total capacitance on a net in fF
proc tank_symmetry::net_cap {netlist net} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        if {[on_net $first $net] != [on_net $second $net]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc tank_symmetry::mismatch_pct {cap_a cap_b} {
    return [expr {100.0 * abs($cap_a - $cap_b) / (($cap_a + $cap_b) / 2.0)}]
}

# Both net caps and their mismatch
proc tank_symmetry::measure {path net_a net_b} {
    set netlist [read_netlist $path]

    foreach net [list $net_a $net_b] {
        if {![net_found $netlist $net]} {
            error "net $net not found in $path"
        }
    }

    set cap_a [net_cap $netlist $net_a]
    set cap_b [net_cap $netlist $net_b]
    foreach net [list $net_a $net_b] cap [list $cap_a $cap_b] {
        if {$cap <= 0} {
            error "net $net has no capacitance in $path"
        }
    }

    return [list $cap_a $cap_b [mismatch_pct $cap_a $cap_b]]
}

# Tank net names that the tiler wrote into the build manifest
proc tank_symmetry::manifest_nets {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "no manifest at $path"
    }
    set text {}
    foreach line [split [read $channel] \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            append text $line \n
        }
    }
    close $channel

    if {[catch {dict get $text tank} nets] || [llength $nets] != 2} {
        error "manifest $path names no pair of tank nets"
    }
    return $nets
}

# Command line
proc tank_symmetry::main {arguments} {
    variable usage

    set figure   crossing_mismatch_pct
    set manifest {}
    while {[llength $arguments] >= 2} {
        switch -- [lindex $arguments 0] {
            -name     { set figure   [lindex $arguments 1] }
            -manifest { set manifest [lindex $arguments 1] }
            default   { break }
        }
        set arguments [lrange $arguments 2 end]
    }
    set expected [expr {$manifest eq "" ? 3 : 1}]
    if {[llength $arguments] != $expected
            || [string match -* [lindex $arguments 0]]
            || ![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $figure]} {
        puts stderr $usage
        return 1
    }
    if {$manifest ne ""} {
        if {[catch {manifest_nets $manifest} nets]} {
            puts stderr "tank_symmetry: $nets"
            return 1
        }
        lappend arguments {*}$nets
    }
    lassign $arguments path net_a net_b

    if {[string equal -nocase $net_a $net_b]} {
        puts stderr "tank_symmetry: NET_A and NET_B are the same net $net_a"
        return 1
    }

    if {[catch {measure $path $net_a $net_b} result]} {
        puts stderr "tank_symmetry: [string map {\n " "} $result]"
        return 1
    }
    lassign $result cap_a cap_b mismatch

    puts [format "cap_%s_ff = %.4f" $net_a $cap_a]
    puts [format "cap_%s_ff = %.4f" $net_b $cap_b]
    puts [format "%s = %.4f"        $figure $mismatch]
    return 0
}

if {[info script] eq $::argv0} {
    exit [tank_symmetry::main $::argv]
}
