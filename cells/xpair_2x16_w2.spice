* ------------------------------------------------------------------
* xpair_2x16_w2.spice   Cross-coupled pair, 2 x 16 fingers of 2 um
* ------------------------------------------------------------------

.subckt xpair_2x16_w2 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=32u l=0.13u ng=16
XMB tankn tankp tail vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends xpair_2x16_w2
