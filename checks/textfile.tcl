# ------------------------------------------------------------------
# textfile.tcl   Whole text of a required input file
# ------------------------------------------------------------------

namespace eval textfile {}

# A missing or blank file fails, so an input that never got written is
# never read as no figures.
proc textfile::read_whole {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}
