* ------------------------------------------------------------------
* varpair_s2_n20.spice   Varicap pair, two segments of 20 gates a side
* ------------------------------------------------------------------

.subckt varpair_s2_n20 g1_0 g2_0 g1_1 g2_1 w vss
XV0A g1_0 w g2_0 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=10
XV0B g1_0 w g2_0 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=10
XV1A g1_1 w g2_1 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=10
XV1B g1_1 w g2_1 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=10
.ends varpair_s2_n20
