* ------------------------------------------------------------------
* varpair_s1_n8.spice   Varicap pair, one segment, 8 gates a side
* ------------------------------------------------------------------

.subckt varpair_s1_n8 g1 g2 w vss
XVA g1 w g2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=4
XVB g1 w g2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=4
.ends varpair_s1_n8
