# ------------------------------------------------------------------
# tune_plan.tcl   Inputs and search grids of the tuning study
# ------------------------------------------------------------------

# The study runs this file in a safe interpreter and reads the dict plan.
set plan [dict create]

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# Every corner of signoff/vco.limits.toml and vco_crossings.limits.toml
dict set plan corners {tt slow fast slow_cold fast_hot_low slow_mos_fast_rc fast_mos_slow_rc}

# Supply in V, copied from the same two files
dict set plan vdd {
    tt                1.20
    slow              1.08
    fast              1.32
    slow_cold         1.08
    fast_hot_low      1.08
    slow_mos_fast_rc  1.20
    fast_mos_slow_rc  1.20
}

# ------------------------------------------------------------------
# Coil
# ------------------------------------------------------------------

# Differential L in nH, the first value tried for every candidate
# It sits near the low end of the 1.0 nH to 1.3 nH of architecture 2.3,
# where the provisional inputs put every candidate that covers the band.
dict set plan inductance_nh 1.05

# Range and step in nH for candidates whose bands miss the target range
# Architecture 2.3 gives 1.0 nH to 1.3 nH as a starting point. The
# measured pair and bank leave too little room for 10.5 GHz there, so
# the search goes down to 0.7 nH.
dict set plan inductance_range_nh {0.70 1.30 0.01}

# Coil Q at 10 GHz, an estimate until the spiral model exists
# The target of 10 at slow is scaled by the coil's resistance, rs_tm2 of
# the corner times a temperature factor. Each rs_tm2 value belongs to the
# temperature of the main corner that first uses it (0.011 at 27 C,
# 0.0145 at 125 C, 0.0075 at -40 C), and the crossing corners move it by
# 1.84 over 165 K (design review T4), taken as a power law.
dict set plan coil_q {
    tt                13.2
    slow              10.0
    fast              19.3
    slow_cold         18.4
    fast_hot_low      10.5
    slow_mos_fast_rc  15.1
    fast_mos_slow_rc  14.4
}

# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------

# Tail current in mA, the planned core current of architecture 2.3 at
# every corner
dict set plan tail_ma {
    tt                2.75
    slow              2.75
    fast              2.75
    slow_cold         2.75
    fast_hot_low      2.75
    slow_mos_fast_rc  2.75
    fast_mos_slow_rc  2.75
}

# Swing ceiling below vdd in V
# The single-ended swing is held at vdd - 0.3 V. Its trough then sits
# about 0.3 V above ground, roughly what the pair and tail need, so the
# swing no longer grows with the tail current.
dict set plan headroom_v 0.3

# ------------------------------------------------------------------
# Fixed capacitance, differential fF
# ------------------------------------------------------------------

# The pair comes from fixed_<corner>.txt. The rest are estimates until the
# buffer, coil and VCO wiring are extracted.
dict set plan buffer_ff 10.0
dict set plan coil_ff   15.0
dict set plan wiring_ff 10.0

# ------------------------------------------------------------------
# Varactor coupling
# ------------------------------------------------------------------

# Series MIM on each side in fF
# At 600 fF no candidate held kvco_min at the slow corner (189.9 MHz/V at
# best), because the series capacitor took too much of the varactor's
# change. 1000 fF is about 26 um square of cap_cmim a side.
dict set plan coupling_ff 1000.0

# One coupling capacitor per segment, the total split by gate share
# (share), or the full value on every segment (each)
dict set plan coupling_split share

# Least distance in V from any segment offset to a multiple of 0.2 V, at
# every corner's vdd
# Design review R14 keeps offsets off the 0.2 V Kvco chords. Offsets are
# ratios of vdd and move by 10 % between corners, so 0.03 V is held at
# each corner's own vdd.
dict set plan offset_clearance_v 0.03

# ------------------------------------------------------------------
# Scheme grids
# ------------------------------------------------------------------

# Gate counts are per side, gate levels are ratios of vdd from a divider.
# The grids are kept to about 110 candidates, which run in about 20 s.

# single: one level for the whole varactor
dict set plan schemes single {
    gates   {24 32 40 48}
    ratios  {0.15 0.20 0.25 0.30 0.35 0.40 0.45}
}

# offset: equal segments at levels spaced by step around a centre
dict set plan schemes offset {
    gates     {36 48}
    segments  {2 3}
    steps     {0.125 0.25}
    centres   {0.25 0.30 0.35 0.40}
}

# switched: an always-on segment plus segments on the given code bits,
# parked at vdd while the bit is clear
dict set plan schemes switched {
    base_gates      {8 12 16 20}
    switched_gates  {4 8}
    bits            {{3} {2 3}}
    ratios          {0.25 0.30 0.35}
}

# ------------------------------------------------------------------
# Design under the oscillator cross-check
# ------------------------------------------------------------------

# Segments are {gates ratio bit}, with bit always for an unswitched one.
# This is the candidate the study chooses at the measured inputs in
# sizing/tune, and the one benches/tune/osc.sp is set to.
dict set plan design {
    scheme         single
    inductance_nh  0.76
    segments       {{40 0.30 always}}
}
