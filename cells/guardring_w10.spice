* ------------------------------------------------------------------
* guardring_w10.spice   One lv NMOS finger in 1 um p+ and n+ rings
* ------------------------------------------------------------------

* vdd is the n+ ring and its well, which hold no device
.subckt guardring_w10 d g s vss vdd
XM1 d g s vss sg13_lv_nmos w=4u l=0.5u ng=1
.ends guardring_w10
