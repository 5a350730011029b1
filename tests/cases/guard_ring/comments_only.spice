* a netlist with no statement at all
* .subckt guard_case vss
