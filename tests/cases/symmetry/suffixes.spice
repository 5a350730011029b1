* ------------------------------------------------------------------
* suffixes.spice   Capacitance values in several notations
* ------------------------------------------------------------------

.subckt suffixes tankp tankn vss
C0 tankp vss 1f
C1 tankp vss 0.002p
C2 tankp vss 3e-15
C3 tankp vss 4fF
C4 tankn vss 5F
C5 tankn vss c=2.5f
C6 tankn vss value=0.0015p
C7 tankn vss 1E-15 m=1
.ends
.end
