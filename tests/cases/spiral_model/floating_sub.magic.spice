* ------------------------------------------------------------------
* floating_sub.magic.spice   Stand-in with capacitors to Magic's substrate
* ------------------------------------------------------------------

* The substrate node that Magic names when no tap reaches it
.subckt spiral_case LA LB LC vss
C0 LA LC 0.06f
C1 LC sub 0.8f
C2 LA sub 1.0f
.ends
