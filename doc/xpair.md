# xpair: cross-coupled lv NMOS pair

## 1. Design

The xpair tiler draws the negative-resistance cell of the VCO, two sg13_lv_nmos devices whose gates cross to each other's drains. Device A has its drain on tankp and its gate on tankn, device B the reverse, and both sources meet on tail. The presented differential resistance is -2/(gm - gds), close to the -2/gm of the D-band VCO paper (section 3.1).

Both devices are split into units of two fingers around a shared drain, and all sources are shared with the neighbouring unit. The units of the left half are placed in the order ABBA and those of the right half in the order BAAB, which puts the centroids of A and B on the centre column. A dummy finger ends the row on each side. Its gate and both of its diffusions are tied to tail, so LVS drops it as a shorted device.

The gates and drains of A are wired above the row and those of B below it. Each side has a poly strap over the fingers of a unit, contacted over the flanking source columns, a Metal2 gate bus next to the row and a Metal2 drain bus outside it. The drain columns rise in Metal1 under the gate bus to their own bus. The tail is a Metal2 strap over the row with a via strip on every source column. A 0.5 um ring of p+ substrate tap with Metal1, drawn by the guard-ring generator around the whole pair, carries vss. The ring is centred on the pair, so the turn described below maps it onto itself.

The right half is the left half turned by 180 degrees about the centre column, placed as a second instance of the same cell. This turn maps A onto B and tankp onto tankn, so both tank nets carry exactly the same wiring. The two gate crossings are the Metal2 links at the ends of the row: the left one takes the gate bus of A down to the drain bus of B (tankn), and the right one, its turned image, takes the gate bus of B up to the drain bus of A (tankp). A mirror about the centre cannot give this symmetry, because each tank net has to cross the mirror axis, and the mirrored images of the two nets would cross it at the same point on the same layer.

Each tank pin is placed at the end of the row where its crossing link joins its gate bus to its drain bus, tankn at the left and tankp at the right. The drain current of one device then reaches the pin without passing the point where the gates of the other device are fed, so the bus resistance adds no coupling from one device's current to the other's gate (section 5).

## 2. Parameters

The tiler is called as `tiler::xpair NAME ?-width W? ?-fingers N? ?-length L?` inside Magic, after `layout/lib.tcl` and the leaves are sourced. Its parameters are listed below.

| Parameter  | Default | Range                         | Meaning |
|------------|---------|-------------------------------|---------|
| `-width`   | 1.0     | 0.6 um or more                | Finger width in um |
| `-fingers` | 8       | a multiple of 8               | Fingers of each device |
| `-length`  | 0.13    | 0.13 um or more               | Gate length in um |

A multiple of 8 fingers is needed because each half must hold a balanced ABBA group of two-finger units. A finger width under 0.6 um leaves no room for the tail via strip between the contacts.

## 3. Pins

Every pin is labelled as a port on metal in the top cell. The tiler returns the same boxes in its result.

| Pin   | Layer  | Net |
|-------|--------|-----|
| tankp | Metal2 | Drain bus of A above the row, at the right end |
| tankn | Metal2 | Gate bus of A above the row, at the left end |
| tail  | Metal2 | Source strap over the row |
| vss   | Metal1 | Substrate tap ring |

The tiler returns a dictionary with the keys `cell`, `bbox` (um), `pins`, `tank` (the two cross-coupled net names that the symmetry check must find), `rings` (the ring as the guard-ring generator returns it), `devices`, `fingers`, `width` and `length`. `layout/primitives.tcl` writes it to `build/CELL.manifest`, from which the crossing bench takes the net names and the guard-ring check takes the ring.

## 4. Test instances

Seven instances are signed off, each against a hand-written schematic in `cells/`. The last three have fingers of 1.5 um or wider, as the design review of the plan asks of the VCO pair (section 6, U7), and are the wide candidates of the band plan. Their areas and wiring capacitances below are from `signoff run signoff/primitives.toml` in a clone of commit adc0a08 with the three instances and the tankp pin of section 1 added. That run gave the same figures for the first four as the run at commit 87bc0ca, and passed DRC, LVS, extraction, the crossing rows and the guard-ring rows on all seven.

| Cell           | Fingers | W (um) | L (um) | Width a side (um) | Area (um2) | Wiring (fF) |
|----------------|---------|--------|--------|-------------------|------------|-------------|
| xpair_2x8      | 2 x 8   | 1.0    | 0.13   | 8                 | 90.8       | 15.25       |
| xpair_2x16     | 2 x 16  | 1.0    | 0.13   | 16                | 146.8      | 27.34       |
| xpair_2x8_w2   | 2 x 8   | 2.0    | 0.13   | 16                | 104.1      | 18.47       |
| xpair_2x8_l20  | 2 x 8   | 1.0    | 0.20   | 8                 | 99.5       | 15.81       |
| xpair_2x16_w15 | 2 x 16  | 1.5    | 0.13   | 24                | 157.5      | 30.29       |
| xpair_2x16_w2  | 2 x 16  | 2.0    | 0.13   | 32                | 168.2      | 33.22       |
| xpair_2x24_w2  | 2 x 24  | 2.0    | 0.13   | 48                | 232.3      | 47.98       |

## 5. Figures

The crossing bench reads the extracted netlist, sums the capacitance of each tank net (pieces named `NET__*` added to their net) and prints the difference over the mean as `crossing_mismatch_pct`. Its row is at most 1 %. Every instance measured 0.0000 % in the run of section 4, because the two halves are one cell. The fault `xpair_tankp_tab` adds a 10 um Metal2 tab to tankp alone, and the same run catches it on this row at 3.67 %.

The nres bench biases each instance from ideal chokes and a tail current source of about 0.16 mA per um of finger on each side (2.5 mA for 8 um a side, up to 15 mA for xpair_2x24_w2). It takes the differential resistance at 1 MHz from an AC analysis. Then the tail of the same instance is held at its operating-point voltage, and gm and gds come from a 1 mV DC step on the gate of A. The results below are from the run of section 4, on netlists with wiring resistance and capacitance (`parasitics = "rc"`). The two ratios are the least and greatest over tt, slow and fast.

| Cell           | R at tt (ohm) | R at slow (ohm) | R at fast (ohm) | gm at tt (mS) | R over -2/gm   | R over -2/(gm - gds) |
|----------------|---------------|-----------------|-----------------|---------------|----------------|----------------------|
| xpair_2x8      | -411.5        | -526.0          | -366.3          | 5.09          | 1.044 to 1.055 | 0.9992 to 0.9996     |
| xpair_2x16     | -206.4        | -263.7          | -183.8          | 10.09         | 1.037 to 1.049 | 0.9998 to 1.0002     |
| xpair_2x8_w2   | -200.2        | -256.3          | -178.1          | 10.45         | 1.043 to 1.053 | 0.9997 to 1.0001     |
| xpair_2x8_l20  | -478.3        | -621.6          | -407.6          | 4.38          | 1.043 to 1.059 | 0.9994 to 0.9997     |
| xpair_2x16_w15 | -135.4        | -173.1          | -120.5          | 15.38         | 1.037 to 1.049 | 1.0000 to 1.0006     |
| xpair_2x16_w2  | -100.4        | -128.5          | -89.4           | 20.75         | 1.038 to 1.049 | 1.0004 to 1.0009     |
| xpair_2x24_w2  | -67.2         | -85.9           | -59.8           | 30.77         | 1.029 to 1.043 | 1.0008 to 1.0015     |

The ratio to -2/gm sits 3 % to 6 % above 1 because of the output conductance, and its row allows 1.0 to 1.25. Once gds from the same step is included, the ratio in the last column lies within 0.15 % of 1, and its row allows 2 %.

With the tankp pin at the left end, as drawn before, the last ratio reached 1.014 on xpair_2x16 at fast and 1.021, 1.028 and 1.060 on the three wide instances, which failed the row. The drain current of A then ran along the whole 0.5 um Metal2 drain bus to the pin, past the right-hand link that feeds the gates of B, so the DC step read the bus drop as a negative part of gds. The error grows as gm squared times the bus resistance. This was traced in a scratch copy of the nres deck at fast, on the extracted netlists, with groups of the extracted resistors set to 1 mohm. With the tank-net resistors shorted the ratio came to 0.9997 to 0.9999 on xpair_2x16 and the three wide instances, while with the tail-strap resistors shorted it rose slightly (1.0137 to 1.0148 on xpair_2x16, 1.0595 to 1.0637 on xpair_2x24_w2). Note that gm is only about 4 S/A of tail current per side at this bias, so the VCO pair will be wider or run at a lower current density.

## 6. Crossing corners

The nres bench was run once at each crossing corner of the specification, outside CI, as `signoff sim signoff/primitives_crossings.toml nres --corner NAME --samples 0` in the clone of section 4. Every row held. The figures of xpair_2x8 from these runs are listed below.

| Corner           | R (ohm) | gm (mS) | R over -2/gm | R over -2/(gm - gds) |
|------------------|---------|---------|--------------|----------------------|
| slow_cold        | -397.6  | 5.21    | 1.036        | 0.9993               |
| fast_hot_low     | -466.7  | 4.58    | 1.069        | 0.9994               |
| slow_mos_fast_rc | -442.7  | 4.71    | 1.043        | 0.9994               |
| fast_mos_slow_rc | -395.8  | 5.32    | 1.052        | 0.9992               |

Over the other instances the same runs gave a widest ratio to -2/gm of 1.077 (xpair_2x8_l20 at fast_hot_low), and the widest gds-corrected ratio 1.0014 (xpair_2x24_w2 at fast_hot_low).

## 7. Admittance for the band plan

The tuning bench `benches/tune/pair_cap.sp` holds both tank nodes of each candidate pair at vdd and feeds its tail from an ideal current source. At each tail current it prints the DC tail voltage and the differential admittance at 10 GHz as `vtail_v_CELL_iNNNN`, `cdiff_ff_CELL_iNNNN` and `gdiff_ms_CELL_iNNNN`, with NNNN the tail current in uA. The cells are xpair_2x16, xpair_2x8_w2 and the three wide instances, at 2.0, 2.5, 3.0, 3.5 and 4.0 mA. `tclsh sizing/tune_data.tcl -kind pair` runs it on the extracted netlists at all seven corners and writes `sizing/tune/pair_CORNER.txt`. The figures at 3.0 mA below are from that run in the clone of section 4.

| Cell           | Cdiff at tt (fF) | Gdiff at tt (mS) | Cdiff at slow (fF) | Gdiff at slow (mS) | Tail at slow (V) |
|----------------|------------------|------------------|--------------------|--------------------|------------------|
| xpair_2x16     | 39.88            | -3.774           | 39.16              | -3.100             | 0.203            |
| xpair_2x8_w2   | 34.42            | -3.877           | 33.65              | -3.178             | 0.224            |
| xpair_2x16_w15 | 53.09            | -4.567           | 51.97              | -3.866             | 0.285            |
| xpair_2x16_w2  | 66.20            | -5.141           | 64.66              | -4.421             | 0.334            |
| xpair_2x24_w2  | 98.03            | -5.858           | 95.63              | -5.122             | 0.384            |

The wiring carries a large share of the capacitance. On schematic netlists (`--schematic`) the same bench gives 24.47 fF for xpair_2x16 and 68.36 fF for xpair_2x24_w2 at tt and 3.0 mA.

The bench was compared once by hand with the device's own operating point, outside the bench. For xpair_2x16_w2 at tt and 3.0 mA on the schematic netlist, device A carries 1.5 mA with gm = 11.094 mS and gds = 0.598 mS, so gm/2 - gds/2 = 5.248 mS. The bench gives -Gdiff = 5.227 mS at 10 GHz (0.4 % lower) and 5.248 mS in the same deck at 1 MHz, and 5.141 mS on the extracted netlist. A transient with a differential ramp of 10 mV/us on the schematic netlist gives 46.8 fF and 5.245 mS, against 46.86 fF from the AC analysis. The tail voltage of 0.464 V compares with 0.434 V from vdd less the model's threshold of 0.495 V less 2 Id/gm, which the square law overstates.
