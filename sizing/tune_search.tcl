# ------------------------------------------------------------------
# tune_search.tcl   Candidate search and ranking of the band plan
# ------------------------------------------------------------------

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

# Score terms of one corner, each the log of figure over target, so a
# term under zero is a missed target
# The slow corner is held to the swing target and the fast corner to the
# swing at which the pair reaches its device-voltage rating.
proc tune_study::score_terms {plan corner figures} {
    set targets [dict get $plan targets]
    set terms [dict create \
        kvco_min  [expr {log(max([dict get $figures kvco_min], 1.0) / double([dict get $targets kvco_min]))}] \
        kvco_max  [expr {log(double([dict get $targets kvco_max]) / max([dict get $figures kvco_max], 1.0))}] \
        overlap   [expr {log(max([dict get $figures overlap], 0.1) / double([dict get $targets overlap]))}] \
        band_low  [expr {log(double([dict get $targets band_low]) / [dict get $figures band_low])}] \
        band_high [expr {log(double([dict get $figures band_high]) / [dict get $targets band_high])}] \
        margin    [expr {log(max([dict get $figures margin], 1e-3) / double([dict get $targets margin]))}]]
    set amplitude [dict get $targets [expr {$corner eq "slow" ? "amplitude_slow" : "amplitude"}]]
    dict set terms amplitude [expr {log(max([dict get $figures amp_se_mv], 1e-3) / double($amplitude))}]
    if {$corner eq "fast"} {
        dict set terms device [expr {log(double([dict get $plan device_swing_max_mv])
                                         / [dict get $figures amp_max_mv])}]
    }
    # A gap between bands inside covered ends is scored apart, since the
    # end terms do not see it.
    if {![dict get $figures covered] && [dict get $terms band_low] >= 0
            && [dict get $terms band_high] >= 0} {
        dict set terms coverage -1.0
    }
    return $terms
}

proc tune_study::assess {plan data candidate} {
    set corners {}
    set score   Inf
    set band    Inf
    set binding ""
    set misses  {}
    set tallies {}
    foreach corner [dict get $plan corners] {
        set setup  [corner_setup $plan $corner [dict get $data $corner] $candidate]
        set count  {}
        set result [frequency_table $setup count]
        set figures [table_figures [dict get $result table] [dict get $plan targets]]
        foreach key {amp_se_mv amp_max_mv margin margin_code g_max_ms tail_least_ma tail_greatest_ma table} {
            dict set figures $key [dict get $result $key]
        }
        dict set figures coil_l_nh [expr {[dict get $setup coil_l] * 1e9}]
        dict set figures diameter  [dict get $setup diameter]
        dict set figures coil_q    [dict get $setup coil_q]
        dict set corners $corner $figures
        dict set tallies $corner $count

        dict for {term value} [score_terms $plan $corner $figures] {
            if {$value < 0} {
                dict lappend misses $term $corner
            }
            if {$value < $score} {
                set score $value
                set binding "$term at $corner"
            }
            if {$term in {band_low band_high overlap coverage}} {
                set band [expr {min($band, $value)}]
            }
        }
    }
    return [dict create candidate $candidate corners $corners score $score band $band \
                binding $binding misses $misses tallies $tallies]
}

# Ranking of two assessments
# Bands that cover the target range with the overlap target at every
# corner rank first, because a frequency miss of a few per cent is a
# tank that misses its band, while the log terms would weigh it like a
# few per cent of margin. Between two that miss, the nearer band ranks
# first, and between two that cover, the greater least score.
proc tune_study::better {first second} {
    set first_covers  [expr {[dict get $first band] >= 0}]
    set second_covers [expr {[dict get $second band] >= 0}]
    if {$first_covers != $second_covers} {
        return $first_covers
    }
    if {!$first_covers} {
        return [expr {[dict get $first band] > [dict get $second band]}]
    }
    return [expr {[dict get $first score] > [dict get $second score]}]
}

# Inductance that centres the union of bands on the target range
# The bands scale close to 1/sqrt(L), so the window of L that covers the
# target at every corner follows from the band ends at one L. ends holds
# the least and greatest frequency of every corner in GHz, range the
# least and greatest L and the step in nH.
proc tune_study::centred_inductance {targets range length ends} {
    set floor 0.0
    set roof  Inf
    dict for {corner pair} $ends {
        lassign $pair low high
        set floor [expr {max($floor, $length * ($low / [dict get $targets band_low])**2)}]
        set roof  [expr {min($roof, $length * ($high / [dict get $targets band_high])**2)}]
    }
    lassign $range least greatest step
    set centre [expr {round(sqrt($floor * $roof) / $step) * $step}]
    return [format %.3f [expr {min(max($centre, $least), $greatest)}]]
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

# Candidate at the L that centres its bands, inside its coil family
proc tune_study::assess_centred {plan data candidate} {
    set members [dict get $data [lindex [dict get $plan corners] 0] coils families \
                     [dict get $candidate coil]]
    set least    [expr {[lindex $members 0 0] * 1e9}]
    set greatest [expr {[lindex $members end 0] * 1e9}]
    set length [expr {min(max([dict get $plan inductance_nh], $least), $greatest)}]
    dict set candidate inductance_nh $length
    set ends [band_ends $plan $data $candidate]
    dict set candidate inductance_nh [centred_inductance [dict get $plan targets] \
        [list $least $greatest 0.001] $length $ends]
    return [assess $plan $data $candidate]
}

# Assessment of one candidate, or "" for one whose tail lies past the
# measured tables, which is counted in skipped with its reason
proc tune_study::attempt {command key skipped_name} {
    upvar 1 $skipped_name skipped
    if {[catch {uplevel 1 $command} assessment options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {TUNE_STUDY OUTSIDE}} {
            return -options $options $assessment
        }
        dict incr skipped "$key: $assessment"
        return ""
    }
    return $assessment
}

# Joint grid of pair, mirror, bank, varactor and coil family
# The tail trim only moves swing and margin, so it is tried afterwards on
# the best candidate of every pair and mirror.
proc tune_study::search {plan data} {
    set best    ""
    set leaders {}
    set skipped {}
    set count   0
    foreach family [dict keys [dict get $plan schemes]] {
        foreach varactor [candidates $plan $family] {
            foreach pair [dict get $plan pairs] {
                foreach mirror [dict keys [dict get $plan mirrors]] {
                    foreach bank [dict keys [dict get $plan banks]] {
                        foreach coil [dict get $plan coil_families] {
                            set candidate [dict merge $varactor [dict create pair $pair \
                                mirror $mirror bank $bank coil $coil trim_ma 0.0]]
                            set key "$pair $mirror"
                            set assessment [attempt {assess_centred $plan $data $candidate} $key skipped]
                            if {$assessment eq ""} {
                                continue
                            }
                            incr count
                            if {![dict exists $leaders $key]
                                    || [better $assessment [dict get $leaders $key]]} {
                                dict set leaders $key $assessment
                            }
                        }
                    }
                }
            }
        }
    }
    if {!$count} {
        error "the plan's grid has no candidate inside the part tables"
    }

    dict for {key leader} $leaders {
        foreach trim [dict get $plan trims_ma] {
            if {$trim == 0} {
                continue
            }
            set candidate [dict get $leader candidate]
            dict set candidate trim_ma $trim
            set assessment [attempt {assess $plan $data $candidate} $key skipped]
            if {$assessment eq ""} {
                continue
            }
            incr count
            if {[better $assessment [dict get $leaders $key]]} {
                dict set leaders $key $assessment
            }
        }
        if {$best eq "" || [better [dict get $leaders $key] $best]} {
            set best [dict get $leaders $key]
        }
    }
    return [dict create best $best leaders $leaders searched $count skipped $skipped]
}

# ------------------------------------------------------------------
# Amplitude window and allowances
# ------------------------------------------------------------------

# Window of the candidate's tail, scaled as a whole
# The swing is the tail over pi G wherever it is not held at the ceiling,
# so the least swing at slow asks for the tail scaled by target / swing,
# and the greatest at fast allows it scaled by limit / swing. The window
# is open when some scale meets both, and both bounds are given as the
# tail at code 0 at slow.
proc tune_study::window {plan assessment} {
    set slow [dict get $assessment corners slow]
    set fast [dict get $assessment corners fast]
    set need  [expr {double([dict get $plan targets amplitude_slow]) / [dict get $slow amp_se_mv]}]
    set allow [expr {double([dict get $plan device_swing_max_mv]) / [dict get $fast amp_max_mv]}]
    set tail  [dict get $slow tail_least_ma]
    return [dict create low [expr {$tail * $need}] high [expr {$tail * $allow}] \
                slow $tail fast [dict get $fast tail_least_ma] open [expr {$allow >= $need}]]
}

# Edge shift of every allowance at the band's binding ends
# Each C allowance moves f by f/2 dC/C, each L allowance by f/2 dL/L, at
# the corner whose top or bottom edge is nearest its target.
proc tune_study::allowance_shifts {plan data assessment} {
    set top    ""
    set bottom ""
    dict for {corner figures} [dict get $assessment corners] {
        if {$top eq "" || [dict get $figures band_high] < [dict get $assessment corners $top band_high]} {
            set top $corner
        }
        if {$bottom eq "" || [dict get $figures band_low] > [dict get $assessment corners $bottom band_low]} {
            set bottom $corner
        }
    }
    set pi [expr {acos(-1.0)}]
    set length [expr {[dict get $assessment candidate inductance_nh] * 1e-9
                      + [dict get $plan lead_nh] * 1e-9}]
    set shifts {}
    foreach {edge corner key} [list top $top band_high bottom $bottom band_low] {
        set frequency [expr {[dict get $assessment corners $corner $key] * 1e9}]
        set total [expr {1.0 / ((2.0 * $pi * $frequency) ** 2 * $length)}]
        set sum 0.0
        dict for {name allowance} [dict get $plan allowances] {
            set amount [dict get $allowance allowance]
            set omega [expr {2.0 * $pi * $frequency}]
            switch -- [dict get $allowance unit] {
                fF {
                    set shift [expr {0.5 * $frequency * $amount * 1e-15 / $total}]
                }
                nH {
                    set shift [expr {0.5 * $frequency * $amount * 1e-9 / $length}]
                }
                share {
                    # A change of the bank lead's share adds w^2 dL C^2 to
                    # the bank at the edge's code.
                    set bank [dict get $assessment candidate bank]
                    set code [expr {$edge eq "top" ? 0 : [dict get $plan banks $bank codes] - 1}]
                    set bank_c [lindex [dict get $data $corner banks $bank capacitance] $code]
                    set lead [expr {[bank_lead $plan $bank] / [dict get $plan banks $bank lead_share]}]
                    set added [expr {$omega ** 2 * $amount * $lead * $bank_c ** 2}]
                    set shift [expr {0.5 * $frequency * $added / $total}]
                }
                default {
                    error "allowance $name has unit [dict get $allowance unit], not fF, nH or share"
                }
            }
            dict set shifts $edge $name [expr {$shift * 1e-6}]
            set sum [expr {$sum + $shift * 1e-6}]
        }
        dict set shifts ${edge}_sum $sum
        dict set shifts ${edge}_corner $corner
    }
    return $shifts
}
