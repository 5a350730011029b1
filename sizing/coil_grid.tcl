# ------------------------------------------------------------------
# coil_grid.tcl   Coil geometries of the band-plan coil table
# ------------------------------------------------------------------

# One family a line, read as text by sizing/coil_table.tcl. Lengths in
# um. Every width and diameter pair is one geometry, and each diameter
# must be at or above the kit PCell's minimum for its width and on the
# 10 nm grid, or the table refuses it.
#
# Only two turns are listed. The model takes an even number of two or
# more turns, and four turns start at 2.7 nH or more at these widths.
#
# The first diameter of each width sits just above the PCell's minimum
# (50.585, 58.82, 75.305, 93.44, 108.285 and 133.005 um). The leaf
# script rounds its own minimum to 10 nm, which puts it above the
# kit's at 8 um and 12 um (75.33 and 108.31 um), so those first
# diameters keep clear of both.

w5    {turns 2 width 5.0  space 2.1 diameters {50.7 60 70 80 90 100}}
w6    {turns 2 width 6.0  space 2.1 diameters {58.9 70 80 90 100 110}}
w8    {turns 2 width 8.0  space 2.1 diameters {75.4 85 95 105 115}}
w10p2 {turns 2 width 10.2 space 2.1 diameters {93.44 100 110 120}}
w12   {turns 2 width 12.0 space 2.1 diameters {108.4 115 120}}
w15   {turns 2 width 15.0 space 2.1 diameters {133.1}}
