# ------------------------------------------------------------------
# coils.tcl   Coil at the PCell's least diameter
# ------------------------------------------------------------------

# 93.44 um is the PCell's least inner diameter at a width of 10.2 um
least {width 10.2 space 2.1 diameter 93.44 turns 2}
