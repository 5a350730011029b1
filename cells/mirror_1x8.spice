* ------------------------------------------------------------------
* mirror_1x8.spice   Tail mirror, 1:8 units of 2 x 2 um, L 0.5 um
* ------------------------------------------------------------------

.subckt mirror_1x8 ref out vss
XMR ref ref vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMO out ref vss vss sg13_lv_nmos w=32u l=0.5u ng=16
.ends mirror_1x8
