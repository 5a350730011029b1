# varpair: common-cathode svaricap pair

## 1. Design

The pair is the fine tuning element of the VCO tank. Each svaricap is a MOS varactor in its own n-well: two interleaved combs of poly gates over one n+ diffusion, which is the cathode. The gates of one comb are G1 and face tankp, those of the other comb are G2 and face tankn, and all cathodes are one net, `w`, driven by VCTRL. In the VCO the gates are coupled to the tank through MIM capacitors and biased through rppd resistors at a gate level that the band plan fixes (*tuning: band plan of the VCO*), so the C-V transition lies inside the 0.2 V to 1.0 V control range. As VCTRL rises the gate-to-cathode voltage falls, the capacitance falls and the frequency rises.

A pair may be split into segments, each with its own gate pins, so that each segment can be biased at its own level. Every segment is one row of two svaricaps, the right one the mirror image of the left, so the gates of G1 and those of G2 each have their centroid on the row's centre.

The ports are listed below in schematic order. A pair of one segment has `g1` and `g2`, and a pair of S segments has `g1_0`, `g2_0` to `g1_<S-1>`, `g2_<S-1>`.

| Port    | Direction | Description |
|---------|-----------|-------------|
| g1, g1_k | inout    | Gates of the G1 combs (segment k), Metal1 bar below the row |
| g2, g2_k | inout    | Gates of the G2 combs (segment k), Metal1 bar above the row |
| w       | input     | Common cathode (n-well and n+ diffusion), VCTRL, on Metal3 |
| vss     | supply    | Substrate terminal of every varactor and the p+ ring |

Two test instances are signed off against hand-written schematics. Each varactor is one kit device, sg13_hv_svaricap with w 3.74 um and l 0.3 um, whose Nx is its count of gates a side.

| Cell           | Segments | Gates a side per segment | Devices | Size (um)     |
|----------------|----------|--------------------------|---------|---------------|
| varpair_s1_n8  | 1        | 8 (2 x Nx 4)             | 2       | 16.8 x 9.0    |
| varpair_s2_n20 | 2        | 20 (2 x Nx 10)           | 4       | 30.0 x 15.8   |

varpair_s2_n20 is the size that the first tuning study chose for the VCO: 40 gates a side at one gate level, which the VCO gets by joining the gate pins of both rows. The joint band plan now takes 32 gates a side at 0.25 of vdd (*tuning: band plan of the VCO*, section 1), which its benches build from four varpair_s1_n8. varpair_s1_n8 is the unit whose measured C-V the study scales.

## 2. Layout

The tiler `tiler::varpair NAME ?-width W? ?-length L? ?-gates N? ?-segments S? ?-ring T?` draws the pair from two hand-drawn leaves, the finger pair (varfinger) and the well contact column (varend), and closes a p+ ring from the guard-ring generator around it on vss. It returns the bounding box, pins and rings as the other tilers do, with the device count, Nx and the segment count.

A finger pair spans one pitch of 2 (l + 0.25 um). Its gate a rises from the diffusion to the upper poly bar and its gate b hangs from the lower bar, each 0.25 um short of the other bar, and both bars run 0.15 um over the diffusion. Every gate carries a column of contacts along its length and its own Metal1 strap to its bar, and both bars carry contacts just past the diffusion and a Metal1 bar. The leaf is its own image under a half turn with G1 and G2 exchanged, so both combs see the same wiring. The end column carries the n+ contacts of the cathode, a Metal2 strip past both bars, and the Metal1 of the bars across its width. A Metal3 strip along each row's centre joins the four end columns through Via2, and two Metal3 buses at the outer columns join the rows.

Four details are set by the kit's decks rather than by the device.

- The kit's LVS deck reads the gate length as the shortest inner edge of the gate region. The bars of the first and last finger pair of each varactor therefore stop at the outer gate edges (the leaf's trim), as a bar running on past the gate would read as a 0.125 um gate.
- The kit's LVS deck takes the substrate terminal of an svaricap from a p+ tap within 1 um of its n-well. The middle finger pair carries a p+ tab under each bar, out past the n-well, as the kit's device does. Magic grows the tab's pSD 0.14 um into the gate, so the p+ part under the bar stops 0.14 um short of where pSD must end, 0.1 um off the diffusion. The n-well runs 0.1 um further past the diffusion than NW.e asks, for the n+ edge beside the tab.
- Magic derives nBuLay, ThickGateOx and the tabs' pSD cell by cell. In a hierarchy the nBuLay came out in slivers and the tab's outer pSD short on some rows, so every leaf paints nBuLay 0.1 um past its diffusion and the pair is written flat.
- The nBuLay of two varactors keeps 1.5 um apart (NBL.b), which sets the gap between the two varactors of a row and between rows.

`layout/marks.py`, run by `make layout` after Magic, writes the text SVaricap (TEXT 63/0) at the centre of every varactor's diffusion. Magic has no layer for it, and the kit's DRC and LVS decks know an svaricap only by it: without it the gate contacts on the diffusion fail Cnt.j and LVS finds no device.

## 3. Extraction and sign-off

`signoff extract` was run first, before any tiling (design review R2), in a scratch folder outside the project, on one varactor of two finger pairs drawn with an early form of the leaves and a schematic of one sg13_hv_svaricap with Nx 2. It stopped with "Magic can't extract the sg13_hv_svaricap of vtry: name the project's own netlist as its 'extracted'". Magic's extraction of the pair's GDS writes each gate comb as a two-terminal device between the gate net and the well, such as `N0 g1 w sg13_hv_svaricap l=0.3u w=15.12u`, with the widths of the comb's gates and bar summed, so neither ngspice nor netgen can use it. `signoff run --only drawn` on the same cell noted that `signoff` extracts a cell that holds an sg13_hv_svaricap with the kit's KLayout LVS deck. That deck found no device until the SVaricap text was written, and on the first tiled instances no substrate terminal until the tabs were drawn. With both, LVS of the two instances matched 2 and 4 devices and every port, so `signoff` serves the pair and no `tool:` row was needed.

Both instances are signed off on their own netlists, named as their `extracted` in `signoff/primitives.toml`. `layout/ownnet.py`, run by `make layout`, runs the kit's KLayout LVS deck on the GDS for the devices (G1, W, G2 and the substrate, with w, l and Nx) and Magic with `ext2spice cthresh 0` for the wiring capacitance, and merges the two. Before it writes the netlist it checks that the devices match the schematic's count and sizes, that every device net is a port and the substrate terminal is vss, that Magic's combs pair up into the kit's devices (two combs a device, on its G1 and G2, over its well, with its gate length), and that every capacitance lies between ports. It writes nothing when a check fails. The gate resistance of the wiring is not extracted, as the kit's model has no gate resistance either (rshg = 0) and every gate is strapped in Metal1 along its length.

## 4. Figures

The benches drive the gates in antiphase about their DC level at 10 GHz and take the differential capacitance and Q on the gate port. `varpair_cv` is an AC analysis with the cathode swept from 0 V to 1.2 V in 0.05 V steps, and `varpair_lscv` the same sweep with 0.3, 0.6 and 0.9 V zero-to-peak on each gate, the capacitance taken as the fundamental of the gate current over whole periods divided by the drive. The post script `benches/varpair/cv.tcl` prints, from each table, the capacitance at 0.2 V and 1.0 V, the largest and smallest local slope between them and the ratio of the steepest to the shallowest 0.2 V segment. varpair_s1_n8 has its gates at 0 V, as in design review T3, and varpair_s2_n20 at 0.30 of vdd, its level in the VCO. For the tuning study `varpair_cv` and `varpair_lscv` also sweep the gates of varpair_s1_n8 from -1.6 V to 1.0 V against a cathode at 0.6 V. The large-signal bench ties the substrate pin to the cathode, because of a kit model hazard at 125 C (*tuning: band plan of the VCO*, section 12).

The figures below come from `signoff run signoff/primitives.toml --only spec,faults`, run on the sources of commit 9abb33e before they were committed, on the own extracted netlists. Capacitances are in fF.

| Cell, drive | Corner | C at 0.2 V | C at 1.0 V | Fall | Segment ratio |
|-------------|--------|------------|------------|------|---------------|
| varpair_s1_n8, small signal | tt / slow / fast | 33.64 / 33.06 / 34.23 | 27.88 / 27.83 / 27.95 | 5.77 / 5.23 / 6.28 | 2.95 / 2.50 / 3.37 |
| varpair_s1_n8, 0.6 V | tt / slow / fast | 33.51 / 32.94 / 34.12 | 28.09 / 28.04 / 28.17 | 5.42 / 4.90 / 5.94 | 1.87 / 1.71 / 2.01 |
| varpair_s2_n20, small signal | tt / slow / fast | 187.7 / 181.0 / 194.6 | 149.9 / 148.5 / 151.6 | 37.8 / 32.6 / 43.0 | 1.51 / 1.43 / 1.58 |
| varpair_s2_n20, 0.3 V | tt / slow / fast | 186.8 / 180.4 / 193.6 | 150.4 / 148.9 / 152.3 | 36.4 / 31.4 / 41.3 | 1.36 / 1.33 / 1.35 |
| varpair_s2_n20, 0.6 V | tt / slow / fast | 184.4 / 178.5 / 190.6 | 152.0 / 150.1 / 154.2 | 32.4 / 28.4 / 36.4 | 1.18 / 1.19 / 1.16 |
| varpair_s2_n20, 0.9 V | tt / slow / fast | 181.6 / 176.4 / 187.1 | 153.7 / 151.5 / 156.2 | 28.0 / 24.9 / 30.9 | 1.10 / 1.11 / 1.07 |

The small-signal segment ratio of varpair_s1_n8 at tt, 2.95, is the figure of design review T3, and the swing flattens it to 1.87 at 0.6 V. At its VCO gate level the chosen pair sits lower on its C-V curve, where the slope changes less over the control range, so its ratio is 1.51 in small signal and 1.18 at 0.6 V.

The rows below hold these figures at every corner. Their reasons are written beside them in `signoff/primitives.toml`.

| Row | Figure | Limit | Least or greatest over corners |
|-----|--------|-------|--------------------------------|
| q_varpair_s1_n8_low, _high | Q at a cathode of 0.2 V and 1.0 V | 30 or more | 70.2 and 88.7 (fast) |
| q_varpair_s2_n20_low, _high | Q at a cathode of 0.2 V and 1.0 V | 30 or more | 58.9 and 80.1 (fast) |
| tune_varpair_s2_n20 | Fall from 0.2 V to 1.0 V at 0.6 V zero-to-peak | 23 fF or more | 28.41 fF (slow) |
| lscv_small_signal | Large-signal C at 10 mV over AC C, varpair_s1_n8 at 0.6 V | 0.99 to 1.01 | 0.99999 |
| gate_symmetry_varpair_s1_n8, _s2_n20 | Wiring capacitance of g1 against g2 (g1_0 against g2_0) | 1 % or less | 0.024 % and 0.133 % |
| guard_ring_varpair_s1_n8, _s2_n20 | Breaks in the p+ ring | 0 | 0 |

## 5. Checks of the figures

The large-signal method is checked against the AC analysis on every run: at 10 mV zero-to-peak it gives the AC capacitance within 0.001 % (row lscv_small_signal). A run of the whole large-signal deck at 400 points a period against 200 agreed within 0.0035 % on every printed capacitance at tt and slow.

The accumulation capacitance of the kit's device is compared with the oxide. With toxo = 6.945 nm the oxide gives 4.97 fF/um2, so a gate of 3.74 um by 0.3 um holds 5.58 fF, and 10 gates a side 27.9 fF of differential capacitance. The model's fixed coupling between G1 and G2 adds 8.65 fF at Nx 10 (ck0, ckw and ckwnx), 36.5 fF in all against 39.7 fF from an AC run of the kit's device at a V_GW of 1.0 V (standalone ngspice, `cornerMOShv.lib mos_tt`, outside the project), 8 % more, which is the gate's fringe.

The tuning study's estimate of the chosen varactor's fall, the 8-gate table of varpair_s1_n8 scaled to 40 gates, is 28.3 fF at 0.6 V at the slow corner, and the drawn varpair_s2_n20 measures 28.41 fF there.

## 6. Tests and faults

`tests/ownnet.test` drives the merge of layout/ownnet.py on the extraction of varpair_s1_n8 and on copies with one line edited: one device fewer, a gate 1 nm longer or wider, one gate fewer a side, a substrate on a gate or an inner net, a comb missing or over another well, a capacitance on an unlabelled net, a resistor, and garbled, nan, empty and missing inputs, all of which must fail and write nothing. `tests/varpair_cv.test` drives the post script with hand-made tables, among them the steepest segment first and last, a small-signal check just past 1 % either way, and missing, doubled, garbled and rising tables.

The fault `varpair_no_tab` leaves the substrate tabs out of the tiler. The kit's LVS deck then extracts no svaricap, layout/ownnet.py refuses to write the own netlists, and `make layout` fails with "holds no subcircuit", which the fault's command must print. It was caught in the run above.
