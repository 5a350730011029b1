* ------------------------------------------------------------------
* mirror_2x48.spice   Tail mirror, 2:48 units of 2 x 4 um, L 1 um
* ------------------------------------------------------------------

.subckt mirror_2x48 ref out vss
XMR ref ref vss vss sg13_lv_nmos w=16u l=1u ng=4
XMO out ref vss vss sg13_lv_nmos w=384u l=1u ng=96
.ends mirror_2x48
