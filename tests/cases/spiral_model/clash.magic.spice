* ------------------------------------------------------------------
* clash.magic.spice   A net named like a generated node
* ------------------------------------------------------------------

.subckt spiral_case LA LB LC vss
C0 LA L1_la_si 1.25f
.ends
