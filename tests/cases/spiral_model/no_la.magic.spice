* ------------------------------------------------------------------
* no_la.magic.spice   Stand-in extraction without the LA port
* ------------------------------------------------------------------

.subckt spiral_case LB LC vss
C0 LB vss 1.25f
.ends
