# ------------------------------------------------------------------
# tune_plan.tcl   Inputs and search grid of the band plan
# ------------------------------------------------------------------

# The study runs this file in a safe interpreter and reads the dict plan.
set plan [dict create]

# ------------------------------------------------------------------
# Corners and targets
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

# Sizing targets of architecture 2.3, held at every corner
# The band carries 50 MHz beyond each edge of the specification for the
# allowances below. The swing target is 350 mV at slow, and the
# specification's 300 mV elsewhere.
dict set plan targets {
    kvco_min        220
    kvco_max        560
    overlap         40
    band_low        9.45
    band_high       10.55
    margin          1.5
    amplitude_slow  350
    amplitude       300
}

# ------------------------------------------------------------------
# Coil
# ------------------------------------------------------------------

# Families of sizing/tune/coils.txt searched, named by turns and width
# The family's L is set to centre the bands, between its least and
# greatest tabulated coils, and Q and C are taken between its neighbours.
dict set plan coil_families {t2_w5 t2_w6 t2_w8 t2_w10p2 t2_w12 t2_w15}

# First L in nH, at which the band ends are taken before centring
dict set plan inductance_nh 0.65

# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------

# Pairs with fingers of 1.5 um or more (design review U7)
dict set plan pairs {xpair_2x8_w2 xpair_2x16_w15 xpair_2x16_w2 xpair_2x24_w2}

# Tail mirrors and their ratios, fed from ibias
dict set plan mirrors {
    mirror_2x48  24
    mirror_2x60  30
    mirror_2x70  35
}
dict set plan ibias_ma 0.1

# Tail added per code step in mA, for a tail trimmed by the coarse code
# (mirror branches switched with the bits, so low-Q codes get more)
dict set plan trims_ma {0 0.02 0.04}

# Swing ceiling below vdd in V
dict set plan headroom_v 0.3

# Single-ended swing at the fast corner at which the pair reaches 1.65 V
# From the window bench on the chosen parts at fast, the least over
# codes 0 and 15 and the two VCTRL ends, at code 15 and 0.2 V (tclsh
# sizing/window.tcl on sizing/tune/window_fast_c0.txt and
# window_fast_c15.txt). The first plan took 775 mV from code 0 alone on
# the coil before its revision (sizing/tune/window_fast.txt). The crest
# of Vgs and Vds is vdd plus the swing less the tail node's dip, so it
# follows the swing.
dict set plan device_swing_max_mv 779.6

# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

# Tank leads from build/capbank_*.manifest
# Each lead runs from a pin to the farthest slice, while the slices load
# the bus along its whole length. A uniform load would see a third of the
# run and a load at the far end all of it, so half is taken, with the
# allowance below covering a third to two thirds.
dict set plan banks {
    capbank_4b_m35 {
        codes       16
        lead_share  0.5
        leads {
            {layer TopMetal2 length 45.050  width 4.4 spacing 2.100}
            {layer TopMetal1 length 68.775  width 3.1 spacing 6.700}
        }
    }
    capbank_4b_m45 {
        codes       16
        lead_share  0.5
        leads {
            {layer TopMetal2 length 47.550  width 4.4 spacing 2.100}
            {layer TopMetal1 length 100.775 width 4.1 spacing 6.700}
        }
    }
}

# ------------------------------------------------------------------
# Fixed capacitance and leads
# ------------------------------------------------------------------

# Buffer input at its row limit (design review U8), VCO wiring as an
# estimate, both differential fF, and the pair's leads in nH
dict set plan buffer_ff 10.0
dict set plan wiring_ff 10.0
dict set plan lead_nh   0.02

# Allowances of the estimates, each moving the band edges
# Their sum at either edge must stay inside the 50 MHz between the
# targets and the specification.
dict set plan allowances {
    wiring     {unit fF    allowance 1.0  source "VCO wiring, 10 fF estimate before the VCO is drawn"}
    coil       {unit fF    allowance 1.0  source "coil Cs and an eighth of Cox, the model's Cox 11 % over Magic's"}
    pair_leads {unit nH    allowance 0.01 source "pair leads, 20 pH estimate before the VCO is drawn"}
    bank_leads {unit share allowance 0.17 source "bank bus share, a third to two thirds of the listed run"}
}

# ------------------------------------------------------------------
# Varactor
# ------------------------------------------------------------------

# Series MIM on each side in fF, split between segments by gate share
dict set plan coupling_ff    1000.0
dict set plan coupling_split share

# Least distance in V from any segment offset to a multiple of 0.2 V
dict set plan offset_clearance_v 0.03

# One gate level for the whole varactor, the scheme of the first study
dict set plan schemes single {
    gates   {32 40 48 56}
    ratios  {0.25 0.30 0.35}
}

# ------------------------------------------------------------------
# Design under the oscillator and start-up cross-checks
# ------------------------------------------------------------------

# The study's chosen design (sizing/tune/study.txt), which
# benches/tune/osc.sp, startup.sp and window.sp are set to

dict set plan design {
    scheme         single
    inductance_nh  0.783
    segments       {{32 0.25 always}}
    pair           xpair_2x8_w2
    mirror         mirror_2x60
    bank           capbank_4b_m35
    coil           t2_w10p2
    trim_ma        0.04
}
