# ------------------------------------------------------------------
# nfinger.tcl   One sg13_lv_nmos gate finger
# ------------------------------------------------------------------

# Origin at the gate centre on the lower active edge. The diffusion stops
# at the contact columns, which the tiler places between fingers. Type p
# draws the lv PMOS finger, whose n-well the tiler draws around the row.
proc leaf::nfinger {width length {type n}} {
    set name "${type}finger_w[mt::tag $width]_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    lassign [leaf::finger_layers $type] device diffusion
    mt::start_cell $name

    set gate  [expr {$length / 2.0}]
    set outer [expr {[mt::half_pitch $length] - $mt::column_width / 2.0}]

    # gate
    mt::rect $device -$gate 0 $gate $width

    # source and drain
    mt::rect $diffusion -$outer 0 -$gate $width
    mt::rect $diffusion $gate 0 $outer $width

    # end caps
    mt::rect poly -$gate -$mt::endcap $gate 0
    mt::rect poly -$gate $width $gate [expr {$width + $mt::endcap}]

    mt::finish_cell $name
    return $name
}

# Magic layers of the gate, the diffusion and its contact
proc leaf::finger_layers {type} {
    switch -- $type {
        n       { return {nfet ndiff ndc} }
        p       { return {pfet pdiff pdc} }
        default { error "finger type must be n or p, got $type" }
    }
}
