# ------------------------------------------------------------------
# sdcolumn.tcl   Source or drain contact column
# ------------------------------------------------------------------

# Origin at the column centre on the lower active edge. Metal1 is wide
# enough to take a Via1 anywhere along the column.
proc leaf::sdcolumn {width {type n}} {
    set name "[expr {$type eq {n} ? {} : $type}]sdcolumn_w[mt::tag $width]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    lassign [leaf::finger_layers $type] device diffusion contact
    mt::start_cell $name

    set half [expr {$mt::column_width / 2.0}]
    set cut  [expr {$mt::cont / 2.0}]

    # diffusion and contacts
    mt::rect $diffusion -$half 0 $half $width
    mt::rect $contact -$cut $mt::cont_encl $cut [expr {$width - $mt::cont_encl}]

    # metal1
    mt::rect m1 -$mt::m1_half 0.02 $mt::m1_half [expr {$width - 0.02}]

    mt::finish_cell $name
    return $name
}
