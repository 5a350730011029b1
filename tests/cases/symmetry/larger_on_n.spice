* ------------------------------------------------------------------
* larger_on_n.spice   Larger capacitance on tankn
* ------------------------------------------------------------------

.subckt larger_on_n tankp tankn vss
C0 tankn vss 23.7f
C1 tankp tankn 4.1f
C2 tankp vss 19.2f
.ends
.end
