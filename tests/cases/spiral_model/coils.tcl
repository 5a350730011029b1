# ------------------------------------------------------------------
# coils.tcl   Coil dictionary of the spiral model's test cases
# ------------------------------------------------------------------

# Fixed here, so the hand results do not follow the design's own
# dictionary. vco and l110 match the leaves beside this file.

vco  {width 10.0 space 2.1 diameter 92.0  turns 2}
l110 {width 8.0  space 2.1 diameter 125.0 turns 2}
four {width 6.0  space 2.1 diameter 150.0 turns 4}
