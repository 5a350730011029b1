* ------------------------------------------------------------------
* xpair_2x16.spice   Cross-coupled pair, 2 x 16 fingers of 1 um
* ------------------------------------------------------------------

.subckt xpair_2x16 tankp tankn tail vss
XMA tankp tankn tail vss sg13_lv_nmos w=16u l=0.13u ng=16
XMB tankn tankp tail vss sg13_lv_nmos w=16u l=0.13u ng=16
.ends xpair_2x16
