# ------------------------------------------------------------------
# tune_tank.tcl   Tank and oscillator model of the band plan
# ------------------------------------------------------------------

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

# Differential series L of a bank's tank leads, from its manifest's list
# The manifest lists the run from a pin to the farthest slice, while the
# bus feeds slices along its length, so the plan scales the sum by a share.
proc tune_study::bank_lead {plan cell} {
    set total 0.0
    foreach lead [dict get $plan banks $cell leads] {
        set total [expr {$total + [dict get [spiral::lead_pair [dict get $lead layer] \
            [dict get $lead length] [dict get $lead width] [dict get $lead spacing]] l]}]
    }
    return [expr {$total * [dict get $plan banks $cell lead_share]}]
}

# Corner setup of one candidate
# The tail is the mirror's output at the pair's tail voltage, plus the
# trim per code step, and the pair's C and G follow it code by code.
proc tune_study::corner_setup {plan corner data candidate {overrides {}}} {
    variable codes
    set vdd    [dict get $plan vdd $corner]
    set bank   [dict get $candidate bank]
    set pair   [dict get $candidate pair]
    set mirror [dict get $candidate mirror]

    lassign [coil_at [dict get $data coils] [dict get $candidate coil] \
        [expr {[dict get $candidate inductance_nh] * 1e-9}] $corner] \
        inductance diameter coil_c coil_q coil_ac

    set nominal [expr {[dict get $plan mirrors $mirror] * [dict get $plan ibias_ma]}]
    set vtail   [lindex [pair_at [dict get $data pair] $pair $nominal] 2]
    set base    [mirror_at [dict get $data mirror] $mirror $vtail]
    set tails {}
    set pair_c {}
    set pair_g {}
    for {set code 0} {$code < $codes} {incr code} {
        set current [expr {$base + $code * [dict get $candidate trim_ma]}]
        lassign [pair_at [dict get $data pair] $pair $current] c g
        lappend tails  [expr {$current * 1e-3}]
        lappend pair_c $c
        lappend pair_g $g
    }

    set setup [dict create \
        inductance [expr {$inductance + [dict get $plan lead_nh] * 1e-9}] \
        coil_l     $inductance \
        coil_ac    $coil_ac \
        diameter   $diameter \
        fixed      [expr {$coil_c + 1e-15 * ([dict get $plan buffer_ff] + [dict get $plan wiring_ff])}] \
        pair_c     $pair_c \
        pair_g     $pair_g \
        bank_c     [dict get $data banks $bank capacitance] \
        bank_q     [dict get $data banks $bank quality] \
        bank_lead  [bank_lead $plan $bank] \
        rows       [dict get $data varactor rows] \
        q_low      [dict get $data varactor q_low] \
        q_high     [dict get $data varactor q_high] \
        coil_q     $coil_q \
        tails      $tails \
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

# Frequency, swing and tank conductance at one code and VCTRL
# Swing and frequency are iterated three times from 10 GHz and the small-
# signal C. A given swing is used as it is, for the oscillator compare.
# The bank sits behind its lead, so it shows C / (1 - w^2 L C).
proc tune_study::operating_point {setup code vctrl {swing ""} {tally ""}} {
    variable table_gates
    if {$tally ne ""} {
        upvar 1 $tally count
    } else {
        set count {}
    }

    set pi         [expr {acos(-1.0)}]
    set inductance [dict get $setup inductance]
    set coil_ac    [dict get $setup coil_ac]
    set bank_c     [lindex [dict get $setup bank_c] $code]
    set bank_q     [lindex [dict get $setup bank_q] $code]
    set bank_lead  [dict get $setup bank_lead]
    set rows       [dict get $setup rows]
    set coil_q     [dict get $setup coil_q]
    set tail       [lindex [dict get $setup tails] $code]
    set swing_max  [dict get $setup swing_max]
    set fixed      [expr {[dict get $setup fixed] + [lindex [dict get $setup pair_c] $code]}]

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

    set losses [list $bank_c $bank_q $bank_lead $q_var $coil_q $coil_ac]
    set frequency 10e9
    set varactor  [varactor_tank $biased]
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [tank_loss [expr {2.0 * $pi * $frequency}] $biased {*}$losses] bank conductance
        if {$swing eq ""} {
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
        set frequency [expr {1.0 / (2.0 * $pi * sqrt($inductance * ($fixed + $bank + $varactor)))}]
    }

    # Tank conductance at 10 GHz, where start-up margin is defined
    lassign [tank_loss [expr {2.0 * $pi * 10e9}] $biased {*}$losses] bank reference
    return [list $frequency $amplitude $conductance $reference]
}

# Bank C behind its lead, and the tank's conductance, at one omega
proc tune_study::tank_loss {omega biased bank_c bank_q bank_lead q_var coil_q coil_ac} {
    set bank [expr {$bank_c / (1.0 - $omega * $omega * $bank_lead * $bank_c)}]
    return [list $bank [expr {$omega * $bank / $bank_q + $omega * [varactor_loss $biased] / $q_var
                              + 1.0 / ($coil_q * $omega * $coil_ac)}]]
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

# Loss of every segment behind its coupling capacitors, over omega / Q
# The varactor's series resistance sits behind the lossless coupling, so
# the tank sees its C/Q scaled by Cc / (Cc + Cvar) on each side.
proc tune_study::varactor_loss {biased} {
    set total 0.0
    foreach item $biased {
        lassign $item scale vgw series diff
        set side  [expr {2.0 * $diff}]
        set total [expr {$total + 0.5 * $series * $side / ($series + $side) * $series / ($series + $side)}]
    }
    return $total
}

# Frequency table of one corner, as the evaluate step reads it
# Start-up margin is -G_pair / G_tank at each point, the least of them
# kept with the code where it falls.
proc tune_study::frequency_table {setup {tally ""}} {
    variable codes
    variable vctrl_mv
    if {$tally ne ""} {
        upvar 1 $tally count
    } else {
        set count {}
    }

    set table {}
    set least    Inf
    set greatest -Inf
    set margin   Inf
    set margin_code 0
    set conductance_max 0.0
    set tail_max 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set pair_g [lindex [dict get $setup pair_g] $code]
        foreach millivolts $vctrl_mv {
            lassign [operating_point $setup $code [expr {$millivolts * 1e-3}] "" count] \
                frequency amplitude conductance reference
            dict set table $code $millivolts [expr {$frequency * 1e-9}]
            set least    [expr {min($least, $amplitude)}]
            set greatest [expr {max($greatest, $amplitude)}]
            set point [expr {-$pair_g / $reference}]
            if {$point < $margin} {
                set margin $point
                set margin_code $code
            }
            set conductance_max [expr {max($conductance_max, $conductance)}]
        }
        set tail_max [expr {max($tail_max, [lindex [dict get $setup tails] $code])}]
    }
    return [dict create table $table amp_se_mv [expr {$least * 1e3}] \
                amp_max_mv [expr {$greatest * 1e3}] margin $margin margin_code $margin_code \
                g_max_ms [expr {$conductance_max * 1e3}] tail_greatest_ma [expr {$tail_max * 1e3}] \
                tail_least_ma [expr {[lindex [dict get $setup tails] 0] * 1e3}]]
}

# ------------------------------------------------------------------
# Figures of a frequency table
# ------------------------------------------------------------------

# Against the specification's rows, or the study's targets if given
proc tune_study::table_figures {table {bounds ""}} {
    variable codes
    variable vctrl_mv
    variable chord_mv
    if {$bounds eq ""} {
        set bounds $tune_study::limits
    }
    set limits $bounds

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
