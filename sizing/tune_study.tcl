# ------------------------------------------------------------------
# tune_study.tcl   Varactor scheme study of the VCO tank
# ------------------------------------------------------------------

namespace eval tune_study {
    variable usage [join {
        "usage: tclsh sizing/tune_study.tcl study ?-plan FILE? ?-data DIR?"
        "       tclsh sizing/tune_study.tcl evaluate TABLE"
        "       tclsh sizing/tune_study.tcl compare OSC_OUTPUT CORNER ?-plan FILE? ?-data DIR?"} \n]

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable here [file dirname [file normalize [info script]]]

    # Rows of vco.limits.toml
    variable limits {
        kvco_min  200
        kvco_max  600
        overlap   30
        band_low  9.5
        band_high 10.5
        amplitude 300
    }

    # Grids of the varactor table and the frequency table
    variable codes         16
    variable table_gates   8
    variable vgw_first_mv  -1600
    variable vgw_last_mv   1000
    variable vgw_step_mv   50
    variable amplitudes_mv {0 300 600 900}
    variable vctrl_mv      {200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000}
    variable chord_mv      200

    variable families {single offset switched}

    # The same grids in V, for the interpolation
    variable vgw_grid [list [expr {$vgw_first_mv * 1e-3}] [expr {$vgw_step_mv * 1e-3}] \
        [expr {($vgw_last_mv - $vgw_first_mv) / $vgw_step_mv}]]
    variable amplitude_grid [lmap millivolts $amplitudes_mv {expr {$millivolts * 1e-3}}]
}

# ------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. checks textfile.tcl]

proc tune_study::parse_number {path number name value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "$path:$number: $name is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# Bench output, every line a comment or a figure
# The comments above the first figure name the command and commit that
# made the file, and are kept as its source, less any ruled banner.
proc tune_study::read_bench {path what} {
    set text [textfile::read_whole $path $what]

    set figures {}
    set source  {}
    set number  0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set comment [string trim [string range $line 1 end]]
            if {![dict size $figures] && ![regexp {^-*$} $comment]} {
                lappend source $comment
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$number: cannot parse \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "$path:$number: $name printed twice"
        }
        dict set figures $name [parse_number $path $number $name $value]
    }
    if {![llength $source]} {
        error "$path: no comment naming the command that made it"
    }
    return [dict create figures $figures source [join $source " "]]
}

# Figures with one prefix, from a log that holds other lines too
proc tune_study::read_prefixed {path what prefix} {
    set text [textfile::read_whole $path $what]

    set figures {}
    set number  0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match $prefix* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$number: cannot parse \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "$path:$number: $name printed twice"
        }
        dict set figures $name [parse_number $path $number $name $value]
    }
    return $figures
}

proc tune_study::need {path figures name} {
    if {![dict exists $figures $name]} {
        error "$path: no $name"
    }
    return [dict get $figures $name]
}

proc tune_study::vgw_tag {millivolts} {
    return [expr {$millivolts < 0 ? "m" : "p"}][format %04d [expr {abs($millivolts)}]]
}

# Unit varactor C-V, one row of C per amplitude
proc tune_study::read_varactor {path} {
    variable vgw_first_mv
    variable vgw_last_mv
    variable vgw_step_mv
    variable amplitudes_mv

    set bench   [read_bench $path "varactor table"]
    set figures [dict get $bench figures]

    set rows {}
    foreach amplitude $amplitudes_mv {
        set row {}
        for {set vgw $vgw_first_mv} {$vgw <= $vgw_last_mv} {incr vgw $vgw_step_mv} {
            set name [format cvs_a%04d_vgw_%s $amplitude [vgw_tag $vgw]]
            set value [need $path $figures $name]
            if {$value <= 0} {
                error "$path: $name is $value, not a capacitance"
            }
            lappend row [expr {$value * 1e-15}]
        }
        lappend rows $row
    }

    set q_low  [need $path $figures q_varpair_s1_n8_w0200]
    set q_high [need $path $figures q_varpair_s1_n8_w1000]
    if {$q_low <= 0 || $q_high <= 0} {
        error "$path: varactor Q must be above zero"
    }
    return [dict create rows $rows q_low $q_low q_high $q_high source [dict get $bench source]]
}

proc tune_study::read_capbank {path} {
    variable codes
    set bench   [read_bench $path "capbank table"]
    set figures [dict get $bench figures]

    set capacitance {}
    set quality     {}
    for {set code 0} {$code < $codes} {incr code} {
        set c [need $path $figures cdiff_ff_capbank_4b_c$code]
        set q [need $path $figures q_capbank_4b_c$code]
        if {$c <= 0 || $q <= 0} {
            error "$path: code $code needs C and Q above zero"
        }
        lappend capacitance [expr {$c * 1e-15}]
        lappend quality     $q
    }
    return [dict create capacitance $capacitance quality $quality source [dict get $bench source]]
}

proc tune_study::read_fixed {path} {
    set bench [read_bench $path "fixed capacitance"]
    set pair  [need $path [dict get $bench figures] cdiff_ff_pair]
    if {$pair < 0} {
        error "$path: cdiff_ff_pair is negative"
    }
    return [dict create pair [expr {$pair * 1e-15}] source [dict get $bench source]]
}

proc tune_study::read_corner {folder corner} {
    return [dict create \
        varactor [read_varactor [file join $folder varactor_$corner.txt]] \
        capbank  [read_capbank  [file join $folder capbank_$corner.txt]] \
        fixed    [read_fixed    [file join $folder fixed_$corner.txt]]]
}

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

# The plan runs in a safe interpreter, so it can set values and nothing
# else.
proc tune_study::read_plan {path} {
    set text  [textfile::read_whole $path plan]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {!$status} {
        set status [catch {$child eval {set plan}} message]
    }
    interp delete $child
    if {$status} {
        error "$path: $message"
    }
    set plan $message
    check_plan $path $plan
    return $plan
}

proc tune_study::check_plan {path plan} {
    variable families

    foreach key {corners vdd inductance_nh inductance_range_nh coil_q tail_ma headroom_v
                 buffer_ff coil_ff wiring_ff coupling_ff coupling_split offset_clearance_v
                 schemes} {
        if {![dict exists $plan $key]} {
            error "$path: plan has no $key"
        }
    }
    foreach corner [dict get $plan corners] {
        foreach key {vdd coil_q tail_ma} {
            if {![dict exists $plan $key $corner]} {
                error "$path: plan has no $key for corner $corner"
            }
        }
    }
    if {[dict get $plan coupling_split] ni {share each}} {
        error "$path: coupling_split must be share or each"
    }
    set grid_keys {
        single   {gates ratios}
        offset   {gates segments steps centres}
        switched {base_gates switched_gates bits ratios}
    }
    dict for {family grid} [dict get $plan schemes] {
        if {$family ni $families} {
            error "$path: unknown scheme $family"
        }
        foreach key [dict get $grid_keys $family] {
            if {![dict exists $grid $key] || ![llength [dict get $grid $key]]} {
                error "$path: scheme $family has no $key"
            }
        }
        foreach key {ratios centres} {
            if {![dict exists $grid $key]} {
                continue
            }
            foreach ratio [dict get $grid $key] {
                if {![string is double -strict $ratio] || $ratio < 0 || $ratio > 1} {
                    error "$path: scheme $family has a gate level $ratio outside 0 to vdd"
                }
            }
        }
    }
    if {[dict exists $plan design]} {
        check_candidate $path [dict get $plan design]
    }
}

proc tune_study::check_candidate {path candidate} {
    variable families
    foreach key {scheme inductance_nh segments} {
        if {![dict exists $candidate $key]} {
            error "$path: design has no $key"
        }
    }
    if {[dict get $candidate scheme] ni $families} {
        error "$path: unknown scheme [dict get $candidate scheme]"
    }
    foreach segment [dict get $candidate segments] {
        lassign $segment gates ratio bit
        if {![string is double -strict $gates] || $gates <= 0} {
            error "$path: segment \"$segment\" needs a gate count above zero"
        }
        if {![string is double -strict $ratio] || $ratio < 0 || $ratio > 1} {
            error "$path: segment \"$segment\" has a gate level outside 0 to vdd"
        }
        if {$bit ne "always" && !($bit in {0 1 2 3})} {
            error "$path: segment \"$segment\" needs a code bit 0 to 3 or always"
        }
    }
}

# ------------------------------------------------------------------
# Varactor table
# ------------------------------------------------------------------

# Linear in V_GW, then in amplitude
# Points past the table are held at its edge and counted, so the study
# can say where it extrapolated.
proc tune_study::varactor_c {rows vgw amplitude {tally ""}} {
    variable vgw_grid
    variable amplitude_grid

    lassign $vgw_grid first step last
    set position [expr {($vgw - $first) / $step}]
    if {$position < 0.0 || $position > $last} {
        set position [expr {$position < 0.0 ? 0.0 : double($last)}]
        if {$tally ne ""} {
            upvar 1 $tally count
            dict incr count vgw
        }
    }
    set index [expr {int($position)}]
    if {$index >= $last} {
        set index [expr {$last - 1}]
    }
    set next [expr {$index + 1}]
    set fraction [expr {$position - $index}]

    if {$amplitude > [lindex $amplitude_grid end]} {
        set amplitude [lindex $amplitude_grid end]
        if {$tally ne ""} {
            upvar 1 $tally count
            dict incr count swing
        }
    } elseif {$amplitude < 0.0} {
        set amplitude 0.0
    }
    set band 0
    set bands [expr {[llength $amplitude_grid] - 2}]
    while {$band < $bands && $amplitude > [lindex $amplitude_grid $band+1]} {
        incr band
    }
    lassign [lrange $amplitude_grid $band $band+1] low high
    set share [expr {($amplitude - $low) / ($high - $low)}]

    set lower [lindex $rows $band]
    set upper [lindex $rows $band+1]
    set lower [expr {[lindex $lower $index] + $fraction * ([lindex $lower $next] - [lindex $lower $index])}]
    set upper [expr {[lindex $upper $index] + $fraction * ([lindex $upper $next] - [lindex $upper $index])}]
    return [expr {$lower + $share * ($upper - $lower)}]
}

# ------------------------------------------------------------------
# Tank model
# ------------------------------------------------------------------

# Corner setup of one candidate
proc tune_study::corner_setup {plan corner data candidate {overrides {}}} {
    set vdd [dict get $plan vdd $corner]
    set setup [dict create \
        inductance [expr {[dict get $candidate inductance_nh] * 1e-9}] \
        fixed      [expr {[dict get $data fixed pair] + 1e-15 * ([dict get $plan buffer_ff]
                          + [dict get $plan coil_ff] + [dict get $plan wiring_ff])}] \
        bank_c     [dict get $data capbank capacitance] \
        bank_q     [dict get $data capbank quality] \
        rows       [dict get $data varactor rows] \
        q_low      [dict get $data varactor q_low] \
        q_high     [dict get $data varactor q_high] \
        coil_q     [dict get $plan coil_q $corner] \
        tail       [expr {[dict get $plan tail_ma $corner] * 1e-3}] \
        swing_max  [expr {$vdd - [dict get $plan headroom_v]}] \
        vdd        $vdd]
    dict for {key value} $overrides {
        dict set setup $key $value
    }

    set total 0.0
    foreach segment [dict get $candidate segments] {
        set total [expr {$total + [lindex $segment 0]}]
    }
    set coupling [expr {[dict get $plan coupling_ff] * 1e-15}]
    set segments {}
    foreach segment [dict get $candidate segments] {
        lassign $segment gates ratio bit
        if {[dict get $plan coupling_split] eq "share"} {
            set series [expr {$coupling * $gates / $total}]
        } else {
            set series $coupling
        }
        lappend segments [list $gates [expr {$ratio * $vdd}] $bit $series]
    }
    dict set setup segments $segments
    return $setup
}

# Frequency and swing at one code and VCTRL
# Swing and frequency are iterated three times from 10 GHz and the small-
# signal C. A given swing is used as it is, for the oscillator compare.
proc tune_study::operating_point {setup code vctrl {swing ""} {tally ""}} {
    variable table_gates
    if {$tally ne ""} {
        upvar 1 $tally count
    } else {
        set count {}
    }

    set pi         [expr {acos(-1.0)}]
    set inductance [dict get $setup inductance]
    set bank_c     [lindex [dict get $setup bank_c] $code]
    set bank_q     [lindex [dict get $setup bank_q] $code]
    set rows       [dict get $setup rows]
    set coil_q     [dict get $setup coil_q]
    set tail       [dict get $setup tail]
    set swing_max  [dict get $setup swing_max]
    set fixed      [dict get $setup fixed]

    # The bench gives the varactor Q with its cathode at 0.2 V and 1.0 V,
    # and VCTRL between them takes it linearly.
    set q_low  [dict get $setup q_low]
    set q_high [dict get $setup q_high]
    set q_var  [expr {$q_low + ($vctrl - 0.2) / 0.8 * ($q_high - $q_low)}]

    # Bias of each segment at this code
    # A switched segment whose bit is clear is parked with its gate at vdd.
    set biased {}
    foreach segment [dict get $setup segments] {
        lassign $segment gates level bit series
        if {$bit ne "always" && !(($code >> $bit) & 1)} {
            set level [dict get $setup vdd]
        }
        set scale [expr {double($gates) / $table_gates}]
        set vgw   [expr {$level - $vctrl}]
        set diff  [expr {$scale * [varactor_c $rows $vgw 0.0]}]
        lappend biased [list $scale $vgw $series $diff]
    }

    set frequency 10e9
    set varactor  [varactor_tank $biased]
    for {set pass 0} {$pass < 3} {incr pass} {
        set omega [expr {2.0 * $pi * $frequency}]
        if {$swing eq ""} {
            set conductance [expr {$omega * $bank_c / $bank_q + $omega * $varactor / $q_var
                                   + 1.0 / ($coil_q * $omega * $inductance)}]
            set amplitude [expr {$tail / ($pi * $conductance)}]
            if {$amplitude > $swing_max} {
                set amplitude $swing_max
            }
        } else {
            set amplitude $swing
        }

        set updated {}
        set counter [expr {$pass == 2 ? "count" : ""}]
        foreach item $biased {
            lassign $item scale vgw series diff
            set gate_swing [expr {$amplitude * $series / ($series + 2.0 * $diff)}]
            set diff [expr {$scale * [varactor_c $rows $vgw $gate_swing $counter]}]
            lappend updated [list $scale $vgw $series $diff]
        }
        set biased   $updated
        set varactor [varactor_tank $biased]
        set frequency [expr {1.0 / (2.0 * $pi * sqrt($inductance
                             * ($fixed + $bank_c + $varactor)))}]
    }
    return [list $frequency $amplitude]
}

# Differential C of every segment behind its coupling capacitors
proc tune_study::varactor_tank {biased} {
    set total 0.0
    foreach item $biased {
        lassign $item scale vgw series diff
        set side  [expr {2.0 * $diff}]
        set total [expr {$total + 0.5 * $series * $side / ($series + $side)}]
    }
    return $total
}

# Frequency table of one corner, as the evaluate step reads it
proc tune_study::frequency_table {setup {tally ""}} {
    variable codes
    variable vctrl_mv
    if {$tally ne ""} {
        upvar 1 $tally count
    } else {
        set count {}
    }

    set table {}
    set least Inf
    for {set code 0} {$code < $codes} {incr code} {
        foreach millivolts $vctrl_mv {
            lassign [operating_point $setup $code [expr {$millivolts * 1e-3}] "" count] frequency amplitude
            dict set table $code $millivolts [expr {$frequency * 1e-9}]
            set least [expr {min($least, $amplitude)}]
        }
    }
    return [dict create table $table amp_se_mv [expr {$least * 1e3}]]
}

# ------------------------------------------------------------------
# Figures of a frequency table
# ------------------------------------------------------------------

proc tune_study::table_figures {table} {
    variable codes
    variable vctrl_mv
    variable chord_mv
    variable limits

    # Kvco over 0.2 V chords
    set kvco_min Inf
    set kvco_max -Inf
    for {set code 0} {$code < $codes} {incr code} {
        foreach start $vctrl_mv {
            set end [expr {$start + $chord_mv}]
            if {![dict exists $table $code $end]} {
                continue
            }
            if {($start - [lindex $vctrl_mv 0]) % $chord_mv} {
                continue
            }
            set slope [expr {1e3 * ([dict get $table $code $end] - [dict get $table $code $start])
                             / ($chord_mv * 1e-3)}]
            set kvco_min [expr {min($kvco_min, $slope)}]
            set kvco_max [expr {max($kvco_max, $slope)}]
        }
    }

    # Bands
    set bands {}
    for {set code 0} {$code < $codes} {incr code} {
        set values [dict values [dict get $table $code]]
        lappend bands [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }

    # Overlap of adjacent codes
    # Code k+1 holds more bank capacitance, so its band must sit below that
    # of code k, and a pair whose centres are the other way round counts as
    # no overlap at all.
    set overlap Inf
    for {set code 0} {$code < $codes - 1} {incr code} {
        lassign [lindex $bands $code] upper_low upper_high
        lassign [lindex $bands [expr {$code + 1}]] lower_low lower_high
        set wider [expr {max($upper_high - $upper_low, $lower_high - $lower_low)}]
        if {$lower_low + $lower_high >= $upper_low + $upper_high || $wider <= 0} {
            set share 0.0
        } else {
            set common [expr {min($upper_high, $lower_high) - max($upper_low, $lower_low)}]
            set share  [expr {100.0 * max($common, 0.0) / $wider}]
        }
        set overlap [expr {min($overlap, $share)}]
    }

    # Coverage of the target range
    set band_low  [tcl::mathfunc::min {*}[lmap band $bands {lindex $band 0}]]
    set band_high [tcl::mathfunc::max {*}[lmap band $bands {lindex $band 1}]]
    set target_low  [dict get $limits band_low]
    set target_high [dict get $limits band_high]
    set reach $target_low
    set covered 0
    foreach band [lsort -real -index 0 $bands] {
        lassign $band low high
        if {$low > $reach} {
            break
        }
        set reach [expr {max($reach, $high)}]
    }
    if {$band_low <= $target_low && $reach >= $target_high} {
        set covered 1
    }

    set pass [expr {$kvco_min >= [dict get $limits kvco_min]
                    && $kvco_max <= [dict get $limits kvco_max]
                    && $overlap >= [dict get $limits overlap]
                    && $band_low <= $target_low
                    && $band_high >= $target_high
                    && $covered}]
    return [dict create kvco_min $kvco_min kvco_max $kvco_max overlap $overlap \
                band_low $band_low band_high $band_high covered $covered pass $pass]
}

# Frequency table printed by a bench or by the study
proc tune_study::read_table {path} {
    variable codes
    variable vctrl_mv

    set figures [read_prefixed $path "frequency table" f_ghz_]
    set table   {}
    dict for {name value} $figures {
        if {![regexp {^f_ghz_c([0-9]+)_v([0-9]+)$} $name -> code millivolts]} {
            error "$path: cannot read the code and VCTRL of $name"
        }
        set code       [scan $code %d]
        set millivolts [scan $millivolts %d]
        if {$code >= $codes || $millivolts ni $vctrl_mv} {
            error "$path: $name lies outside codes 0 to [expr {$codes - 1}] and VCTRL 0.2 V to 1.0 V in 50 mV steps"
        }
        dict set table $code $millivolts $value
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            error "$path: no frequency for code $code"
        }
        foreach millivolts $vctrl_mv {
            if {![dict exists $table $code $millivolts]} {
                error "$path: no frequency for code $code at [format %04d $millivolts] mV"
            }
        }
    }
    return $table
}

# ------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------

# Offsets between segments must stay clear of the 0.2 V chords at every
# corner's vdd, because a chord spanning segments biased a multiple of
# 0.2 V apart averages their ripple away.
proc tune_study::offsets_clear {plan ratios} {
    variable chord_mv
    set chord     [expr {$chord_mv * 1e-3}]
    set clearance [dict get $plan offset_clearance_v]
    foreach corner [dict get $plan corners] {
        set vdd [dict get $plan vdd $corner]
        foreach first $ratios {
            foreach second $ratios {
                if {$second <= $first} {
                    continue
                }
                set offset [expr {($second - $first) * $vdd}]
                set nearest [expr {round($offset / $chord) * $chord}]
                if {abs($offset - $nearest) < $clearance} {
                    return 0
                }
            }
        }
    }
    return 1
}

proc tune_study::candidates {plan family} {
    set grid   [dict get $plan schemes $family]
    set length [dict get $plan inductance_nh]
    set list   {}

    switch -- $family {
        single {
            foreach gates [dict get $grid gates] {
                foreach ratio [dict get $grid ratios] {
                    lappend list [dict create scheme single inductance_nh $length \
                        segments [list [list $gates $ratio always]]]
                }
            }
        }
        offset {
            foreach gates [dict get $grid gates] {
                foreach count [dict get $grid segments] {
                    if {$gates % $count} {
                        continue
                    }
                    foreach step [dict get $grid steps] {
                        foreach centre [dict get $grid centres] {
                            set ratios {}
                            for {set i 0} {$i < $count} {incr i} {
                                lappend ratios [expr {$centre + ($i - ($count - 1) / 2.0) * $step}]
                            }
                            if {[tcl::mathfunc::min {*}$ratios] < 0
                                    || [tcl::mathfunc::max {*}$ratios] > 1
                                    || ![offsets_clear $plan $ratios]} {
                                continue
                            }
                            set segments [lmap ratio $ratios {
                                list [expr {$gates / $count}] $ratio always
                            }]
                            lappend list [dict create scheme offset inductance_nh $length \
                                segments $segments]
                        }
                    }
                }
            }
        }
        switched {
            foreach base [dict get $grid base_gates] {
                foreach added [dict get $grid switched_gates] {
                    foreach bits [dict get $grid bits] {
                        if {$added % [llength $bits]} {
                            continue
                        }
                        foreach ratio [dict get $grid ratios] {
                            set segments [list [list $base $ratio always]]
                            foreach bit $bits {
                                lappend segments [list [expr {$added / [llength $bits]}] $ratio $bit]
                            }
                            lappend list [dict create scheme switched inductance_nh $length \
                                segments $segments]
                        }
                    }
                }
            }
        }
    }
    return $list
}

# ------------------------------------------------------------------
# Candidate figures over corners
# ------------------------------------------------------------------

proc tune_study::log_margin {figures} {
    variable limits
    # A band that falls with VCTRL has no logarithm, so kvco_min is held at
    # 1 MHz/V and such a candidate ranks last.
    set low  [expr {log(max([dict get $figures kvco_min], 1.0) / [dict get $limits kvco_min])}]
    set high [expr {log([dict get $limits kvco_max] / max([dict get $figures kvco_max], 1.0))}]
    return [expr {min($low, $high)}]
}

proc tune_study::assess {plan data candidate} {
    variable limits

    set corners {}
    set margin  Inf
    set misses  {}
    set tallies {}
    foreach corner [dict get $plan corners] {
        set setup  [corner_setup $plan $corner [dict get $data $corner] $candidate]
        set count  {}
        set result [frequency_table $setup count]
        set figures [table_figures [dict get $result table]]
        dict set figures amp_se_mv [dict get $result amp_se_mv]
        dict set figures table [dict get $result table]
        dict set corners $corner $figures
        dict set tallies $corner $count
        set margin [expr {min($margin, [log_margin $figures])}]

        foreach {row failing} [list \
                kvco_min  [expr {[dict get $figures kvco_min] < [dict get $limits kvco_min]}] \
                kvco_max  [expr {[dict get $figures kvco_max] > [dict get $limits kvco_max]}] \
                overlap   [expr {[dict get $figures overlap] < [dict get $limits overlap]}] \
                band_low  [expr {[dict get $figures band_low] > [dict get $limits band_low]}] \
                band_high [expr {[dict get $figures band_high] < [dict get $limits band_high]}] \
                coverage  [expr {![dict get $figures covered]
                                 && [dict get $figures band_low] <= [dict get $limits band_low]
                                 && [dict get $figures band_high] >= [dict get $limits band_high]}] \
                amplitude [expr {[dict get $figures amp_se_mv] < [dict get $limits amplitude]}]] {
            if {$failing} {
                dict lappend misses $row $corner
            }
        }
    }
    set feasible 1
    foreach row {overlap band_low band_high coverage} {
        if {[dict exists $misses $row]} {
            set feasible 0
        }
    }
    return [dict create candidate $candidate corners $corners margin $margin \
                feasible $feasible misses $misses tallies $tallies]
}

# Inductance that centres the union of bands on the target range
# The bands scale close to 1/sqrt(L), so the window of L that covers the
# target at every corner follows from the band ends at one L. ends holds
# the least and greatest frequency of every corner in GHz.
proc tune_study::centred_inductance {plan length ends} {
    variable limits
    set floor 0.0
    set roof  Inf
    dict for {corner pair} $ends {
        lassign $pair low high
        set floor [expr {max($floor, $length * ($low / [dict get $limits band_low])**2)}]
        set roof  [expr {min($roof, $length * ($high / [dict get $limits band_high])**2)}]
    }
    lassign [dict get $plan inductance_range_nh] least greatest step
    set centre [expr {round(sqrt($floor * $roof) / $step) * $step}]
    return [format %.2f [expr {min(max($centre, $least), $greatest)}]]
}

# Band ends from the outer codes and VCTRL ends alone
proc tune_study::band_ends {plan data candidate} {
    variable codes
    set ends {}
    foreach corner [dict get $plan corners] {
        set setup [corner_setup $plan $corner [dict get $data $corner] $candidate]
        set values {}
        foreach code [list 0 [expr {$codes - 1}]] {
            foreach vctrl {0.2 1.0} {
                lappend values [expr {1e-9 * [lindex [operating_point $setup $code $vctrl] 0]}]
            }
        }
        dict set ends $corner [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $ends
}

proc tune_study::ends_cover {ends} {
    variable limits
    dict for {corner pair} $ends {
        lassign $pair low high
        if {$low > [dict get $limits band_low] || $high < [dict get $limits band_high]} {
            return 0
        }
    }
    return 1
}

proc tune_study::better {first second} {
    if {[dict get $first feasible] != [dict get $second feasible]} {
        return [dict get $first feasible]
    }
    return [expr {[dict get $first margin] > [dict get $second margin]}]
}

# Candidate at the plan's L, or at the L that centres its bands
# A quick look at the band ends picks L before the full run, and one more
# step is taken if the full run still misses a band row.
proc tune_study::assess_with_inductance {plan data candidate} {
    set length [dict get $candidate inductance_nh]
    set ends   [band_ends $plan $data $candidate]
    if {![ends_cover $ends]} {
        set length [centred_inductance $plan $length $ends]
        dict set candidate inductance_nh $length
    }
    set best [assess $plan $data $candidate]
    if {[dict exists $best misses band_low] || [dict exists $best misses band_high]
            || [dict exists $best misses coverage]} {
        set ends {}
        dict for {corner figures} [dict get $best corners] {
            dict set ends $corner [list [dict get $figures band_low] [dict get $figures band_high]]
        }
        set retry [centred_inductance $plan $length $ends]
        if {$retry != $length} {
            dict set candidate inductance_nh $retry
            set other [assess $plan $data $candidate]
            if {[better $other $best]} {
                set best $other
            }
        }
    }
    return $best
}

proc tune_study::search {plan data family} {
    set best  ""
    set count 0
    foreach candidate [candidates $plan $family] {
        incr count
        set assessment [assess_with_inductance $plan $data $candidate]
        if {$best eq "" || [better $assessment $best]} {
            set best $assessment
        }
    }
    if {$best eq ""} {
        error "scheme $family has no candidate in its grid"
    }
    dict set best searched $count
    return $best
}

# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

# One "name = number" line, with no sign on a value that rounds to zero
proc tune_study::figure {name format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}

proc tune_study::table_lines {prefix figures} {
    return [list \
        [figure ${prefix}kvco_min_mhz_v %.2f [dict get $figures kvco_min]] \
        [figure ${prefix}kvco_max_mhz_v %.2f [dict get $figures kvco_max]] \
        [figure ${prefix}overlap_pct    %.2f [dict get $figures overlap]] \
        [figure ${prefix}band_low_ghz   %.4f [dict get $figures band_low]] \
        [figure ${prefix}band_high_ghz  %.4f [dict get $figures band_high]] \
        [figure ${prefix}covered        %d   [dict get $figures covered]]]
}

proc tune_study::candidate_lines {prefix plan assessment} {
    set candidate [dict get $assessment candidate]
    set lines {}
    lappend lines [figure ${prefix}l_nh  %.2f [dict get $candidate inductance_nh]]
    lappend lines [figure ${prefix}cc_ff %.1f [dict get $plan coupling_ff]]
    set total 0.0
    foreach segment [dict get $candidate segments] {
        set total [expr {$total + [lindex $segment 0]}]
    }
    lappend lines [figure ${prefix}gates_total %.0f $total]
    lappend lines [figure ${prefix}segments    %d [llength [dict get $candidate segments]]]
    set index 0
    foreach segment [dict get $candidate segments] {
        lassign $segment gates ratio bit
        incr index
        lappend lines [figure ${prefix}segment${index}_gates %.0f $gates]
        lappend lines [figure ${prefix}segment${index}_ratio %.4f $ratio]
        if {[dict get $plan coupling_split] eq "share"} {
            lappend lines [figure ${prefix}segment${index}_cc_ff %.1f [expr {[dict get $plan coupling_ff] * $gates / $total}]]
        } else {
            lappend lines [figure ${prefix}segment${index}_cc_ff %.1f [dict get $plan coupling_ff]]
        }
        if {$bit ne "always"} {
            lappend lines [figure ${prefix}segment${index}_bit %d $bit]
        }
    }
    lappend lines [figure ${prefix}margin %.4f [dict get $assessment margin]]
    lappend lines [figure ${prefix}meets  %d [meets $assessment]]
    return $lines
}

proc tune_study::meets {assessment} {
    return [expr {[dict get $assessment feasible] && ![dict size [dict get $assessment misses]]}]
}

proc tune_study::miss_text {assessment} {
    set parts {}
    dict for {row corners} [dict get $assessment misses] {
        lappend parts "$row at [join $corners {, }]"
    }
    return [join $parts "; "]
}

# Worst of every figure over corners
proc tune_study::worst {assessment} {
    set worst [dict create kvco_min Inf kvco_max -Inf overlap Inf band_low -Inf \
                   band_high Inf covered 1 amp_se_mv Inf]
    dict for {corner figures} [dict get $assessment corners] {
        foreach {key pick} {kvco_min min kvco_max max overlap min band_low max
                            band_high min covered min amp_se_mv min} {
            dict set worst $key [tcl::mathfunc::$pick [dict get $worst $key] [dict get $figures $key]]
        }
    }
    return $worst
}

proc tune_study::span_text {values} {
    set least    [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$least == $greatest} {
        return [format %g $least]
    }
    return [format "%g to %g" $least $greatest]
}

proc tune_study::sources {data} {
    set lines {}
    dict for {corner inputs} $data {
        foreach kind {varactor capbank fixed} {
            lappend lines "# ${kind}_$corner.txt: [dict get $inputs $kind source]"
        }
    }
    return $lines
}

proc tune_study::clamp_lines {family assessment} {
    set lines {}
    dict for {corner count} [dict get $assessment tallies] {
        if {[dict exists $count swing]} {
            lappend lines "# $family at $corner: gate swing above 0.9 V held at the 0.9 V table at [dict get $count swing] points"
        }
        if {[dict exists $count vgw]} {
            lappend lines "# $family at $corner: V_GW outside -1.6 V to 1.0 V held at the table edge at [dict get $count vgw] points"
        }
    }
    return $lines
}

# Reasons for the choice of scheme
proc tune_study::choice_lines {chosen results} {
    set best [dict get $results $chosen]
    set lines {}
    if {[dict get $best feasible]} {
        set pool [dict filter $results script {family other} {dict get $other feasible}]
        lappend lines "# $chosen has the greatest worst-case Kvco margin of the schemes that cover 9.5 to 10.5 GHz with 30 % overlap at every corner"
    } else {
        set pool $results
        lappend lines "# no scheme covers 9.5 to 10.5 GHz with 30 % overlap at every corner, so $chosen is chosen on margin alone"
    }
    dict for {family other} $results {
        if {![dict get $other feasible] && [dict get $other margin] > [dict get $best margin]
                && [dict get $best feasible]} {
            lappend lines [format "# %s has more margin (%.4f) but misses %s, so it is not chosen" \
                $family [dict get $other margin] [miss_text $other]]
        }
    }
    dict for {family other} $pool {
        if {$family eq $chosen} {
            continue
        }
        set lead [expr {[dict get $best margin] - [dict get $other margin]}]
        if {$lead < 0.01} {
            lappend lines [format "# %s leads %s by %.4f, under 1 %% in Kvco, which the estimated inputs do not resolve" \
                $chosen $family $lead]
        }
    }
    if {![meets $best]} {
        lappend lines "# the chosen scheme does not meet every row: [miss_text $best]"
    }
    return $lines
}

# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------

proc tune_study::study {plan data} {
    variable families
    variable codes
    variable vctrl_mv

    set lines {}
    set results {}
    foreach family $families {
        if {![dict exists $plan schemes $family]} {
            continue
        }
        set best [search $plan $data $family]
        dict set results $family $best
        lappend lines [figure ${family}_candidates %d [dict get $best searched]]
        lappend lines {*}[candidate_lines ${family}_ $plan $best]
        dict for {corner figures} [dict get $best corners] {
            lappend lines {*}[table_lines ${family}_${corner}_ $figures]
            lappend lines [figure ${family}_${corner}_amp_se_mv %.1f [dict get $figures amp_se_mv]]
        }
        lappend lines {*}[clamp_lines $family $best]
        if {![meets $best]} {
            lappend lines "# $family does not meet every row: [miss_text $best]"
        }
    }
    if {![dict size $results]} {
        error "plan has no scheme to search"
    }

    # Choice of scheme
    set chosen ""
    dict for {family best} $results {
        if {$chosen eq "" || [better $best [dict get $results $chosen]]} {
            set chosen $family
        }
    }
    set best  [dict get $results $chosen]
    set worst [worst $best]

    lappend lines "# chosen scheme: $chosen"
    dict for {family other} $results {
        set state [expr {[dict get $other feasible] ? "covers the band with overlap" : "misses overlap or coverage"}]
        lappend lines [format "# %-8s margin %7.4f, %s%s" $family [dict get $other margin] $state \
            [expr {[meets $other] ? ", meets every row" : ""}]]
    }
    lappend lines {*}[choice_lines $chosen $results]
    lappend lines {*}[table_lines chosen_ $worst]
    lappend lines [figure chosen_amp_se_mv %.1f [dict get $worst amp_se_mv]]
    lappend lines {*}[candidate_lines chosen_ $plan $best]

    # Inputs
    lappend lines [format "# estimates: buffer input %g fF, coil %g fF, wiring %g fF, coil Q %s, tail current %s mA" \
        [dict get $plan buffer_ff] [dict get $plan coil_ff] [dict get $plan wiring_ff] \
        [span_text [dict values [dict get $plan coil_q]]] \
        [span_text [dict values [dict get $plan tail_ma]]]]
    lappend lines "# bank C and Q are the measured capbank_4b figures of each corner, read from capbank_<corner>.txt"
    lappend lines {*}[sources $data]

    # Frequency against VCTRL at tt
    if {[dict exists $best corners tt]} {
        set table [dict get $best corners tt table]
        for {set code 0} {$code < $codes} {incr code} {
            foreach millivolts $vctrl_mv {
                lappend lines [figure [format f_ghz_tt_c%d_v%04d $code $millivolts] %.6f \
                    [dict get $table $code $millivolts]]
            }
        }
    }
    return $lines
}

proc tune_study::evaluate {path} {
    set figures [table_figures [read_table $path]]
    set lines [table_lines "" $figures]
    lappend lines [figure pass %d [dict get $figures pass]]
    return $lines
}

# Study frequency at the oscillator's own L, fixed C and swing
proc tune_study::compare {plan folder path corner} {
    variable codes

    if {![dict exists $plan design]} {
        error "plan has no design to compare"
    }
    if {$corner ni [dict get $plan corners]} {
        error "corner $corner is not in the plan"
    }
    set figures [read_prefixed $path "oscillator output" osc_]
    set osc {}
    foreach name {code vctrl_lo_v vctrl_hi_v f_ghz_lo f_ghz_hi amp_se_mv_lo amp_se_mv_hi
                  kvco_mhz_v l_nh cfixed_ff} {
        dict set osc $name [need $path $figures osc_$name]
    }
    set code [dict get $osc code]
    if {$code != round($code) || $code < 0 || $code >= $codes} {
        error "$path: osc_code $code is not a code from 0 to [expr {$codes - 1}]"
    }
    set code [expr {int($code)}]
    if {[dict get $osc vctrl_hi_v] <= [dict get $osc vctrl_lo_v]} {
        error "$path: osc_vctrl_hi_v must lie above osc_vctrl_lo_v"
    }
    foreach name {f_ghz_lo f_ghz_hi amp_se_mv_lo amp_se_mv_hi l_nh} {
        if {[dict get $osc $name] <= 0} {
            error "$path: osc_$name must be above zero"
        }
    }

    set data      [read_corner $folder $corner]
    set candidate [dict get $plan design]
    dict set candidate inductance_nh [dict get $osc l_nh]
    # The oscillator's fixed capacitor stands for the bank at its code as
    # well as the estimates, so the bank table is zeroed here.
    set setup [corner_setup $plan $corner $data $candidate [dict create \
        fixed  [expr {[dict get $data fixed pair] + 1e-15 * [dict get $osc cfixed_ff]}] \
        bank_c [lrepeat $codes 0.0]]]

    set study {}
    foreach end {lo hi} {
        lassign [operating_point $setup $code [dict get $osc vctrl_${end}_v] \
            [expr {[dict get $osc amp_se_mv_$end] * 1e-3}]] frequency
        dict set study $end [expr {$frequency * 1e-9}]
    }
    set span  [expr {[dict get $osc vctrl_hi_v] - [dict get $osc vctrl_lo_v]}]
    set kvco  [expr {1e3 * ([dict get $study hi] - [dict get $study lo]) / $span}]
    set measured [dict get $osc kvco_mhz_v]

    set lines {}
    set faults {}
    foreach end {lo hi} {
        set error_pct [expr {100.0 * ([dict get $study $end] / [dict get $osc f_ghz_$end] - 1.0)}]
        lappend lines [figure study_f_ghz_$end %.5f [dict get $study $end]]
        lappend lines [figure df_pct_$end %.3f $error_pct]
        if {abs($error_pct) > 3.0} {
            lappend faults [format "frequency at VCTRL %.3f V off by %.3f %%, over 3 %%" \
                [dict get $osc vctrl_${end}_v] $error_pct]
        }
    }
    lappend lines [figure study_kvco_mhz_v %.2f $kvco]

    # A zero Kvco is what the oscillator prints when it does not oscillate,
    # so dkvco_pct is printed as 100 % to stay on the failing side.
    if {$measured == 0} {
        lappend faults "oscillator Kvco is zero"
        lappend lines [figure dkvco_pct %.3f [expr {$kvco == 0 ? 0.0 : 100.0}]]
    } else {
        set kvco_pct [expr {100.0 * ($kvco - $measured) / abs($measured)}]
        lappend lines [figure dkvco_pct %.3f $kvco_pct]
        if {abs($kvco_pct) > 15.0} {
            lappend faults [format "Kvco off by %.3f %%, over 15 %%" $kvco_pct]
        }
    }
    if {$kvco * $measured <= 0} {
        lappend faults [format "Kvco of the study (%.2f MHz/V) and of the oscillator (%.2f MHz/V) differ in sign" \
            $kvco $measured]
    }
    lappend lines [figure pass %d [expr {![llength $faults]}]]
    return [list $lines $faults]
}

proc tune_study::main {arguments} {
    variable usage
    variable here

    set command [lindex $arguments 0]
    set rest    [lrange $arguments 1 end]
    set positional {}
    set plan_path  [file join $here tune_plan.tcl]
    set folder     [file join $here tune]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        switch -- $word {
            -plan {
                if {![llength $rest]} { puts stderr $usage; return 1 }
                set rest [lassign $rest plan_path]
            }
            -data {
                if {![llength $rest]} { puts stderr $usage; return 1 }
                set rest [lassign $rest folder]
            }
            default {
                lappend positional $word
            }
        }
    }

    set expected [dict create study 0 evaluate 1 compare 2]
    if {![dict exists $expected $command] || [llength $positional] != [dict get $expected $command]} {
        puts stderr $usage
        return 1
    }

    set faults {}
    if {[catch {
        switch -- $command {
            study {
                set plan [read_plan $plan_path]
                set data {}
                foreach corner [dict get $plan corners] {
                    dict set data $corner [read_corner $folder $corner]
                }
                set lines [study $plan $data]
            }
            evaluate {
                set lines [evaluate [lindex $positional 0]]
            }
            compare {
                set plan [read_plan $plan_path]
                lassign [compare $plan $folder {*}$positional] lines faults
            }
        }
    } message]} {
        puts stderr "tune_study: $message"
        return 1
    }
    puts [join $lines \n]
    foreach fault $faults {
        puts stderr "tune_study: $fault"
    }
    return [expr {[llength $faults] > 0}]
}

if {[info script] eq $::argv0} {
    exit [tune_study::main $::argv]
}
