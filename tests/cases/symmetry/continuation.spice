* ------------------------------------------------------------------
* continuation.spice   Element lines continued with a plus sign
* ------------------------------------------------------------------

.subckt continuation
+ tankp tankn vss
C0 tankp
+ vss 12f
C1 tankn vss
* A comment between a line and its continuation
+ 11.5f
.ends
.end
