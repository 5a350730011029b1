* ------------------------------------------------------------------
* past_two_pct.spice   Tank nets 2.01 % apart
* ------------------------------------------------------------------

.subckt past_two_pct tankp tankn vdd vss
C0 tankp vss 120f
C1 tankp vdd 37.8203125f
C2 tankn vss 120f
C3 tankn vdd 34.6796875f
.ends
.end
