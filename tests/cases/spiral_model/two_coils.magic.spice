* ------------------------------------------------------------------
* two_coils.magic.spice   Stand-in extraction of two coils
* ------------------------------------------------------------------

.subckt spiral_case LA LB LC LA2 LB2
+ LC2 vss
C0 LA vss 1.25f
C1 LB vss 1.25f
C2 LA2 vss 1.1f
C3 LB2 vss 1.1f
.ends
