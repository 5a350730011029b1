* ------------------------------------------------------------------
* short_capacitor.spice   A capacitor line without a value
* ------------------------------------------------------------------

.subckt short_capacitor tankp tankn vss
C0 tankp vss 10f
C1 tankn vss
.ends
.end
