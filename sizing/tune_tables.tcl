# ------------------------------------------------------------------
# tune_tables.tcl   Readers and interpolation of the part tables
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------

proc tune_study::parse_number {path number name value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "$path:$number: $name is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# One "name = number" line added to the figures, or an error naming it
proc tune_study::add_figure {figures path number line} {
    if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
        error "$path:$number: cannot parse \"$line\""
    }
    if {[dict exists $figures $name]} {
        error "$path:$number: $name printed twice"
    }
    dict set figures $name [parse_number $path $number $name $value]
    return $figures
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
        set figures [add_figure $figures $path $number $line]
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
        set figures [add_figure $figures $path $number $line]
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
