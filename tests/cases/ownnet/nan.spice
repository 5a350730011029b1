* clean.spice with one line edited

N0 g1 w sg13_hv_svaricap l=0.3u w=15.12u
N1 g2 w sg13_hv_svaricap l=0.3u w=15.12u
N2 g2 w sg13_hv_svaricap l=0.3u w=15.12u
N3 g1 w sg13_hv_svaricap l=0.3u w=15.12u
C0 g1 g2 6.27074f
C1 w g1 3.15371f
C2 w g2 nan
C3 g1 vss 0.94154f
C4 g2 vss 0.94493f
C5 w vss 0.60295f
