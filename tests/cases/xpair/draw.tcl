# ------------------------------------------------------------------
# draw.tcl   Draws one xpair in Magic for the unit tests
# ------------------------------------------------------------------

# Magic reads extra command-line words as cells, so the call comes in
# through XPAIR_ROOT, XPAIR_DIR, XPAIR_NAME and XPAIR_OPTIONS. The
# result, or the error, goes to XPAIR_DIR/result and the cells are
# saved there.

set root    $env(XPAIR_ROOT)
set folder  $env(XPAIR_DIR)
set name    $env(XPAIR_NAME)
set options $env(XPAIR_OPTIONS)

source $root/layout/lib.tcl
mt::load_library $root

cd $folder
set channel [open result w]
if {[catch {tiler::xpair $name {*}$options} result]} {
    puts $channel [list error $result]
} else {
    puts $channel [list result $result]
}
close $channel
exit 0
