* shield_case with the shield net as a port
.subckt shield_case la lb
+ lc vss
L1 la lc 0.5n
L2 lc lb 0.5n
.ends shield_case
