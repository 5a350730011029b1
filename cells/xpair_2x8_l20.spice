* ------------------------------------------------------------------
* xpair_2x8_l20.spice   Cross-coupled pair, 2 x 8 fingers, L 0.2 um
* ------------------------------------------------------------------

.subckt xpair_2x8_l20 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=8u l=0.2u ng=8
XMB tankn tankp tail vss sg13_lv_nmos w=8u l=0.2u ng=8
.ends xpair_2x8_l20
