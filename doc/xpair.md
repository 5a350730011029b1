# xpair: cross-coupled lv NMOS pair

## 1. Design

The xpair tiler draws the negative-resistance cell of the VCO, two sg13_lv_nmos devices whose gates cross to each other's drains. Device A has its drain on tankp and its gate on tankn, device B the reverse, and both sources meet on tail. The presented differential resistance is -2/(gm - gds), close to the -2/gm of the D-band VCO paper (section 3.1).

Both devices are split into units of two fingers around a shared drain, and all sources are shared with the neighbouring unit. The units of the left half are placed in the order ABBA and those of the right half in the order BAAB, which puts the centroids of A and B on the centre column. A dummy finger ends the row on each side. Its gate and both of its diffusions are tied to tail, so LVS drops it as a shorted device.

The gates and drains of A are wired above the row and those of B below it. Each side has a poly strap over the fingers of a unit, contacted over the flanking source columns, a Metal2 gate bus next to the row and a Metal2 drain bus outside it. The drain columns rise in Metal1 under the gate bus to their own bus. The tail is a Metal2 strap over the row with a via strip on every source column. A 0.5 um ring of p+ substrate tap with Metal1, drawn by the guard-ring generator around the whole pair, carries vss. The ring is centred on the pair, so the turn described below maps it onto itself.

The right half is the left half turned by 180 degrees about the centre column, placed as a second instance of the same cell. This turn maps A onto B and tankp onto tankn, so both tank nets carry exactly the same wiring. The two gate crossings are the Metal2 links at the ends of the row: the left one takes the gate bus of A down to the drain bus of B (tankn), and the right one, its turned image, takes the gate bus of B up to the drain bus of A (tankp). A mirror about the centre cannot give this symmetry, because each tank net has to cross the mirror axis, and the mirrored images of the two nets would cross it at the same point on the same layer.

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
| tankp | Metal2 | Drain bus of A above the row |
| tankn | Metal2 | Gate bus of A above the row |
| tail  | Metal2 | Source strap over the row |
| vss   | Metal1 | Substrate tap ring |

The tiler returns a dictionary with the keys `cell`, `bbox` (um), `pins`, `tank` (the two cross-coupled net names that the symmetry check must find), `rings` (the ring as the guard-ring generator returns it), `devices`, `fingers`, `width` and `length`. `layout/primitives.tcl` writes it to `build/CELL.manifest`, from which the crossing bench takes the net names and the guard-ring check takes the ring.

## 4. Test instances

Four instances are signed off, each against a hand-written schematic in `cells/`. Their areas and wiring capacitances below are from `signoff run signoff/primitives.toml` at commit 87bc0ca.

| Cell          | Fingers | W (um) | L (um) | Area (um2) | Wiring (fF) |
|---------------|---------|--------|--------|------------|-------------|
| xpair_2x8     | 2 x 8   | 1.0    | 0.13   | 90.8       | 15.25       |
| xpair_2x16    | 2 x 16  | 1.0    | 0.13   | 146.8      | 27.34       |
| xpair_2x8_w2  | 2 x 8   | 2.0    | 0.13   | 104.1      | 18.47       |
| xpair_2x8_l20 | 2 x 8   | 1.0    | 0.20   | 99.5       | 15.81       |

## 5. Figures

The crossing bench reads the extracted netlist, sums the capacitance of each tank net (pieces named `NET__*` added to their net) and prints the difference over the mean as `crossing_mismatch_pct`. Its row is at most 1 %. Every instance measured 0.0000 % in `signoff run signoff/primitives.toml` at commit 87bc0ca, because the two halves are one cell. The fault `xpair_tankp_tab` adds a 10 um Metal2 tab to tankp alone, and the same run catches it on this row at 3.67 %.

The nres bench biases each instance from ideal chokes and a tail current source of about 0.16 mA per um of finger on each side. It takes the differential resistance at 1 MHz from an AC analysis. Then the tail of the same instance is held at its operating-point voltage, and gm and gds come from a 1 mV DC step on the gate of A. The results below are from `signoff run signoff/primitives.toml` at commit 87bc0ca, on netlists with wiring resistance and capacitance (`parasitics = "rc"`).

| Cell          | R at tt (ohm) | R at slow (ohm) | R at fast (ohm) | gm at tt (mS) | R over -2/gm   | R over -2/(gm - gds) |
|---------------|---------------|-----------------|-----------------|---------------|----------------|----------------------|
| xpair_2x8     | -410.6        | -525.2          | -365.4          | 5.09          | 1.043 to 1.053 | 1.002 to 1.003       |
| xpair_2x16    | -204.8        | -262.1          | -182.1          | 10.12         | 1.033 to 1.045 | 1.008 to 1.014       |
| xpair_2x8_w2  | -199.4        | -255.5          | -177.3          | 10.47         | 1.041 to 1.051 | 1.004 to 1.007       |
| xpair_2x8_l20 | -477.4        | -620.6          | -406.6          | 4.38          | 1.041 to 1.058 | 1.002 to 1.003       |

The ratio to -2/gm sits 3 % to 6 % above 1 because of the output conductance, and its row allows 1.0 to 1.25. Once gds from the same step is included, the ratio in the last column lies close to 1. What remains comes from the wiring resistance, because the DC step sees the tail strap between the sources and the held tail pin as source degeneration, which lowers the measured gm most on the longest strap (xpair_2x16), so that row allows 2 %. Note that gm is only about 4 S/A of tail current per side at this bias, so the VCO pair will be wider or run at a lower current density.

## 6. Crossing corners

The nres bench was run once at each crossing corner of the specification, outside CI, as `signoff sim signoff/primitives_crossings.toml nres --corner NAME --samples 0` at commit 87bc0ca. Every row held. The figures of xpair_2x8 from these runs are listed below.

| Corner           | R (ohm) | gm (mS) | R over -2/gm | R over -2/(gm - gds) |
|------------------|---------|---------|--------------|----------------------|
| slow_cold        | -396.8  | 5.22    | 1.035        | 1.002                |
| fast_hot_low     | -465.8  | 4.58    | 1.068        | 1.002                |
| slow_mos_fast_rc | -441.9  | 4.71    | 1.041        | 1.002                |
| fast_mos_slow_rc | -394.9  | 5.32    | 1.051        | 1.003                |

Over the other instances the same runs gave a widest ratio to -2/gm of 1.075 (xpair_2x8_l20 at fast_hot_low), and the widest gds-corrected ratio 1.012 (xpair_2x16 at fast_mos_slow_rc).
