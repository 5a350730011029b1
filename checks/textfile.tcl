# ------------------------------------------------------------------
# textfile.tcl   Input files, run logs and the commit of outputs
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

# Commit of the work tree at root, and whether the given paths under it
# hold changes
# Untracked files count, because a new bench is untracked until it is
# committed. A tree that git cannot read fails.
proc textfile::commit {root paths} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "git rev-parse failed: $head"
    }
    if {[catch {exec git -C $root status --porcelain -- {*}$paths} changes]} {
        error "git status failed: $changes"
    }
    return [list $head [expr {[string trim $changes] ne ""}]]
}
