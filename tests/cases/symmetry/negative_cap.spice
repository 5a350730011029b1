* ------------------------------------------------------------------
* negative_cap.spice   A negative capacitance
* ------------------------------------------------------------------

.subckt negative_cap tankp tankn vss
C0 tankp vss 10f
C1 tankn vss -10f
.ends
.end
