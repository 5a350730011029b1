* ------------------------------------------------------------------
* empty_cell.magic.spice   Stand-in extraction with no capacitance
* ------------------------------------------------------------------

.subckt spiral_case LA LB LC vss
.ends
