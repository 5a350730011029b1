# ------------------------------------------------------------------
# drainriser.tcl   Drain column extension to the drain bus
# ------------------------------------------------------------------

# Origin at the column centre on the active edge, drawn upward over
# the gate strap and under the gate bus.
proc leaf::drainriser {} {
    set name "drainriser"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    lassign $mt::drain_bus bus_low bus_high
    set via_mid [expr {($bus_low + $bus_high) / 2.0}]

    mt::rect m1 -$mt::m1_half -0.10 $mt::m1_half [expr {$via_mid + 0.145}]
    mt::rect v1 -$mt::via_half [expr {$via_mid - 0.10}] $mt::via_half [expr {$via_mid + 0.10}]

    mt::finish_cell $name
    return $name
}
