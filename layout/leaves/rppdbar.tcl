# ------------------------------------------------------------------
# rppdbar.tcl   Straight rppd bar with a contact head at each end
# ------------------------------------------------------------------

# Origin at the body centre on its lower end. The body is 0.5 um wide
# (Rppd.a) and the contacts sit 0.2 um past each end of it (Rppd.c).
# Bars are joined in series by the tiler on Metal1.
proc leaf::rppdbar {length} {
    set name "rppdbar_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set half $mt::rppd_half
    set cut  [expr {$mt::cont / 2.0}]
    set top  $length

    # body
    mt::rect rppd -$half 0 $half $top

    # heads
    mt::rect poly -$half -$mt::rppd_head $half 0
    mt::rect poly -$half $top $half [expr {$top + $mt::rppd_head}]
    mt::rect pc -$cut -0.36 $cut -0.20
    mt::rect pc -$cut [expr {$top + 0.20}] $cut [expr {$top + 0.36}]

    # head metal
    mt::rect m1 -$mt::m1_head -0.45 $mt::m1_head -0.09
    mt::rect m1 -$mt::m1_head [expr {$top + 0.09}] $mt::m1_head [expr {$top + 0.45}]

    mt::finish_cell $name
    return $name
}
