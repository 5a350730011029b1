# ------------------------------------------------------------------
# gatehead.tcl   Poly contact and riser to the gate bus
# ------------------------------------------------------------------

# Drawn above a source column, origin at the column centre on the active
# edge. The tiler flips it to serve the lower side of the row.
proc leaf::gatehead {} {
    set name "gatehead"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set pad [expr {$mt::column_width / 2.0}]
    set cut [expr {$mt::cont / 2.0}]
    lassign $mt::gate_bus bus_low bus_high
    set via_mid [expr {($bus_low + $bus_high) / 2.0}]

    # poly pad and contact
    mt::rect poly -$pad $mt::strap_low $pad $mt::strap_high
    mt::rect pc -$cut [expr {$mt::strap_low + 0.07}] $cut [expr {$mt::strap_low + 0.23}]

    # riser
    mt::rect m1 -$mt::m1_half [expr {$mt::strap_low + 0.02}] $mt::m1_half [expr {$via_mid + 0.145}]
    mt::rect v1 -$mt::via_half [expr {$via_mid - 0.10}] $mt::via_half [expr {$via_mid + 0.10}]

    mt::finish_cell $name
    return $name
}
