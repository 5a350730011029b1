# ------------------------------------------------------------------
# coils.tcl   Drawn parameters of every spiral leaf
# ------------------------------------------------------------------

# A plain dictionary, read as text by layout/spiral/spiral.py and by
# models/spiral.tcl, so the leaf and its model share one set of values.
# Lengths in um. The kit's inductor3 PCell raises a diameter under its
# own minimum to that minimum, which is off the 5 nm grid, so every
# diameter here is at or above it and on the 10 nm grid.

vco  {width 10.2 space 2.1 diameter 93.44 turns 2}
l110 {width 12.0 space 2.1 diameter 130.0 turns 2}
