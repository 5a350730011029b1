# ------------------------------------------------------------------
# nfinger.tcl   One sg13_lv_nmos gate finger
# ------------------------------------------------------------------

# Origin at the gate centre on the lower active edge. The diffusion stops
# at the contact columns, which the tiler places between fingers.
proc leaf::nfinger {width length} {
    set name "nfinger_w[mt::tag $width]_l[mt::tag $length]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set gate  [expr {$length / 2.0}]
    set outer [expr {[mt::half_pitch $length] - $mt::column_width / 2.0}]

    # gate
    mt::rect nfet -$gate 0 $gate $width

    # source and drain
    mt::rect ndiff -$outer 0 -$gate $width
    mt::rect ndiff $gate 0 $outer $width

    # end caps
    mt::rect poly -$gate -$mt::endcap $gate 0
    mt::rect poly -$gate $width $gate [expr {$width + $mt::endcap}]

    mt::finish_cell $name
    return $name
}
