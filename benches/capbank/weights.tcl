# ------------------------------------------------------------------
# weights.tcl   Bit weights, plate ratios and code steps of capbanks
# ------------------------------------------------------------------

namespace eval weights {
    variable usage "usage: tclsh benches/capbank/weights.tcl ?RUN_LOG?"

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join [file dirname [file normalize [info script]]] .. .. checks textfile.tcl]

# Code, plate and unit capacitances by cell
# Only lines that begin with cdiff_ff_, c_plate_ff_ or cunit_ff_ are
# read, and each of them must parse in full, so a garbled figure fails
# rather than drops out.
proc weights::read_figures {path} {
    variable number_pattern
    set text [textfile::read_whole $path "run log"]

    set cells  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(cdiff_ff|c_plate_ff|cunit_ff)_} $line -> kind]} {
            continue
        }
        switch -- $kind {
            cdiff_ff {
                set pattern {^\s*cdiff_ff_(\w+)_c([0-9]+)\s*=\s*(\S+)\s*$}
                set key     codes
            }
            c_plate_ff {
                set pattern {^\s*c_plate_ff_(\w+)_b([0-9]+)\s*=\s*(\S+)\s*$}
                set key     plates
            }
            cunit_ff {
                # no index, so its group matches nothing
                set pattern {^\s*cunit_ff_(\w+)()\s*=\s*(\S+)\s*$}
                set key     mim
            }
        }
        if {![regexp $pattern $line -> cell index value]} {
            error "$path:$number: cannot parse \"[string trim $line]\""
        }
        if {![regexp $number_pattern $value]} {
            error "$path:$number: $kind of $cell is not a number: \"$value\""
        }

        # The unit MIM has one value a cell, codes and plates one an index
        set entry [list $cell $key]
        if {$index ne ""} {
            lappend entry [scan $index %d]
        }
        if {[dict exists $cells {*}$entry]} {
            error "$path:$number: [string trim [lindex [split $line =] 0]] printed twice"
        }
        dict set cells {*}$entry [expr {double($value)}]
    }

    if {![dict size $cells]} {
        error "$path: no cdiff_ff, c_plate_ff or cunit_ff figure"
    }
    dict for {cell figures} $cells {
        check_cell $path $cell $figures
    }
    return $cells
}

# Every code, every bit's plate and the unit of one cell
# The highest code printed sets the count, which must be a power of two.
proc weights::check_cell {path cell figures} {
    if {![dict exists $figures codes]} {
        error "$path: $cell has plate or unit figures but no code capacitance"
    }
    set codes [dict get $figures codes]
    set count [expr {[tcl::mathfunc::max {*}[dict keys $codes]] + 1}]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "$path: $cell has codes up to [expr {$count - 1}], so $count codes, not a power of two"
    }
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $codes $code]} {
            error "$path: $cell has no cdiff_ff for code $code of $count"
        }
    }

    set bits [bit_count $count]
    if {![dict exists $figures plates]} {
        error "$path: $cell has no c_plate_ff figure"
    }
    set plates [dict get $figures plates]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $plates $bit]} {
            error "$path: $cell has no c_plate_ff for bit $bit"
        }
    }
    foreach bit [dict keys $plates] {
        if {$bit >= $bits} {
            error "$path: $cell has c_plate_ff for bit $bit but only $bits bits"
        }
    }
    if {![dict exists $figures mim]} {
        error "$path: $cell has no cunit_ff figure"
    }
}

proc weights::bit_count {count} {
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    return $bits
}

# Figure lines of one cell
# Bit 0 is the unit and has no weight error, so its row is not printed.
proc weights::cell_lines {cell figures} {
    set codes  [dict get $figures codes]
    set plates [dict get $figures plates]
    set count  [dict size $codes]
    set bits   [bit_count $count]
    set lines  {}

    # Bit weights against the unit step
    set unit [expr {[dict get $codes 1] - [dict get $codes 0]}]
    if {$unit == 0.0} {
        error "$cell: codes 0 and 1 are equal, so there is no unit step"
    }
    for {set bit 1} {$bit < $bits} {incr bit} {
        set weight [expr {([dict get $codes [expr {1 << $bit}]] - [dict get $codes 0])
                          / ((1 << $bit) * $unit)}]
        lappend lines [figure weight_err_pct_${cell}_b$bit %.4f [expr {100.0 * ($weight - 1.0)}]]
    }

    # Off-state plates against the unit plate
    set plate_unit [dict get $plates 0]
    if {$plate_unit == 0.0} {
        error "$cell: plate capacitance of bit 0 is zero"
    }
    for {set bit 1} {$bit < $bits} {incr bit} {
        set ratio [expr {[dict get $plates $bit] / ((1 << $bit) * $plate_unit)}]
        lappend lines [figure off_ratio_${cell}_b$bit %.5f $ratio]
    }

    # Slice on-to-off ratio on the mean plate of every slice
    set plate_sum 0.0
    dict for {bit plate} $plates {
        set plate_sum [expr {$plate_sum + $plate}]
    }
    if {$plate_sum == 0.0} {
        error "$cell: plate capacitances add up to zero, so on_off_ratio has no value"
    }
    set plate_mean [expr {$plate_sum / ($count - 1)}]
    set mim        [dict get $figures mim]
    lappend lines [figure on_off_ratio_$cell %.5f [expr {1.0 + $mim / $plate_mean}]]

    # Adjacent code steps
    set step_min Inf
    set step_max -Inf
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {[dict get $codes $code] - [dict get $codes [expr {$code - 1}]]}]
        if {$step < $step_min} {
            set step_min $step
            set least    $code
        }
        set step_max [expr {max($step_max, $step)}]
    }
    if {$step_min == 0.0} {
        error "$cell: codes [expr {$least - 1}] and $least are equal, so step_ratio has no value"
    }
    lappend lines [figure step_min_ff_$cell %.4f $step_min]
    lappend lines [figure step_max_ff_$cell %.4f $step_max]
    lappend lines [figure step_ratio_$cell %.5f [expr {$step_max / $step_min}]]
    return $lines
}

# One "name = number" line
# A value that rounds to zero is printed without its sign, as a spec row
# reads -0.0000 as negative.
proc weights::figure {name format value} {
    set text [format $format $value]
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}

proc weights::main {arguments} {
    variable usage

    set path [textfile::run_log $arguments]
    if {$path eq ""} {
        puts stderr $usage
        return 1
    }

    if {[catch {
        set cells [read_figures $path]
        set lines {}
        dict for {cell figures} $cells {
            lappend lines {*}[cell_lines $cell $figures]
        }
    } message]} {
        puts stderr "weights: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info script] eq $::argv0} {
    exit [weights::main $::argv]
}
