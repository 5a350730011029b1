# ------------------------------------------------------------------
# tapcorner.tcl   Guard-ring corner piece with Metal1
# ------------------------------------------------------------------

# A square of tap, thickness by thickness, contacted with the same
# inset as the bars across their width. The n-well of an n+ corner
# covers the square and 0.24 um round it, which closes the well of
# the two bars that meet here.
proc leaf::tapcorner {type thickness} {
    set name "${type}tapcorner_t[mt::tag $thickness 3]"
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    lassign [leaf::tap_layers $type] diffusion contact
    mt::start_cell $name

    set inset $mt::cont_encl
    if {$type eq "n"} {
        set well $mt::well_encl
        mt::rect nwell -$well -$well [expr {$thickness + $well}] [expr {$thickness + $well}]
    }
    mt::rect $diffusion 0 0 $thickness $thickness
    mt::rect $contact $inset $inset [expr {$thickness - $inset}] [expr {$thickness - $inset}]
    mt::rect m1 0 0 $thickness $thickness

    mt::finish_cell $name
    return $name
}
