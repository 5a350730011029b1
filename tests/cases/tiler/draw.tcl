# ------------------------------------------------------------------
# draw.tcl   Draws one tiler call in Magic for the unit tests
# ------------------------------------------------------------------

# Magic reads extra command-line words as cells, so the call comes in
# through DRAW_ROOT, DRAW_DIR and DRAW_COMMAND (a tiler and its
# arguments). The result, or the error, goes to DRAW_DIR/result and the
# cells are saved there.

set root    $env(DRAW_ROOT)
set folder  $env(DRAW_DIR)
set command $env(DRAW_COMMAND)

source $root/layout/lib.tcl
mt::load_library $root

cd $folder
set channel [open result w]
if {[catch {uplevel #0 $command} result]} {
    puts $channel [list error $result]
} else {
    puts $channel [list result $result]
}
close $channel
exit 0
