* guard_case whose ports leave out the ring net
.subckt guard_case d g s sub
XM1 d g s sub sg13_lv_nmos w=1u l=0.13u
.ends guard_case
