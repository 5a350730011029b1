* ------------------------------------------------------------------
* short_line.spice   Capacitor line without a value
* ------------------------------------------------------------------
.subckt bank_flat tankp vss
C0 pp0 vss 2.5f
C1 pp0 tankp
.ends
