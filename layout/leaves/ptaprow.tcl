# ------------------------------------------------------------------
# ptaprow.tcl   Substrate tap segment with Metal1
# ------------------------------------------------------------------

# A bar of p+ substrate tap, contacted along its length. The contacts
# stop 0.12 um short of each end, so bars that abut in another cell keep
# the contact spacing and never overlap contact paint.
proc leaf::ptapbar {length thickness direction} {
    set name "ptapbar_[string index $direction 0][mt::tag $length]_t[mt::tag $thickness]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    mt::start_cell $name

    set side $mt::cont_encl
    set end  0.12
    mt::rect psd 0 0 {*}[bar_corner $length $thickness $direction 0 0]
    mt::rect psc {*}[bar_corner $end $side $direction 0 0] \
        {*}[bar_corner $length $thickness $direction $end $side]
    mt::rect m1 0 0 {*}[bar_corner $length $thickness $direction 0 0]

    mt::finish_cell $name
    return $name
}

# Point at (along, across) from the origin, less the insets from the far end
proc leaf::bar_corner {along across direction along_inset across_inset} {
    set a [expr {$along - $along_inset}]
    set b [expr {$across - $across_inset}]
    if {$direction eq "horizontal"} {
        return [list $a $b]
    }
    return [list $b $a]
}
