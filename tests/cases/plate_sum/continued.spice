* ------------------------------------------------------------------
* continued.spice   Capacitor lines split over continuations
* ------------------------------------------------------------------
.subckt bank_flat tankp vss
C0 pp0
+ vss 2f
* a comment between a line and its continuation
C1 pp0 tankp
* here
+ 0.5f $ **FLOATING
.ends
