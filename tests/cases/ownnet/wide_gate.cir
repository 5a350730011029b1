* clean.cir with one line edited

.SUBCKT varpair_s1_n8 vss SVaricap|w g1 g2
C$1 g1 SVaricap|w g2 vss sg13_hv_svaricap w=3.74u l=0.3u Nx=4
C$2 g1 SVaricap|w g2 vss sg13_hv_svaricap w=3.741u l=0.3u Nx=4
.ENDS varpair_s1_n8
