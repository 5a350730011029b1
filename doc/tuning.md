# tuning: band plan of the VCO

## 1. Result

The band plan is searched jointly over the coil, the cross-coupled pair, the tail mirror, the coarse bank and the varactor, on measured tables of every part at all seven corners. The best design found uses one gate level for a 32-gate varactor, the 3.5 um bank and the narrowest wide-finger pair. It covers 9.45 GHz to 10.55 GHz at every corner with 63 % overlap or more, but it does not close the plan. The start-up margin at the slow corner is 1.22 against 1.5, the least Kvco is 200.1 MHz/V at slow against 220 MHz/V, the fast corner swings 866 mV where the pair reaches its 1.65 V rating at 775 mV, and no fixed or code-trimmed tail fits between the swing target at slow and the device rating at fast. The four recorded attempts of section 9 show that each remedy inside the search trades one of these targets against another, so the VCO's band, start-up and amplitude rows stay open in `signoff/pending` with the best figures.

The chosen design is listed below. Its name in `sizing/tune/study.txt` is `single_g32_r250_capbank_4b_m35_xpair_2x8_w2_mirror_2x60_coil_t2_w10p2_trim040`.

| Part | Choice |
|------|--------|
| Coil | 2 turns, 10.2 um TopMetal2, 0.783 nH, about 94.6 um inside (between the tabulated 93.44 um and 100 um coils) |
| Pair | xpair_2x8_w2, 2 x 8 fingers of 2.0 um |
| Tail | mirror_2x60 (1:30 from 100 uA), plus 40 uA per code step from branches switched with the code |
| Bank | capbank_4b_m35 |
| Varactor | 32 gates a side of sg13_hv_svaricap at 0.25 of vdd, behind 1000 fF of MIM a side |

The figures come from `tclsh sizing/tune_study.tcl study` at commit b0b2b5e, whose whole output is `sizing/tune/study.txt`.

## 2. Inputs

Every part enters as a table measured on extracted netlists at each corner. The parts not drawn yet enter at their row limits or as estimates with an allowance (section 8).

| Input | Source | Run |
|-------|--------|-----|
| Varactor C against V_GW, small signal and at 0.3, 0.6 and 0.9 V zero-to-peak, and its Q | `varpair_cv`, `varpair_lscv` on varpair_s1_n8, scaled by gate count | commit 91322fb |
| Bank C and Q at every code | `capbank_ac` on capbank_4b_m35 and capbank_4b_m45 | commit 08bfdda |
| Pair C, G and tail voltage at 10 GHz, tail 2.0 mA to 4.0 mA | `tune_pair_cap` on xpair_2x8_w2, xpair_2x16_w15, xpair_2x16_w2, xpair_2x24_w2 (and xpair_2x16) | commit cdc5fae |
| Mirror output current, output at 0.2 V to 0.7 V | `ratio` on mirror_2x48, mirror_2x60, mirror_2x70 | commit cdc5fae |
| Coil L, AC L and Q at 10 GHz, capacitance across its pins | `tclsh sizing/coil_table.tcl table`, the spiral model's elements under AC for 25 two-turn geometries | commit cdc5fae |
| Buffer input | its row limit, 10 fF differential (design review U8) | |
| VCO wiring, pair leads | estimates, 10 fF and 20 pH | |
| Bank leads | the manifests' lead lists of the two banks, at half their listed length | |
| Device limit at fast | the swing at 1.65 V from the window bench (section 7) | commit a295836 |

Each data file names the command and commit that made it. The banks' and varactor's tables come from `tclsh sizing/tune_data.tcl`, the pair's and mirror's from `tclsh sizing/tune_data.tcl -kind pair` and `-kind mirror`. The first bank's tables (capbank_4b) and the old pair table were removed, because nothing reads them now.

## 3. Model

At each code and VCTRL point the swing and frequency are iterated three times from 10 GHz. The tank holds the coil's L in parallel with its own capacitance, the bank behind its lead (C / (1 - w^2 L C)), the varactor segments behind their coupling capacitors (their C/Q scaled by Cc / (Cc + Cvar)), the pair's C at its tail current, the buffer input and the wiring. The single-ended swing is the tail current over pi times the tank's conductance, held at vdd - 0.3 V, and each varactor segment's C is read from the large-signal table at its own gate swing (design review T3).

The tail is the mirror's output at the pair's tail voltage, plus the trim per code step. The start-up margin is -G_pair / G_tank at 10 GHz (architecture 2.1), with G_pair from the pair table at the tail current of each code and G_tank the losses of the bank, the varactor and the coil. It is taken at every code and VCTRL point of every corner, and the least is reported with its code.

The study is `sizing/tune_study.tcl`, which holds the grids, the plan's checks and the commands, and sources its parts: the readers of the part tables and their interpolation from `sizing/tune_tables.tcl`, the tank and oscillator model from `sizing/tune_tank.tcl`, the candidate grid, scoring, ranking, amplitude window and allowances from `sizing/tune_search.tcl`, and the printed figures from `sizing/tune_report.tcl`.

## 4. Search

The grid holds 4 pairs, 3 mirrors, 2 banks, 12 varactors (32 to 56 gates, 0.25 to 0.35 of vdd) and 6 coil families (widths of 5 um to 15 um, two turns). In each family the coil's L is set to centre the bands on the target range at every corner, and its Q and capacitance are interpolated between the family's tabulated coils. The best candidate of every pair and mirror is then tried with a tail trimmed by 20 uA and 40 uA per code step, so the low-Q codes get more current. 1748 candidates were assessed, and 4 whose tail fell past the pair table were counted and left out.

Each target gives a score term at every corner, the log of the figure over its target, so a term under zero is a miss. The targets are those of architecture 2.3: coverage from 9.45 GHz to 10.55 GHz, overlap 40 % or more, Kvco from 220 MHz/V to 560 MHz/V, a margin of 1.5 or more, a swing of 350 mV or more at slow (300 mV elsewhere), and a fast swing under the one at which the pair reaches 1.65 V. Candidates whose bands cover the range with the overlap target rank above every other, and among them the greater least term wins. A band miss of 1 % is a tank that misses its range, while its log term would weigh as much as 1 % of margin.

The best candidate of each pair and mirror shows the trade. Every pair wider than 16 um a side holds 52 fF to 98 fF, and its bands reach 10.55 GHz only on coils of 5 um or 6 um trace, whose Q at slow is 4.5 to 7. Those candidates miss the swing and margin at slow by far more (scores -0.69 to -1.19) than the narrow pair, whose bands fit on the 10.2 um coil at Q 9.6.

## 5. Chosen design at every corner

The table gives the chosen design's figures at each corner. The band is the lowest and highest frequency over every code, and the margin the least over codes and VCTRL.

| Corner | Band (GHz) | Least overlap (%) | Kvco (MHz/V) | Margin | Least swing (mV) | Greatest swing (mV) | Tail, code 0 to 15 (mA) | Coil Q |
|---|---|---|---|---|---|---|---|---|
| tt | 9.2349 to 10.6319 | 69.52 | 236.27 to 425.29 | 2.225 | 565.0 | 587.2 | 2.929 to 3.529 | 13.45 |
| slow | 9.1067 to 10.5818 | 62.98 | 200.09 to 393.02 | 1.216 | 364.2 | 392.4 | 2.657 to 3.257 | 9.59 |
| fast | 9.3792 to 10.6712 | 73.84 | 272.46 to 418.85 | 3.461 | 813.8 | 866.1 | 3.129 to 3.729 | 19.02 |
| slow_cold | 9.0757 to 10.5732 | 65.61 | 206.54 to 432.95 | 2.153 | 497.4 | 531.1 | 2.617 to 3.217 | 13.76 |
| fast_hot_low | 9.4232 to 10.7086 | 73.26 | 246.33 to 423.31 | 1.959 | 577.1 | 606.2 | 2.955 to 3.555 | 13.64 |
| slow_mos_fast_rc | 9.4440 to 10.7130 | 71.54 | 240.40 to 392.55 | 2.498 | 651.9 | 683.1 | 2.825 to 3.425 | 16.26 |
| fast_mos_slow_rc | 9.0369 to 10.5567 | 67.67 | 232.84 to 456.11 | 2.000 | 496.7 | 529.7 | 3.036 to 3.636 | 11.61 |

The bands cover 9.45 GHz to 10.55 GHz at every corner with 5.6 MHz to spare at the top (fast_mos_slow_rc, 10.5567 GHz) and 6.0 MHz at the bottom (slow_mos_fast_rc, 9.4440 GHz). The least Kvco misses 220 MHz/V at slow and slow_cold, while the specification's 200 MHz/V is met by 0.09 MHz/V. The least margin, 1.216 at slow, falls at code 15, where the bank's Q is lowest.

## 6. Start-up margin

The whole-tank bench `benches/tune/startup.sp` (`signoff sim signoff/tune.toml tune_startup --corner NAME --samples 0`) runs AC at 10 GHz on the extracted pair, the extracted mirror_2x60 fed 100 uA, the extracted bank at codes 0 and 15, four extracted varpair_s1_n8 behind 250 fF a side each, the coil spiral_pgs_vco (0.772 nH, the drawn coil of the chosen family) and 10 fF for the buffer. The pair's drains reach the tank through zero-volt sources, so one analysis gives the pair's and the tank's admittances apart. An ideal source beside the mirror stands for the trim branches at code 15. The runs were made at commit a295836 and their figures are kept in `sizing/tune/startup_CORNER.txt`.

The table gives the bench's figures at code 15 and VCTRL 0.2 V, the worst point at every corner, and the study's at the same point, from `tclsh sizing/tune_study.tcl startup sizing/tune/startup_CORNER.txt CORNER`.

| Corner | Tail (mA) | Tail node (V) | G_pair (mS) | G_tank (mS) | Margin, bench | Margin, study | G_tank, study against bench (%) | Margin, study against bench (%) |
|--------|-----------|---------------|-------------|-------------|---------------|---------------|------------------------------|------------------------------|
| tt | 3.498 | 0.340 | -4.197 | 1.940 | 2.164 | 2.227 | -2.84 | 2.93 |
| slow | 3.227 | 0.206 | -3.280 | 2.738 | 1.198 | 1.219 | -1.86 | 1.75 |
| fast | 3.691 | 0.474 | -4.755 | 1.412 | 3.366 | 3.498 | -3.82 | 3.91 |
| slow_cold | 3.193 | 0.181 | -4.217 | 2.004 | 2.105 | 2.161 | -2.71 | 2.67 |
| fast_hot_low | 3.520 | 0.302 | -3.703 | 1.943 | 1.906 | 1.960 | -2.78 | 2.85 |
| slow_mos_fast_rc | 3.397 | 0.294 | -3.948 | 1.631 | 2.421 | 2.501 | -3.24 | 3.27 |
| fast_mos_slow_rc | 3.600 | 0.389 | -4.377 | 2.242 | 1.953 | 2.002 | -2.50 | 2.51 |

The bench gives 1.198 at slow, under the 1.5 target, and the study agrees within 4 % at every corner. The study's conductance is lower by 1.9 % to 3.8 %, of which about 1.4 % is the study's 0.783 nH coil against the bench's 0.772 nH. The compare fails beyond 10 % in either figure. The tail node sits at 0.18 V to 0.21 V at slow and slow_cold, where the mirror's output device has left saturation and its current is 5 % to 11 % under its ratio (*mirror: lv NMOS tail current mirror*, section 6).

## 7. Amplitude window

The window bench `benches/tune/window.sp` (`signoff sim signoff/tune.toml tune_window --corner fast --samples 0`, commit a295836) runs the study oscillator on the chosen parts at fast, code 0, at both ends of VCTRL, with an ideal tail of 2.0 mA to 4.0 mA. It reads the swing and the peak |Vgs|, |Vgd| and |Vds| of the pair at its ports over the last 3 ns of a 10 ns transient, and its figures are kept in `sizing/tune/window_fast.txt`. `tclsh sizing/window.tcl -low 3.134 sizing/tune/window_fast.txt` interpolates the current and swing at 1.65 V.

| Tail (mA) | Swing, 0.2 V (mV) | Peak device voltage, 0.2 V (V) | Swing, 1.0 V (mV) | Peak device voltage, 1.0 V (V) |
|-----------|-------------------|-------------------------------|-------------------|-------------------------------|
| 2.0 | 527.2 | 1.162 | 564.6 | 1.224 |
| 2.5 | 648.6 | 1.396 | 689.8 | 1.470 |
| 3.0 | 769.0 | 1.638 | 812.9 | 1.719 |
| 3.5 | 888.6 | 1.882 | 934.3 | 1.967 |
| 4.0 | 1007.7 | 2.127 | 1054.2 | 2.214 |

|Vgs| and |Vds| are equal and set the peak, and |Vgd| is twice the swing. The pair reaches 1.65 V at 2.861 mA and 778.7 mV at VCTRL 1.0 V, and at 3.025 mA and 775.0 mV at 0.2 V, so the search holds the fast swing to 775.0 mV.

At code 15, where the tank loses most at both corners, its conductance is 2.847 mS at slow and 1.412 mS at fast. The swing target at slow then needs pi x 350 mV x 2.847 mS = 3.130 mA, and the rating at fast allows pi x 775 mV x 1.412 mS = 3.438 mA, so a tail may rise by at most 9.8 % from slow to fast. A tail that held its value over the corners would fit. The chosen mirror, however, gives 11 % under its ratio at slow, where the tail node sits at 0.22 V and its output device has left saturation, and 4 % over it at fast, so with the trim the tail at code 15 rises by 14.5 % (3.257 mA to 3.729 mA) and the window is empty. The study states the window on the candidate's tail scaled as a whole, as its tail at code 0 at slow: 2.554 mA or more meets 350 mV at slow, and 2.378 mA or less keeps the fast swing under 775 mV, so no scale of this tail fits. The bench gives the same verdict at fast: 2.861 mA at code 0 against the 3.134 mA that the fixed tail of attempt 1 needs at slow.

The trim moves current from the high-Q codes to the low-Q ones of one corner, and it raised the least swing at slow to 364 mV against 336 mV for the best fixed tail (section 9). The spread that empties the window lies between corners, in the tank's Q and in the mirror's headroom at slow. A tail source that keeps its current with 0.2 V across it, or amplitude control, which architecture 2.3 names as the next remedy, belongs to the VCO's bias network.

## 8. Allowances

The estimates that the band plan is closed on carry the allowances below. Each moves the band edges by f/2 times its share of the tank's C or L, taken at the corner whose edge is nearest its target.

| Estimate | Value | Allowance | Top edge, fast_mos_slow_rc (MHz) | Bottom edge, slow_mos_fast_rc (MHz) |
|----------|-------|-----------|---------------------------------|-------------------------------------|
| VCO wiring | 10 fF | 1 fF | 18.6 | 13.4 |
| Coil's own capacitance | from the coil table | 1 fF (the model's Cox is 11 % over Magic's, *spiral_pgs: spiral over a patterned ground shield*, section 6) | 18.6 | 13.4 |
| Pair leads | 20 pH | 10 pH | 65.7 | 58.8 |
| Bank leads | half the listed run | a third to two thirds of it | 16.0 | 19.3 |
| Sum | | | 119.1 | 104.8 |

The sum exceeds the 50 MHz between the targets and the specification at both edges, and the chosen design's own bands add only 5.6 MHz and 6.0 MHz beyond the targets. The pair's leads dominate: on a 0.78 nH coil, 10 pH is 1.3 % of L. The allowances can be held only once the VCO's leads are drawn and listed in its manifest, so that the spiral model adds them (design review S2), and this is written on the band rows.

## 9. Attempts

Four runs of the study were recorded, each at commit 98801d7 on the same data, with one plan key set on the command line. None closes every target. The later commits c19e9c2 (the edge margins printed) and b0b2b5e (the window judged on the tail scaled as a whole) changed none of the figures below; the plan's run gave the same output at all three commits but for those lines.

| Attempt | Command | Chosen | Least margin at slow | Least swing at slow (mV) | Fast swing (mV) | Kvco (MHz/V) | Misses |
|---------|---------|--------|----------------------|--------------------------|-----------------|--------------|--------|
| 1. Fixed tail | `study -set trims_ma 0` | 32 gates at 0.25, capbank_4b_m35, xpair_2x8_w2, mirror_2x70, 0.782 nH | 1.175 | 336.3 | 977.4 | 200.0 to 437.3 | Kvco at slow and slow_cold, margin, swing at slow, device at fast |
| 2. Tail trimmed by the code (the plan) | `study` | section 1 | 1.216 | 364.2 | 866.1 | 200.1 to 456.1 | Kvco at slow and slow_cold, margin, device at fast |
| 3. Device limit left to amplitude control | `study -set device_swing_max_mv 100000` | 32 gates at 0.25, capbank_4b_m35, xpair_2x8_w2, mirror_2x70 with 20 uA per step, 0.782 nH | 1.223 | 369.8 | 977.4 | 200.0 to 437.3 | Kvco at slow and slow_cold, margin |
| 4. Coupling of 1500 fF a side | `study -set coupling_ff 1500` | 32 gates at 0.25, capbank_4b_m35, xpair_2x8_w2, mirror_2x48 with 40 uA per step, 8 um coil at 0.766 nH | 0.966 | 260.7 | 618.2 | 225.4 to 555.1 | margin, swing at slow |

Attempt 3 shows that the margin stays at 1.22 even with the fast swing left free, so the margin is out of reach inside this search whatever the window. Attempt 4 meets every Kvco target with a larger share of the varactor's change, but that share's capacitance pushes the bands onto the 8 um coil (Q 7.7 at slow at 0.766 nH), and the margin falls to 0.97. The pair's capacitance, the varactor's and the bank's off-state capacitance compete for the same 1/L budget, and the coil's Q at slow falls with it (design review U5). The best figures are those of attempt 2, the plan, and they are written on the VCO's rows in `signoff/pending`.

## 10. Checks

The study oscillator `benches/tune/osc.sp` was re-run on the chosen parts at tt (`signoff sim signoff/tune.toml tune_osc --corner tt --samples 0`, commit a295836): the extracted xpair_2x8_w2 on an ideal 3.249 mA tail (mirror_2x60 at tt at code 8 with its trim), four extracted varpair_s1_n8 behind ideal 250 fF a side each at 0.25 of vdd, 184.69 fF for the bank at code 8 with the buffer, wiring and coil capacitance, and an ideal 0.783 nH coil with its loss at the coil's Q of 13.45. Each transient now starts from a fresh operating point (`reset`), because a second transient in one session can start from the first one's last state. `tclsh sizing/tune_study.tcl compare sizing/tune/osc_tt.txt tt` then gives the figures below.

| Figure | Oscillator | Study | Difference | Limit |
|--------|------------|-------|------------|-------|
| f at VCTRL 0.4 V (GHz) | 9.9727 | 9.9416 | -0.312 % | 3 % |
| f at VCTRL 0.6 V (GHz) | 10.0442 | 10.0126 | -0.315 % | 3 % |
| Kvco (MHz/V) | 357.87 | 355.22 | -0.741 % | 15 %, same sign |

The start-up compare of section 6 is the second simulation of the margin and the tank conductance. At one point the study's conductance was also worked by hand, on the test plan: w 100 fF / 50 + w 20.497 fF x 600/644 / 40 + 1 / (14 w 1.224 nH) = 1.0844 mS at 10 GHz, which the study gives exactly (`tests/tune_study.test`, 13.1). The coil table matches the drawn coil's AC figures within 0.23 % in Q and 0.18 % in L (`tests/coil_table.test`), and the window script's current and swing at 1.65 V match a hand interpolation (`tests/window.test`, 1.1 and 1.3).

## 11. Frequency against VCTRL at tt

The table gives f in GHz for every code at tt in 0.05 V steps of VCTRL (design review R14). It shows no ripple between the 0.2 V points.

| Code | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 10.324 | 10.341 | 10.359 | 10.378 | 10.398 | 10.418 | 10.440 | 10.461 | 10.483 | 10.504 | 10.525 | 10.545 | 10.565 | 10.583 | 10.600 | 10.617 | 10.632 |
| 1 | 10.239 | 10.256 | 10.273 | 10.292 | 10.311 | 10.331 | 10.352 | 10.373 | 10.394 | 10.415 | 10.435 | 10.455 | 10.474 | 10.492 | 10.509 | 10.525 | 10.539 |
| 2 | 10.156 | 10.172 | 10.189 | 10.207 | 10.226 | 10.246 | 10.266 | 10.286 | 10.307 | 10.327 | 10.347 | 10.366 | 10.385 | 10.402 | 10.418 | 10.434 | 10.448 |
| 3 | 10.075 | 10.091 | 10.107 | 10.125 | 10.144 | 10.163 | 10.183 | 10.203 | 10.223 | 10.242 | 10.262 | 10.280 | 10.298 | 10.315 | 10.331 | 10.346 | 10.361 |
| 4 | 9.995 | 10.011 | 10.027 | 10.044 | 10.062 | 10.081 | 10.100 | 10.120 | 10.139 | 10.158 | 10.177 | 10.195 | 10.213 | 10.229 | 10.245 | 10.260 | 10.274 |
| 5 | 9.918 | 9.933 | 9.949 | 9.966 | 9.983 | 10.002 | 10.021 | 10.040 | 10.059 | 10.077 | 10.096 | 10.114 | 10.131 | 10.147 | 10.162 | 10.177 | 10.190 |
| 6 | 9.843 | 9.857 | 9.873 | 9.889 | 9.906 | 9.924 | 9.942 | 9.961 | 9.980 | 9.998 | 10.016 | 10.033 | 10.050 | 10.066 | 10.081 | 10.095 | 10.108 |
| 7 | 9.769 | 9.783 | 9.798 | 9.814 | 9.831 | 9.849 | 9.867 | 9.885 | 9.903 | 9.921 | 9.938 | 9.955 | 9.972 | 9.987 | 10.002 | 10.015 | 10.028 |
| 8 | 9.700 | 9.714 | 9.729 | 9.745 | 9.761 | 9.778 | 9.796 | 9.814 | 9.831 | 9.849 | 9.866 | 9.883 | 9.898 | 9.914 | 9.928 | 9.941 | 9.954 |
| 9 | 9.630 | 9.643 | 9.658 | 9.673 | 9.689 | 9.706 | 9.723 | 9.740 | 9.758 | 9.775 | 9.792 | 9.808 | 9.823 | 9.838 | 9.852 | 9.865 | 9.877 |
| 10 | 9.560 | 9.573 | 9.587 | 9.602 | 9.618 | 9.635 | 9.651 | 9.668 | 9.685 | 9.702 | 9.718 | 9.734 | 9.750 | 9.764 | 9.778 | 9.790 | 9.802 |
| 11 | 9.493 | 9.505 | 9.519 | 9.534 | 9.549 | 9.565 | 9.582 | 9.598 | 9.615 | 9.631 | 9.647 | 9.663 | 9.678 | 9.692 | 9.705 | 9.718 | 9.729 |
| 12 | 9.426 | 9.438 | 9.452 | 9.466 | 9.481 | 9.497 | 9.513 | 9.529 | 9.546 | 9.562 | 9.577 | 9.593 | 9.607 | 9.621 | 9.634 | 9.646 | 9.658 |
| 13 | 9.361 | 9.373 | 9.387 | 9.401 | 9.415 | 9.431 | 9.446 | 9.462 | 9.478 | 9.494 | 9.509 | 9.524 | 9.538 | 9.552 | 9.565 | 9.577 | 9.588 |
| 14 | 9.297 | 9.309 | 9.322 | 9.336 | 9.350 | 9.365 | 9.381 | 9.396 | 9.412 | 9.427 | 9.442 | 9.457 | 9.471 | 9.484 | 9.496 | 9.508 | 9.519 |
| 15 | 9.235 | 9.247 | 9.259 | 9.273 | 9.287 | 9.302 | 9.317 | 9.332 | 9.347 | 9.362 | 9.377 | 9.391 | 9.405 | 9.418 | 9.430 | 9.441 | 9.452 |

## 12. A kit model hazard at 125 C

The kit's sg13_hv_svaricap holds its well-to-substrate diode with a junction potential of 0.1 V. At 125 C ngspice scales that potential below zero, and any transient with the cathode 0.3 V or more above the substrate stops at its first step (architecture 2.5). AC analysis is not affected, so the start-up bench runs at every corner, while the window bench and the study oscillator run at fast and tt only.

## 13. Tests

`tests/tune_study.test` drives the study's figures on hand-made tables: band ends just past 9.45 GHz and 10.55 GHz in each direction, a margin of 1.49 and 1.51, a swing of 349 mV and 351 mV at slow, a fast swing just past the device limit, Kvco and overlap just past the targets, a gap between bands, a tail window open and empty, the least margin at the first and at the last code, the tank's conductance and margin by hand, covering bands ranked above others in both orders, the binding corner of the allowances in both orders, missing and garbled pair, mirror and coil tables, tails past the tables (counted and left out), plan settings from the command line, and the start-up compare just past and inside its 10 % in conductance and margin. The cases of the specification's rows (Kvco 199.9 and 600.1 MHz/V, overlap 29.9 % and 30.1 %, band edges at 9.501 GHz and 10.499 GHz) and of the oscillator compare stay as they were. `tests/window.test` and `tests/coil_table.test` hold the window script and the coil table, and `tests/tune_data.test` the pair and mirror kinds of the data runner. For the tables down to 0.5 mA, `tests/tune_study.test` 11.7 reads a pair at 0.51 mA and 0.49 mA, just inside the table's ends and inside its slack, and refuses 0.149 mA and 4.351 mA, just past the slack, all against hand figures, and 11.8 fails a table folder that lacks one corner's pair or mirror table. `tests/mirror_knee.test` holds the saturation-edge script of *mirror: lv NMOS tail current mirror*, section 6.2, and `tests/vco_floorplan.test` the floorplan of section 15.3.

## 14. The study on the revised coil

The coil's resistance was revised against a filament solution of its cross-section (*spiral_pgs: spiral over a patterned ground shield*, section 4.1), which raises the model's Q of the 10.2 um coil at slow from 9.54 to 15.65. The coil table was regenerated on the revised model (`tclsh sizing/coil_table.tcl table` at commit 6497a8f, written as `sizing/tune/coils.txt` at commit 616b4f5), and the study was run once on it with no other change, as `tclsh sizing/tune_study.tcl study` at commit 616b4f5. Its whole output is `sizing/tune/study_revised_coil.txt`. Sections 1 to 11 and `sizing/tune/study.txt` remain the first band plan, and the plan is closed again with the amplitude trim of architecture section 2.3.

The study's best design moves to the 1:24 tail mirror with no code trim and a 0.30 varactor gate level, on the same pair, bank and coil family. The figures of the two runs are compared below.

| Figure | First plan (commit b0b2b5e) | Revised coil (commit 616b4f5) | Target |
|--------|-----------------------------|-------------------------------|--------|
| Chosen tail | mirror_2x60, 40 uA per code step | mirror_2x48, no code trim | |
| Varactor gate level | 0.25 of vdd | 0.30 of vdd | |
| Coil Q in the tank at slow, tt, fast | 9.59, 13.45, 19.02 | 15.72, 22.41, 29.72 | |
| Start-up margin at slow | 1.216 | 1.436 | 1.5 or more |
| Least Kvco (slow) | 200.09 MHz/V | 216.64 MHz/V | 220 MHz/V to 560 MHz/V |
| Greatest Kvco | 456.11 MHz/V | 421.98 MHz/V | |
| Least swing (slow) | 364.2 mV | 356.5 mV | 350 mV or more |
| Greatest swing at fast | 866.1 mV | 973.6 mV | 775 mV, where the pair reaches 1.65 V |
| Tail at code 0, slow and fast | 2.657 mA and 3.129 mA | 2.203 mA and 2.532 mA | |
| Band low and high over the corners | 9.4440 GHz and 10.5567 GHz | 9.4498 GHz and 10.5502 GHz | 9.45 GHz and 10.55 GHz |
| Least overlap | 62.98 % | 62.84 % | 40 % or more |
| Tail window, least for the slow swing and most for the fast limit | 2.554 mA and 2.378 mA | 2.163 mA and 1.754 mA | open |
| Allowances at the top and bottom edges | 119.1 MHz and 104.8 MHz | 118.9 MHz and 105.0 MHz | 50 MHz each |

The higher Q does not narrow the spread between corners. The tank's greatest conductance over the codes still halves from slow to fast (1.967 mS against 1.015 mS, where the first plan had 2.847 mS against 1.412 mS), so the least tail for 350 mV at slow gives 973.6 mV at fast, and the tail window stays empty. The search spends the better Q on a smaller tail, which leaves the start-up margin at slow under 1.5 and the least Kvco under 220 MHz/V. The allowances are unchanged, because they come from the estimates of the leads and wiring, not from the coil. Each of these is a target of the next band plan, with the calibrated amplitude trim and the floorplan's leads.

## 15. Inputs of the next band plan

The next band plan trims the tail with a calibrated amplitude code, so the tail runs well under 2.0 mA at the fast and typical corners, and it takes the tank's leads from a floorplan in place of the 20 pH estimate. This section records those inputs and one run of the study on them. The plan is not closed here, and sections 1 to 11 remain the first band plan.

### 15.1 Part tables

The pair and mirror tables were re-measured down to the trimmed tail at all seven corners, by `tclsh sizing/tune_data.tcl -kind pair -kind mirror` at commit 30a658c (`sizing/tune/pair_CORNER.txt`, `sizing/tune/mirror_CORNER.txt`).

| Table | First plan (commit cdc5fae) | Now (commit 30a658c) |
|-------|-----------------------------|----------------------|
| Pair C, G and tail voltage at 10 GHz | 2.0 mA to 4.0 mA, 0.5 mA steps | 0.5 mA to 4.0 mA, 0.5 mA steps |
| Mirror output current | 0.2 V to 0.7 V, 0.1 V steps, one operating point each | 0.1 V to 1.0 V, 50 mV steps, one `.dc` sweep |

Over the new range the pair's tail node sits between 0.12 V (4.0 mA in xpair_2x16 at slow_cold) and 0.77 V (0.5 mA in xpair_2x24_w2 at fast), inside the mirror table. At the points that both tables held, the pair's figures are unchanged and the mirror's currents agree within 0.10 %. The study extends a table by a tenth of its span, so it now reads tails from 0.15 mA to 4.35 mA. On the new tables it leaves out one candidate of 1,752 (xpair_2x24_w2 on mirror_2x70, at 4.353 mA), where the old tables left out four. Where the tail node falls under the mirror's saturation edge is given per pair and corner in *mirror: lv NMOS tail current mirror*, section 6.2. For the first plan's pair, xpair_2x8_w2, that happens above 2.50 mA at slow and above 3.66 mA at slow_cold, and at no current up to 4.0 mA at the other corners.

### 15.2 Window bench

The window bench now runs 0.5 mA to 4.0 mA at codes 0 and 15, as `signoff sim signoff/tune.toml tune_window --corner C --samples 0 --at code=N` at commit 30a658c, at fast and at tt (the hot corners stop its transients, section 12). The four outputs are kept as `sizing/tune/window_C_cN.txt`. The parts are the first plan's, on the revised coil model. The swing at VCTRL 0.2 V and the pair's peak device voltage at 1.65 V, from `tclsh sizing/window.tcl`, are listed below.

| Corner, code | Swing at 0.5, 1.0, 2.0, 3.0, 4.0 mA (mV) | 1.65 V reached at (0.2 V end) | 1.65 V reached at (1.0 V end) |
|--------------|------------------------------------------|-------------------------------|-------------------------------|
| fast, 0      | 181, 381, 707, 1025, 1336                | 2.257 mA, 789.1 mV            | 2.139 mA, 792.2 mV            |
| fast, 15     | 123, 303, 589, 861, 1129                 | 2.700 mA, 779.6 mV            | 2.605 mA, 781.3 mV            |
| tt, 0        | 109, 305, 593, 861, 1127                 | 2.689 mA, 778.1 mV            | 2.556 mA, 781.2 mV            |
| tt, 15       | no start, 208, 449, 664, 875             | 3.459 mA, 761.2 mV            | 3.358 mA, 763.0 mV            |

Every run oscillates but the two at 0.5 mA at tt and code 15. From 1.0 mA up the differential swing of the last third of the window differs from the third before by 0.011 % or less. At 0.5 mA it differs by up to 1.2 % (tt, code 0), so the swings there have not settled. The plan's device-limit swing is now the least of the fast runs, 779.6 mV at code 15 and 0.2 V (`device_swing_max_mv`), where the first plan had 775 mV from code 0 on the coil before its revision. At tt the pair reaches 1.65 V at 761.2 mV. The study holds only the fast corner to the device limit, which the next plan must extend to tt, since its trimmed tail swings higher at tt than the first plan's.

### 15.3 Floorplan

The floorplan is `vco_floorplan::floorplan` in `layout/blocks/vco_floorplan.tcl`, a procedure of the parts' outlines and pins that returns each part's placement and every tank run with its layer, length, width and spacing to its partner. The L of each run is the spiral model's loop L of a lead pair (`spiral::lead_pair`), and its R the model's sheet at 10 GHz for the run's width at tt, slow and fast. Each group also carries the loop L of its whole drawn path with its jogs (`path_l`), which counts the coupling between its runs that the sum leaves out. Outlines come from the signed-off instances' manifests, and the coil's from the PCell arithmetic of the spiral model for its turns, width, space and diameter. The coupling MIMs, the gate resistors, the buffer and the bias cell are not signed off, so their outlines are estimates in `layout/blocks/vco_outlines.tcl`, each marked as such with its arithmetic from the kit.

The coil sits with LA and LB on its bottom edge, and the pair hangs directly under them between the coil's leads. Under the pair a tight pair of TopMetal2 strips (4.4 um wide, 2.1 um apart) runs across both halves of the varactor, two rows on each side of the pair, directly under the coil. The bank is turned so that its TopMetal2 tank bars run up the axis toward the pair, and it is fed at their near end. The buffer sits left of the coil on a tap from the spine's end, and the bias cell right of the varactor's right half, off the tank bus. Every part keeps 0.6 um from every other and from the bus, and no TopMetal2 run wider than 5.0 um runs beside another over more than 50 um (TM2.bR).

On the first plan's design (coil t2_w10p2 at 0.783 nH, 94.64 um across, xpair_2x8_w2, capbank_4b_m35, four varpair_s1_n8 with 250 fF coupling), `tclsh layout/blocks/vco_floorplan.tcl design` at commit ca62722 gives the runs below.

| Run | From, to | Layer | Length (um) | Width (um) | Spacing (um) | L (pH) | R at tt (ohm) |
|-----|----------|-------|-------------|------------|--------------|--------|---------------|
| pair_leads | coil LA, LB to the pair | TopMetal1 | 7.050 | 10.2 | 14.4 | 3.039 | 0.041 |
| node_drop | tank node to the spine | TopMetal2 | 12.400 | 10.2 | 14.4 | 6.127 | 0.059 |
| bank_trunk | spine to the bank's edge | TopMetal2 | 15.470 | 4.4 | 2.1 | 6.961 | 0.133 |
| bank_entry | bank's edge to its bars | TopMetal2 | 15.200 | 4.4 | 2.1 | 6.822 | 0.120 |
| varactor_left_feed | spine to rows 0 and 1 | TopMetal2 | 51.610 | 4.4 | 2.1 | 25.993 | 0.408 |
| varactor_right_feed | spine to rows 2 and 3 | TopMetal2 | 51.610 | 4.4 | 2.1 | 25.993 | 0.408 |
| buffer_spine | spine to its end | TopMetal2 | 85.220 | 4.4 | 2.1 | 43.823 | 0.674 |
| buffer_tap | spine's end to the buffer's inputs | TopMetal2 | 21.220 | 2.0 | 2.1 | 10.011 | 0.346 |

The groups, each its path from the tank node, are listed below beside the first plan's estimate.

| Group | Runs | L, sum of runs (pH) | L, drawn path (pH) | R at tt, slow, fast (ohm) | First plan |
|-------|------|---------------------|--------------------|---------------------------|------------|
| Pair leads | pair_leads | 3.039 | 3.039 | 0.041, 0.062, 0.029 | 20 pH, 10 pH allowance |
| Bank bus | node_drop, bank_trunk, bank_entry | 19.910 | 30.775 | 0.312, 0.449, 0.233 | none beyond the bank's own listed leads |
| Varactor bus | node_drop, the two feeds in parallel | 19.124 | 25.895 | 0.263, 0.376, 0.199 | none |
| Buffer tap | node_drop, buffer_spine, buffer_tap | 59.961 | 69.260 | 1.080, 1.539, 0.815 | none |

The pair leads come to 3.0 pH against the 20 pH estimate. With a fifth of that as its allowance (design review V3), the pair-lead allowance falls from 10 pH to 0.61 pH, which at f/2 x dL/L on the 0.80 nH tank moves the top edge by about 4 MHz in place of 66 MHz. The bank and varactor buses are new series elements of about 30 pH and 26 pH, which the study does not yet hold. At 10 GHz 30.8 pH raises the apparent C of a 200 fF bank by w^2 L C = 2.4 %. The next band plan evaluates the procedure for each candidate's own outlines and adds these runs to its tank. The estimates of the undrawn parts, and the buffer's place off the node because its 37 um x 43 um outline does not fit between the coil and the bank, are written in `layout/blocks/vco_outlines.tcl` and the procedure.

### 15.4 Study split

The study was split by concern into `sizing/tune_tables.tcl`, `sizing/tune_tank.tcl`, `sizing/tune_search.tcl` and `sizing/tune_report.tcl` (section 3), with every procedure moved as it stood. Before and after the split, `tclsh sizing/tune_study.tcl study` at commits 30a658c and d8bfe80 on the tables of 30a658c gave the same 471 lines apart from the commit in the first line, and both equal `sizing/tune/study_revised_coil.txt` apart from that line. On the coil table of the first plan (`sizing/tune/coils.txt` as it was before commit 616b4f5), the split study reproduces `sizing/tune/study.txt` apart from its first line. The runs with `-set trims_ma 0`, the oscillator compare and the start-up compare at every corner also gave the same output before and after.

### 15.5 Study on the new inputs

The study was run once on the new tables and the new device-limit swing, as `tclsh sizing/tune_study.tcl study` at commit d930cdd, and its output is `sizing/tune/study_wide_tables.txt`. The plan still carries the 20 pH pair-lead estimate, because the floorplan enters the study for each candidate in the next plan. The result is the design of section 14 with nearly the same figures.

| Figure | Revised coil (commit 616b4f5) | New inputs (commit d930cdd) | Target |
|--------|-------------------------------|-----------------------------|--------|
| Chosen design | mirror_2x48, no code trim, 0.30 of vdd | the same | |
| Start-up margin at slow | 1.436 | 1.443 | 1.5 or more |
| Least Kvco (slow) | 216.64 MHz/V | 216.65 MHz/V | 220 MHz/V to 560 MHz/V |
| Least swing (slow) | 356.5 mV | 359.7 mV | 350 mV or more |
| Greatest swing at fast | 973.6 mV | 974.3 mV | 779.6 mV, where the pair reaches 1.65 V |
| Tail window, least for the slow swing and most for the fast limit | 2.163 mA and 1.754 mA | 2.163 mA and 1.779 mA | open |
| Allowances at the top and bottom edges | 118.9 MHz and 105.0 MHz | 118.9 MHz and 105.0 MHz | 50 MHz each |
| Candidates searched, left out past the tables | 1,748 and 4 | 1,751 and 1 | |

The wider tables change the chosen design's tail by less than 1 % and its margin by 0.007, because its tail of 2.2 mA to 2.5 mA lay inside the old tables. They matter for the trimmed tail of the next plan, which must stay under 2.14 mA at fast, where the pair reaches 1.65 V at code 0 (section 15.2). Of the allowances, 65.9 MHz at the top edge still comes from the 10 pH doubt of the pair-lead estimate.

### 15.6 Start-up compare on the revised coil

The start-up bench outputs of section 6 predate the coil's revision, and the study's start-up compare failed on them at every corner by 31 % to 37 % in tank conductance. The bench was run again on the first plan's design at every corner, as `signoff sim signoff/tune.toml tune_startup --corner C --samples 0` at commit 0542639, and its outputs replace `sizing/tune/startup_C.txt`. The study now agrees with it within 5.4 % in conductance and margin at every corner (`tclsh sizing/tune_study.tcl startup sizing/tune/startup_C.txt C`). The bench's least margin at slow is 1.697 for that design, against 1.198 on the coil before its revision.
