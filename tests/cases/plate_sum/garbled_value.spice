* ------------------------------------------------------------------
* garbled_value.spice   Capacitance that is not a number
* ------------------------------------------------------------------
.subckt bank_flat tankp vss
C0 pp0 vss 2.5f
C1 pp0 tankp 0.7.5f
.ends
