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

# Run log of a post script: its one argument, or run.log in the run
# folder that signoff names. Any other argument list gives "".
proc textfile::run_log {arguments} {
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    return ""
}
