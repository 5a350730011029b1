# ------------------------------------------------------------------
# tune_report.tcl   Printed figures of the band-plan study
# ------------------------------------------------------------------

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
    foreach key {pair mirror bank coil} {
        lappend lines "${prefix}$key = [dict get $candidate $key]"
    }
    lappend lines [figure ${prefix}l_nh    %.3f [dict get $candidate inductance_nh]]
    lappend lines [figure ${prefix}trim_ma %.3f [dict get $candidate trim_ma]]
    lappend lines [figure ${prefix}cc_ff   %.1f [dict get $plan coupling_ff]]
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
        if {$bit ne "always"} {
            lappend lines [figure ${prefix}segment${index}_bit %d $bit]
        }
    }
    lappend lines [figure ${prefix}score %.4f [dict get $assessment score]]
    lappend lines [figure ${prefix}meets %d [meets $assessment]]
    return $lines
}

proc tune_study::meets {assessment} {
    return [expr {[dict get $assessment score] >= 0 && ![dict size [dict get $assessment misses]]}]
}

proc tune_study::miss_text {assessment} {
    set parts {}
    dict for {row corners} [dict get $assessment misses] {
        lappend parts "$row at [join $corners {, }]"
    }
    return [join $parts "; "]
}

# Name of a candidate, from its parts
proc tune_study::candidate_name {candidate} {
    set gates 0
    set levels {}
    foreach segment [dict get $candidate segments] {
        lassign $segment count ratio
        incr gates [expr {int($count)}]
        lappend levels [format %03d [expr {round($ratio * 1000)}]]
    }
    set name [format "%s_g%d_r%s_%s_%s_%s_coil_%s" [dict get $candidate scheme] $gates \
        [join [lsort -unique $levels] _] [dict get $candidate bank] [dict get $candidate pair] \
        [dict get $candidate mirror] [dict get $candidate coil]]
    if {[dict get $candidate trim_ma] != 0} {
        append name [format _trim%03d [expr {round([dict get $candidate trim_ma] * 1000)}]]
    }
    return $name
}

# Worst of every figure over corners
proc tune_study::worst {assessment} {
    set worst [dict create kvco_min Inf kvco_max -Inf overlap Inf band_low -Inf \
                   band_high Inf covered 1 amp_se_mv Inf margin Inf]
    dict for {corner figures} [dict get $assessment corners] {
        foreach {key pick} {kvco_min min kvco_max max overlap min band_low max
                            band_high min covered min amp_se_mv min margin min} {
            dict set worst $key [tcl::mathfunc::$pick [dict get $worst $key] [dict get $figures $key]]
        }
    }
    return $worst
}

proc tune_study::sources {data} {
    set lines {}
    dict for {corner inputs} $data {
        lappend lines "# varactor_$corner.txt: [dict get $inputs varactor source]"
        dict for {cell bank} [dict get $inputs banks] {
            lappend lines "# ${cell}_$corner.txt: [dict get $bank source]"
        }
        lappend lines "# pair_$corner.txt: [dict get $inputs pair source]"
        lappend lines "# mirror_$corner.txt: [dict get $inputs mirror source]"
    }
    lappend lines "# coils.txt: [dict get [lindex [dict values $data] 0] coils source]"
    return $lines
}

proc tune_study::clamp_lines {assessment} {
    set lines {}
    dict for {corner count} [dict get $assessment tallies] {
        if {[dict exists $count swing]} {
            lappend lines "# at $corner: gate swing above 0.9 V held at the 0.9 V table at [dict get $count swing] points"
        }
        if {[dict exists $count vgw]} {
            lappend lines "# at $corner: V_GW outside -1.6 V to 1.0 V held at the table edge at [dict get $count vgw] points"
        }
    }
    return $lines
}

# Corner figures of one assessment
proc tune_study::corner_lines {prefix assessment} {
    set lines {}
    dict for {corner figures} [dict get $assessment corners] {
        set stem ${prefix}${corner}_
        lappend lines {*}[table_lines $stem $figures]
        lappend lines [figure ${stem}amp_se_mv     %.1f [dict get $figures amp_se_mv]]
        lappend lines [figure ${stem}amp_max_mv    %.1f [dict get $figures amp_max_mv]]
        lappend lines [figure ${stem}margin        %.3f [dict get $figures margin]]
        lappend lines [figure ${stem}margin_code   %d   [dict get $figures margin_code]]
        lappend lines [figure ${stem}g_max_ms      %.3f [dict get $figures g_max_ms]]
        lappend lines [figure ${stem}tail_ma       %.3f [dict get $figures tail_least_ma]]
        lappend lines [figure ${stem}tail_max_ma   %.3f [dict get $figures tail_greatest_ma]]
        lappend lines [figure ${stem}coil_q        %.2f [dict get $figures coil_q]]
    }
    return $lines
}
