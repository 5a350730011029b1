* ------------------------------------------------------------------
* clean.magic.spice   Stand-in extraction, capacitors only
* ------------------------------------------------------------------

.subckt spiral_case LA LB LC vss
C0 LA vss 1.25f
C1 LB vss 1.25f
C2 LC vss 2.5f $ **FLOATING
C3 LA LB 0.05f
.ends
