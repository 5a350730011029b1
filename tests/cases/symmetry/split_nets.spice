* ------------------------------------------------------------------
* split_nets.spice   Tank nets split by resistance extraction
* ------------------------------------------------------------------

.subckt split_nets tankp tankn vss
R0 tankp tankp__1 0.42
R1 tankp__1 tankp__2 0.38
R2 tankn tankn__1 0.40
C0 tankp vss 10f
C1 tankp__1 vss 5f
C2 tankp__2 vss 2.5f
C3 tankn vss 12f
C4 tankn__1 vss 4.5f
C5 tankp tankp__1 7f
C6 tankp__2 tankn__1 1f
.ends
.end
