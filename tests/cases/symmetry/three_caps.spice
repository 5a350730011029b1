* ------------------------------------------------------------------
* three_caps.spice   Three capacitors with a hand sum
* ------------------------------------------------------------------

.subckt three_caps tankp tankn vss
C0 tankp vss 1.5f
C1 tankp tankn 0.25f
C2 tankn vss 2000f
.ends
.end
