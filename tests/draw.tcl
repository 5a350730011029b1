# ------------------------------------------------------------------
# draw.tcl   Runs one tiler call in Magic for a test file
# ------------------------------------------------------------------

set rc   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tiler_test_[pid]]
file mkdir $work

# Run the command in a fresh folder, return Magic's answer and the folder
proc draw {name command} {
    set folder [file join $::work $name]
    file mkdir $folder
    set ::env(DRAW_ROOT)    $::root
    set ::env(DRAW_DIR)     $folder
    set ::env(DRAW_COMMAND) $command
    exec magic -dnull -noconsole -rcfile $::rc [file join $::root tests cases tiler draw.tcl] \
        < /dev/null > [file join $folder magic.out] 2>@1
    set channel [open [file join $folder result] r]
    set answer [read $channel]
    close $channel
    return [list $answer $folder]
}
