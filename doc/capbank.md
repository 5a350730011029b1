# capbank: binary MIM capacitor bank

## 1. Design

The bank is the coarse tuning element of the VCO tank. It is a row of unit slices, and bit k of the code owns 2^k of them, so the capacitance, the switches and every parasitic of a bit grow with its weight. A unit slice holds one cap_cmim from tankp to a bottom plate, its mirror image from tankn, and one sg13_lv_nmos switch between the two bottom plates. Each plate is biased through its own rppd resistor from the bit's bias node.

When a bit is on, its code pin is at vdd, the switch conducts, and its bias node is at vss, so the plates sit at 0 V and the pair of MIMs is in series across the tank. When a bit is off, the switch gate is at 0 V and the bias node is at vmid, about vdd/2, made inside the block by an rppd divider. The plates then follow about 35 % of the tank swing around vmid, the share that the MIM takes against the plate's own capacitance. Their trough stays above ground, so the off switch never turns on and its junctions never forward-bias (design review R4), and their crest stays inside the 1.65 V rating of the kit's process specification, section 2.1 (design review S3). Plates biased at vdd would reach about 1.6 V at the fast corner, at the edge of the rating.

The bias node of each bit is the output of an inverter whose PMOS source and n-well are on vmid, so it is the complement of the code at half rail. Each inverter takes its input from the code pin and draws no static current. The divider draws about 9 uA from vdd at 1.2 V.

The ports are listed below in schematic order. The 3-bit instance has no code3.

| Port  | Direction | Description |
|-------|-----------|-------------|
| tankp | inout     | Tank node, top plates of the tankp MIMs, on TopMetal1 |
| tankn | inout     | Tank node, top plates of the tankn MIMs, on TopMetal1 |
| code0 to code3 | input | Code bits, high for a bit that adds its capacitance |
| vdd   | supply    | Top of the half-rail divider |
| vss   | supply    | Switch bulk, inverters, divider and the substrate ring |

Two test instances are signed off against hand-written schematics. capbank_4b is sized for the VCO's coarse step.

| Cell       | Bits | Slices | MIM (um)  | Switch W/L (um) | Bias resistor (rppd, um) | Size (um)       |
|------------|------|--------|-----------|-----------------|--------------------------|-----------------|
| capbank_4b | 4    | 15 + 2 | 3.5 x 3.5 | 14 / 0.13       | 0.5 x 124.2, 9 bars      | 57.9 x 327.5    |
| capbank_3b | 3    | 7 + 2  | 2.5 x 2.5 | 8 / 0.13        | 0.5 x 101.4, 13 bars     | 56.7 x 128.1    |

## 2. Layout

The tiler `tiler::capbank NAME ?-bits B? ?-mim SIDE? ?-switch W? ?-bars N? ?-ring T?` draws the bank from four hand-drawn leaves: the MIM unit (mimunit, with its TopMetal1 top plate contact and its Metal5 bottom plate), the lv NMOS finger and its contact column, which the pair and the mirror use too, the rppd bar with a contact head at each end (rppdbar), and a p+ or n+ tap bar.

A slice is drawn as its tankp half and placed a second time flipped about the vertical axis for tankn. The switch is one finger on the axis, its gate running along the slice, so it is its own mirror image. From the axis outward each half holds the drain column, a via strip from Metal1 to Metal5 as tall as the switch, the MIM, a code track for each bit, a plate track for each bit between two vss shield tracks, the bias resistor as a serpentine of bars, and a bias track for each bit. The tank bus runs on TopMetal1 over the MIMs.

The slices are stacked in the order below, with a dummy slice at each end, so that every bit's centroid is the centre slice. Bit k is two groups of 2^(k-1) slices on either side of the LSB.

| Bits | Order, bottom to top (D is a dummy) |
|------|-------------------------------------|
| 3    | D 2 2 1 0 1 2 2 D |
| 4    | D 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 D |

Every slice of a bit shares the bit's two plate nets through its plate tracks, so one strap across one switch shorts the whole bit (design review R5). A bit's plate track spans its slices and half a pitch past each end, which makes it 2^(k+1) pitches long, exactly twice its slices, so the track's capacitance scales with weight too. The shields give every plate track the same neighbours over its whole length.

The dummy slices are whole slices with every net on vss and their MIM shorted through a TopVia1 past its edge, so LVS drops them. A p+ tap bar crosses the bank above every slice and ties into the ring, because the ring alone leaves the switches on the axis more than the 20 um of LU.b from a substrate tie. The inverters and the divider sit in a block above the upper dummy, and a 0.5 um p+ ring from the guard-ring generator surrounds everything on vss.

Magic writes the rppd bodies and their poly heads but no EXTBlock (111/0), and the kit's LVS then finds no resistor. `layout/marks.py`, run by `make layout` after Magic, adds EXTBlock over every resistor and its heads, grown 0.18 um, as Magic's own output rule would draw it.

The tiler's parameters are listed below.

| Parameter | Default | Range | Meaning |
|-----------|---------|-------|---------|
| `-bits`   | 4       | 1 or more | Code bits |
| `-mim`    | 3.5     | above 0, 1.14 um or more for MIM.a | Side of the square unit MIM in um |
| `-switch` | 14.0    | above 0 | Width of the unit switch in um, which also sets the slice pitch (W + 2.6 um) |
| `-bars`   | 9       | odd     | Bars of each bias resistor, each W - 0.2 um long |
| `-ring`   | 0.5     | 0.40 um or more | Width of the substrate ring |

The tiler returns `cell`, `bbox`, `pins`, `rings`, `order` (the bit of every slice), `slices` (the slice positions of every bit) and `tank`. The manifest written from it gives the guard-ring check its ring and the symmetry check its tank nets.

## 3. Sizing

The unit is sized for the VCO's coarse step (architecture, section 2.3). With about 1.1 nH the tank holds about 230 fF at 10 GHz, and a step of 1 % in frequency needs about 4.6 fF of differential capacitance. A slice adds its two MIMs in series when on, and the series of MIM and plate capacitance when off, so its step is about half the MIM less its off capacitance. Its Q when on is set by the switch's on-resistance against half the MIM, and its Q when off by the bias resistors against the plate.

The sweep `sizing/capbank_slice.sp`, run by `make sizing` at commit 07b157d on the schematic devices of one slice, gives the figures below for a 3.5 um MIM. The bias resistor is given by its rppd body length at 0.5 um width (100 um is about 52 kOhm).

| Switch (um) | Body (um) | Step tt (fF) | Q on tt | Q on slow | Q off tt |
|-------------|-----------|--------------|---------|-----------|----------|
| 12          | 25        | 5.79         | 34.2    | 21.1      | 15.6     |
| 12          | 100       | 5.19         | 34.2    | 21.1      | 67.9     |
| 14          | 100       | 4.94         | 40.1    | 24.8      | 79.6     |

The bias resistor must be far above the plate's reactance, about 5 kOhm at 10 GHz, or it loads the tank when the bit is off. The bank was first drawn with 12 um switches, and the extracted capbank_4b then measured a Q of 19.96 at code 15 at the slow corner, under its row of 20. The 14 um switch gives 23.1 there, for a step about 5 % smaller. Its bars are then 13.8 um long, so the bias resistor grows to about 64 kOhm.

## 4. Figures

The figures below come from `signoff run signoff/primitives.toml` at commit 5b6f66c on the extracted netlists with wiring resistance, unless a line says otherwise. The table gives the differential capacitance and Q of capbank_4b at 10 GHz at every code.

| Code | C tt (fF) | Q tt | C slow (fF) | Q slow | C fast (fF) | Q fast |
|------|-----------|------|-------------|--------|-------------|--------|
| 0    | 111.06    | 62.9 | 116.64      | 63.0   | 105.36      | 63.5   |
| 1    | 115.00    | 58.3 | 121.10      | 53.6   | 108.77      | 61.2   |
| 2    | 118.93    | 54.4 | 125.55      | 46.9   | 112.17      | 59.0   |
| 3    | 122.85    | 51.4 | 129.99      | 42.2   | 115.56      | 57.2   |
| 4    | 126.75    | 49.0 | 134.40      | 38.6   | 118.93      | 55.9   |
| 5    | 130.69    | 46.8 | 138.85      | 35.7   | 122.33      | 54.5   |
| 6    | 134.60    | 44.8 | 143.28      | 33.3   | 125.71      | 53.1   |
| 7    | 138.51    | 43.2 | 147.70      | 31.4   | 129.09      | 52.0   |
| 8    | 142.24    | 42.6 | 151.94      | 30.2   | 132.30      | 52.3   |
| 9    | 146.17    | 41.3 | 156.39      | 28.7   | 135.70      | 51.3   |
| 10   | 150.10    | 39.9 | 160.83      | 27.4   | 139.09      | 50.2   |
| 11   | 154.01    | 38.9 | 165.26      | 26.4   | 142.47      | 49.3   |
| 12   | 157.88    | 37.9 | 169.64      | 25.4   | 145.82      | 48.6   |
| 13   | 161.81    | 37.0 | 174.09      | 24.6   | 149.22      | 47.8   |
| 14   | 165.71    | 36.2 | 178.50      | 23.8   | 152.59      | 47.0   |
| 15   | 169.62    | 35.4 | 182.92      | 23.1   | 155.96      | 46.4   |

capbank_3b measures 29.04 fF (Q 57.1) at code 0 and 41.86 fF (Q 42.4) at code 7 at tt, and its lowest Q is 26.8 at code 7 at the slow corner.

The weights, off ratios and steps below are printed by `benches/capbank/weights.tcl` from the bench's figures. The weight error of bit k is its capacitance step over 2^k times the step of bit 0, less 1. The off ratio is the plate capacitance of bit k at code 0 (plate current over plate voltage) over 2^k times that of bit 0, and it shows that the switch, resistor and wiring parasitics scale with weight.

| Figure                | capbank_4b tt / slow / fast | capbank_3b tt / slow / fast | Row |
|-----------------------|-----------------------------|-----------------------------|-----|
| Weight error, bit 1 (%) | -0.12 / -0.11 / -0.12     | -0.20 / -0.18 / -0.21       | within 2.5 |
| Weight error, bit 2 (%) | -0.47 / -0.45 / -0.50     | -1.28 / -1.20 / -1.36       | within 2.5 |
| Weight error, bit 3 (%) | -1.12 / -1.07 / -1.21     |                             | within 2.5 |
| Off ratio, bit 1      | 1.0004 / 1.0003 / 1.0004    | 1.0008 / 1.0007 / 1.0009    | 0.97 to 1.03 |
| Off ratio, bit 2      | 1.0017 / 1.0016 / 1.0018    | 1.0061 / 1.0058 / 1.0064    | 0.97 to 1.03 |
| Off ratio, bit 3      | 1.0055 / 1.0051 / 1.0059    |                             | 0.97 to 1.03 |
| Least step (fF)       | 3.73 / 4.23 / 3.21          | 1.80 / 2.04 / 1.55          | above 0 |
| Largest over least step | 1.056 / 1.053 / 1.061     | 1.034 / 1.032 / 1.036       | 1.4 at most |
| Unit MIM (fF)         | 18.93 / 20.78 / 17.09       | 9.78 / 10.72 / 8.84         | |
| Plate capacitance, bit 0 (fF) | 29.57 / 30.19 / 29.03 | 17.89 / 18.23 / 17.59   | |

On the schematic every weight error is under 0.0001 %, so what is left is the layout. The MSB holds the two end slices, which sit beside the dummies, and its step is about 1 % low. Two causes were found and mended on the way: the tank bus ended at the end MIMs, which took TopMetal1 off the outer part of their bottom plates (capbank_3b's MSB read -3.3 %, and -1.6 % once the bus ran 2.6 um further), and in the first layout every weight read about 7 % high while the plate track of bit 0 ran beside a code track, which added 2.2 fF to bit 0's plate in that extraction. The plate tracks now run between vss shields, a change made together with the via strip, so the two are not separated in the figures. The off ratio is read at the centre of each plate track, where the tiler labels the net. Read at one end slice's bottom plate, where the extraction first put the name, bit 3 gave 0.96.

The mismatch row holds the weight error of bit 3 of capbank_4b over 40 fixed-seed samples at tt. The samples give a mean of -1.10 % and a sigma of 0.36 %, so the three-sigma band is -2.17 % to -0.02 %, inside the row's 2.5 %. The kit's MIM mismatch (1 % over the square root of the area in um2) gives 0.29 % for one unit and about 0.28 % for the weight error of bit 3, most of it from the two MIMs of bit 0. The rest of the measured sigma is not broken down.

The swing bench drives each tank node with 0.8 V zero-to-peak about vdd at 10 GHz, the largest swing expected at the fast corner (design review S3), and reads the last nanosecond of 4 ns. Its figures for capbank_4b are listed below, with the highest of both instances in the last column.

| Figure                                  | tt    | slow  | fast  | Highest of both | Row |
|-----------------------------------------|-------|-------|-------|-----------------|-----|
| Peak device voltage, code 0 (V)         | 0.914 | 0.868 | 0.958 | 0.958           | 1.65 at most |
| Peak device voltage, code 15 (V)        | 1.222 | 1.116 | 1.336 | 1.336           | 1.65 at most |
| Peak Vds of an off switch, code 0 (V)   | 0.625 | 0.653 | 0.593 | 0.653           | |
| Highest Vgs of an off switch (V)        | -0.289 | -0.216 | -0.365 | -0.216        | |
| Switch threshold at 100 nA W/L (V)      | 0.390 | 0.376 | 0.381 |                 | |
| Margin under the threshold (V)          | 0.680 | 0.591 | 0.746 | 0.591 (least)   | 0.2 at least |
| Plate capacitance, bit 3, small signal (fF) | 237.8 | 242.8 | 233.6 |             | |
| The same, large signal (fF)             | 237.9 | 243.0 | 233.7 |                 | |
| Large over small signal, any bit (%)    | 0.044 | 0.076 | 0.033 | 0.076           | within 2 |

The highest voltage is the Vgs of an on switch, vdd with its plates at 0 V. An off switch sees at most 0.96 V from gate to drain, against about 1.6 V for plates biased at vdd. Its lower plate stays at least 0.2 V above ground, so its gate sits below its source, and the large-signal plate capacitance stays within 0.1 % of the small-signal one at every bit (design review R4).

## 5. Checks of the figures

The code-15 capacitance of capbank_4b is compared with the drawn MIM area. Fifteen slices of two 12.25 um2 MIMs in series at the kit's 1.5 fF/um2 give 137.8 fF. The AC bench gives 141.8 fF on the schematic at tt (`signoff sim signoff/primitives.toml capbank_ac --schematic --corner tt` at commit 5b6f66c), 2.9 % more, from the MIM's edge term of 0.04 fF/um. On the extracted netlist it gives 169.6 fF, 23 % more, because the extraction adds the fixed wiring capacitance of the tank buses. That part is about 24.5 fF, the code-0 capacitance of 111.1 fF less 15 slices of 5.77 fF each (the MIM in series with the 29.57 fF plate, halved for the differential port), and without it the extracted figure is 145.1 fF, 5.3 % over the area estimate. capbank_3b gives 34.17 fF on the schematic against 32.81 fF from its area, 4.1 % more.

The post script's figures are checked by the cases in `tests/capbank_weights.test`, among them a 16-code case whose weight errors, steps and ratio were worked by hand.

## 6. Crossing corners

The AC bench was run once at each crossing corner of the specification, outside CI, as `signoff sim signoff/primitives_crossings.toml capbank_ac --corner NAME --samples 0` at commit 5b6f66c. Every row of the bench held at all four, as the table below shows for capbank_4b. The lowest Q at code 15 over all seven corners stays that of the slow corner, 23.1.

| Corner           | C code 0 (fF) | C code 15 (fF) | Q code 0 | Q code 15 | Weight error, bit 3 (%) | Off ratio, bit 3 | Step ratio |
|------------------|---------------|----------------|----------|-----------|-------------------------|------------------|------------|
| slow_cold        | 116.32        | 183.19         | 61.8     | 29.6      | -1.05                   | 1.0051           | 1.052      |
| fast_hot_low     | 105.79        | 155.73         | 65.2     | 29.9      | -1.23                   | 1.0059           | 1.063      |
| slow_mos_fast_rc | 106.07        | 155.89         | 65.6     | 38.4      | -1.21                   | 1.0059           | 1.062      |
| fast_mos_slow_rc | 115.62        | 183.31         | 60.6     | 32.0      | -1.05                   | 1.0052           | 1.052      |

capbank_3b held its rows too, with weight errors of bit 2 from -1.22 % to -1.36 % and a least Q of 34.4 at code 7.

## 7. Tests and faults

The unit tests in `tests/capbank.test` cover the slice plan (1, 2, 4 and 8 slices for four bits, the 3-bit and 5-bit plans, centroids on the centre, refused bit counts and unit sizes), the plate-track lengths of 2^(k+1) pitches, and one bank drawn in Magic. `tests/capbank_weights.test` covers the post script, with a case just past each row, the least step found in either order, and missing, garbled and partial inputs, which must fail.

Two faults act on both bank instances in `signoff run signoff/primitives.toml`. In the run at commit 5b6f66c each failed for its own reason, as read from its `report.json`.

| Fault           | Patch | Must fail | Seen |
|-----------------|-------|-----------|------|
| `msb_short_lvs` | a Metal1 strap across the switch of the lowest MSB slice, in layout only | lvs | LVS failed on both banks: the MSB's two plate nets are one net in the layout, and its two groups of bias resistors merge |
| `spacing_cut`   | the lower contact of the rppd bar 0.15 um from the body, under the 0.2 um of Rppd.c | drc | DRC failed on Rppd.c and Sal.e at every bar of both banks, and on nothing else |

The band-overlap half of the MSB short is judged on the VCO (design review R5).
