* ------------------------------------------------------------------
* garbled_value.spice   A capacitor value in braces
* ------------------------------------------------------------------

.subckt garbled_value tankp tankn vss
C0 tankp vss 10f
C1 tankn vss {2*5f}
.ends
.end
