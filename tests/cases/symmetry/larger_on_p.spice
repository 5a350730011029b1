* ------------------------------------------------------------------
* larger_on_p.spice   Larger capacitance on tankp
* ------------------------------------------------------------------

.subckt larger_on_p tankp tankn vss
C0 tankp vss 23.7f
C1 tankp tankn 4.1f
C2 tankn vss 19.2f
.ends
.end
