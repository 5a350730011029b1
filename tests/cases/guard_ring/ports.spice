* guard_case with the ring net as a port
.subckt guard_case d g
+ s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u
.ends guard_case
