* ------------------------------------------------------------------
* spiral_pgs_vco.spice   Spiral of the VCO coil over its ground shield
* ------------------------------------------------------------------

* The coil's values are those of models/spiral.tcl for the drawn leaf
* and shield (make layout, build/own/spiral_pgs_vco.spice). The oxide and
* substrate network is a parasitic of the layout and is left out here.
.subckt spiral_pgs_vco LA LB LC vss
XL1 LA LC LB vss inductor3 w=10.2u s=2.1u d=93.44u nr_r=2
+ lhalf=2.64655e-10 kc=0.457952 sq_tm2=37.8501 sq_tm1=7.39083
+ llead=0 cs=1.01119e-15 lsec=1e-09 rsec=1 msec=0
.ends spiral_pgs_vco
