* ------------------------------------------------------------------
* extra_field.spice   Capacitor line with a field after its value
* ------------------------------------------------------------------
.subckt bank_flat tankp vss
C0 pp0 vss 2.5f
C1 pp0 tankp 1f 2f
.ends
