# ------------------------------------------------------------------
# vco_outlines.tcl   Estimated outlines of the VCO's undrawn parts
# ------------------------------------------------------------------

# A plain dictionary, read as text by layout/blocks/vco_floorplan.tcl
# once the comment lines are dropped. Boxes in um, pins as layer and box.
# Each entry replaces its estimate when its part is signed off and writes
# build/NAME.manifest.

# ------------------------------------------------------------------
# Varactor coupling and bias
# ------------------------------------------------------------------

coupling_mim {
    estimate       1
    capacitance_ff 250
    reason         {cap_cmim of one varactor side, not drawn as a cell yet}
    arithmetic     {cap_carea 1.5E-15 (libs.tech/ngspice/models/cornerCAP.lib) and CJSW 40E-18 (capacitors_mod.lib): 1.5 s^2 + 0.16 s = 250 fF gives s = 12.86 um; Metal5 0.6 um round it (MIM.c) and a 1.0 um tab on the gate side for the bottom-plate via (MIM.i)}
    bbox           {-7.030 -7.030 8.030 7.030}
    pins           {plus {m6 -6.230 -6.230 6.230 6.230} minus {m5 7.030 -0.500 8.030 0.500}}
}

gate_resistor {
    estimate       1
    resistance_k   50
    reason         {rppd from a varactor gate to its gate level, not drawn as a cell yet}
    arithmetic     {rsh_rppd 260.0 (libs.tech/ngspice/models/cornerRES.lib, typical): 50 kOhm is 192.3 squares, 96.2 um at 0.5 um (Rppd.a), as 10 bars of 9.62 um at the bank's 0.9 um step, 8.6 x 10.52 um with the heads, EXTBlock grown 0.18 um round it}
    bbox           {0.000 0.000 8.960 10.880}
    pins           {gate {m1 0.300 0.180 0.560 0.540} bias {m1 8.400 0.180 8.660 0.540}}
}

# ------------------------------------------------------------------
# Buffer and bias
# ------------------------------------------------------------------

cmlbuf {
    estimate       1
    reason         {cascode CML buffer, not signed off yet}
    arithmetic     {a row of two 100 fF coupling MIMs (ten times the 10 fF input row; 8.12 um at the coupling MIM's density, 10.32 x 9.32 um with Metal5 and tab) and two 50 kOhm bias rppd (8.96 x 10.88 um), 40.35 x 10.88 um; input and cascode pairs as xpair_2x8 (13.18 x 6.8 um each) with the loads beside them; tail as mirror_1x8 (20.1 x 8.8 um); rows 0.6 um apart, 35.08 um, in a 0.5 um ring 0.6 um off}
    bbox           {0.000 0.000 42.550 37.280}
    pins           {inp {m6 40.550 33.280 42.550 35.280} inn {m6 40.550 29.280 42.550 31.280} outp {m2 0.000 18.000 0.500 18.500} outn {m2 0.000 16.000 0.500 16.500} ibias {m2 0.000 2.000 0.500 2.500} vdd {m1 42.050 36.780 42.550 37.280} vss {m1 0.000 0.000 0.500 0.500}}
    tank           {inp inn}
}

vcobias {
    estimate       1
    reason         {tail mirror with the code and amplitude trims, not signed off yet, whose trim bits are not chosen}
    arithmetic     {mirror_2x60 (176.38 x 10.8 um from its manifest) and a second row as long for the trim branches and their switches, 0.6 um apart: 176.38 x 22.2 um}
    bbox           {0.000 0.000 176.380 22.200}
    pins           {tail {m2 0.000 20.700 0.500 22.200} ibias {m2 87.940 0.000 88.440 1.300} vdd {m1 175.880 21.700 176.380 22.200} vss {m1 0.000 0.000 0.500 0.500}}
}
