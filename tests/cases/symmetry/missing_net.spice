* ------------------------------------------------------------------
* missing_net.spice   Only one of the two tank nets
* ------------------------------------------------------------------

.subckt missing_net tankp vss
C0 tankp vss 10f
C1 tankp__1 vss 2f
.ends
.end
