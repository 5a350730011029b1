* ------------------------------------------------------------------
* xpair_2x16_w15.spice   Cross-coupled pair, 2 x 16 fingers of 1.5 um
* ------------------------------------------------------------------

.subckt xpair_2x16_w15 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=24u l=0.13u ng=16
XMB tankn tankp tail vss sg13_lv_nmos w=24u l=0.13u ng=16
.ends xpair_2x16_w15
