* ------------------------------------------------------------------
* mirror_2x70.spice   Tail mirror, 2:70 units of 2 x 4 um, L 1 um
* ------------------------------------------------------------------

.subckt mirror_2x70 ref out vss
XMR ref ref vss vss sg13_lv_nmos w=16u l=1u ng=4
XMO out ref vss vss sg13_lv_nmos w=560u l=1u ng=140
.ends mirror_2x70
