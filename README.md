# mektank-tiles

mektank-tiles is a library of layout primitives for LC oscillators on the IHP SG13G2 process, and a trimmable 10 GHz LC VCO built from them for a half-rate wireline clock-recovery loop. Every layout is drawn by Magic Tcl tilers from hand-drawn leaf cells, except the spiral, which is the kit's inductor PCell, made by `klayout -zz` and read into Magic as a leaf.

## 1. Status

Six primitives are built: the cross-coupled pair, the tail mirror, the guard-ring generator, the binary capacitor bank, the common-cathode varicap pair and the spiral over a patterned ground shield. Each is described in its note in the `doc` folder (*xpair: cross-coupled lv NMOS pair*, *mirror: lv NMOS tail current mirror*, *guardring: tap ring generator and guard-ring check*, *capbank: binary MIM capacitor bank*, *varpair: common-cathode svaricap pair* and *spiral_pgs: spiral over a patterned ground shield*). The joint search of the VCO's band plan over coil, pair, tail, bank and varactor, and the targets it does not reach, are in *tuning: band plan of the VCO*. The test instances below are signed off by `signoff run signoff/primitives.toml`. Every one of them but the spirals carries a guard ring that the project's guard-ring check holds closed; a closed ring around a coil would be a loop in its field, so the spirals have a single substrate tie instead, and the project's shield check holds their shields open.

| Cell          | Primitive | Devices                              | W (um) | L (um) |
|---------------|-----------|--------------------------------------|--------|--------|
| xpair_2x8     | xpair     | 2 x 8 fingers                        | 1.0    | 0.13   |
| xpair_2x16    | xpair     | 2 x 16 fingers                       | 1.0    | 0.13   |
| xpair_2x8_w2  | xpair     | 2 x 8 fingers                        | 2.0    | 0.13   |
| xpair_2x8_l20 | xpair     | 2 x 8 fingers                        | 1.0    | 0.20   |
| xpair_2x16_w15 | xpair    | 2 x 16 fingers                       | 1.5    | 0.13   |
| xpair_2x16_w2 | xpair     | 2 x 16 fingers                       | 2.0    | 0.13   |
| xpair_2x24_w2 | xpair     | 2 x 24 fingers                       | 2.0    | 0.13   |
| mirror_1x8    | mirror    | 1 : 8 units of 2 fingers             | 2.0    | 0.5    |
| mirror_2x48   | mirror    | 2 : 48 units of 2 fingers (VCO tail, 2.4 mA) | 4.0 | 1.0 |
| mirror_2x60   | mirror    | 2 : 60 units of 2 fingers (VCO tail, 3.0 mA) | 4.0 | 1.0 |
| mirror_2x70   | mirror    | 2 : 70 units of 2 fingers (VCO tail, 3.5 mA) | 4.0 | 1.0 |
| guardring_w05 | guardring | 1 finger in 0.5 um p+ and n+ rings   | 1.0    | 0.13   |
| guardring_w10 | guardring | 1 finger in 1.0 um p+ and n+ rings   | 4.0    | 0.5    |
| capbank_4b_m35 | capbank  | 4 bits, 15 slices in 2 columns, 3.5 um MIM units | 14.0 | 0.13 |
| capbank_4b_m45 | capbank  | 4 bits, 15 slices in 2 columns, 4.5 um MIM units | 22.0 | 0.13 |
| capbank_3b_m35 | capbank  | 3 bits, 7 slices in 1 column, 3.5 um MIM units   | 14.0 | 0.13 |
| varpair_s1_n8 | varpair   | 1 segment, 8 svaricap gates a side   | 3.74   | 0.3    |
| varpair_s2_n20 | varpair  | 2 segments, 20 gates a side each (VCO varactor) | 3.74 | 0.3 |
| spiral_pgs_vco | spiral_pgs | inductor3, 2 turns, 93.44 um inside, over a 1 um / 1 um shield (VCO coil, 0.79 nH) | 10.2 | |
| spiral_pgs_vco_noshield | spiral_pgs | the same coil with no shield | 10.2 | |
| spiral_pgs_l110 | spiral_pgs | inductor3, 2 turns, 130 um inside, over a 1 um / 1 um shield (1.17 nH) | 12.0 | |

The VCO, calibration, the VCO's faults, corners and hand-over views are not built yet. Each of them stands as a row in `signoff/pending`, which CI prints, so `signoff run signoff/vco.toml` ends in SIGNOFF OPEN. One row of the spiral is not met, the shield's gain in Q at the slow corner, and stands there too with three recorded attempts (*spiral_pgs*, section 5), so `signoff run signoff/primitives.toml` ends in SIGNOFF OPEN as well. No release is cut while that list holds a row.

## 2. Commands

Two commands are used, from the project root.

| Command     | What it does |
|-------------|--------------|
| `make`      | Builds every layout and netlist from source into `build/`, then runs `signoff run` on `signoff/primitives.toml` and `signoff/vco.toml`. It fails when either run ends in SIGNOFF FAIL or SIGNOFF ERROR. |
| `make test` | Runs the unit tests, which need no built file, and ends with a line `N passed, N failed`. |

`make layout` builds the GDS and Magic views alone, with the spiral leaves (`layout/spiral/spiral.py`, run by `klayout -zz`), the own netlists of the varicap cells (`layout/ownnet.py`) and of the spiral cells (`models/spiral.tcl`, from the shield check's output), `make cells` writes the bank schematics `cells/capbank_*.spice` from the tiler's slot plan (`layout/capbank_cells.tcl`), and `make sizing` runs the sizing sweeps on schematic devices, outside CI. The band plan runs outside CI as `tclsh sizing/tune_study.tcl study`, on data files in `sizing/tune` that `tclsh sizing/tune_data.tcl` makes with `signoff sim` and that `tclsh sizing/coil_table.tcl table` makes from the spiral model. The study is split into `sizing/tune_tables.tcl`, `sizing/tune_tank.tcl`, `sizing/tune_search.tcl` and `sizing/tune_report.tcl`, which `sizing/tune_study.tcl` sources. Its study benches run as `signoff sim signoff/tune.toml BENCH --corner NAME --samples 0` (`tune_osc`, `tune_startup`, `tune_window` with `--at code=N`, and `tune_mirror_knee` with `--schematic`), and `tclsh sizing/tune_study.tcl compare`, `tclsh sizing/tune_study.tcl startup`, `tclsh sizing/window.tcl` and `tclsh sizing/mirror_knee.tcl` read their output. The VCO's floorplan is a procedure of the parts' outlines, `layout/blocks/vco_floorplan.tcl`, whose `design` command prints the placement and tank leads of the band plan's chosen design. `.ci/run` installs what it needs, runs `make test`, then `make`, and prints `signoff/pending`. The coil's resistance is checked against a filament solution of its cross-section (`models/filament.py`, run by `$PYTHON_EXE`) as `tclsh models/spiral.tcl resistance COIL`, which `make test` runs on both signed-off coils and the coil table's widest and narrowest geometries. The crossing corners of the specification are run outside CI, one bench and corner at a time, as `signoff sim signoff/primitives_crossings.toml BENCH --corner NAME --samples 0`.

The project's own checks that need built files run inside `signoff run` as command benches (the crossing symmetry of the pair and the bank, the guard-ring check of every ringed instance and the shield check of every shielded spiral), so a failing own check fails `make`.

## 3. Tools

The project needs the tools below on the PATH, with the kit under `$PDK_ROOT`.

| Tool      | Used for |
|-----------|----------|
| `signoff` | Sign-off: the kit's KLayout DRC, LVS with Netgen, Magic extraction, the benches on the extracted netlists at every corner, and the specification table. |
| Magic     | Leaf cells, tilers and GDS output, with the kit's `ihp-sg13g2.magicrc` |
| ngspice   | Benches, with the kit's compiled models |
| tclsh 8.6 | Own checks, sizing and the unit tests (tcltest) |
| KLayout   | Run by `signoff` for DRC, as `klayout -zz` with `KLAYOUT_PATH` at the kit's klayout folder for the spiral PCell, and its Python module for the guard-ring and shield checks and for `layout/marks.py`, which adds the EXTBlock layer that Magic leaves out of rppd resistors and the SVaricap text that the kit's decks need on a varicap, run by `$PYTHON_EXE` (default `/opt/eda/bin/python3`) |
| NumPy     | The coil's filament solution, in the same `$PYTHON_EXE` |

Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that everything which failed is on the pending list. Every tool the requirements name is served on this machine, so no substitute is used.

## 4. Layout

| Folder          | Contents |
|-----------------|----------|
| layout/leaves   | Hand-drawn leaf cells, painted with box and paint commands |
| layout/tilers   | Tilers, with `layout/lib.tcl` for shared rules and helpers |
| layout/spiral   | The `klayout -zz` PCell script and the coil dictionary |
| models          | The spiral model, its `inductor3` subcircuit and the coil's filament solution |
| cells           | Hand-written SPICE schematics of every signed-off cell |
| benches         | ngspice decks |
| checks          | The project's own checks |
| signoff         | Configurations, the locked limits and the pending list |
| tests           | Unit tests, with `tests/cases` for inputs written here |
| doc             | Primitive notes, the run-time budget and the review table |
