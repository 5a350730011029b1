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

# ------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. checks textfile.tcl]
source [file join [file dirname [file normalize [info script]]] .. models spiral.tcl]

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

proc tune_study::read_capbank {path cell codes} {
    set bench   [read_bench $path "capbank table"]
    set figures [dict get $bench figures]

    set capacitance {}
    set quality     {}
    for {set code 0} {$code < $codes} {incr code} {
        set c [need $path $figures cdiff_ff_${cell}_c$code]
        set q [need $path $figures q_${cell}_c$code]
        if {$c <= 0 || $q <= 0} {
            error "$path: code $code needs C and Q above zero"
        }
        lappend capacitance [expr {$c * 1e-15}]
        lappend quality     $q
    }
    return [dict create capacitance $capacitance quality $quality source [dict get $bench source]]
}

# Points of one swept table, in rising x
# pattern captures the x of each figure's name in thousandths, and point
# is a lambda that takes the name, value and captured text, then the
# table's path and figures and any extra words, and gives the rest of
# the point.
proc tune_study::sweep {path figures pattern point what args} {
    set points {}
    dict for {name value} $figures {
        if {![regexp $pattern $name -> text]} {
            continue
        }
        lappend points [list [expr {[scan $text %d] * 1e-3}] \
            {*}[apply $point $name $value $text $path $figures {*}$args]]
    }
    if {[llength $points] < 2} {
        error "$path: $what"
    }
    return [lsort -real -index 0 $points]
}

# Pair admittance at 10 GHz against tail current, per cell
# Each cell keeps a list of {current_ma c_farad g_siemens vtail_v}.
proc tune_study::read_pair {path cells} {
    set bench   [read_bench $path "pair table"]
    set figures [dict get $bench figures]

    set pairs {}
    foreach cell $cells {
        dict set pairs $cell [sweep $path $figures "^cdiff_ff_${cell}_i(\[0-9\]+)\$" [list {name value text path figures cell} {
            set g     [need $path $figures gdiff_ms_${cell}_i$text]
            set vtail [need $path $figures vtail_v_${cell}_i$text]
            if {$value <= 0} {
                error "$path: $name is $value, not a capacitance"
            }
            if {$g >= 0} {
                error "$path: gdiff_ms_${cell}_i$text is $g, so the pair gives no negative conductance"
            }
            list [expr {$value * 1e-15}] [expr {$g * 1e-3}] $vtail
        } tune_study] "$cell needs two tail currents or more" $cell]
    }
    return [dict create cells $pairs source [dict get $bench source]]
}

# Mirror output current in mA against output voltage, per mirror
proc tune_study::read_mirror {path mirrors} {
    set bench   [read_bench $path "mirror table"]
    set figures [dict get $bench figures]

    set table {}
    foreach mirror $mirrors {
        dict set table $mirror [sweep $path $figures "^iout_ma_v(\[0-9\]+)_${mirror}\$" [list {name value text path figures} {
            if {$value <= 0} {
                error "$path: $name is $value, not an output current"
            }
            list $value
        } tune_study] "$mirror needs two output voltages or more"]
    }
    return [dict create mirrors $table source [dict get $bench source]]
}

# Coil geometries from the spiral model, one file for every corner
# Coils are grouped in families of equal turns and width, each a list of
# {l_henry diameter_um c_farad quality_dict l_ac_dict} in rising L. L is
# the coil's own and C the capacitance across its pins, which together
# make the AC inductance l_ac, and Q is the AC Q of that L.
proc tune_study::read_coils {path corners} {
    set bench   [read_bench $path "coil table"]
    set figures [dict get $bench figures]

    set families {}
    dict for {name value} $figures {
        if {![regexp {^coil_(\w+)_l_nh$} $name -> coil]} {
            continue
        }
        if {$value <= 0} {
            error "$path: $name is $value, not an inductance"
        }
        set turns    [need $path $figures coil_${coil}_turns]
        set width    [need $path $figures coil_${coil}_width_um]
        set diameter [need $path $figures coil_${coil}_diameter_um]
        set c        [need $path $figures coil_${coil}_cdiff_ff]
        set quality {}
        set ac      {}
        foreach corner $corners {
            set q [need $path $figures coil_${coil}_q_$corner]
            set l [need $path $figures coil_${coil}_l_ac_nh_$corner]
            if {$q <= 0 || $l <= 0} {
                error "$path: coil $coil needs Q and L above zero at $corner"
            }
            dict set quality $corner $q
            dict set ac $corner [expr {$l * 1e-9}]
        }
        set family [format t%d_w%s [expr {int($turns)}] [string map {. p} [format %g $width]]]
        dict lappend families $family [list [expr {$value * 1e-9}] $diameter [expr {$c * 1e-15}] \
            $quality $ac]
    }
    if {![dict size $families]} {
        error "$path: no coil"
    }
    dict for {family members} $families {
        dict set families $family [lsort -real -index 0 $members]
    }
    return [dict create families $families source [dict get $bench source]]
}

# Inputs of every corner, each with the one coil table that serves them
proc tune_study::load_data {plan folder {corners ""}} {
    if {$corners eq ""} {
        set corners [dict get $plan corners]
    }
    set coils [read_coils [file join $folder coils.txt] [dict get $plan corners]]
    set data {}
    foreach corner $corners {
        dict set data $corner [dict merge [read_corner $folder $corner $plan] [dict create coils $coils]]
    }
    return $data
}

proc tune_study::read_corner {folder corner plan} {
    set banks {}
    foreach cell [dict keys [dict get $plan banks]] {
        dict set banks $cell [read_capbank [file join $folder ${cell}_$corner.txt] $cell \
            [dict get $plan banks $cell codes]]
    }
    set pairs   [dict get $plan pairs]
    set mirrors [dict keys [dict get $plan mirrors]]
    if {[dict exists $plan design pair]} {
        set pairs [lsort -unique [linsert $pairs end [dict get $plan design pair]]]
    }
    return [dict create \
        varactor [read_varactor [file join $folder varactor_$corner.txt]] \
        banks    $banks \
        pair     [read_pair   [file join $folder pair_$corner.txt] $pairs] \
        mirror   [read_mirror [file join $folder mirror_$corner.txt] $mirrors]]
}

# ------------------------------------------------------------------
# Interpolation of the part tables
# ------------------------------------------------------------------

# Linear in x over points {x y...}, with column picking y
# Past either end the table is extended by at most a tenth of its span,
# and further out the point is refused.
proc tune_study::interpolate {points x column what} {
    set first [lindex $points 0 0]
    set last  [lindex $points end 0]
    set slack [expr {0.1 * ($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        return -code error -errorcode {TUNE_STUDY OUTSIDE} \
            [format "%s at %g lies outside the table's %g to %g" $what $x $first $last]
    }
    set index 0
    while {$index < [llength $points] - 2 && $x > [lindex $points $index+1 0]} {
        incr index
    }
    lassign [lindex $points $index] x0
    lassign [lindex $points $index+1] x1
    set y0 [lindex $points $index $column]
    set y1 [lindex $points $index+1 $column]
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# Pair C, G and tail voltage at a tail current in mA
proc tune_study::pair_at {pairs cell current} {
    set points [dict get $pairs cells $cell]
    return [list \
        [interpolate $points $current 1 "$cell tail current (mA)"] \
        [interpolate $points $current 2 "$cell tail current (mA)"] \
        [interpolate $points $current 3 "$cell tail current (mA)"]]
}

# Mirror output in mA at an output voltage
proc tune_study::mirror_at {mirrors name voltage} {
    return [interpolate [dict get $mirrors mirrors $name] $voltage 1 "$name output voltage (V)"]
}

# Coil of one family at an inductance, as {l diameter c q l_ac}
# Every figure is linear in L between the family's geometries. An L past
# the family's ends is held at the end geometry, which the caller sees
# in the L returned.
proc tune_study::coil_at {coils family inductance corner} {
    set members [dict get $coils families $family]
    set least    [lindex $members 0 0]
    set greatest [lindex $members end 0]
    set inductance [expr {min(max($inductance, $least), $greatest)}]
    set points [lmap member $members {
        lassign $member l diameter c quality ac
        list $l $diameter $c [dict get $quality $corner] [dict get $ac $corner]
    }]
    if {[llength $points] == 1} {
        return [list $inductance {*}[lrange [lindex $points 0] 1 end]]
    }
    set what "$family inductance"
    return [list $inductance \
        [interpolate $points $inductance 1 $what] [interpolate $points $inductance 2 $what] \
        [interpolate $points $inductance 3 $what] [interpolate $points $inductance 4 $what]]
}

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
