* ------------------------------------------------------------------
* comments_only.spice   A netlist with no element
* ------------------------------------------------------------------

.subckt comments_only tankp tankn
.ends
.end
