* ------------------------------------------------------------------
* guardring_w05.spice   One lv NMOS finger in 0.5 um p+ and n+ rings
* ------------------------------------------------------------------

* vdd is the n+ ring and its well, which hold no device
.subckt guardring_w05 d g s vss vdd
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends guardring_w05
