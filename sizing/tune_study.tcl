# ------------------------------------------------------------------
# tune_study.tcl   Joint band-plan search of the VCO tank
# ------------------------------------------------------------------

namespace eval tune_study {
    variable usage [join {
        "usage: tclsh sizing/tune_study.tcl study ?-plan FILE? ?-data DIR? ?-set KEY VALUE ...?"
        "       tclsh sizing/tune_study.tcl evaluate TABLE"
        "       tclsh sizing/tune_study.tcl compare OSC_OUTPUT CORNER ?-plan FILE? ?-data DIR?"
        "       tclsh sizing/tune_study.tcl startup BENCH_OUTPUT CORNER ?-plan FILE? ?-data DIR?"} \n]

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

source [file join [file dirname [file normalize [info script]]] .. checks textfile.tcl]
source [file join [file dirname [file normalize [info script]]] .. models spiral.tcl]

# Parts of the study
source [file join $tune_study::here tune_tables.tcl]
source [file join $tune_study::here tune_tank.tcl]
source [file join $tune_study::here tune_search.tcl]
source [file join $tune_study::here tune_report.tcl]

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

# The plan runs in a safe interpreter, so it can set values and nothing
# else.
# Settings given on the command line replace the plan's keys of the same
# name, for the recorded attempts, and are checked as the plan is.
proc tune_study::read_plan {path {settings {}}} {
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
    dict for {key value} $settings {
        if {![dict exists $plan $key]} {
            error "$path: -set names $key, which the plan does not hold"
        }
        dict set plan $key $value
    }
    check_plan $path $plan
    return $plan
}

proc tune_study::check_plan {path plan} {
    variable families

    foreach key {corners vdd targets inductance_nh headroom_v buffer_ff wiring_ff coupling_ff
                 coupling_split offset_clearance_v schemes banks pairs mirrors ibias_ma trims_ma
                 coil_families device_swing_max_mv allowances lead_nh} {
        if {![dict exists $plan $key]} {
            error "$path: plan has no $key"
        }
    }
    foreach corner [dict get $plan corners] {
        if {![dict exists $plan vdd $corner]} {
            error "$path: plan has no vdd for corner $corner"
        }
    }
    foreach key {kvco_min kvco_max overlap band_low band_high margin amplitude amplitude_slow} {
        if {![dict exists $plan targets $key]} {
            error "$path: plan has no target $key"
        }
    }
    if {[dict get $plan coupling_split] ni {share each}} {
        error "$path: coupling_split must be share or each"
    }
    dict for {cell bank} [dict get $plan banks] {
        foreach key {codes leads lead_share} {
            if {![dict exists $bank $key]} {
                error "$path: bank $cell has no $key"
            }
        }
    }
    dict for {mirror ratio} [dict get $plan mirrors] {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "$path: mirror $mirror needs a ratio above zero"
        }
    }
    foreach key {pairs trims_ma coil_families} {
        if {![llength [dict get $plan $key]]} {
            error "$path: plan has an empty $key"
        }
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
# Commands
# ------------------------------------------------------------------

# Commit of the study's own sources, for the header of its output
# The data folder is left out, as the study's own output lands there.
proc tune_study::source_commit {} {
    variable here
    lassign [textfile::commit $here {. ../checks ../models :!tune}] commit dirty
    if {$dirty} {
        return "at commit $commit with uncommitted changes in sizing, checks or models"
    }
    return "at commit $commit"
}

proc tune_study::study {plan data} {
    variable codes
    variable vctrl_mv
    variable limits

    set result [search $plan $data]
    set best   [dict get $result best]
    set name   [candidate_name [dict get $best candidate]]

    set lines {}
    lappend lines "# generated by tclsh sizing/tune_study.tcl study, on the data files named below, [source_commit]"
    lappend lines "chosen = $name"
    lappend lines [figure candidates %d [dict get $result searched]]
    set total 0
    dict for {reason count} [dict get $result skipped] {
        incr total $count
        lappend lines "# skipped $count: $reason"
    }
    lappend lines [figure skipped %d $total]
    lappend lines {*}[candidate_lines chosen_ $plan $best]
    set worst [worst $best]
    lappend lines {*}[table_lines chosen_ $worst]
    lappend lines [figure chosen_amp_se_mv %.1f [dict get $worst amp_se_mv]]
    lappend lines [figure chosen_margin    %.3f [dict get $worst margin]]
    if {[meets $best]} {
        lappend lines "# the chosen design meets every target at every corner"
    } else {
        lappend lines "# the chosen design misses: [miss_text $best]"
        lappend lines "# its least score is [format %.4f [dict get $best score]], set by [dict get $best binding]"
    }
    lappend lines {*}[corner_lines chosen_ $best]
    lappend lines {*}[clamp_lines $best]

    # Amplitude window
    if {"slow" in [dict get $plan corners] && "fast" in [dict get $plan corners]} {
        set window [window $plan $best]
        lappend lines [figure window_tail_slow_ma %.3f [dict get $window slow]]
        lappend lines [figure window_tail_fast_ma %.3f [dict get $window fast]]
        lappend lines [figure window_i_low_ma     %.3f [dict get $window low]]
        lappend lines [figure window_i_high_ma    %.3f [dict get $window high]]
        lappend lines [figure window_open         %d   [dict get $window open]]
        lappend lines "# window currents are the tail at code 0 at slow, scaled to meet the swing target there and the device limit at fast"
    } else {
        lappend lines "# no amplitude window, as the plan lacks the slow or the fast corner"
    }

    # Allowances against the edge margin
    set shifts [allowance_shifts $plan $data $best]
    foreach edge {top bottom} {
        dict for {item shift} [dict get $shifts $edge] {
            lappend lines [figure allowance_${edge}_${item}_mhz %.1f $shift]
        }
        lappend lines [figure allowance_${edge}_mhz %.1f [dict get $shifts ${edge}_sum]]
        lappend lines "# allowances at the $edge edge taken at [dict get $shifts ${edge}_corner]"
    }
    set margin_top    [expr {1e3 * ([dict get $plan targets band_high] - [dict get $limits band_high])}]
    set margin_bottom [expr {1e3 * ([dict get $limits band_low] - [dict get $plan targets band_low])}]
    lappend lines [figure allowance_margin_top_mhz    %.1f $margin_top]
    lappend lines [figure allowance_margin_bottom_mhz %.1f $margin_bottom]
    lappend lines [figure allowance_held %d [expr {[dict get $shifts top_sum] <= $margin_top
                                                    && [dict get $shifts bottom_sum] <= $margin_bottom}]]

    # Best of every pair and mirror
    dict for {key leader} [dict get $result leaders] {
        lappend lines [format "# %-30s score %8.4f, %s, %s" $key [dict get $leader score] \
            [candidate_name [dict get $leader candidate]] \
            [expr {[meets $leader] ? "meets every target" : "binding [dict get $leader binding]"}]]
    }

    # Inputs
    lappend lines [format "# estimates: buffer input %g fF (its row), wiring %g fF, pair leads %g nH" \
        [dict get $plan buffer_ff] [dict get $plan wiring_ff] [dict get $plan lead_nh]]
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

# A bench compare needs the plan's design and one of its corners
proc tune_study::check_design {plan corner} {
    if {![dict exists $plan design]} {
        error "plan has no design to compare"
    }
    if {$corner ni [dict get $plan corners]} {
        error "corner $corner is not in the plan"
    }
}

# Study frequency at the oscillator's own L, fixed C and swing
proc tune_study::compare {plan folder path corner} {
    variable codes

    check_design $plan $corner
    set figures [read_prefixed $path "oscillator output" osc_]
    set osc {}
    foreach name {code vctrl_lo_v vctrl_hi_v f_ghz_lo f_ghz_hi amp_se_mv_lo amp_se_mv_hi
                  kvco_mhz_v l_nh cfixed_ff itail_ma} {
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
    foreach name {f_ghz_lo f_ghz_hi amp_se_mv_lo amp_se_mv_hi l_nh itail_ma} {
        if {[dict get $osc $name] <= 0} {
            error "$path: osc_$name must be above zero"
        }
    }

    set data      [dict get [load_data $plan $folder $corner] $corner]
    set candidate [dict get $plan design]
    dict set candidate inductance_nh [dict get $osc l_nh]

    # The oscillator's fixed capacitor stands for the bank at its code as
    # well as the estimates, its tail is its own source and its coil is
    # ideal, so the bank table and leads are zeroed and the pair taken at
    # the oscillator's tail current.
    set tail [dict get $osc itail_ma]
    lassign [pair_at [dict get $data pair] [dict get $candidate pair] $tail] pair_c
    set setup [corner_setup $plan $corner $data $candidate [dict create \
        inductance [expr {[dict get $osc l_nh] * 1e-9}] \
        coil_l     [expr {[dict get $osc l_nh] * 1e-9}] \
        coil_ac    [expr {[dict get $osc l_nh] * 1e-9}] \
        fixed      [expr {1e-15 * [dict get $osc cfixed_ff]}] \
        pair_c     [lrepeat $codes $pair_c] \
        tails      [lrepeat $codes [expr {$tail * 1e-3}]] \
        bank_c     [lrepeat $codes 0.0] \
        bank_lead  0.0]]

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

# Study against the whole-tank start-up bench at one corner
# The bench is small-signal, so the study is taken at zero swing, on the
# bench's own tail current and on the plan's design, which must hold the
# bench's parts.
proc tune_study::startup {plan folder path corner} {
    variable codes

    check_design $plan $corner
    set bench   [read_bench $path "start-up bench output"]
    set figures [dict get $bench figures]
    set tail    [need $path $figures itail_ma]
    if {$tail <= 0} {
        error "$path: itail_ma must be above zero"
    }

    set data      [dict get [load_data $plan $folder $corner] $corner]
    set candidate [dict get $plan design]
    lassign [pair_at [dict get $data pair] [dict get $candidate pair] $tail] pair_c pair_g
    # The bench joins the bank to the tank with no lead.
    set setup [corner_setup $plan $corner $data $candidate [dict create \
        bank_lead 0.0 \
        tails  [lrepeat $codes [expr {$tail * 1e-3}]] \
        pair_c [lrepeat $codes $pair_c] \
        pair_g [lrepeat $codes $pair_g]]]

    set lines  {}
    set faults {}
    set points 0
    dict for {name value} $figures {
        if {![regexp {^margin_c([0-9]+)_v([0-9]{4})$} $name -> code millivolts]} {
            continue
        }
        set code [scan $code %d]
        set tag  c${code}_v$millivolts
        if {$code >= $codes} {
            error "$path: $name names a code past [expr {$codes - 1}]"
        }
        set measured [need $path $figures gtank_ms_$tag]
        lassign [operating_point $setup $code [expr {[scan $millivolts %d] * 1e-3}] 0.0] \
            frequency amplitude swing_g conductance
        set study_g [expr {$conductance * 1e3}]
        set study_margin [expr {-$pair_g / $conductance}]
        set g_pct      [expr {100.0 * ($study_g / $measured - 1.0)}]
        set margin_pct [expr {100.0 * ($study_margin / $value - 1.0)}]
        lappend lines [figure study_gtank_ms_$tag %.4f $study_g]
        lappend lines [figure dgtank_pct_$tag     %.2f $g_pct]
        lappend lines [figure study_margin_$tag   %.4f $study_margin]
        lappend lines [figure dmargin_pct_$tag    %.2f $margin_pct]
        foreach {what error_pct} [list "tank conductance" $g_pct margin $margin_pct] {
            if {abs($error_pct) > 10.0} {
                lappend faults [format "%s at code %d, VCTRL %s mV off by %.2f %%, over 10 %%" \
                    $what $code $millivolts $error_pct]
            }
        }
        incr points
    }
    if {!$points} {
        error "$path: no margin_cCODE_vMMMM figure"
    }
    lappend lines [figure study_gpair_ms %.4f [expr {$pair_g * 1e3}]]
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
    set settings   {}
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
            -set {
                if {[llength $rest] < 2} { puts stderr $usage; return 1 }
                set rest [lassign $rest key value]
                dict set settings $key $value
            }
            default {
                lappend positional $word
            }
        }
    }

    set expected [dict create study 0 evaluate 1 compare 2 startup 2]
    if {![dict exists $expected $command] || [llength $positional] != [dict get $expected $command]} {
        puts stderr $usage
        return 1
    }

    set faults {}
    if {[catch {
        switch -- $command {
            study {
                set plan [read_plan $plan_path $settings]
                set lines [study $plan [load_data $plan $folder]]
            }
            evaluate {
                set lines [evaluate [lindex $positional 0]]
            }
            compare {
                set plan [read_plan $plan_path]
                lassign [compare $plan $folder {*}$positional] lines faults
            }
            startup {
                set plan [read_plan $plan_path]
                lassign [startup $plan $folder {*}$positional] lines faults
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
