# ------------------------------------------------------------------
# cv.tcl   Tuning figures of the varicap pair C-V tables
# ------------------------------------------------------------------

namespace eval cv {
    variable usage "usage: tclsh benches/varpair/cv.tcl ?RUN_LOG?"

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Cathode grid and control range, in mV
    variable grid_step  50
    variable grid_top   1200
    variable low        200
    variable high       1000
    variable segment    200

    # Large-signal C at 10 mV over AC C
    variable check_limit 0.01
}

source [file join [file dirname [file normalize [info script]]] .. .. checks textfile.tcl]

# C-V tables by cell and amplitude, and the self-check ratio
# Only lines that begin with cv_ or lscv_ are read, and each of them must
# parse in full, so a garbled figure fails rather than drops out. The
# small-signal table is filed under amplitude 0000.
proc cv::read_tables {path} {
    variable number_pattern
    variable grid_step
    variable grid_top
    set text [textfile::read_whole $path "run log"]

    set tables {}
    set check  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(cv|lscv)_} $line -> kind]} {
            continue
        }
        set name [string trim [lindex [split $line =] 0]]

        # Self-check
        if {[regexp {^\s*lscv_check_ratio\M} $line]} {
            if {![regexp {^\s*lscv_check_ratio\s*=\s*(\S+)\s*$} $line -> value]} {
                error "$path:$number: cannot parse \"[string trim $line]\""
            }
            if {![regexp $number_pattern $value]} {
                error "$path:$number: lscv_check_ratio is not a number: \"$value\""
            }
            if {$check ne ""} {
                error "$path:$number: lscv_check_ratio printed twice"
            }
            set check [expr {double($value)}]
            continue
        }

        # Table point
        if {$kind eq "cv"} {
            set amplitude 0000
            set matched [regexp {^\s*cv_(\w+)_w([0-9]{4})\s*=\s*(\S+)\s*$} $line -> cell tag value]
        } else {
            set matched [regexp {^\s*lscv_(\w+)_a([0-9]{4})_w([0-9]{4})\s*=\s*(\S+)\s*$} \
                             $line -> cell amplitude tag value]
        }
        if {!$matched} {
            error "$path:$number: cannot parse \"[string trim $line]\""
        }
        if {![regexp $number_pattern $value]} {
            error "$path:$number: $kind of $cell is not a number: \"$value\""
        }
        set mv [scan $tag %d]
        if {$mv % $grid_step != 0 || $mv > $grid_top} {
            error "$path:$number: $name is off the $grid_step mV grid from 0 to $grid_top mV"
        }
        if {[dict exists $tables $cell $amplitude $mv]} {
            error "$path:$number: $name printed twice"
        }
        dict set tables $cell $amplitude $mv [expr {double($value)}]
    }

    if {![dict size $tables]} {
        error "$path: no cv_ or lscv_ table"
    }
    check_ratio $path $tables $check
    dict for {cell amplitudes} $tables {
        dict for {amplitude points} $amplitudes {
            check_table $path $cell $amplitude $points
        }
    }
    return $tables
}

# Self-check of the large-signal deck
# Any large-signal table needs the ratio, as the tables cannot be
# trusted without it.
proc cv::check_ratio {path tables check} {
    variable check_limit

    set large 0
    dict for {cell amplitudes} $tables {
        foreach amplitude [dict keys $amplitudes] {
            if {$amplitude ne "0000"} {
                set large 1
            }
        }
    }
    if {$check eq ""} {
        if {$large} {
            error "$path: large-signal tables but no lscv_check_ratio"
        }
        return
    }
    if {abs($check - 1.0) > $check_limit} {
        error [format "%s: lscv_check_ratio is %.5f, more than %g %% from the small-signal C" \
                   $path $check [expr {100.0 * $check_limit}]]
    }
}

# Every cathode point, and C falling across the control range
proc cv::check_table {path cell amplitude points} {
    variable grid_step
    variable grid_top
    variable low
    variable high

    for {set mv 0} {$mv <= $grid_top} {incr mv $grid_step} {
        if {![dict exists $points $mv]} {
            error "$path: $cell at a$amplitude has no point at w = $mv mV"
        }
    }

    for {set mv $low} {$mv < $high} {incr mv $grid_step} {
        set next  [expr {$mv + $grid_step}]
        set here  [dict get $points $mv]
        set there [dict get $points $next]
        if {$there > $here} {
            error [format "%s: %s at a%s: C rises from %.4f fF at w = %d mV to %.4f fF at %d mV, but C must fall as w rises" \
                       $path $cell $amplitude $here $mv $there $next]
        }
        if {$there == $here} {
            error [format "%s: %s at a%s: C is flat at %.4f fF from w = %d mV to %d mV, but C must fall as w rises" \
                       $path $cell $amplitude $here $mv $next]
        }
    }
}

# Figure lines of one table
proc cv::table_lines {cell amplitude points} {
    variable grid_step
    variable low
    variable high
    variable segment

    set suffix ${cell}_a$amplitude
    set c_low  [dict get $points $low]
    set c_high [dict get $points $high]

    # Local and segment slopes, fF/V
    lassign [slope_range $points $low $high $grid_step] slope_min slope_max
    lassign [slope_range $points $low $high $segment] segment_min segment_max

    return [list \
        [format "c02_ff_%s = %.4f"          $suffix $c_low] \
        [format "c10_ff_%s = %.4f"          $suffix $c_high] \
        [format "slope_max_ff_v_%s = %.4f"  $suffix $slope_max] \
        [format "slope_min_ff_v_%s = %.4f"  $suffix $slope_min] \
        [format "seg_ratio_%s = %.5f"       $suffix [expr {$segment_max / $segment_min}]] \
        [format "tune_ff_%s = %.4f"         $suffix [expr {$c_low - $c_high}]]]
}

# Least and greatest fall of C per volt over steps from low to high mV
proc cv::slope_range {points low high step} {
    set least    Inf
    set greatest -Inf
    for {set mv $low} {$mv < $high} {incr mv $step} {
        set drop  [expr {[dict get $points $mv] - [dict get $points [expr {$mv + $step}]]}]
        set slope [expr {1000.0 * $drop / $step}]
        set least    [expr {min($least, $slope)}]
        set greatest [expr {max($greatest, $slope)}]
    }
    return [list $least $greatest]
}

proc cv::main {arguments} {
    variable usage

    set path [textfile::run_log $arguments]
    if {$path eq ""} {
        puts stderr $usage
        return 1
    }

    if {[catch {
        set tables [read_tables $path]
        set lines  {}
        dict for {cell amplitudes} $tables {
            dict for {amplitude points} $amplitudes {
                lappend lines {*}[table_lines $cell $amplitude $points]
            }
        }
    } message]} {
        puts stderr "cv: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info script] eq $::argv0} {
    exit [cv::main $::argv]
}
