* shield_case whose ports leave out the shield net
.subckt shield_case la lb lc
L1 la lc 0.5n
L2 lc lb 0.5n
.ends shield_case
