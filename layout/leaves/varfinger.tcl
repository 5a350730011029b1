# ------------------------------------------------------------------
# varfinger.tcl   One sg13_hv_svaricap finger pair
# ------------------------------------------------------------------

# A MOS varactor in its own n-well: n+ diffusion (the cathode) under
# two poly gates of width by length. Gate a reaches up to the upper
# poly bar and gate b down to the lower bar, each 0.25 um short of the
# other bar, so abutted pairs form two interleaved combs over one
# active region. The leaf spans one pitch, 2 (length + 0.25), with
# gate a at x = 0.125 and the upper end of gate a at y = width. Both
# bars, their contacts and their Metal1 run across the whole pitch, so
# abutted leaves join them. The kit's LVS reads the gate length from the
# shortest inner edge of the gate, so the bars of the first and last
# pair of a varactor must stop at the outer gate edges (trim). The diffusion and the n-well also span the
# pitch; the well contacts are in the end leaf (varend). nBuLay is
# painted 0.1 um past the diffusion in every leaf, because Magic derives
# it cell by cell and leaves gaps at the leaf edges and slivers at the
# tabs otherwise.
#
# With tab set, a p+ tab passes under the middle of each bar and out
# of the n-well, as the substrate terminal of the device.
proc leaf::varfinger {width length {tab 0} {trim none}} {
    if {$trim ni {none left right both}} {
        error "varfinger trim must be none, left, right or both, got $trim"
    }
    set name "varfinger_w[mt::tag $width]_l[mt::tag $length]"
    append name [expr {$tab ? "_tab" : ""}] [expr {$trim eq "none" ? "" : "_$trim"}]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set geometry [leaf::var_geometry $width $length]
    dict with geometry {}

    # n-well and diffusion over the pitch
    mt::rect nwell 0 $well_low $pitch $well_high
    mt::rect nsd 0 $active_low $pitch $active_high
    mt::rect dnwell 0 $buried_low $pitch $buried_high

    # bars: poly over the diffusion edge is varactor gate too
    set bar_left  [expr {$trim in {left both} ? $a_left : 0}]
    set bar_right [expr {$trim in {right both} ? $b_left + $length : $pitch}]
    mt::rect poly $bar_left $width $bar_right $bar_high
    mt::rect poly $bar_left $bar_low $bar_right -$space
    mt::rect var $bar_left $width $bar_right $active_high
    mt::rect var $bar_left $active_low $bar_right -$space

    # gates
    mt::rect var $a_left 0 [expr {$a_left + $length}] $width
    mt::rect var $b_left -$space [expr {$b_left + $length}] \
        [expr {$width - $space}]

    # gate contacts along each gate, and the gate's Metal1 to its bar
    leaf::var_gate_contacts $a_left $length 0.08 [expr {$width - 0.01}]
    leaf::var_gate_contacts $b_left $length \
        [expr {-$space + 0.01}] [expr {$width - $space - 0.08}]
    set half_m1 0.13
    set a_mid [expr {$a_left + $length / 2.0}]
    set b_mid [expr {$b_left + $length / 2.0}]
    mt::rect m1 [expr {$a_mid - $half_m1}] 0.03 [expr {$a_mid + $half_m1}] \
        [expr {$width + 0.38}]
    mt::rect m1 [expr {$b_mid - $half_m1}] [expr {-$space - 0.38}] \
        [expr {$b_mid + $half_m1}] [expr {$width - $space - 0.03}]

    # bar contacts just past the diffusion, left out over a tab, and the
    # bar Metal1
    if {!$tab} {
        leaf::var_bar_contacts $pitch [expr {$width + 0.17}]
        leaf::var_bar_contacts $pitch [expr {-$space - 0.33}]
    }
    mt::rect m1 0 [expr {$width + 0.12}] $pitch [expr {$width + 0.38}]
    mt::rect m1 0 [expr {-$space - 0.38}] $pitch [expr {-$space - 0.12}]

    # substrate tabs: p+ from under each bar out past the n-well, which
    # the kit's LVS takes as the varactor's substrate terminal. Magic
    # grows their pSD 0.14 um into the gate, so the p+ part under the bar
    # stops 0.14 um short of where pSD must end (0.1 um off the diffusion).
    if {$tab} {
        set centre [expr {$pitch / 2.0}]
        set x1 [expr {$centre - 0.12}]
        set x2 [expr {$centre + 0.12}]
        mt::rect var  $x1 $active_high $x2 [expr {$width + 0.39}]
        mt::rect pvar $x1 [expr {$width + 0.39}] $x2 $bar_high
        mt::rect psd  $x1 $bar_high $x2 [expr {$bar_high + 0.41}]
        mt::rect var  $x1 [expr {-$space - 0.39}] $x2 $active_low
        mt::rect pvar $x1 $bar_low $x2 [expr {-$space - 0.39}]
        mt::rect psd  $x1 [expr {$bar_low - 0.41}] $x2 $bar_low
    }

    mt::finish_cell $name
    return $name
}

# Dimensions shared by the finger pair and the end leaf
proc leaf::var_geometry {width length} {
    if {$width < 3.74 || $width > 9.74} {
        error "svaricap width must be 3.74 to 9.74 um, got $width"
    }
    if {$length < 0.3 || $length > 0.8} {
        error "svaricap length must be 0.3 to 0.8 um, got $length"
    }
    set space 0.25
    set bar   0.5
    # the diffusion runs 0.15 um under each bar; the n-well passes it by
    # 0.1 um more than NW.e asks, for the n+ edge at the substrate tabs
    set under 0.15
    set well  [expr {$mt::well_encl + 0.1}]
    return [dict create \
        space       $space \
        pitch       [mt::snap [expr {2.0 * ($length + $space)}]] \
        a_left      [expr {$space / 2.0}] \
        b_left      [expr {$space / 2.0 + $length + $space}] \
        bar_high    [expr {$width + $bar}] \
        bar_low     [expr {-$space - $bar}] \
        active_high [expr {$width + $under}] \
        active_low  [expr {-$space - $under}] \
        buried_high [expr {$width + $under + 0.1}] \
        buried_low  [expr {-$space - $under - 0.1}] \
        well_high   [expr {$width + $under + $well}] \
        well_low    [expr {-$space - $under - $well}]]
}

# A column of gate contacts on a gate from y low to y high
proc leaf::var_gate_contacts {left length low high} {
    set cut   $mt::cont
    set space 0.18
    set count [expr {int(($high - $low + $space) / ($cut + $space))}]
    set used  [expr {$count * $cut + ($count - 1) * $space}]
    set y     [expr {$low + ($high - $low - $used) / 2.0}]
    set x     [expr {$left + ($length - $cut) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        mt::rect varc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        set y [expr {$y + $cut + $space}]
    }
}

# Bar contacts across one pitch, the lower edge at y
proc leaf::var_bar_contacts {pitch y} {
    set cut   $mt::cont
    set space 0.18
    set count [expr {int(($pitch - $space) / ($cut + $space))}]
    set used  [expr {$count * $cut + ($count - 1) * $space}]
    set x     [expr {($pitch - $used) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        mt::rect pc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        set x [expr {$x + $cut + $space}]
    }
}

# Well contact column at one end of a varactor. It spans x = -0.5 to 0,
# to be placed left of the first finger pair (mirrored at the right
# end). The diffusion carries a column of n+ contacts between the bars;
# their Metal1 is 0.21 um clear of the bar Metal1, which the leaf
# carries across its width so that the bars of a row join. A Metal2
# strip over the column leaves the row past both bars, for the tiler's
# cathode bus.
proc leaf::varend {width length} {
    set name "varend_w[mt::tag $width]_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set geometry [leaf::var_geometry $width $length]
    dict with geometry {}
    set end -0.5

    mt::rect nwell [expr {$end - $mt::well_encl}] $well_low 0 $well_high
    mt::rect nsd $end $active_low 0 $active_high
    mt::rect dnwell $end $buried_low 0 $buried_high

    # n+ contacts between the bars
    set low  0.10
    set high [expr {$width - $space - 0.10}]
    set cut   $mt::cont
    set gap   0.18
    set count [expr {int(($high - $low + $gap) / ($cut + $gap))}]
    set used  [expr {$count * $cut + ($count - 1) * $gap}]
    set y     [expr {$low + ($high - $low - $used) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        mt::rect nsc -0.42 $y -0.26 [expr {$y + $cut}]
        set y [expr {$y + $cut + $gap}]
    }
    mt::rect m1 -0.47 [expr {$low - 0.05}] -0.21 [expr {$high + 0.05}]
    mt::rect v1 -0.47 [expr {$low + 0.1}] -0.21 [expr {$high - 0.1}]
    mt::rect m2 -0.47 $bar_low -0.21 $bar_high

    # bar Metal1 across the column
    mt::rect m1 $end [expr {$width + 0.12}] 0 [expr {$width + 0.38}]
    mt::rect m1 $end [expr {-$space - 0.38}] 0 [expr {-$space - 0.12}]

    mt::finish_cell $name
    return $name
}
