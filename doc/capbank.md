# capbank: binary MIM capacitor bank

## 1. Design

The bank is the coarse tuning element of the VCO tank. It is a set of unit slices, and bit k of the code owns 2^k of them, so the capacitance, the switches and every parasitic of a bit grow with its weight. A unit slice holds one cap_cmim from tankp to a bottom plate, its mirror image from tankn, and one sg13_lv_nmos switch between the two bottom plates. Each plate is a net of its slice alone and is biased through its own rppd resistor from the bit's bias node.

When a bit is on, its code pin is at vdd, the switch conducts, and its bias node is at vss, so the plates sit at 0 V and the pair of MIMs is in series across the tank. When a bit is off, the switch gate is at 0 V and the bias node is at vmid, about vdd/2, made inside the block by an rppd divider. The plates then follow part of the tank swing around vmid, the share that the MIM takes against the plate's own capacitance. Once the plates have settled at vmid, their trough stays above ground, so the off switch stays off and its junctions stay reverse-biased (design review R4). Their crest stays inside the 1.65 V rating of the kit's process specification, section 2.1 (design review S3).

The bias node of each bit is the output of an inverter whose PMOS source and n-well are on vmid, so it is the complement of the code at half rail. Each inverter takes its input from the code pin and draws no static current. The divider draws about 10 uA from vdd at 1.2 V in the 3.5 um instances and 8 uA in capbank_4b_m45.

After a code change or at power-up, a newly-off slice starts with its plates near 0 V and recharges them from the divider. Until then its plates go below ground on the tank's troughs, its switch conducts and its capacitance lags the code, so a frequency read after a code change must wait for the recharge. No run of the project has measured that wait.

The bank's figure of merit is the on-to-off capacitance ratio of a slice, 1 + C_MIM / C_plate, where C_plate is everything on one bottom plate. At equal on capacitance a slice's step grows as 1 - 1/r, and every fF of plate that an off slice keeps is fixed capacitance that the band must carry.

The ports are listed below in schematic order. The 3-bit instance has no code3.

| Port  | Direction | Description |
|-------|-----------|-------------|
| tankp | inout     | Tank node, top plates of the tankp MIMs, on TopMetal2 |
| tankn | inout     | Tank node, top plates of the tankn MIMs, on TopMetal2 |
| code0 to code3 | input | Code bits, high for a bit that adds its capacitance |
| vdd   | supply    | Top of the half-rail divider |
| vss   | supply    | Switch bulk, inverters, divider and the substrate ring |

Three test instances are signed off against schematics that `layout/capbank_cells.tcl` writes from the tiler's slot plan (`make cells`). capbank_4b_m35 keeps the MIM of the first bank, which is sized for the VCO's coarse step. capbank_4b_m45 has a unit of 1.65 times the MIM area, with a switch widened to keep the on-state Q, for the band plan to choose from. capbank_3b_m35 is the slice of capbank_4b_m35 in one column.

| Cell           | Bits | Slices | Columns | MIM (um)  | Switch W/L (um) | Bias resistor (rppd, um) | Size (um)    |
|----------------|------|--------|---------|-----------|-----------------|--------------------------|--------------|
| capbank_4b_m35 | 4    | 15 + 6 | 2       | 3.5 x 3.5 | 13 / 0.13       | 0.5 x 115.2, 9 bars      | 90.2 x 238.5 |
| capbank_4b_m45 | 4    | 15 + 6 | 2       | 4.5 x 4.5 | 22 / 0.13       | 0.5 x 152.6, 7 bars      | 94.2 x 355.5 |
| capbank_3b_m35 | 3    | 7 + 2  | 1       | 3.5 x 3.5 | 13 / 0.13       | 0.5 x 115.2, 9 bars      | 41.8 x 206.7 |

The slice count gives the real slices and the dummies. The bank first drawn for the tuning study, capbank_4b (3.5 um MIM, 14 um switch, one column of 15 slices with shared plate tracks, 57.9 um x 327.5 um), and capbank_3b (2.5 um, 8 um) are replaced by these instances.

## 2. Layout

### 2.1 Slice

The tiler `tiler::capbank NAME ?-bits B? ?-mim SIDE? ?-switch W? ?-bars N? ?-columns C? ?-ring T?` draws the bank from four hand-drawn leaves: the MIM unit (mimunit, with its TopMetal1 top plate contact and its Metal5 bottom plate), the lv NMOS finger and its contact column, which the pair and the mirror use too, the rppd bar with a contact head at each end (rppdbar), and a p+ or n+ tap bar.

A slice is drawn as its tankp half and placed a second time flipped about the vertical axis for tankn. The switch is one finger on the axis, its gate running along the slice, so it is its own mirror image. From the axis outward each half holds the drain column, Metal1 fingers (0.3 um at a 1 um pitch) out to a via strip from Metal1 to Metal5 as tall as the switch, 2.0 um to 2.4 um from the axis, the MIM 0.75 um past the strip, a code track for each bit, the bias resistor as a serpentine of bars, and a bias track for each bit. Tracks are 0.3 um Metal3. No track carries a plate, and the plate reaches its resistor through a short Metal2 strap under the code tracks. Each plate is labelled on that strap as ppK_N or pnK_N (bit K, slice N of the bit), the names of the schematic.

### 2.2 Columns

The slices are tiled in C columns around a spine row that holds bit 0's slice alone, on the bank's centre. Every other bit is made of pairs of slots that are each other's image through the centre, so the centroid of every bit is the centre in both axes for any column count. The pairs nearest the spine go to the lowest bits. With C columns each half of a column holds H = ceil((2^(B-1) - 1) / C) rows. Slots left over are dummies, which only ever fall in the outer row of a half, and every column ends in a dummy slice above and below. Bit 0's slice sits in line with the middle column for an odd column count and between the two middle columns for an even one. The plans of the two 4-bit instances are shown below, with x in column pitches from the centre and the rows counted from the spine (D is a dummy).

| Row | Column -0.5 | Column +0.5 |
|-----|-------------|-------------|
| 5   | D           | D           |
| 4   | 3           | D           |
| 3   | 3           | 3           |
| 2   | 2           | 3           |
| 1   | 1           | 2           |
| 0 (spine) | bit 0 at x = 0 | |
| -1  | 2           | 1           |
| -2  | 3           | 2           |
| -3  | 3           | 3           |
| -4  | D           | 3           |
| -5  | D           | D           |

capbank_3b_m35 in one column is stacked D 2 2 1 0 1 2 2 D from the bottom, the order of the first bank.

A band of Metal4 tracks lies between the spine row and each half, one track for each code and bias net, joined by vias to the Metal3 tracks of every column and to those of bit 0's slice, which cross the spine row. The code tracks of the leftmost column run up to the block and end in the code pins.

### 2.3 Tank bus

A TopMetal1 strip runs over each column's MIMs on either side, 2.6 um past its end MIMs, so the end slices see the strip over their bottom plates as the inner ones do. Each band also holds two TopMetal2 bars 4.4 um wide and 2.1 um apart, tankp above tankn, that join the strips of every column. A TopVia2 cut is 1.1 ohm in Magic's extraction (2.2 ohm at the high-resistance corner), so every crossing of a bar and a strip of its net holds 2 x 2 cuts in a 3.9 um square, for which the strip widens outward in the band. A single cut (1.9 um, TV2.a plus its enclosure) needs a 1.9 um strip, so the MIM must be 2.3 um or more. No bar runs over a slice. The pins are on the upper band's bars, tankp at the left end and tankn at the right.

The bus is written into the manifest as tank leads for the lead term of the spiral model (design review S2): the TopMetal2 bar from its pin to the farthest strip of its net, and the TopMetal1 strip from its nearest bar to its farthest point, each with its width and the spacing to its partner. The model adds a listed lead in full to each half-coil, while the bus feeds the slices along its length, so the figure is an upper bound on the bus's series L and R.

| Cell           | TopMetal2 bar length / width / spacing (um) | TopMetal1 strip length / width / spacing (um) |
|----------------|---------------------------------------------|-----------------------------------------------|
| capbank_4b_m35 | 45.05 / 4.4 / 2.1                           | 68.78 / 3.1 / 6.7                             |
| capbank_4b_m45 | 47.55 / 4.4 / 2.1                           | 100.78 / 4.1 / 6.7                            |
| capbank_3b_m35 | 0.55 / 4.4 / 2.1                            | 53.18 / 3.1 / 6.7                             |

The first bank's bus was one TopMetal1 strip pair 250 um long, fed at its middle.

### 2.4 Dummies, taps and block

The dummy slices are whole slices with every net tied to the p+ tap bar above them and their MIM shorted through a TopVia1 past its edge, so LVS drops them. A p+ tap bar crosses the bank above every row and ties into the ring, because the ring alone leaves the switches near the axis more than the 20 um of LU.b from a substrate tie. The inverters and the divider sit in a block above the leftmost column, and a 0.5 um p+ ring from the guard-ring generator surrounds everything on vss.

Magic writes the rppd bodies and their poly heads but no EXTBlock (111/0), and the kit's LVS then finds no resistor. `layout/marks.py`, run by `make layout` after Magic, adds EXTBlock over every resistor and its heads, grown 0.18 um, as Magic's own output rule would draw it. Magic 8.3 also left the pSD out of an rppd bar leaf that an earlier instance of the same build had already written, so `layout/primitives.tcl` reads the bar leaves back from disk before each GDS is written.

The tiler's parameters are listed below.

| Parameter  | Default | Range | Meaning |
|------------|---------|-------|---------|
| `-bits`    | 4       | 1 or more | Code bits |
| `-mim`     | 3.5     | 2.3 um or more | Side of the square unit MIM in um |
| `-switch`  | 14.0    | above 0 | Width of the unit switch in um, which also sets the slice pitch (W + 2.6 um) |
| `-bars`    | 9       | odd     | Bars of each bias resistor, each W - 0.2 um long |
| `-columns` | 1       | 1 to 2^(B-1) | Columns of slices |
| `-ring`    | 0.5     | 0.40 um or more | Width of the substrate ring |

The tiler returns `cell`, `bbox`, `pins`, `rings`, `columns`, `slots` (the plan's slots as bit, x and row), `leads` and `tank`. The manifest written from it gives the guard-ring check its ring and the symmetry check its tank nets.

## 3. Sizing

A slice adds its two MIMs in series when on, and the series of MIM and plate capacitance when off. Its Q when on is set by the switch's on-resistance and the series resistance of the plates and bus against half the MIM, and its Q when off by the bias resistors against the plate. The bias resistor must stay far above the plate's reactance, about 7 kOhm at 10 GHz, or it loads the tank when the bit is off.

On the schematic devices of one slice (`sizing/capbank_slice.sp`, run as in `make sizing` with the MIM side, switch width and body edited in the deck's loops), a 4.5 um MIM needs a 22 um switch for the on-state Q of the 3.5 um MIM with its 14 um switch, 24.3 against 24.8 at the slow corner. The 3.5 um slice first got a 14 um switch, which gave a slice ratio of 1.773 at the fast corner, under the ratio row. A 13 um switch gives 1.830 there, and the top code's Q at the slow corner falls from 24.7 to 23.0, with the row at 20. A 12 um switch gave 1.887 and 21.3. These figures come from a scratch AC deck on signoff's extracted netlists in working trees between commits 363db70 and 08bfdda, not from a committed bench. In the same way the first bank's 3-bit size, a 2.5 um MIM with an 8 um switch, gave a slice ratio of 1.73 at tt with the via strip 1.3 um off the axis, under the ratio row, so the 3-bit instance uses the 3.5 um slice.

The first drawing of the redrawn bank had one TopVia2 cut at each crossing of a bus strip and a bar. Its top code measured a Q of 16.7 at the slow corner on capbank_4b_m45. The same netlist with every tank resistor set to 1 mOhm gave 25.5, and with the plate resistors so set 17.3, so most of the loss was in the bus. With 2 x 2 cuts at every crossing the figure is 21.7.

## 4. Plate capacitance

The breakdown below splits one plate of the 3.5 um slice into its parts, before and after the redraw, at tt. The device parts come from `sizing/plate_devices.sp`, the wiring parts from flat capacitance-only extractions by `sizing/plate_breakdown.tcl` (variants full and strip, which erases Metal2 to Metal4 of every via strip and labels the pieces), summed by `sizing/plate_sum.tcl`. Each capacitor is weighted by how far its other net moves against the plate, as the bench reads it: 2 for the other plate of the slice, which moves in antiphase, 1 - 1/r for the own tank bus and 1 + 1/r for the far one, with r = V_plate / V_tank, 0 for plates of other slices on the same side, and 1 for the rest.

| Part (fF)                        | Before, bit 0 | After, bit 0 | How obtained |
|----------------------------------|---------------|--------------|--------------|
| Switch junction                  | 4.56          | 4.23         | plate_devices.sp |
| Switch gate overlap and fringe   | 6.35          | 5.89         | plate_devices.sp |
| Bias resistor end                | 1.13          | 1.10         | plate_devices.sp, the bars as drawn |
| Drain Metal1                     | 4.48          | 5.34         | strip variant, drain piece |
| Via strip, Metal2 to Metal4      | 4.97          | 2.56         | full less the strip variant's pieces |
| Bottom plate, Metal5             | 0.88          | 0.35         | strip variant, plate piece |
| Plate strap                      | 2.10          | 1.56         | strip variant, strap piece |
| Plate tracks and shields         | 5.06          | none drawn   | full less a variant with them erased |
| Sum                              | 29.53         | 21.03        | |
| AC bench on the same extraction  | 29.53         | 21.10        | |
| Unit MIM                         | 18.93         | 18.93        | |
| Slice ratio 1 + C_MIM / C_plate  | 1.64          | 1.90         | |

The before column is capbank_4b at commit 090afd9 (14 um switch), the after column capbank_4b_m35 at commit 08bfdda (13 um switch), with r of 0.391 and 0.473. Of the 8.5 fF removed, the plate tracks with their shields gave 5.1 fF, the via strip moved from 0.55 um to 2.0 um off the axis 2.4 fF (its coupling to the other plate counts twice), the shorter strap 0.5 fF, the narrower switch 0.8 fF, and the wider Metal1 out to the strip took back 0.9 fF. The Metal1 between the drain and source columns faces the other plate across 0.5 um and is most of the drain Metal1 that is left, with the switch itself at 10.1 fF. A bit-3 slice of capbank_4b_m35 sums to 20.91 fF against 20.97 fF from the bench. At commit 363db70, with the strip 1.3 um off the axis and a 14 um switch, capbank_4b_m45's bit 0 summed to 34.54 fF against 34.51 fF.

The runs, from the project root of a clone at the commit named, were:

    PLATE_VARIANT=full|strip PLATE_CELL=capbank_4b_m35 \
      PLATE_TILER='tiler::capbank -bits 4 -mim 3.5 -switch 13.0 -bars 9 -columns 2' \
      magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
      sizing/plate_breakdown.tcl < /dev/null
    tclsh sizing/plate_sum.tcl -weight 'pp*=0' -weight 'pn*=2' -weight tankp=-1.115 \
      -weight tankn=3.115 build/plate/capbank_4b_m35_strip.spice pp0_0_drain
    sed -e s/@MOS@/mos_tt/ -e s/@RES@/res_typ/ -e s/@TEMP@/27/ -e s/@VDD@/1.2/ \
      -e s/@SWITCH@/13.0/ -e s/@BARS@/9/ sizing/plate_devices.sp > RUN/d.sp
    cd RUN && PDK=ihp-sg13g2 ngspice -b d.sp

The before column was run the same way at commit 090afd9, where the default cell is capbank_4b and the variant tracks exists.

The slice ratio of every instance at every corner is listed below, from the AC bench (rows on_off_ratio, at least 1.8). The MIM is smallest at the fast corners, and so is the ratio.

| Cell           | tt    | slow  | fast  | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
|----------------|-------|-------|-------|-----------|--------------|------------------|------------------|
| capbank_4b_m35 | 1.899 | 1.962 | 1.830 | 1.971     | 1.816        | 1.806            | 1.994            |
| capbank_4b_m45 | 1.911 | 1.973 | 1.841 | 1.983     | 1.827        | 1.817            | 2.007            |
| capbank_3b_m35 | 1.907 | 1.971 | 1.837 | 1.980     | 1.824        | 1.813            | 2.003            |

## 5. Figures

The figures below come from `signoff run signoff/primitives.toml` at commit 08bfdda on the extracted netlists with wiring resistance. The table gives the differential capacitance and Q at 10 GHz at code 0 and at the top code.

| Cell           | Corner | C code 0 (fF) | Q code 0 | C top code (fF) | Q top code |
|----------------|--------|---------------|----------|-----------------|------------|
| capbank_4b_m35 | tt     | 117.97        | 54.8     | 189.10          | 35.2       |
| capbank_4b_m35 | slow   | 122.46        | 55.8     | 202.40          | 23.0       |
| capbank_4b_m35 | fast   | 113.47        | 54.5     | 175.44          | 46.1       |
| capbank_4b_m45 | tt     | 179.01        | 72.8     | 296.70          | 32.2       |
| capbank_4b_m45 | slow   | 186.49        | 74.1     | 318.75          | 21.7       |
| capbank_4b_m45 | fast   | 171.52        | 72.3     | 274.12          | 41.2       |
| capbank_3b_m35 | tt     | 49.38         | 49.3     | 82.72           | 33.2       |
| capbank_3b_m35 | slow   | 51.47         | 50.5     | 88.93           | 21.8       |
| capbank_3b_m35 | fast   | 47.29         | 48.8     | 76.35           | 43.4       |

The weights, off ratios and steps below are printed by `benches/capbank/weights.tcl` from the bench's figures. The weight error of bit k is its capacitance step over 2^k times the step of bit 0, less 1. The off ratio is the plate capacitance of bit k at code 0, summed over its slices, over 2^k times that of bit 0. Each figure is the range over tt, slow and fast.

| Figure                  | capbank_4b_m35   | capbank_4b_m45   | capbank_3b_m35   | Row |
|-------------------------|------------------|------------------|------------------|-----|
| Weight error, bit 1 (%) | 0.42 to 0.50     | 0.46 to 0.56     | 0.16 to 0.18     | within 2.5 |
| Weight error, bit 2 (%) | 0.54 to 0.64     | 0.53 to 0.64     | -0.61 to -0.49   | within 2.5 |
| Weight error, bit 3 (%) | -0.26 to -0.19   | -0.77 to -0.63   |                  | within 2.5 |
| Off ratio, every bit    | 0.9945 to 0.9997 | 0.9937 to 1.0022 | 0.9986 to 1.0030 | 0.97 to 1.03 |
| Least step (fF)         | 3.91 to 5.10     | 6.19 to 8.14     | 4.05 to 5.25     | above 0 |
| Largest over least step | 1.058 to 1.072   | 1.098 to 1.123   | 1.026 to 1.033   | 1.4 at most |
| MSB weight error, 3 sigma band over 40 samples at tt (%) | -1.11 to 0.54 | -1.33 to 0.00 | -1.64 to 0.49 | within 2.5 |

The weight errors of the first bank came from the end slices of its one column and from the plate tracks. Here the slices that sit next to a dummy read about 1 % more plate than the others, from their bottom plate's coupling to the end of the tank strip, and bit 0's slice in the spine reads within 0.3 % of the bit-3 slices. With the tank bars first drawn across the spine row, over bit 0's slice, its plate read 3.5 % more than the rest.

The swing bench drives each tank node with 0.95 V zero-to-peak about vdd at 10 GHz, the 0.85 V that the design review (U6) expects at the fast corner plus 10 %, and reads the last nanosecond. Its highest figures over the three instances are listed below.

| Figure                                  | tt    | slow  | fast  | Row |
|-----------------------------------------|-------|-------|-------|-----|
| Peak device voltage, code 0 (V)         | 1.057 | 1.013 | 1.098 | 1.65 at most |
| Peak device voltage, top code (V)       | 1.229 | 1.126 | 1.341 | 1.65 at most |
| Least margin of an off switch under its threshold (V) | 0.530 | 0.440 | 0.600 | 0.2 at least |
| Large over small signal plate capacitance, any bit (%) | 0.09 | 0.21 | 0.08 | within 2 |
| Plate drift between the last two nanoseconds (mV) | 0.37 | 0.16 | 0.41 | 5 at most |

The highest voltage is the gate of an on switch at vdd against plates near 0 V. An off switch sees at most 1.10 V from gate to plate. With less plate capacitance than the first bank, an off plate follows about 47 % of the tank swing instead of 39 %, and its trough still stays more than 0.4 V clear of turning its switch on.

The tank symmetry rows give 0.49 %, 0.39 % and 0.04 % between the wiring capacitance of tankp and tankn (capbank_4b_m35, capbank_4b_m45, capbank_3b_m35), against 1 %.

## 6. Checks of the figures

The unit MIM of the bench, 18.935 fF and 31.095 fF, is the area at the kit's 1.5 fF/um2 plus its 0.04 fF/um edge term exactly. The code-15 capacitance of capbank_4b_m35 at tt is compared with a hand sum. Fifteen slices of two 18.935 fF MIMs in series give 142.0 fF. The off slice with the bench's 21.10 fF plate gives 4.99 fF, so code 0's 117.97 fF holds 74.9 fF of slices and 43.1 fF of fixed wiring, and code 15 is then 185.1 fF against the bench's 189.1 fF, 2.1 % less. The mean code step, (189.10 - 117.97) / 15 = 4.74 fF, is 5 % under the hand figure of half the MIM times 1 - 1/r, 4.98 fF. Neither difference was broken down further. The plate breakdown of section 4 is a second, independent sum of the bench's plate figure and agrees within 0.3 %.

The post script's figures are checked by the cases in `tests/capbank_weights.test`, among them a 16-code case whose weight errors, steps and ratio were worked by hand, and on_off_ratio cases worked by hand and just past its row either side.

## 7. Crossing corners

The AC bench was run once at each crossing corner of the specification, outside CI, as `signoff sim signoff/primitives_crossings.toml capbank_ac --corner NAME --samples 0` at commit 08bfdda. Every one of its 31 rows held at all four. The figures of capbank_4b_m35 are listed below, and the slice ratios of all three instances are in section 4.

| Corner           | C code 0 (fF) | C code 15 (fF) | Q code 0 | Q code 15 | Weight error, bit 3 (%) | Off ratio, bit 3 | Step ratio |
|------------------|---------------|----------------|----------|-----------|-------------------------|------------------|------------|
| slow_cold        | 122.04        | 202.67         | 54.5     | 29.2      | -0.18                   | 0.9988           | 1.058      |
| fast_hot_low     | 114.05        | 175.22         | 56.2     | 30.2      | -0.27                   | 0.9997           | 1.072      |
| slow_mos_fast_rc | 114.44        | 175.37         | 56.5     | 38.4      | -0.27                   | 0.9998           | 1.072      |
| fast_mos_slow_rc | 121.09        | 202.79         | 53.4     | 31.5      | -0.17                   | 0.9987           | 1.057      |

The least Q at the top code over all seven corners is that of the slow corner on every instance (23.0, 21.7 and 21.8). capbank_4b_m45 read 27.3 to 35.1 at its top code at the crossing corners, and capbank_3b_m35 27.7 to 36.1.

`tclsh sizing/tune_data.tcl` wrote the C and Q of every code of the three instances at all seven corners into `sizing/tune/CELL_CORNER.txt` from the same bench at commit 08bfdda, for the band plan. The band plan reads them (*tuning: band plan of the VCO*, section 2), and the tables of the first bank were removed with it.

## 8. Tests and faults

The unit tests in `tests/capbank.test` cover the slot plan (slot counts and centroids on the centre in both axes for 3, 4 and 5 bits in 1, 2 and 4 columns, point symmetry of every slot, dummies at every column end and fillers only in the outer rows, refused bit and column counts), the written schematic (every plate net on one slice's MIM, switch and resistor alone, and the committed schematics equal to the generator's), and banks drawn in Magic (every bit's centroid from the drawn plate labels on bit 0's in two columns, the result's pins, ring, slots and leads, and refused bar counts, MIM sizes and column counts). `tests/capbank_weights.test` covers the post script, with a case just past each row, the least step found in either order, and missing, garbled and partial inputs, which must fail. `tests/plate_sum.test` covers the breakdown's post script.

Two faults act on the bank instances in `signoff run signoff/primitives.toml`. In the run at commit 08bfdda each failed for its own reason, as read from its `report.json`.

| Fault           | Patch | Must fail | Seen |
|-----------------|-------|-----------|------|
| `msb_short_lvs` | a Metal1 strap across the switch of every MSB slice, in layout only | lvs | LVS failed on all three banks, and only there: each MSB slice's two plates are one net in the layout (ppK_N with two MIM bottom plates and both switch terminals), and the bit's resistors merge |
| `spacing_cut`   | the lower contact of the rppd bar 0.15 um from the body, under the 0.2 um of Rppd.c | drc | DRC failed on Rppd.c and Sal.e at every bar of all three banks, and on nothing else |

The band-overlap half of the MSB short is judged on the VCO (design review R5).
