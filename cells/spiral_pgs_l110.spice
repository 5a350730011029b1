* ------------------------------------------------------------------
* spiral_pgs_l110.spice   Spiral of 1.1 nH over its ground shield
* ------------------------------------------------------------------

* The coil's values are those of models/spiral.tcl for the drawn leaf
* and shield (make layout, build/own/spiral_pgs_l110.spice). The oxide and
* substrate network is a parasitic of the layout and is left out here.
.subckt spiral_pgs_l110 LA LB LC vss
XL1 LA LC LB vss inductor3 w=12u s=2.1u d=130u nr_r=2
+ lhalf=3.67298e-10 kc=0.498498 sq_tm2=43.1129 sq_tm1=6.86977
+ llead=0 cs=1.39992e-15 lsec=1e-09 rsec=1 msec=0
.ends spiral_pgs_l110
