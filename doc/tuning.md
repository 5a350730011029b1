# tuning: band plan and varactor bias of the VCO

## 1. Result

The tuning study fixes the VCO's varactor before the VCO is drawn: one gate level for the whole varactor (scheme `single`), 40 gates a side of sg13_hv_svaricap (w 3.74 um, l 0.3 um) at 0.30 of vdd, behind 1000 fF of MIM coupling on each side, with a coil of 0.76 nH. Its test instance is `varpair_s2_n20`, two rows of 20 gates a side that the VCO joins at one gate level (doc/varpair.md). On the measured bank, pair and varactor tables, Kvco stays between 248 and 486 MHz/V at every code, VCTRL segment and corner, inside the 200 to 600 MHz/V of the specification, and adjacent bands overlap by 74 % or more.

The bands do not cover 9.5 GHz to 10.5 GHz at every corner. No scheme, gate count or coil from 0.70 nH to 1.30 nH does, because the span of the bank between code 0 and code 15 is too narrow for the spread of the corners. That finding stays open on the VCO's band rows in `signoff/pending` (section 5).

The figures come from `tclsh sizing/tune_study.tcl study`, run on the sources of commit 9abb33e before they were committed, on the data files in `sizing/tune/`, which name the `signoff sim` runs that made them (commit 91322fb). The study's whole output is kept in `sizing/tune/study.txt`.

## 2. Inputs

The study reads, for every corner of the specification (tt, slow, fast and the four crossing corners):

| Input | Source |
|-------|--------|
| Varactor C against gate-to-cathode voltage, -1.6 V to 1.0 V in 0.05 V steps, small signal and at 0.3, 0.6 and 0.9 V zero-to-peak on the gates, and its Q at both ends of VCTRL | `varpair_cv` and `varpair_lscv` on the extracted varpair_s1_n8 (8 gates a side), scaled by gate count |
| Bank C and Q at every code | `capbank_ac` on the extracted capbank_4b |
| Pair capacitance | `tune_pair_cap`, xpair_2x16 at the planned 2.75 mA tail current, differential C at 10 GHz (40.2 fF at tt) |
| Buffer input, coil and VCO wiring | estimates, 10, 15 and 10 fF differential |
| Coil Q | estimate: 10 at slow, scaled by rs_tm2 and by the coil's temperature (1.84 over 165 K, design review T4), 10.0 to 19.3 |
| Tail current | 2.75 mA at every corner, the planned core current (architecture 2.3) |

The plan (`sizing/tune_plan.tcl`) holds every estimate with its source. The gate levels are fractions of vdd, because a divider off vdd makes them, so they move with vdd at each corner.

## 3. Model

At each code and VCTRL point the swing and the frequency are iterated three times from 10 GHz. The single-ended swing is the tail current times the tank's parallel resistance over pi, from the bank's, the varactor's and the coil's losses, and is held at vdd - 0.3 V. Each varactor segment sees that swing divided by its coupling capacitor against its own capacitance, and its capacitance is read from the large-signal table at that swing, interpolated in V_GW and in amplitude (design review T3). Its contribution to the tank is the coupling capacitor in series with it. The frequency is 1/(2 pi sqrt(L C)), Kvco is taken over each 0.2 V segment of VCTRL from 0.2 V to 1.0 V, and the overlap of two adjacent codes is the share of the wider fine range that both bands hold.

## 4. Schemes compared

Three schemes were searched over a fixed grid of gate counts and gate levels. For each candidate the coil was set to centre the bands on 10 GHz, in 0.01 nH steps. A candidate is scored by its least margin to the Kvco limits over all seven corners, ln(kvco_min/200) or ln(600/kvco_max), whichever is smaller. The table gives the best candidate of each scheme.

| Scheme | Best candidate | Coil (nH) | Kvco over all corners (MHz/V) | Least overlap | Margin |
|--------|----------------|-----------|-------------------------------|---------------|--------|
| single | 40 gates at 0.30 vdd | 0.76 | 248.2 to 486.0 | 74.4 % | 0.211 |
| offset | 24 gates at 0.125 vdd and 24 at 0.375 vdd | 0.72 | 246.3 to 480.6 | 75.7 % | 0.208 |
| switched | 20 gates at 0.30 vdd, 4 more on bit 2 and 4 on bit 3, parked at vdd | 0.83 | 213.4 to 360.9 | 62.9 % | 0.065 |

`single` is chosen. It leads `offset` by 0.003 in margin, under 1 % in Kvco, which the estimated inputs cannot resolve, and it needs one divider tap and one coupling capacitor a side instead of two. The offset segments flatten the slope but spread the same total capacitance change over a wider VCTRL range, so they gain nothing at the least Kvco, which sits at the lowest band of the slow corner. The switched scheme has the flattest Kvco (a spread of 1.69 against 1.96), but a parked segment still adds capacitance and so lowers every band, and its least Kvco is 213 MHz/V. The offsets of the offset scheme are 0.3 V apart at tt and stay at least 0.03 V off every multiple of 0.2 V at each corner's vdd (design review R14).

Two of the study's levers were set by runs of the study before this one, each recorded in the plan. With 600 fF of coupling a side no candidate held kvco_min at the slow corner (189.9 MHz/V at best), so the coupling was raised to 1000 fF. A tail current of 3.5 mA in place of 2.75 mA raised the least swing from 325 mV to 414 mV but left the least Kvco at 189.9 MHz/V, so the planned current was kept.

## 5. Figures of the chosen design

The table gives the chosen design at each corner. The band is the lowest and the highest frequency over every code.

| Corner | Kvco min (MHz/V) | Kvco max (MHz/V) | Least overlap | Band (GHz) | Covers 9.5 to 10.5 GHz | Least swing (mV) |
|--------|------------------|------------------|---------------|------------|------------------------|------------------|
| tt | 279.7 | 462.0 | 79.5 % | 9.371 to 10.525 | yes | 419.8 |
| slow | 248.2 | 405.2 | 74.4 % | 9.260 to 10.463 | no | 310.1 |
| fast | 300.6 | 486.0 | 83.1 % | 9.495 to 10.577 | yes | 599.5 |
| slow_cold | 259.8 | 420.2 | 75.5 % | 9.226 to 10.445 | no | 515.2 |
| fast_hot_low | 307.6 | 474.6 | 82.6 % | 9.551 to 10.624 | no | 348.6 |
| slow_mos_fast_rc | 278.4 | 435.1 | 81.2 % | 9.573 to 10.624 | no | 485.5 |
| fast_mos_slow_rc | 279.7 | 471.0 | 77.6 % | 9.181 to 10.428 | no | 432.0 |

The greatest Kvco sits at the fast corner and at fast_hot_low, where the frequency is high and the swing small, as design review T4 expected. The least swing, 310 mV at slow, is just above the 300 mV of the amplitude row.

The band of each corner spans 1.05 GHz to 1.25 GHz, 1.154 GHz at tt. The corners move it by up to 2.2 % upward (slow_mos_fast_rc at its low end) and 0.9 % downward (fast_mos_slow_rc at its high end), so the tt band would have to reach from about 9.30 GHz to 10.60 GHz, 1.30 GHz or 13 % wider, to cover 9.5 GHz to 10.5 GHz at every corner. The bank adds 58.6 fF from code 0 to code 15 at tt on top of 111.1 fF at code 0. The least overlap of 74 % leaves room for a code step more than twice as large before it falls to 30 %. So the remedy belongs to the bank (a larger step, or a larger on-to-off ratio per slice) and to the fixed capacitance of the pair, not to the varactor, and it is left to the VCO's sizing with the band rows pending.

The coil of 0.76 nH lies below the 1.0 nH to 1.3 nH that architecture section 2.3 gives as a starting point, because the measured pair (40 fF) and the bank at code 0 (111 fF) leave too little room for 10.5 GHz with a larger coil. The spiral of work-plan step 5 is to be sized for it, and the start-up margin of the pair at this coil is for the VCO to check.

## 6. Frequency against VCTRL at tt

The table gives f in GHz for every code at tt in 0.05 V steps of VCTRL (design review R14). It shows no ripple between the 0.2 V points.

| Code | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 10.193 | 10.209 | 10.226 | 10.244 | 10.265 | 10.286 | 10.308 | 10.332 | 10.355 | 10.379 | 10.402 | 10.425 | 10.448 | 10.469 | 10.489 | 10.507 | 10.525 |
| 1 | 10.131 | 10.146 | 10.163 | 10.181 | 10.201 | 10.222 | 10.244 | 10.267 | 10.290 | 10.313 | 10.337 | 10.359 | 10.381 | 10.402 | 10.421 | 10.440 | 10.457 |
| 2 | 10.070 | 10.085 | 10.101 | 10.119 | 10.139 | 10.159 | 10.181 | 10.204 | 10.226 | 10.249 | 10.272 | 10.294 | 10.316 | 10.336 | 10.355 | 10.373 | 10.390 |
| 3 | 10.010 | 10.025 | 10.041 | 10.059 | 10.078 | 10.098 | 10.119 | 10.142 | 10.164 | 10.187 | 10.209 | 10.231 | 10.252 | 10.272 | 10.291 | 10.309 | 10.325 |
| 4 | 9.952 | 9.966 | 9.982 | 9.999 | 10.018 | 10.038 | 10.059 | 10.081 | 10.103 | 10.126 | 10.148 | 10.169 | 10.190 | 10.210 | 10.228 | 10.245 | 10.262 |
| 5 | 9.894 | 9.908 | 9.924 | 9.941 | 9.959 | 9.979 | 10.000 | 10.021 | 10.043 | 10.065 | 10.087 | 10.108 | 10.128 | 10.148 | 10.166 | 10.183 | 10.199 |
| 6 | 9.837 | 9.851 | 9.867 | 9.883 | 9.902 | 9.921 | 9.941 | 9.963 | 9.984 | 10.006 | 10.027 | 10.048 | 10.068 | 10.087 | 10.105 | 10.122 | 10.137 |
| 7 | 9.782 | 9.795 | 9.811 | 9.827 | 9.845 | 9.864 | 9.884 | 9.905 | 9.926 | 9.947 | 9.969 | 9.989 | 10.009 | 10.028 | 10.045 | 10.062 | 10.077 |
| 8 | 9.729 | 9.743 | 9.758 | 9.774 | 9.792 | 9.811 | 9.830 | 9.851 | 9.872 | 9.893 | 9.914 | 9.934 | 9.953 | 9.972 | 9.989 | 10.005 | 10.020 |
| 9 | 9.675 | 9.689 | 9.703 | 9.719 | 9.737 | 9.755 | 9.775 | 9.795 | 9.816 | 9.836 | 9.857 | 9.877 | 9.896 | 9.914 | 9.931 | 9.947 | 9.962 |
| 10 | 9.622 | 9.635 | 9.650 | 9.666 | 9.683 | 9.701 | 9.720 | 9.740 | 9.760 | 9.781 | 9.801 | 9.821 | 9.839 | 9.857 | 9.874 | 9.890 | 9.904 |
| 11 | 9.570 | 9.583 | 9.597 | 9.613 | 9.630 | 9.648 | 9.667 | 9.686 | 9.706 | 9.726 | 9.746 | 9.766 | 9.784 | 9.802 | 9.818 | 9.834 | 9.848 |
| 12 | 9.520 | 9.532 | 9.546 | 9.562 | 9.578 | 9.596 | 9.615 | 9.634 | 9.654 | 9.673 | 9.693 | 9.712 | 9.730 | 9.748 | 9.764 | 9.779 | 9.793 |
| 13 | 9.469 | 9.482 | 9.495 | 9.510 | 9.527 | 9.544 | 9.563 | 9.582 | 9.601 | 9.620 | 9.640 | 9.659 | 9.677 | 9.694 | 9.710 | 9.725 | 9.738 |
| 14 | 9.420 | 9.432 | 9.445 | 9.460 | 9.476 | 9.494 | 9.512 | 9.530 | 9.550 | 9.569 | 9.588 | 9.606 | 9.624 | 9.641 | 9.657 | 9.671 | 9.685 |
| 15 | 9.371 | 9.383 | 9.396 | 9.411 | 9.427 | 9.444 | 9.462 | 9.480 | 9.499 | 9.518 | 9.537 | 9.555 | 9.572 | 9.589 | 9.605 | 9.619 | 9.632 |

## 7. Check against a study oscillator

The study was checked at one point against a transient of a study oscillator (`benches/tune/osc.sp`, run as `signoff sim signoff/tune.toml tune_osc --corner tt --samples 0`, on the sources of commit 9abb33e before they were committed). It is a bench for the study, not a signed-off block: the extracted xpair_2x16 on an ideal 2.75 mA tail, the extracted varpair_s2_n20 behind ideal 500 fF coupling capacitors a side per row and 50 kOhm bias resistors at 0.30 of vdd, an ideal capacitor of 177.24 fF for the bank at code 8 and the estimates, and 0.76 nH of ideal coil with a loss resistor for a tank Q of 10. It runs 15 ns at a 0.5 ps maximum step at VCTRL 0.4 V and 0.6 V, and reads the frequency from the zero crossings and the swing from the crest of tankp over the last 3 ns. `tclsh sizing/tune_study.tcl compare sizing/tune/osc_tt.txt tt` then computes the study's figures at the same code, VCTRL and swing, with the oscillator's fixed capacitor in place of the bank.

| Figure | Oscillator | Study | Difference | Limit |
|--------|------------|-------|------------|-------|
| Swing at 0.4 V (mV) | 371.1 | set to the oscillator's | | |
| f at VCTRL 0.4 V (GHz) | 9.8092 | 9.7898 | -0.198 % | 3 % |
| f at VCTRL 0.6 V (GHz) | 9.8922 | 9.8719 | -0.206 % | 3 % |
| Kvco (MHz/V) | 415.0 | 410.7 | -1.043 % | 15 %, same sign |

The study's varactor is the 8-gate table scaled to 40 gates, while the oscillator holds the drawn 40-gate pair, so the check also covers that scaling. A run of the same oscillator at a 0.25 ps maximum step gave frequencies 0.083 % lower and a Kvco 0.2 % lower, on the schematic at 1.1 nH during its development. The cases of `tests/tune_study.test` hold the comparison just past each tolerance (3.1 % in frequency at either end, 15.1 % in Kvco, a Kvco of the wrong sign) and just inside.

## 8. A kit model hazard at 125 C

The kit's sg13_hv_svaricap holds its well-to-substrate diode with a junction potential of 0.1 V. At 125 C ngspice scales that potential below zero, the diode's capacitance reads nan, and any transient with the cathode 0.3 V or more above the substrate stops at its first step ("Timestep too small", on the diode). AC analysis is not affected. The large-signal bench ties the substrate pin to the cathode, which leaves the gate current unchanged (the diode hangs on the cathode source) and changed the AC capacitance by 1.6e-8 relative at slow. The VCO cannot do that, so its transients at slow and fast_hot_low (both 125 C) will meet this with VCTRL at 0.3 V or more, and the study oscillator was run at tt only.

## 9. Tests

`tests/tune_study.test` drives the study's picks on hand-made frequency tables: Kvco just past each limit (199.9 and 600.1 MHz/V) and just inside, an overlap of 29.9 % and 30.1 %, band edges at 9.501 GHz and 10.499 GHz, the worst Kvco and the least overlap at the first and at the last code, bands out of code order, a 16-code table worked by hand, a table of 15 codes and missing, garbled and nan inputs, which fail. `tests/tune_data.test` drives the data runner with a stand-in `signoff`.
