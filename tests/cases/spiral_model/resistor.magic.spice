* ------------------------------------------------------------------
* resistor.magic.spice   Stand-in extraction holding a resistor
* ------------------------------------------------------------------

.subckt spiral_case LA LB LC vss
C0 LA vss 1.25f
R0 LA LB 2.0
.ends
