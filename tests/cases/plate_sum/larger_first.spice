* ------------------------------------------------------------------
* larger_first.spice   Larger capacitor first, plate on the left
* ------------------------------------------------------------------
.subckt pair_flat tankp vss
X1 tankp p8 cap_cmim l=3.5u w=3.5u
C0 p8 tankp 5f
C1 p8 vss 3f
.ends
