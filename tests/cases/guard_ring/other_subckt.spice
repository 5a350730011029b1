* a netlist of another cell
.subckt other_case d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u
.ends other_case
