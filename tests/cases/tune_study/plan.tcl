# ------------------------------------------------------------------
# plan.tcl   One-corner plan for the tune study tests
# ------------------------------------------------------------------

set plan [dict create]

dict set plan corners             {tt}
dict set plan vdd                 {tt 1.2}
dict set plan targets {
    kvco_min 220  kvco_max 560  overlap 40  band_low 9.45  band_high 10.55
    margin 1.5  amplitude_slow 350  amplitude 300
}
dict set plan coil_families       {t2_w10p2}
dict set plan inductance_nh       1.2
dict set plan pairs               {xpair_case}
dict set plan mirrors             {mirror_case 25}
dict set plan ibias_ma            0.1
dict set plan trims_ma            {0 0.02}
dict set plan headroom_v          0.3
dict set plan device_swing_max_mv 900
dict set plan banks {
    capbank_case {codes 16 lead_share 0.5 leads {}}
}
dict set plan buffer_ff           10.0
dict set plan wiring_ff           10.0
dict set plan lead_nh             0.0
dict set plan allowances {
    wiring {unit fF allowance 1.0  source "case"}
    leads  {unit nH allowance 0.01 source "case"}
}
dict set plan coupling_ff         600.0
dict set plan coupling_split      share
dict set plan offset_clearance_v  0.03

# One candidate in each scheme
dict set plan schemes single   {gates {8} ratios {0.5}}
dict set plan schemes offset   {gates {8} segments {2} steps {0.125} centres {0.5}}
dict set plan schemes switched {base_gates {8} switched_gates {8} bits {{3}} ratios {0.5}}

# Gate at 0.6 V, so V_GW is 0.4 V at 0.2 V VCTRL and -0.4 V at 1.0 V
dict set plan design {
    scheme         single
    inductance_nh  1.2
    segments       {{8 0.5 always}}
    pair           xpair_case
    mirror         mirror_case
    bank           capbank_case
    coil           t2_w10p2
    trim_ma        0.0
}
