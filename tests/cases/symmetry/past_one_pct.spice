* ------------------------------------------------------------------
* past_one_pct.spice   Tank nets 1.01 % apart
* ------------------------------------------------------------------

.subckt past_one_pct tankp tankn vdd vss
X0 tankp tankn vss vss sg13_lv_nmos w=4u l=0.13u ng=4
X1 tankn tankp vss vss sg13_lv_nmos w=4u l=0.13u ng=4
C0 tankp vss 120f
C1 tankp vdd 37.0390625f
C2 tankn vss 120f
C3 tankn vdd 35.4609375f
.ends
.end
