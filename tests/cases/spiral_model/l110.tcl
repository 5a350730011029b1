# ------------------------------------------------------------------
# l110.tcl   Leaf description as layout/spiral/spiral.py wrote it
# ------------------------------------------------------------------
coil          l110
cell          spiral_l110
width         8.0
space         2.1
diameter      125.0
turns         2
footprint     {-45.820 0.000 -110.620 64.800 -110.620 156.440 -45.820 221.240 45.820 221.240 110.620 156.440 110.620 64.800 45.820 0.000}
bbox          {-110.620 -1.000 110.620 221.240}
pins          {LA {-14.100 -1.000 -6.100 1.000 TopMetal1} LB {6.100 -1.000 14.100 1.000 TopMetal1} LC {-4.000 -1.000 4.000 1.000 TopMetal2}}
tm2_area      7652.221
tm2_perimeter 1944.512
tm1_area      1068.415
tm1_perimeter 315.164
tm2_over_tm1  447.901
crossing_area 191.901
vias          64
