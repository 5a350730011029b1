* ------------------------------------------------------------------
* zero_cap.spice   A tank net with no capacitance
* ------------------------------------------------------------------

.subckt zero_cap tankp tankn vss
X0 tankn tankp vss vss sg13_lv_nmos w=4u l=0.13u ng=4
C0 tankp vss 10f
C1 tankn vss 0f
C2 tankn tankn__1 3f
.ends
.end
