# ------------------------------------------------------------------
# tapbar.tcl   Guard-ring tap segment with Metal1
# ------------------------------------------------------------------

# A bar of p+ substrate tap, or of n+ tap in its own n-well, contacted
# along its length. The contacts stop 0.12 um short of each end, so a
# bar that abuts a corner piece keeps the contact spacing. The n-well
# runs 0.24 um past the tap on both long sides (NW.e) and stops at the
# bar's ends, where the corner piece carries it on.
proc leaf::tapbar {type length thickness direction} {
    set name "${type}tapbar_[string index $direction 0][mt::tag $length 3]_t[mt::tag $thickness 3]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    lassign [leaf::tap_layers $type] diffusion contact
    mt::start_cell $name

    set side $mt::cont_encl
    set end  0.12
    if {$type eq "n"} {
        set well $mt::well_encl
        mt::rect nwell {*}[bar_corner 0 -$well $direction 0 0] \
            {*}[bar_corner $length [expr {$thickness + $well}] $direction 0 0]
    }
    mt::rect $diffusion 0 0 {*}[bar_corner $length $thickness $direction 0 0]
    mt::rect $contact {*}[bar_corner $end $side $direction 0 0] \
        {*}[bar_corner $length $thickness $direction $end $side]
    mt::rect m1 0 0 {*}[bar_corner $length $thickness $direction 0 0]

    mt::finish_cell $name
    return $name
}

# Magic layers of the tap diffusion and its contact
proc leaf::tap_layers {type} {
    switch -- $type {
        p       { return {psd psc} }
        n       { return {nsd nsc} }
        default { error "tap type must be p or n, got $type" }
    }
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
