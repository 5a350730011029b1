* ------------------------------------------------------------------
* varpair_s3_n10.spice   Varicap pair, three segments of 10 gates a side
* ------------------------------------------------------------------

.subckt varpair_s3_n10 g1_0 g2_0 g1_1 g2_1 g1_2 g2_2 w vss
XV0A g1_0 w g2_0 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
XV0B g1_0 w g2_0 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
XV1A g1_1 w g2_1 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
XV1B g1_1 w g2_1 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
XV2A g1_2 w g2_2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
XV2B g1_2 w g2_2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=5
.ends varpair_s3_n10
