* ------------------------------------------------------------------
* mixed_case.spice   Net names in mixed case
* ------------------------------------------------------------------

.SUBCKT mixed_case TankP TANKN VSS
c0 TankP vss 8f
C1 tankp__1 VSS 2f
C2 TANKN__3 vss 9.5f
C3 tankn Vss 0.5f
.ENDS
.END
