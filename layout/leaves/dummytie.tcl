# ------------------------------------------------------------------
# dummytie.tcl   Dummy gate tied to its outer column
# ------------------------------------------------------------------

# Origin at the dummy gate centre on the active edge, outer column to
# the left. The poly runs out of the active and is contacted under the
# outer column, so the dummy is shorted on every terminal.
proc leaf::dummytie {length} {
    set name "dummytie_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set gate   [expr {$length / 2.0}]
    set column [expr {-[mt::half_pitch $length]}]
    set pad    [expr {$mt::column_width / 2.0}]
    set cut    [expr {$mt::cont / 2.0}]

    # poly tail and pad
    mt::rect poly -$gate -$mt::strap_high $gate 0
    mt::rect poly [expr {$column - $pad}] -$mt::strap_high $gate -$mt::strap_low
    mt::rect pc [expr {$column - $cut}] [expr {-$mt::strap_low - 0.23}] \
        [expr {$column + $cut}] [expr {-$mt::strap_low - 0.07}]

    # metal1 up to the column
    mt::rect m1 [expr {$column - $mt::m1_half}] [expr {-$mt::strap_low - 0.28}] \
        [expr {$column + $mt::m1_half}] 0.10

    mt::finish_cell $name
    return $name
}
