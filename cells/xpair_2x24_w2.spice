* ------------------------------------------------------------------
* xpair_2x24_w2.spice   Cross-coupled pair, 2 x 24 fingers of 2 um
* ------------------------------------------------------------------

.subckt xpair_2x24_w2 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=48u l=0.13u ng=24
XMB tankn tankp tail vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends xpair_2x24_w2
