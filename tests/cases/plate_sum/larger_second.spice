* ------------------------------------------------------------------
* larger_second.spice   Larger capacitor second, plate on the right
* ------------------------------------------------------------------
.subckt pair_flat tankp vss
X1 tankp p8 cap_cmim l=3.5u w=3.5u
C0 vss p8 3f
C1 tankp p8 5f
.ends
