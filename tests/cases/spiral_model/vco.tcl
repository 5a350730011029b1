# ------------------------------------------------------------------
# vco.tcl   Leaf description as layout/spiral/spiral.py wrote it
# ------------------------------------------------------------------
coil          vco
cell          spiral_vco
width         10.0
space         2.1
diameter      92.0
turns         2
footprint     {-40.640 0.000 -98.120 57.480 -98.120 138.760 -40.640 196.240 40.640 196.240 98.120 138.760 98.120 57.480 40.640 0.000}
bbox          {-98.120 -1.000 98.120 196.240}
pins          {LA {-17.100 -1.000 -7.100 1.000 TopMetal1} LB {7.100 -1.000 17.100 1.000 TopMetal1} LC {-5.000 -1.000 5.000 1.000 TopMetal2}}
tm2_area      7602.725
tm2_perimeter 1560.106
tm1_area      1492.134
tm1_perimeter 358.481
tm2_over_tm1  699.899
crossing_area 299.899
vias          100
