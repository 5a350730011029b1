# ------------------------------------------------------------------
# plan_unknown_scheme.tcl   Plan naming a scheme the study lacks
# ------------------------------------------------------------------

set plan [dict create]

dict set plan corners             {tt}
dict set plan vdd                 {tt 1.2}
dict set plan inductance_nh       1.2
dict set plan inductance_range_nh {1.00 1.30 0.01}
dict set plan coil_q              {tt 13.2}
dict set plan tail_ma             {tt 2.75}
dict set plan headroom_v          0.3
dict set plan buffer_ff           10.0
dict set plan coil_ff             15.0
dict set plan wiring_ff           10.0
dict set plan coupling_ff         600.0
dict set plan coupling_split      share
dict set plan offset_clearance_v  0.03

# One candidate in each scheme, and one scheme unknown to the study
dict set plan schemes single   {gates {8} ratios {0.5}}
dict set plan schemes offset   {gates {8} segments {2} steps {0.125} centres {0.5}}
dict set plan schemes switched {base_gates {8} switched_gates {8} bits {{3}} ratios {0.5}}
dict set plan schemes tapered  {gates {8} ratios {0.5}}

# Gate at 0.6 V, so V_GW is 0.4 V at 0.2 V VCTRL and -0.4 V at 1.0 V
dict set plan design {
    scheme         single
    inductance_nh  1.2
    segments       {{8 0.5 always}}
}
