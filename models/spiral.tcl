# ------------------------------------------------------------------
# spiral.tcl   Lumped model of the centre-tapped spiral
# ------------------------------------------------------------------

namespace eval spiral {
    variable usage [join {
        "usage: tclsh models/spiral.tcl segments COIL ?-coils FILE?"
        "       tclsh models/spiral.tcl figures COIL ?-coils FILE? -leaf DIR ?-coverage PCT?"
        "       tclsh models/spiral.tcl own -cell CELL -coils FILE -leaf DIR -shield FILE\
                -manifest FILE -magic FILE -out FILE"
    } \n]

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Constants
    variable pi     [expr {acos(-1.0)}]
    variable mu0    [expr {4e-7 * acos(-1.0)}]
    variable eps_si [expr {11.7 * 8.8541878128e-12}]

    # Metals
    # Thickness (um), tc1 (1/K), sheet resistance (ohm/sq) and the height
    # of the centre of each layer above the centre of TopMetal1 (um), from
    # sections 2.13 and 2.16 of the kit's process specification. Metal1
    # is the shield, whose loops are taken alone, so its height is unused.
    variable metals {
        TopMetal2 {thickness 3.0  tc1 3.8e-3 height 5.3}
        TopMetal1 {thickness 2.0  tc1 3.7e-3 height 0.0}
        Metal1    {thickness 0.42 tc1 3.4e-3 height 0.0 sheet 0.110}
    }

    # Capacitance per area (aF/um2) and per edge (aF/um)
    # The kit's extraction rules, nominal block. TopMetal2 over TopMetal1
    # is screened by it, so only the rest of TopMetal2 has an area term.
    variable caps {
        tm2_sub    {area 3.233 edge 31.175}
        tm1_sub    {area 5.649 edge 37.383}
        tm2_metal1 {area 3.716 edge 32.318}
        tm1_metal1 {area 7.304 edge 39.678}
        tm2_tm1    {area 12.965}
    }

    # Substrate
    # RSBLK, section 2.13 of the process specification, in ohm m.
    variable substrate_rho 0.5

    # The substrate current under the coil returns sideways to the nearest
    # tie, which can be no closer than the edge of the IND outline, 30 um
    # beyond the outer turn. It spreads about as deep as it travels, so
    # that distance is taken as the depth of the Rsi and Csi column.
    variable substrate_depth 30.0

    # Design frequency of the skin depth
    variable f0 10e9

    # Coefficients of the current-sheet expression for an octagon
    variable sheet_coefficients {c1 1.07 c2 2.29 c3 0.0 c4 0.19}

    # Grid of the kit's PCell arithmetic and its own literal grid step
    variable pcell_grid 0.005
    variable pcell_step 0.01
}

source [file join $spiral::root checks textfile.tcl]

proc spiral::fail {message} {
    return -code error -errorcode {SPIRAL INPUT} $message
}

# ------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------

# textfile::read_whole, failing with the model's error code
proc spiral::read_text {path what} {
    if {[catch {textfile::read_whole $path $what} text]} {
        fail $text
    }
    return $text
}

# Key and value lines, # comments, each value one Tcl list
proc spiral::read_pairs {path what} {
    set text [read_text $path $what]

    set pairs  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $trimmed} count] || $count != 2} {
            fail "$path:$number: a line needs a key and one value"
        }
        lassign $trimmed key value
        if {[dict exists $pairs $key]} {
            fail "$path:$number: $key given twice"
        }
        dict set pairs $key $value
    }
    if {![dict size $pairs]} {
        fail "$what $path holds no entry"
    }
    return $pairs
}

proc spiral::number {value where {least ""}} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > 1.7976931348623157e308} {
        fail "$where: \"$value\" is no number"
    }
    set value $number
    if {$least eq "positive" && !($value > 0)} {
        fail "$where: $value must be positive"
    }
    if {$least eq "nonnegative" && $value < 0} {
        fail "$where: $value must not be negative"
    }
    return $value
}

proc spiral::dictionary {value where} {
    if {[catch {dict size $value}]} {
        fail "$where: \"$value\" is no key and value list"
    }
    return $value
}

proc spiral::require {entries keys where} {
    foreach key $keys {
        if {![dict exists $entries $key]} {
            fail "$where: no $key"
        }
    }
}

# ------------------------------------------------------------------
# Coil parameters
# ------------------------------------------------------------------

# The kit's GridFix, a floor onto the 5 nm grid
proc spiral::grid_fix {value} {
    variable pcell_grid
    return [expr {floor($value / $pcell_grid + 0.001) * $pcell_grid}]
}

# The kit's inductor_minD for inductor3
proc spiral::minimum_diameter {width space turns} {
    set root2 [expr {sqrt(2.0)}]
    set cross [expr {[grid_fix [expr {$width / $root2 + $space / 2.0}]] \
                     + [grid_fix [expr {$space * 0.4143}]]}]
    if {$turns == 2} {
        return [grid_fix [expr {($cross + 0.02 + $width) * 2.0 * (1.0 + $root2) + 0.01}]]
    }
    return [grid_fix [expr {($cross * 2.0 + 2.0 * $space + 4.0 * $width) * (1.0 + $root2)}]]
}

proc spiral::on_grid {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc spiral::check_coil {name coil} {
    set where "coil $name"
    dictionary $coil $where
    require $coil {width space diameter turns} $where
    set width    [number [dict get $coil width]    "$where width"    positive]
    set space    [number [dict get $coil space]    "$where space"    positive]
    set diameter [number [dict get $coil diameter] "$where diameter" positive]
    set turns    [dict get $coil turns]
    if {![string is integer -strict $turns]} {
        fail "$where: turns \"$turns\" is no whole number"
    }
    if {$turns < 2} {
        fail "$where: inductor3 needs 2 or more turns, not $turns"
    }

    # The PCell's odd-turn inductor3 draws a last crossover to no turn and
    # a bottom crossover over the centre-tap bar, so it is no coil.
    if {$turns % 2} {
        fail "$where: the kit's inductor3 draws no proper coil with an odd number of turns ($turns)"
    }
    foreach {key value step} [list width $width 0.01 space $space 0.005 diameter $diameter 0.01] {
        if {![on_grid $value $step]} {
            fail "$where: $key $value is off the PCell's [expr {$step * 1000}] nm grid"
        }
    }
    set least [minimum_diameter $width $space $turns]
    if {$diameter < $least - 1e-9} {
        fail "$where: diameter $diameter is under the PCell's minimum [format %.3f $least]"
    }
    return [dict create width $width space $space diameter $diameter turns $turns]
}

proc spiral::read_coils {path} {
    set entries [read_pairs $path "coil dictionary"]
    set coils   [dict create]
    dict for {name coil} $entries {
        dict set coils $name [check_coil $name $coil]
    }
    return $coils
}

proc spiral::coil_of {coils name path} {
    if {![dict exists $coils $name]} {
        fail "no coil $name in $path"
    }
    return [dict get $coils $name]
}

# ------------------------------------------------------------------
# Centre lines of the drawn coil
# ------------------------------------------------------------------

# The PCell's own arithmetic for each turn
# Turn 0 is the innermost. Each turn's inner flat-to-flat grows by
# 2 (s + w + 0.01) um, and its bottom run sits w + s lower than the last.
proc spiral::pcell_turns {coil} {
    variable pcell_step
    set w  [dict get $coil width]
    set s  [dict get $coil space]
    set d  [dict get $coil diameter]
    set n  [dict get $coil turns]
    set g  $pcell_step
    set var [expr {1.0 + sqrt(2.0)}]

    set x_cross [grid_fix [expr {$w / sqrt(2.0) + $s / 2.0}]]
    set d_via   [expr {[grid_fix [expr {$s * 0.4143}]] + $g}]
    set d1_via  [expr {[grid_fix [expr {$w * 0.4143}]] + $g}]
    set x_via   [expr {$x_cross + $d_via + $g}]
    set y2      [expr {$n * $w + ($n - 1) * $s + 30.0 - $w}]
    if {$n == 2} {
        set x_lead [expr {$w + $s}]
    } else {
        set x_lead [expr {$x_via + $s + 1.5 * $w}]
    }

    set turns {}
    for {set i 0} {$i < $n} {incr i} {
        set lat     [expr {[grid_fix [expr {$d / (2.0 * $var)}]] * 2.0}]
        set cateta  [expr {($d - $lat) / 2.0}]
        lappend turns [dict create \
            bottom [expr {$y2 + $w / 2.0}] \
            top    [expr {$y2 + 1.5 * $w + $d}] \
            side   [expr {$d / 2.0 + $w / 2.0}] \
            corner [expr {$lat / 2.0 + $d1_via / 2.0}] \
            low    [expr {$y2 + $w + $cateta - $d1_via / 2.0}] \
            high   [expr {$y2 + $w + $lat + $cateta + $d1_via / 2.0}] \
            inner  $d \
            outer  [expr {$d + 2.0 * $w}]]
        set y2 [expr {$y2 - $w - $s}]
        set d  [expr {$d + 2.0 * ($s + $w + $g)}]
    }
    return [dict create w $w s $s g $g x_via $x_via x_lead $x_lead turns $turns]
}

# Half-turn corners, bottom to top, on side -1 (left) or 1 (right)
proc spiral::half_turn {turn side} {
    return [list \
        [expr {$side * [dict get $turn corner]}] [dict get $turn bottom] \
        [expr {$side * [dict get $turn side]}]   [dict get $turn low] \
        [expr {$side * [dict get $turn side]}]   [dict get $turn high] \
        [expr {$side * [dict get $turn corner]}] [dict get $turn top]]
}

# Corner points of one half from its pin to the centre tap
# Each point carries the layer of the piece that starts at it. Half A
# starts on the left, half B on the right, and each turn is on the other
# side of the last. The crossovers are not mirror images: the top ones
# are TopMetal2 in half A and TopMetal1 in half B, the bottom ones the
# other way round, and each TopMetal1 run ends at the centre of its via
# array.
proc spiral::half_points {geometry half} {
    dict with geometry {}
    set n     [llength $turns]
    set start [expr {$half eq "A" ? -1.0 : 1.0}]

    set points {}
    lappend points [list [expr {$start * $x_lead}] 0.0 TopMetal1]
    lappend points [list [expr {$start * $x_lead}] [dict get [lindex $turns 0] bottom] TopMetal2]

    for {set i 0} {$i < $n} {incr i} {
        set turn    [lindex $turns $i]
        set side    [expr {$i % 2 ? -$start : $start}]
        set corners [half_turn $turn $side]
        if {$i % 2} {
            # Odd turns run top to bottom
            set corners [concat {*}[lreverse [lmap {x y} $corners {list $x $y}]]]
        }
        foreach {x y} $corners {
            lappend points [list $x $y TopMetal2]
        }
        if {$i == $n - 1} {
            break
        }

        set next [lindex $turns [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set from [dict get $turn top]
            set to   [dict get $next top]
            if {$half eq "A"} {
                lappend points [list [expr {-($w + $s - $g) / 2.0}] $from TopMetal2]
                lappend points [list [expr {($w + $s + 5.0 * $g) / 2.0}] $to TopMetal2]
            } else {
                lappend points [list [expr {$x_via + $w / 2.0}] $from TopMetal1]
                lappend points [list [expr {($w + $s + 2.0 * $g) / 2.0}] $from TopMetal1]
                lappend points [list [expr {-($w + $s + 2.0 * $g) / 2.0}] $to TopMetal1]
                lappend points [list [expr {-($x_via + $w / 2.0)}] $to TopMetal2]
            }
        } else {
            set from [dict get $turn bottom]
            set to   [dict get $next bottom]
            if {$half eq "A"} {
                lappend points [list [expr {$x_via + $g + $w / 2.0}] $from TopMetal1]
                lappend points [list [expr {($w + $s - $g) / 2.0}] $from TopMetal1]
                lappend points [list [expr {-($w + $s + $g) / 2.0}] $to TopMetal1]
                lappend points [list [expr {-($x_via + $w / 2.0)}] $to TopMetal2]
            } else {
                lappend points [list [expr {-($w + $s - $g) / 2.0}] $from TopMetal2]
                lappend points [list [expr {($w + $s + $g) / 2.0}] $to TopMetal2]
            }
        }
    }
    lappend points [list 0.0 [dict get [lindex $turns end] bottom] {}]
    return $points
}

# Centre-line segments from LA through the centre tap to LB
# Each entry is x1 y1 x2 y2 width layer half. The centre tap's own stub
# carries no differential current and is left out.
proc spiral::segments {coil} {
    set geometry [pcell_turns $coil]
    set w [dict get $geometry w]

    set result {}
    foreach half {A B} {
        set pieces {}
        set points [half_points $geometry $half]
        foreach start [lrange $points 0 end-1] stop [lrange $points 1 end] {
            lassign $start x1 y1 layer
            lassign $stop  x2 y2
            if {abs($x2 - $x1) < 1e-9 && abs($y2 - $y1) < 1e-9} {
                continue
            }
            lappend pieces [list $x1 $y1 $x2 $y2 $w $layer $half]
        }

        # Half B is walked from LB, so it is turned round to follow the current
        if {$half eq "B"} {
            set pieces [lmap piece [lreverse $pieces] {
                lassign $piece x1 y1 x2 y2 width layer
                list $x2 $y2 $x1 $y1 $width $layer B
            }]
        }
        lappend result {*}$pieces
    }
    return $result
}

# ------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------

proc spiral::asinh {x} {
    if {$x < 0} {
        return [expr {-log(-$x + sqrt($x * $x + 1.0))}]
    }
    return [expr {log($x + sqrt($x * $x + 1.0))}]
}

# Gauss-Legendre nodes and weights on 0..1
proc spiral::gauss_nodes {count} {
    variable pi
    set nodes {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {cos($pi * ($i - 0.25) / ($count + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set p0 1.0
            set p1 $x
            for {set k 2} {$k <= $count} {incr k} {
                set p2 [expr {((2.0 * $k - 1.0) * $x * $p1 - ($k - 1.0) * $p0) / $k}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$count * ($x * $p1 - $p0) / ($x * $x - 1.0)}]
            set shift [expr {$p1 / $slope}]
            set x     [expr {$x - $shift}]
            if {abs($shift) < 1e-15} {
                break
            }
        }
        lappend nodes [expr {(1.0 - $x) / 2.0}] [expr {1.0 / ((1.0 - $x * $x) * $slope * $slope)}]
    }
    return $nodes
}

namespace eval spiral {
    variable quadrature [gauss_nodes 48]
}

# Greenhouse's self inductance of a rectangular bar, lengths in um
proc spiral::self_inductance {length width thickness} {
    variable mu0
    variable pi
    set sum [expr {$width + $thickness}]
    return [expr {$mu0 / (2.0 * $pi) * $length * 1e-6
                  * (log(2.0 * $length / $sum) + 0.50049 + $sum / (3.0 * $length))}]
}

# Filament of a segment: start, unit direction and length, in um
proc spiral::filament {segment} {
    variable metals
    lassign $segment x1 y1 x2 y2 width layer
    set z [dict get $metals $layer height]
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    if {!($length > 0)} {
        fail "segment $x1 $y1 $x2 $y2 has no length"
    }
    return [list [list $x1 $y1 $z] \
        [list [expr {($x2 - $x1) / $length}] [expr {($y2 - $y1) / $length}] 0.0] $length]
}

# Greenhouse's geometric mean distance of two equal bars side by side
proc spiral::side_gmd {distance width} {
    set ratio [expr {($distance / $width) ** 2}]
    set sum 0.0
    foreach divisor {12.0 60.0 168.0 360.0 660.0} {
        set sum   [expr {$sum + 1.0 / ($divisor * $ratio)}]
        set ratio [expr {$ratio * ($distance / $width) ** 2}]
    }
    return [expr {$distance * exp(-$sum)}]
}

# Second integral of 1/sqrt(u^2 + d^2)
proc spiral::parallel_term {u distance} {
    return [expr {$u * [asinh [expr {$u / $distance}]] - sqrt($u * $u + $distance * $distance)}]
}

# Integral of 1/R along a straight filament, seen from one point
# The two logarithm forms avoid the cancellation when the point lies
# close to the filament's own line.
proc spiral::line_integral {point start direction length} {
    lassign $point px py pz
    lassign $start ax ay az
    lassign $direction ux uy uz
    set dx [expr {$px - $ax}]
    set dy [expr {$py - $ay}]
    set dz [expr {$pz - $az}]
    set t  [expr {$dx * $ux + $dy * $uy + $dz * $uz}]
    set ra [expr {sqrt($dx * $dx + $dy * $dy + $dz * $dz)}]
    set rb [expr {sqrt(($dx - $length * $ux) ** 2 + ($dy - $length * $uy) ** 2
                       + ($dz - $length * $uz) ** 2)}]
    set rho2 [expr {max(0.0, $ra * $ra - $t * $t)}]
    if {$t > $length} {
        return [expr {log(($ra + $t) / ($rb + $t - $length))}]
    }
    if {$t <= 0} {
        return [expr {log(($length - $t + $rb) / ($ra - $t))}]
    }
    if {$rho2 == 0} {
        fail "two segments of the coil cross"
    }
    return [expr {log(($length - $t + $rb) * ($ra + $t) / $rho2)}]
}

# Mutual inductance of two segments, signed by their directions
# Parallel segments use the closed form with Greenhouse's distance, and
# collinear ones the distance of a bar to itself. Other pairs are
# integrated by Neumann's formula: along one filament in closed form,
# along the other by Gauss-Legendre on a cosine map, which takes the
# logarithmic end-point singularity of a shared corner.
proc spiral::mutual_inductance {first second} {
    variable mu0
    variable pi
    variable metals
    variable quadrature

    lassign [filament $first]  start1 direction1 length1
    lassign [filament $second] start2 direction2 length2
    set cosine [expr {[lindex $direction1 0] * [lindex $direction2 0]
                      + [lindex $direction1 1] * [lindex $direction2 1]}]
    set cross  [expr {[lindex $direction1 0] * [lindex $direction2 1]
                      - [lindex $direction1 1] * [lindex $direction2 0]}]
    if {abs($cosine) < 1e-12} {
        return 0.0
    }

    if {abs($cross) < 1e-12} {
        set ux [lindex $direction1 0]
        set uy [lindex $direction1 1]
        set dx [expr {[lindex $start2 0] - [lindex $start1 0]}]
        set dy [expr {[lindex $start2 1] - [lindex $start1 1]}]
        set dz [expr {[lindex $start2 2] - [lindex $start1 2]}]
        set c  [expr {$dx * $ux + $dy * $uy}]
        set e  [expr {$c + $cosine * $length2}]
        set distance [expr {sqrt(($dx * $uy - $dy * $ux) ** 2 + $dz * $dz)}]

        set width1 [lindex $first 4]
        set width2 [lindex $second 4]
        if {$distance < 1e-6} {
            set thickness [expr {([dict get $metals [lindex $first 5] thickness]
                                  + [dict get $metals [lindex $second 5] thickness]) / 2.0}]
            set distance [expr {0.2235 * (($width1 + $width2) / 2.0 + $thickness)}]
        } elseif {$dz == 0 && $width1 == $width2 && $distance > $width1} {
            set distance [side_gmd $distance $width1]
        }
        set sum [expr {[parallel_term [expr {$length1 - $c}] $distance]
                       - [parallel_term $c $distance]
                       - [parallel_term [expr {$length1 - $e}] $distance]
                       + [parallel_term $e $distance]}]
        return [expr {$mu0 / (4.0 * $pi) * $sum * 1e-6}]
    }

    lassign $start1 x1 y1 z1
    lassign $direction1 ux uy
    set sum 0.0
    foreach {node weight} $quadrature {
        set along [expr {$length1 * (1.0 - cos($pi * $node)) / 2.0}]
        set scale [expr {$length1 * $pi / 2.0 * sin($pi * $node)}]
        set point [list [expr {$x1 + $along * $ux}] [expr {$y1 + $along * $uy}] $z1]
        set sum [expr {$sum + $weight * $scale * [line_integral $point $start2 $direction2 $length2]}]
    }
    return [expr {$mu0 / (4.0 * $pi) * $cosine * $sum * 1e-6}]
}

proc spiral::segment_self {segment} {
    variable metals
    lassign [filament $segment] start direction length
    return [self_inductance $length [lindex $segment 4] [dict get $metals [lindex $segment 5] thickness]]
}

# Greenhouse sum along one path
proc spiral::path_inductance {segments} {
    set total 0.0
    foreach first $segments {
        set total [expr {$total + [segment_self $first]}]
        foreach second $segments {
            if {$first ne $second} {
                set total [expr {$total + [mutual_inductance $first $second]}]
            }
        }
    }
    return $total
}

# Greenhouse sum over the two halves
# Returns the inductance of each half, their mutual inductance, k and
# the differential inductance LA to LB, in H.
proc spiral::greenhouse {segments} {
    set totals [dict create AA 0.0 BB 0.0 AB 0.0]
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $segments $i]
        set half1 [lindex $first 6]
        dict set totals $half1$half1 [expr {[dict get $totals $half1$half1] + [segment_self $first]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $segments $j]
            set half2  [lindex $second 6]
            set key    [join [lsort [list $half1 $half2]] ""]
            set factor [expr {$half1 eq $half2 ? 2.0 : 1.0}]
            dict set totals $key [expr {[dict get $totals $key]
                                        + $factor * [mutual_inductance $first $second]}]
        }
    }
    set la  [dict get $totals AA]
    set lb  [dict get $totals BB]
    set mab [dict get $totals AB]
    return [dict create la $la lb $lb mab $mab k [expr {$mab / sqrt($la * $lb)}] \
        ldiff [expr {$la + $lb + 2.0 * $mab}]]
}

# Current-sheet expression for an octagonal spiral (Mohan et al.)
# din is the inner flat-to-flat of the inner turn and dout the outer
# flat-to-flat of the outer turn, as drawn by the PCell.
proc spiral::current_sheet {coil} {
    variable mu0
    variable sheet_coefficients
    dict with sheet_coefficients {}
    set turns [dict get [pcell_turns $coil] turns]
    set din   [dict get [lindex $turns 0] inner]
    set dout  [dict get [lindex $turns end] outer]
    set n     [llength $turns]
    set davg  [expr {($din + $dout) / 2.0}]
    set rho   [expr {($dout - $din) / ($dout + $din)}]
    return [expr {$mu0 * $n * $n * $davg * 1e-6 * $c1 / 2.0
                  * (log($c2 / $rho) + $c3 * $rho + $c4 * $rho * $rho)}]
}

# ------------------------------------------------------------------
# Leaf, shield check, manifest and Magic netlist
# ------------------------------------------------------------------

# Description of the drawn leaf, written by layout/spiral/spiral.py
proc spiral::read_leaf {directory name coil} {
    set path  [file join $directory $name.tcl]
    set leaf  [read_pairs $path "leaf description"]
    set where "leaf $path"
    require $leaf {coil cell width space diameter turns footprint bbox pins tm2_area
        tm2_perimeter tm1_area tm1_perimeter tm2_over_tm1 crossing_area vias} $where

    if {[dict get $leaf coil] ne $name} {
        fail "$where: describes coil [dict get $leaf coil], not $name"
    }
    foreach key {width space diameter} {
        set value [number [dict get $leaf $key] "$where $key" positive]
        if {abs($value - [dict get $coil $key]) > 1e-6} {
            fail "$where: $key $value differs from the coil dictionary's [dict get $coil $key]"
        }
    }
    if {[dict get $leaf turns] ne [dict get $coil turns]} {
        fail "$where: turns [dict get $leaf turns] differs from the coil dictionary's\
            [dict get $coil turns]"
    }

    set values [dict create]
    foreach key {tm2_area tm2_perimeter tm1_area tm1_perimeter} {
        dict set values $key [number [dict get $leaf $key] "$where $key" positive]
    }
    foreach key {tm2_over_tm1 crossing_area} {
        dict set values $key [number [dict get $leaf $key] "$where $key" nonnegative]
    }
    if {[dict get $values tm2_over_tm1] > min([dict get $values tm2_area],
                                              [dict get $values tm1_area]) + 1e-6} {
        fail "$where: tm2_over_tm1 is larger than the TopMetal1 or TopMetal2 area"
    }
    if {[dict get $values crossing_area] > [dict get $values tm2_over_tm1] + 1e-6} {
        fail "$where: crossing_area is larger than tm2_over_tm1"
    }
    set vias [dict get $leaf vias]
    if {![string is integer -strict $vias] || $vias < 1} {
        fail "$where: vias \"$vias\" is no count"
    }

    set footprint [dict get $leaf footprint]
    if {[catch {llength $footprint} count] || $count < 6 || $count % 2} {
        fail "$where: footprint needs three or more x y points"
    }
    set points [lmap value $footprint {number $value "$where footprint"}]
    dict set values footprint_area [polygon_area $points]
    if {!([dict get $values footprint_area] > 0)} {
        fail "$where: footprint encloses no area"
    }
    dict set values cell [dict get $leaf cell]
    return $values
}

proc spiral::polygon_area {points} {
    set sum 0.0
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set sum [expr {$sum + [lindex $points [expr {2 * $i}]] * [lindex $points [expr {2 * $j + 1}]]
                       - [lindex $points [expr {2 * $j}]] * [lindex $points [expr {2 * $i + 1}]]}]
    }
    return [expr {abs($sum) / 2.0}]
}

# Output of checks/shield.py
# Returns, for each footprint index, its coverage as a fraction, its
# stripe count and its closed loops as area and perimeter pairs in um.
proc spiral::read_shield {path} {
    set text [read_text $path "shield check output"]

    set footprints [dict create]
    set loops      [dict create]
    set number     0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            footprint {
                if {[llength $words] != 10 || [lmap {key value} $words {set key}]
                        ne {footprint coverage_pct stripes joins loops}} {
                    fail "$where: cannot read footprint line"
                }
                lassign $words - index - coverage - stripes - joins - count
                foreach value [list $index $stripes $joins $count] {
                    if {![string is integer -strict $value] || $value < 0} {
                        fail "$where: \"$value\" is no count"
                    }
                }
                set coverage [number $coverage "$where coverage_pct"]
                if {$coverage < 0 || $coverage > 100} {
                    fail "$where: coverage $coverage % is outside 0 to 100"
                }
                if {[dict exists $footprints $index]} {
                    fail "$where: footprint $index given twice"
                }
                dict set footprints $index [dict create coverage [expr {$coverage / 100.0}] \
                    stripes $stripes count $count]
            }
            loop {
                if {[llength $words] != 8 || [lmap {key value} $words {set key}]
                        ne {loop footprint area_um2 perimeter_um}} {
                    fail "$where: cannot read loop line"
                }
                lassign $words - - - index - area - perimeter
                if {![string is integer -strict $index]} {
                    fail "$where: \"$index\" is no footprint index"
                }
                set area      [number $area "$where area_um2" positive]
                set perimeter [number $perimeter "$where perimeter_um" positive]
                if {$perimeter ** 2 < 4.0 * acos(-1.0) * $area * (1.0 - 1e-6)} {
                    fail "$where: perimeter $perimeter um cannot enclose $area um2"
                }
                dict lappend loops $index [list $area $perimeter]
            }
            shield_pieces {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]]} {
                    fail "$where: cannot read shield_pieces line"
                }
            }
            shield_violations {
                if {[llength $words] != 3 || [lindex $words 1] ne "="
                        || ![string is integer -strict [lindex $words 2]]} {
                    fail "$where: cannot read shield_violations line"
                }
            }
            default {
                fail "$where: cannot read line starting \"[lindex $words 0]\""
            }
        }
    }

    dict for {index entry} $footprints {
        set found [expr {[dict exists $loops $index] ? [llength [dict get $loops $index]] : 0}]
        if {$found != [dict get $entry count]} {
            fail "$path: footprint $index counts [dict get $entry count] loops, $found are listed"
        }
        dict set footprints $index loops [expr {$found ? [dict get $loops $index] : {}}]
    }
    dict for {index entry} $loops {
        if {![dict exists $footprints $index]} {
            fail "$path: loop on footprint $index, which has no footprint line"
        }
    }
    return $footprints
}

# Cell manifest: coils, shield and tank leads
proc spiral::read_manifest {path cell coils coils_path} {
    set manifest [read_pairs $path manifest]
    set where    "manifest $path"
    require $manifest {cell coils shield leads} $where
    if {[dict get $manifest cell] ne $cell} {
        fail "$where: describes cell [dict get $manifest cell], not $cell"
    }

    set entries {}
    set names   {}
    if {[catch {llength [dict get $manifest coils]} count] || !$count} {
        fail "$where: lists no coil"
    }
    foreach entry [dict get $manifest coils] {
        dictionary $entry "$where coil"
        require $entry {name coil la lb lc sub footprint_index} "$where coil"
        set name [dict get $entry name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "$where: coil name \"$name\" cannot name an instance"
        }
        if {$name in $names} {
            fail "$where: coil $name listed twice"
        }
        lappend names $name
        coil_of $coils [dict get $entry coil] $coils_path
        if {![string is integer -strict [dict get $entry footprint_index]]} {
            fail "$where: coil $name footprint_index is no count"
        }
        lappend entries $entry
    }

    set shield [dict get $manifest shield]
    if {$shield ne "none"} {
        dictionary $shield "$where shield"
        require $shield {net stripe} "$where shield"
        dict set shield stripe [number [dict get $shield stripe] "$where shield stripe" positive]
    }

    set leads {}
    if {[catch {llength [dict get $manifest leads]}]} {
        fail "$where: leads is no list"
    }
    foreach lead [dict get $manifest leads] {
        dictionary $lead "$where lead"
        require $lead {coil layer length width spacing} "$where lead"
        if {[dict get $lead coil] ni $names} {
            fail "$where: lead on coil [dict get $lead coil], which is not listed"
        }
        if {[dict get $lead layer] ni {TopMetal1 TopMetal2}} {
            fail "$where: lead on [dict get $lead layer]; leads are TopMetal1 or TopMetal2 only"
        }
        foreach key {length width spacing} {
            dict set lead $key [number [dict get $lead $key] "$where lead $key" positive]
        }
        lappend leads $lead
    }
    return [dict create coils $entries shield $shield leads $leads]
}

# Magic's netlist of the cell with the pins-only stand-in
# Only capacitors may sit between the .subckt line and .ends, because
# the model's elements are added to them and nothing else of Magic's
# may stand for the coil.
proc spiral::read_magic {path cell} {
    set text [read_text $path "Magic netlist"]

    set lines   [split [string trimright $text \n] \n]
    set records {}
    set number  0
    foreach line $lines {
        incr number
        set body [string trim [regsub {\$.*$} $line ""]]
        if {$body eq "" || [string index $body 0] eq "*"} {
            continue
        }
        if {[string index $body 0] eq "+"} {
            if {![llength $records]} {
                fail "$path:$number: continuation with no line before it"
            }
            lset records end 1 "[lindex $records end 1] [string range $body 1 end]"
            continue
        }
        lappend records [list $number $body]
    }

    set ports {}
    set nets  [dict create]
    set elements {}
    set inner {}
    set ends  ""
    set state before
    foreach record $records {
        lassign $record number body
        set words [regexp -all -inline {\S+} $body]
        set first [string tolower [lindex $words 0]]
        set where "$path:$number"
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                fail "$where: a second .subckt"
            }
            if {[lindex $words 1] ne $cell} {
                fail "$where: subcircuit [lindex $words 1], not $cell"
            }
            set ports [lrange $words 2 end]
            foreach port $ports {
                if {[string first = $port] >= 0} {
                    fail "$where: subcircuit parameters are not expected"
                }
                dict set nets $port 1
            }
            set state inside
        } elseif {$first eq ".ends"} {
            if {$state ne "inside"} {
                fail "$where: .ends with no .subckt"
            }
            set ends  $number
            set state after
        } elseif {$first eq ".end"} {
            break
        } elseif {$state ne "inside"} {
            fail "$where: \"[lindex $words 0]\" outside the subcircuit"
        } elseif {[string index $first 0] ne "c"} {
            fail "$where: element [lindex $words 0] is no capacitor; the stand-in's\
                netlist holds capacitors only"
        } elseif {[llength $words] != 4 || [catch {spice_value [lindex $words 3]}]} {
            fail "$where: cannot read capacitor [lindex $words 0]"
        } else {
            foreach net [lrange $words 1 2] {
                if {$net ni $ports} {
                    lappend inner [list $where [lindex $words 0] $net]
                }
            }
            lappend elements [lindex $words 0]
            dict set nets [lindex $words 1] 1
            dict set nets [lindex $words 2] 1
        }
    }
    if {$state ne "after"} {
        fail "$path: no subcircuit $cell closed by .ends"
    }
    return [dict create lines $lines ports $ports nets [dict keys $nets] elements $elements \
        inner $inner ends $ends]
}

proc spiral::spice_value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa letters]} {
        error "cannot read value \"$text\""
    }
    set letters [string tolower $letters]
    foreach {prefix scale} $scales {
        if {[string first $prefix $letters] == 0} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$letters ne ""} {
        error "unknown scale in \"$text\""
    }
    return [expr {double($mantissa)}]
}

# ------------------------------------------------------------------
# Element values
# ------------------------------------------------------------------

# Effective sheet resistance of a layer at the design frequency
# rho (T) t over the skin depth times (1 - exp(-t / delta)), the form the
# subcircuit evaluates.
proc spiral::skin_sheet {layer sheet_27 temp_c frequency} {
    variable metals
    variable mu0
    variable pi
    set thickness [expr {[dict get $metals $layer thickness] * 1e-6}]
    set rho   [expr {$sheet_27 * $thickness * (1.0 + [dict get $metals $layer tc1] * ($temp_c - 27.0))}]
    set delta [expr {sqrt($rho / ($pi * $frequency * $mu0))}]
    return [expr {$rho / ($delta * (1.0 - exp(-$thickness / $delta)))}]
}

# R of one half at a corner, the twin of the subcircuit's expression
proc spiral::half_resistance {values rs_tm2 rs_tm1 temp_c} {
    variable f0
    foreach key {sq_tm2 sq_tm1} {
        if {![dict exists $values $key]} {
            fail "model values hold no $key"
        }
    }
    set frequency [expr {[dict exists $values f0] ? [dict get $values f0] : $f0}]
    return [expr {[dict get $values sq_tm2] * [skin_sheet TopMetal2 $rs_tm2 $temp_c $frequency]
                  + [dict get $values sq_tm1] * [skin_sheet TopMetal1 $rs_tm1 $temp_c $frequency]}]
}

# Coverage mix of an unshielded and a shielded value
proc spiral::mix {coverage unshielded shielded} {
    return [expr {(1.0 - $coverage) * $unshielded + $coverage * $shielded}]
}

# Oxide capacitance of the whole coil, unshielded and shielded, in F
proc spiral::oxide {leaf} {
    variable caps
    dict with leaf {}
    set tm2_alone [expr {$tm2_area - $tm2_over_tm1}]
    set result {}
    foreach {kind tm2 tm1} {unshielded tm2_sub tm1_sub shielded tm2_metal1 tm1_metal1} {
        dict set result $kind [expr {1e-18 * (
            [dict get $caps $tm2 area] * $tm2_alone + [dict get $caps $tm2 edge] * $tm2_perimeter
            + [dict get $caps $tm1 area] * $tm1_area + [dict get $caps $tm1 edge] * $tm1_perimeter)}]
    }
    return $result
}

# Cs between LA and LB
# In a two-turn coil every TopMetal1 to TopMetal2 overlap joins points
# half the differential voltage apart: a lead at LA or LB under the turn
# next to the centre tap, or the two crossovers, each half-way along its
# half. Its charge energy is that of a quarter of its capacitance across
# the whole differential voltage. More turns are taken the same way.
proc spiral::series_capacitance {leaf} {
    variable caps
    return [expr {[dict get $leaf crossing_area] * [dict get $caps tm2_tm1 area] * 1e-18 / 4.0}]
}

# Rsi and Csi of one port under the unshielded part (Yue and Wong)
proc spiral::substrate {area_um2} {
    variable substrate_rho
    variable substrate_depth
    variable eps_si
    set area  [expr {$area_um2 * 1e-12}]
    set depth [expr {$substrate_depth * 1e-6}]
    return [dict create r [expr {$substrate_rho * $depth / $area}] c [expr {$eps_si * $area / $depth}]]
}

# Loop inductance of a lead pair and the squares of one lead
proc spiral::lead_pair {layer length width spacing} {
    set distance [expr {$width + $spacing}]
    set pair [list \
        [list 0.0 0.0 $length 0.0 $width $layer A] \
        [list $length $distance 0.0 $distance $width $layer B]]
    return [dict create l [dict get [greenhouse $pair] ldiff] squares [expr {$length / $width}]]
}

# Inductance and resistance of one shield loop
# The hole is taken as the rectangle of its area and perimeter (a square
# where no rectangle fits) and the loop's current as running on the
# centre of the stripe around it.
proc spiral::shield_loop {area perimeter stripe} {
    variable metals
    set half [expr {$perimeter / 4.0}]
    set root [expr {$half * $half - $area}]
    set root [expr {$root > 0 ? sqrt($root) : 0.0}]
    set a [expr {$half + $root + $stripe}]
    set b [expr {$half - $root + $stripe}]
    set loop [list \
        [list 0.0 0.0 $a 0.0 $stripe Metal1] [list $a 0.0 $a $b $stripe Metal1] \
        [list $a $b 0.0 $b $stripe Metal1] [list 0.0 $b 0.0 0.0 $stripe Metal1]]
    return [dict create l [path_inductance $loop] \
        r [expr {[dict get $metals Metal1 sheet] * 2.0 * ($a + $b) / $stripe}]]
}

# Mean turn area of the coil, the octagon at the mean flat-to-flat
proc spiral::mean_turn_area {coil} {
    set turns [dict get [pcell_turns $coil] turns]
    set davg [expr {([dict get [lindex $turns 0] inner] + [dict get [lindex $turns end] outer]) / 2.0}]
    return [expr {2.0 * (sqrt(2.0) - 1.0) * $davg * $davg}]
}

# One secondary for the shield's closed loops
# A loop takes the coil's flux in the share of its area to the mean
# turn's, and a turn links 1/n of the differential inductance, so
# Mp = L share / n. Several loops become one secondary with the sum of
# their Mp^2, whose Lp and Rp give the summed reflected impedance of
# equation 5 exactly at the design frequency.
proc spiral::secondary {coil ldiff loops stripe} {
    variable pi
    variable f0
    if {![llength $loops]} {
        return [dict create lsec 1e-9 rsec 1.0 mdiff 0.0]
    }
    set omega [expr {2.0 * $pi * $f0}]
    set n     [dict get $coil turns]
    set turn  [mean_turn_area $coil]
    set m2    0.0
    set zre   0.0
    set zim   0.0
    foreach loop $loops {
        lassign $loop area perimeter
        set terms [shield_loop $area $perimeter $stripe]
        set mp [expr {$ldiff * min($area, $turn) / $turn / $n}]
        set rp [dict get $terms r]
        set xp [expr {$omega * [dict get $terms l]}]
        set scale [expr {($omega * $mp) ** 2 / ($rp * $rp + $xp * $xp)}]
        set zre [expr {$zre + $scale * $rp}]
        set zim [expr {$zim - $scale * $xp}]
        set m2  [expr {$m2 + $mp * $mp}]
    }
    set magnitude [expr {$zre * $zre + $zim * $zim}]
    set factor [expr {$omega * $omega * $m2 / $magnitude}]
    return [dict create lsec [expr {-$factor * $zim / $omega}] rsec [expr {$factor * $zre}] \
        mdiff [expr {sqrt($m2)}]]
}

# Every value of one coil instance
# coverage is a fraction, loops a list of area and perimeter pairs, leads
# the manifest's lead entries of this coil, stripes and stripe the
# shield's count and width.
proc spiral::coil_values {coil leaf coverage loops leads stripes stripe} {
    variable metals
    variable f0

    set w     [dict get $coil width]
    set ldiff [current_sheet $coil]
    set split [greenhouse [segments $coil]]
    set k     [dict get $split k]
    set lhalf [expr {$ldiff / (2.0 * (1.0 + $k))}]

    set squares [dict create \
        TopMetal2 [expr {[dict get $leaf tm2_area] / (2.0 * $w * $w)}] \
        TopMetal1 [expr {[dict get $leaf tm1_area] / (2.0 * $w * $w)}]]
    set llead 0.0
    foreach lead $leads {
        set pair [lead_pair [dict get $lead layer] [dict get $lead length] [dict get $lead width] \
            [dict get $lead spacing]]
        set llead [expr {$llead + [dict get $pair l] / 2.0}]
        dict set squares [dict get $lead layer] \
            [expr {[dict get $squares [dict get $lead layer]] + [dict get $pair squares]}]
    }
    set ldiff_lf [expr {2.0 * ($lhalf * (1.0 + $k) + $llead)}]

    set values [dict create \
        lhalf  $lhalf \
        kc     $k \
        sq_tm2 [dict get $squares TopMetal2] \
        sq_tm1 [dict get $squares TopMetal1] \
        llead  $llead \
        cs     [series_capacitance $leaf]]

    set loop_terms [secondary $coil $ldiff $loops $stripe]
    dict set values lsec [dict get $loop_terms lsec]
    dict set values rsec [dict get $loop_terms rsec]
    dict set values msec [expr {[dict get $loop_terms mdiff] / 2.0}]

    # The coil with its secondary must be a passive inductive system
    if {[dict get $loop_terms mdiff] > 0
            && [dict get $loop_terms lsec] * $ldiff_lf <= [dict get $loop_terms mdiff] ** 2} {
        fail "the shield loops couple more flux than the coil has; Lp\
            [format %.3g [dict get $loop_terms lsec]] H against Mp\
            [format %.3g [dict get $loop_terms mdiff]] H"
    }

    # Oxide, substrate and shield return at each port
    # A stripe gathers its charge all along its length and returns it at
    # the spine outside the footprint, so it acts through a third of its
    # resistance. The stripes are in parallel, and each pin sees them in
    # proportion to its share of the oxide.
    set oxide [oxide $leaf]
    set metal [expr {[dict get $leaf tm2_area] + [dict get $leaf tm1_area] - [dict get $leaf tm2_over_tm1]}]
    if {$coverage > 0 && $stripes < 1} {
        fail "the shield covers [format %.2f [expr {100.0 * $coverage}]] % of the footprint with no stripe"
    }
    if {$coverage > 0} {
        set length [expr {$coverage * [dict get $leaf footprint_area] / ($stripes * $stripe)}]
        set return_r [expr {[dict get $metals Metal1 sheet] * $length / $stripe / (3.0 * $stripes)}]
    }
    set ports {}
    foreach {port share} {la 0.25 lb 0.25 lc 0.5} {
        set entry [dict create \
            cox_u [expr {$share * (1.0 - $coverage) * [dict get $oxide unshielded]}] \
            cox_s [expr {$share * $coverage * [dict get $oxide shielded]}]]
        if {$coverage < 1} {
            set column [substrate [expr {$share * (1.0 - $coverage) * $metal}]]
            dict set entry rsi [dict get $column r]
            dict set entry csi [dict get $column c]
        }
        if {$coverage > 0} {
            dict set entry rpgs [expr {$return_r / $share}]
        }
        dict set ports $port $entry
    }

    return [dict create values $values ports $ports \
        figures [dict create \
            f0               $f0 \
            ldiff_lf         $ldiff_lf \
            ldiff_sheet      $ldiff \
            ldiff_greenhouse [dict get $split ldiff] \
            coverage         $coverage \
            loops            [llength $loops] \
            cox_unshielded   [dict get $oxide unshielded] \
            cox_shielded     [dict get $oxide shielded] \
            cox              [mix $coverage [dict get $oxide unshielded] [dict get $oxide shielded]]]]
}

# Q of the model's own elements at one frequency, with the secondary
proc spiral::series_q {values rs_tm2 rs_tm1 temp_c frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set lcoil [expr {[dict get $values lhalf] + [dict get $values llead]}]
    set l [expr {2.0 * ($lcoil + [dict get $values kc] * [dict get $values lhalf])}]
    set r [expr {2.0 * [half_resistance $values $rs_tm2 $rs_tm1 $temp_c]}]
    set mp [expr {2.0 * [dict get $values msec]}]
    if {$mp > 0} {
        set rp [dict get $values rsec]
        set xp [expr {$omega * [dict get $values lsec]}]
        set scale [expr {($omega * $mp) ** 2 / ($rp * $rp + $xp * $xp)}]
        set r [expr {$r + $scale * $rp}]
        set l [expr {$l - $scale * $xp / $omega}]
    }
    return [dict create l $l r $r q [expr {$omega * $l / $r}]]
}

# ------------------------------------------------------------------
# Own netlist
# ------------------------------------------------------------------

proc spiral::value {number} {
    return [format %.6g $number]
}

proc spiral::length_u {um} {
    return "[format %g $um]u"
}

# Lines of one coil: the inductor3 instance and its plain elements
proc spiral::coil_lines {entry coil model shield_net} {
    set name  [dict get $entry name]
    set la    [dict get $entry la]
    set lb    [dict get $entry lb]
    set lc    [dict get $entry lc]
    set sub   [dict get $entry sub]
    set values [dict get $model values]

    set lines {}
    lappend lines "* Coil $name, [dict get $entry coil]: model values from models/spiral.tcl"
    lappend lines "X$name $la $lc $lb $sub inductor3 w=[length_u [dict get $coil width]]\
        s=[length_u [dict get $coil space]] d=[length_u [dict get $coil diameter]]\
        nr_r=[dict get $coil turns]"
    set fields {}
    dict for {key number} $values {
        lappend fields "$key=[value $number]"
    }
    lappend lines "+ [join [lrange $fields 0 3] { }]"
    lappend lines "+ [join [lrange $fields 4 end] { }]"

    lappend lines "* Coil $name: oxide, substrate and shield return at each pin"
    foreach {port net} [list la $la lb $lb lc $lc] {
        set terms [dict get $model ports $port]
        if {[dict get $terms cox_u] > 0} {
            set node ${name}_${port}_si
            lappend lines "C${name}_ox_$port $net $node [value [dict get $terms cox_u]]"
            lappend lines "R${name}_si_$port $node $sub [value [dict get $terms rsi]]"
            lappend lines "C${name}_si_$port $node $sub [value [dict get $terms csi]]"
        }
        if {[dict get $terms cox_s] > 0} {
            set node ${name}_${port}_pgs
            lappend lines "C${name}_oxs_$port $net $node [value [dict get $terms cox_s]]"
            lappend lines "R${name}_pgs_$port $node $shield_net [value [dict get $terms rpgs]]"
        }
    }
    return $lines
}

proc spiral::option_values {arguments names} {
    variable usage
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set options [dict create]
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || $key ni $names} {
            fail $usage
        }
        dict set options $key $value
    }
    return $options
}

proc spiral::own {arguments} {
    variable usage
    set options [option_values $arguments {cell coils leaf shield manifest magic out}]
    foreach key {cell coils leaf shield manifest magic out} {
        if {![dict exists $options $key]} {
            fail $usage
        }
    }
    set cell        [dict get $options cell]
    set coils_path  [dict get $options coils]
    set leaf_dir    [dict get $options leaf]
    set shield_path [dict get $options shield]
    set magic_path  [dict get $options magic]
    set out         [dict get $options out]
    if {[file extension $out] ne ".spice"} {
        fail "-out $out must end in .spice"
    }
    set model_path "[file rootname $out].model"

    # A failed run leaves no netlist from an earlier one
    file delete -force $out $model_path

    set coils    [read_coils $coils_path]
    set found    [read_manifest [dict get $options manifest] $cell $coils $coils_path]
    set shield   [read_shield $shield_path]
    set magic    [read_magic $magic_path $cell]
    set ports    [dict get $magic ports]
    set nets     [dict get $magic nets]
    set elements [dict get $magic elements]
    set manifest_shield [dict get $found shield]

    set body   {}
    set models {}
    foreach entry [dict get $found coils] {
        set name [dict get $entry name]
        foreach key {la lb lc sub} {
            if {[dict get $entry $key] ni $ports} {
                fail "coil $name pin [dict get $entry $key] is no port of $cell in $magic_path"
            }
        }
        set index [dict get $entry footprint_index]
        if {![dict exists $shield $index]} {
            fail "$shield_path has no line for footprint $index of coil $name"
        }
        set cover [dict get $shield $index]
        set coverage [dict get $cover coverage]
        if {$manifest_shield eq "none"} {
            if {$coverage > 0} {
                fail "the manifest draws no shield, but the shield check finds\
                    [format %.2f [expr {100.0 * $coverage}]] % coverage on footprint $index"
            }
            set stripe 1.0
            set shield_net [dict get $entry sub]
        } else {
            set stripe [dict get $manifest_shield stripe]
            set shield_net [dict get $manifest_shield net]
            if {$shield_net ni $ports} {
                fail "shield net $shield_net is no port of $cell in $magic_path"
            }
        }

        set coil  [coil_of $coils [dict get $entry coil] $coils_path]
        set leaf  [read_leaf $leaf_dir [dict get $entry coil] $coil]
        set leads [lmap lead [dict get $found leads] {
            if {[dict get $lead coil] ne $name} continue
            set lead
        }]
        set model [coil_values $coil $leaf $coverage [dict get $cover loops] $leads \
            [dict get $cover stripes] $stripe]
        set lines [coil_lines $entry $coil $model $shield_net]

        # Generated names must be new to the cell
        foreach port {la lb lc} {
            foreach suffix {si pgs} {
                if {"${name}_${port}_$suffix" in $nets} {
                    fail "net ${name}_${port}_$suffix of $cell clashes with a generated node"
                }
            }
        }
        foreach line $lines {
            if {[string index $line 0] in {C R} && [lindex $line 0] in $elements} {
                fail "element [lindex $line 0] of $cell clashes with a generated element"
            }
        }

        # A capacitor to a net that is no port hangs on nothing else in
        # this netlist, such as Magic's substrate where no tap reaches it,
        # and would float in the simulation.
        foreach inner [dict get $magic inner] {
            lassign $inner where element net
            fail "$where: capacitor $element ends on $net, which is no port of $cell"
        }
        lappend body {*}$lines
        set entry [dict create coil [dict get $entry coil] \
            w [expr {[dict get $coil width] * 1e-6}] s [expr {[dict get $coil space] * 1e-6}] \
            d [expr {[dict get $coil diameter] * 1e-6}] nr_r [dict get $coil turns]]
        set entry [dict merge $entry [dict get $model values] [dict get $model figures]]
        dict for {port terms} [dict get $model ports] {
            dict for {key number} $terms {
                dict set entry ${key}_$port $number
            }
        }
        lappend models "X$name" [dict map {key number} $entry {
            if {[string is double -strict $number]} {
                set number [value $number]
            }
            set number
        }]
    }

    # Netlist: banner, Magic's lines, the coils before .ends
    set rule "* [string repeat - 66]"
    set netlist [list $rule "* [file tail $out]   Own netlist of $cell" $rule \
        "* Generated by models/spiral.tcl from $magic_path: Magic's" \
        "* capacitance with each coil's inductor3 instance and its oxide," \
        "* substrate and shield elements. Do not edit." ""]
    set ends [dict get $magic ends]
    set number 0
    foreach line [dict get $magic lines] {
        incr number
        if {$number == $ends} {
            lappend netlist {*}$body
        }
        lappend netlist $line
    }

    set model_lines [list "# generated by models/spiral.tcl for $cell; values in SI units"]
    foreach {key entry} $models {
        lappend model_lines [list $key $entry]
    }

    # Both files appear together or not at all
    foreach {path lines} [list $out $netlist $model_path $model_lines] {
        set channel [open $path.new w]
        puts $channel [join $lines \n]
        close $channel
    }
    file rename -force $out.new $out
    file rename -force $model_path.new $model_path
    return ""
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc spiral::figures {name arguments} {
    variable root
    set options [option_values $arguments {coils leaf coverage}]
    set coils_path [expr {[dict exists $options coils] ? [dict get $options coils]
                          : [file join $root layout spiral coils.tcl]}]
    if {![dict exists $options leaf]} {
        fail "figures needs -leaf DIR"
    }
    set coverage [expr {[dict exists $options coverage] ? [dict get $options coverage] : 0}]
    set coverage [number $coverage "-coverage"]
    if {$coverage < 0 || $coverage > 100} {
        fail "-coverage $coverage is outside 0 to 100"
    }
    set coils [read_coils $coils_path]
    set coil  [coil_of $coils $name $coils_path]
    set leaf  [read_leaf [dict get $options leaf] $name $coil]
    set model [coil_values $coil $leaf [expr {$coverage / 100.0}] {} {} 1 1.0]
    set values  [dict get $model values]
    set figures [dict get $model figures]

    set lines {}
    lappend lines "ldiff_nh = [format %.4f [expr {[dict get $figures ldiff_lf] * 1e9}]]"
    lappend lines "ldiff_greenhouse_nh = [format %.4f [expr {[dict get $figures ldiff_greenhouse] * 1e9}]]"
    lappend lines "lhalf_nh = [format %.4f [expr {[dict get $values lhalf] * 1e9}]]"
    lappend lines "k = [format %.4f [dict get $values kc]]"
    foreach {corner rs2 rs1 temp} {tt 0.011 0.018 27 slow 0.0145 0.021 125 fast 0.0075 0.015 -40} {
        lappend lines "rhalf_ohm_$corner = [format %.4f [half_resistance $values $rs2 $rs1 $temp]]"
        lappend lines "q10g_$corner = [format %.2f [dict get [series_q $values $rs2 $rs1 $temp 10e9] q]]"
    }
    lappend lines "cs_ff = [format %.3f [expr {[dict get $values cs] * 1e15}]]"
    lappend lines "cox_unshielded_ff = [format %.2f [expr {[dict get $figures cox_unshielded] * 1e15}]]"
    lappend lines "cox_ff = [format %.2f [expr {[dict get $figures cox] * 1e15}]]"
    return [join $lines \n]
}

proc spiral::main {arguments} {
    variable usage
    variable root
    set command [lindex $arguments 0]
    if {[catch {
        switch -- $command {
            segments {
                if {[llength $arguments] < 2} {
                    fail $usage
                }
                set options [option_values [lrange $arguments 2 end] {coils}]
                set path [expr {[dict exists $options coils] ? [dict get $options coils]
                                : [file join $root layout spiral coils.tcl]}]
                set coils [read_coils $path]
                set lines {}
                foreach piece [segments [coil_of $coils [lindex $arguments 1] $path]] {
                    lassign $piece x1 y1 x2 y2 width layer half
                    lappend lines [format "%.3f %.3f %.3f %.3f %.3f %s %s" \
                        $x1 $y1 $x2 $y2 $width $layer $half]
                }
                set output [join $lines \n]
            }
            figures {
                if {[llength $arguments] < 2} {
                    fail $usage
                }
                set output [figures [lindex $arguments 1] [lrange $arguments 2 end]]
            }
            own {
                set output [own [lrange $arguments 1 end]]
            }
            default {
                fail $usage
            }
        }
    } message failure]} {
        if {[lindex [dict get $failure -errorcode] 0] ne "SPIRAL"} {
            set message "[lindex [split [dict get $failure -errorinfo] \n] 0]"
        }
        puts stderr "spiral: $message"
        return 1
    }
    if {$output ne ""} {
        puts $output
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [spiral::main $::argv]
}
