* ------------------------------------------------------------------
* mirror_2x60.spice   Tail mirror, 2:60 units of 2 x 4 um, L 1 um
* ------------------------------------------------------------------

.subckt mirror_2x60 ref out vss
XMR ref ref vss vss sg13_lv_nmos w=16u l=1u ng=4
XMO out ref vss vss sg13_lv_nmos w=480u l=1u ng=120
.ends mirror_2x60
