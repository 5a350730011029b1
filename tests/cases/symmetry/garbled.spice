* ------------------------------------------------------------------
* garbled.spice   A line that is not SPICE
* ------------------------------------------------------------------

.subckt garbled tankp tankn vss
C0 tankp vss 10f
#C1 tankn vss 10f
C2 tankn vss 10f
.ends
.end
