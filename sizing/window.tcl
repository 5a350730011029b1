# ------------------------------------------------------------------
# window.tcl   Tail-current window from the study oscillator
# ------------------------------------------------------------------

namespace eval window {
    variable usage "usage: tclsh sizing/window.tcl -low MA OUTPUT"

    # Device-voltage limit of the pair's lv NMOS in V
    variable limit 1.65

    variable stems {swing_mv vgs_max_v vgd_max_v vds_max_v vdev_max_v f_ghz}

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join [file dirname [file normalize [info script]]] .. checks textfile.tcl]

# ------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------

# Figures by point, {current_ua level_mv} -> stem -> value
# Other lines of an ngspice log are passed over, but a line that starts
# with a figure's stem must be a whole figure, so a garbled or nan value
# fails instead of leaving its point out.
proc window::read_output {path} {
    variable stems
    variable number_pattern
    set text [textfile::read_whole $path "bench output"]

    set stem_pattern [join $stems |]
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![regexp "^($stem_pattern)_" $line]} {
            continue
        }
        if {![regexp "^($stem_pattern)_i(\\d{4})_v(\\d{4})\\s*=\\s*(\\S+)\$" $line \
                -> stem current level value]} {
            error "$path:$number: cannot parse \"$line\""
        }
        if {![regexp $number_pattern $value]} {
            error "$path:$number: $stem is not a number: \"$value\""
        }
        set point [list [scan $current %d] [scan $level %d]]
        if {[dict exists $points $point $stem]} {
            error "$path:$number: ${stem}_i${current}_v$level printed twice"
        }
        dict set points $point $stem [expr {double($value)}]
    }
    return $points
}

proc window::point_name {point} {
    lassign $point current level
    return [format i%04d_v%04d $current $level]
}

# Every point whole, and the same currents at every VCTRL level
# A run that did not start still prints all six figures, so a point
# with fewer is a run that dropped out.
proc window::check_points {path points} {
    variable stems
    if {![dict size $points]} {
        error "$path: no figure of the window bench"
    }

    set currents {}
    foreach point [dict keys $points] {
        lassign $point current level
        dict lappend currents $level $current
        set figures [dict get $points $point]
        foreach stem $stems {
            if {![dict exists $figures $stem]} {
                error "$path: ${stem}_[point_name $point] missing"
            }
        }
        foreach stem $stems {
            if {[dict get $figures $stem] < 0} {
                error "$path: ${stem}_[point_name $point] is negative"
            }
        }
        set largest 0.0
        foreach stem {vgs_max_v vgd_max_v vds_max_v} {
            set largest [expr {max($largest, [dict get $figures $stem])}]
        }
        if {abs([dict get $figures vdev_max_v] - $largest) > 1e-6} {
            error "$path: vdev_max_v_[point_name $point] is not the largest of vgs, vgd and vds"
        }
    }

    if {[dict size $currents] < 2} {
        error "$path: figures at [dict size $currents] VCTRL level, both ends needed"
    }
    set levels [lsort -integer [dict keys $currents]]
    set first  [lsort -integer [dict get $currents [lindex $levels 0]]]
    if {[llength $first] < 2} {
        error "$path: one tail current only"
    }
    foreach level $levels {
        set these [lsort -integer [dict get $currents $level]]
        foreach current [lsort -integer -unique [concat $first $these]] {
            if {$current ni $these} {
                error "$path: no point at [point_name [list $current $level]]"
            }
        }
    }
    return [list $levels $first]
}

# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------

# Greatest current below the first one over the limit, in mA
# The curve is read upward from the lowest current and stops at the
# first crossing, so a later dip under the limit is never taken.
proc window::highest_current {points level currents} {
    variable limit
    set voltages [lmap current $currents {
        dict get $points [list $current $level] vdev_max_v
    }]
    set swings [lmap current $currents {
        dict get $points [list $current $level] swing_mv
    }]

    set monotonic 1
    foreach lower [lrange $voltages 0 end-1] higher [lrange $voltages 1 end] {
        if {$higher < $lower} {
            set monotonic 0
        }
    }

    set lowest_over 0
    set none_over   0
    set over [lsearch -exact [lmap voltage $voltages {expr {$voltage > $limit}}] 1]
    if {$over < 0} {
        set none_over 1
        set current [lindex $currents end]
        set swing   [lindex $swings end]
    } elseif {$over == 0} {
        set lowest_over 1
        set current [lindex $currents 0]
        set swing   [lindex $swings 0]
    } else {
        set share [expr {($limit - [lindex $voltages $over-1])
                         / ([lindex $voltages $over] - [lindex $voltages $over-1])}]
        set current [expr {[lindex $currents $over-1]
                           + $share * ([lindex $currents $over] - [lindex $currents $over-1])}]
        set swing   [expr {[lindex $swings $over-1]
                           + $share * ([lindex $swings $over] - [lindex $swings $over-1])}]
    }
    return [dict create i_high_ma [expr {1e-3 * $current}] swing_high_mv $swing \
                lowest_over $lowest_over none_over $none_over monotonic $monotonic]
}

proc window::figure {name format value} {
    return "$name = [format $format $value]"
}

# With even the lowest current over the limit at some end, i_high is
# only a bound from above, so the window is never reported open.
proc window::evaluate {path low} {
    set points [read_output $path]
    lassign [check_points $path $points] levels currents

    set lines  {}
    set i_high {}
    set swing_high {}
    set bounded 1
    foreach level $levels {
        set result [highest_current $points $level $currents]
        set tag    [format v%04d $level]
        lappend lines [figure i_high_ma_$tag %.4f [dict get $result i_high_ma]]
        lappend lines [figure swing_high_mv_$tag %.1f [dict get $result swing_high_mv]]
        lappend lines [figure lowest_over_$tag %d [dict get $result lowest_over]]
        lappend lines [figure none_over_$tag %d [dict get $result none_over]]
        lappend lines [figure monotonic_$tag %d [dict get $result monotonic]]
        if {[dict get $result lowest_over]} {
            set bounded 0
        }
        if {$i_high eq "" || [dict get $result i_high_ma] < $i_high} {
            set i_high [dict get $result i_high_ma]
        }
        if {$swing_high eq "" || [dict get $result swing_high_mv] < $swing_high} {
            set swing_high [dict get $result swing_high_mv]
        }
    }

    set window [expr {$i_high - $low}]
    lappend lines [figure i_low_ma %.4f $low]
    lappend lines [figure i_high_ma %.4f $i_high]
    lappend lines [figure swing_high_mv %.1f $swing_high]
    lappend lines [figure window_ma %.4f $window]
    lappend lines [figure window_open %d [expr {$bounded && $window >= 0}]]
    return $lines
}

proc window::main {arguments} {
    variable usage
    variable number_pattern

    set low  ""
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-low"} {
            if {![llength $arguments]} { puts stderr $usage; return 1 }
            set arguments [lassign $arguments low]
        } elseif {$path eq "" && [string index $word 0] ne "-"} {
            set path $word
        } else {
            puts stderr $usage
            return 1
        }
    }
    if {$path eq "" || $low eq ""} {
        puts stderr $usage
        return 1
    }
    if {![regexp $number_pattern $low] || $low <= 0} {
        puts stderr "window: -low is not a current in mA: \"$low\""
        return 1
    }

    if {[catch {evaluate $path [expr {double($low)}]} lines]} {
        puts stderr "window: $lines"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info script] eq $::argv0} {
    exit [window::main $::argv]
}
