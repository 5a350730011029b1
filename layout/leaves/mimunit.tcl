# ------------------------------------------------------------------
# mimunit.tcl   cap_cmim unit with both plates
# ------------------------------------------------------------------

# Origin at the MIM centre. The top plate contact is inset 0.2 um and
# carries TopMetal1 exactly over it. Metal5 surrounds the MIM by 0.6 um
# (MIM.c); the tiler extends it to the bottom-plate via, which must stay
# 0.81 um off the MIM (MIM.i).
proc leaf::mimunit {width length} {
    set name "mimunit_w[mt::tag $width]_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set x [expr {$width / 2.0}]
    set y [expr {$length / 2.0}]
    set surround 0.6
    set inset    0.2

    # bottom plate
    mt::rect m5 [expr {-$x - $surround}] [expr {-$y - $surround}] \
        [expr {$x + $surround}] [expr {$y + $surround}]

    # insulator and top plate contact
    mt::rect mimcap -$x -$y $x $y
    mt::rect mimcc [expr {-$x + $inset}] [expr {-$y + $inset}] \
        [expr {$x - $inset}] [expr {$y - $inset}]
    mt::rect m6 [expr {-$x + $inset}] [expr {-$y + $inset}] \
        [expr {$x - $inset}] [expr {$y - $inset}]

    mt::finish_cell $name
    return $name
}
