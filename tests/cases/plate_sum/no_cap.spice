* ------------------------------------------------------------------
* no_cap.spice   Plate on a device only, with no capacitor
* ------------------------------------------------------------------
.subckt bank_flat tankp vss
X1 tankp pp0 cap_cmim l=3.5u w=3.5u
C0 tankp vss 2f
.ends
