* ------------------------------------------------------------------
* xpair_2x8_w2.spice   Cross-coupled pair, 2 x 8 fingers of 2 um
* ------------------------------------------------------------------

.subckt xpair_2x8_w2 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
XMB tankn tankp tail vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends xpair_2x8_w2
