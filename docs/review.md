# Review table

## 1. Design state

The VCO and its primitives are built in the order of the work plan (the architecture, section 13). At work-plan step 1 the xpair tiler is built with four test instances (`xpair_2x8`, `xpair_2x16`, `xpair_2x8_w2` and `xpair_2x8_l20`), signed off by `signoff run signoff/primitives.toml` (DRC, LVS and extraction clean). The same run gives a crossing mismatch of 0.0000 % on every instance against a limit of 1 % (benches `crossing_2x8` and its siblings), the fault `xpair_tankp_tab` (a Metal2 tab on tankp alone) is caught by the crossing row at 3.67 %, and the `nres` bench compares the differential resistance of the pair with -2/gm and -2/(gm - gds). The unit tests run as `make test` (tests/tank_symmetry.test), and `.ci/run` runs `make test` and then `make` on a clean clone, prints `signoff/pending`, and fails on a failing unit test, a failing own check or a `signoff` FAIL or ERROR.

A finding counts as covered only where a test or run that exists now does its whole job. Any other finding is open until the work-plan step that builds its part, and the test planned for it is named.

## 2. Design review of the plan

The findings R1 to R16 of the design review of the plan (sections 1 to 3) are listed below with the test or run that covers each.

| ID  | Finding                                                          | Test or run                                                                 | State |
|-----|------------------------------------------------------------------|-----------------------------------------------------------------------------|-------|
| R1  | Two-pin spiral model drops the centre tap of inductor3           | spiral AC bench against the model elements, LVS of spiral_pgs               | open, step 5 |
| R2  | Drawn varicap extracts as per-gate two-terminal devices          | LVS and C-V bench of the varpair instances                                  | open, step 4 |
| R3  | Finished-tile VCO cannot reach the density minimums              | fill study run with its frequency shift                                     | open, step 11 |
| R4  | Off bank switches turn on every cycle with plates at vss         | capbank bench at full swing, large-signal against small-signal off capacitance | open, step 3 |
| R5  | Strap in one MSB slice gives an ambiguous fault                  | MSB short fault run, overlap of 0 % at the 7/8 pair in `report.json`        | open, step 10 |
| R6  | Own checks pass when they find nothing                           | cases with no IND, no rings, no `tankn` and a 15-code band table            | open, steps 2, 5 and 7 |
| R7  | `.ic` on the tank gives a kick of about 55 mV, not 1 mV          | linear RLC tank of known Q, growth rate by hand                             | open, step 6 |
| R8  | Spiral model ignores temperature and metal corners               | model element check at 27 C and 125 C                                       | open, step 5 |
| R9  | Dead oscillator passes or voids the run                          | deck with the pair removed, which must print the failing values             | open, step 6 |
| R10 | Mismatch rows overrun the CI budget tenfold                      | budget record with measured cost of the real netlist                        | open, step 6 |
| R11 | One corner deck cannot be split, and faults run serially         | measured deck times in the budget record, fault order in the configuration  | open, steps 6 and 10 |
| R12 | Fill nodes and kept plots blow up run time and memory            | memory and time of one deck in the budget record                            | open, step 6 |
| R13 | Flow runs do not fit a work session                              | full-form run time, crossing corners as `signoff sim`                       | open, steps 8 and 11 |
| R14 | Kvco budget ignores corners                                      | full-form tune run, f against VCTRL at 0.05 V steps                         | open, step 6 |
| R15 | Release and CI pass on too little                                | `.ci/run` for the CI part, release procedure with the full form             | open, steps 8 and 12 |
| R16 | Unit tests need files that only the build makes                  | `make test` on a fresh clone inside `.ci/run`, ahead of `make`              | covered by `make test` in `.ci/run` |

Two findings are covered in part. For R6 the netlist case is covered now, because the symmetry check fails on a missing tank net, zero capacitance, an empty, garbled or missing netlist and a manifest without tank nets (tests symmetry-4.x, 5.x, 6.x, 7.x, 12.x and 15.x). The IND, ring and band-table cases wait for the guard-ring check, the shield check and the calibration post script. For R15 the CI part is covered by `.ci/run` as described in section 1, but the release procedure and the full form do not exist yet. R16 is covered in full because the unit tests read only `tests/cases` and files they make themselves, and `.ci/run` runs them on a clean clone before `make` builds anything.

## 3. Second review

The cases S1 to S3 of the second review held on reading and are recorded as not built yet. Each rule is carried into the work-plan step that builds its part, and its row stays on the pending list until that step meets it.

| ID  | Finding                                                          | Test or run                                                                 | State |
|-----|------------------------------------------------------------------|-----------------------------------------------------------------------------|-------|
| S1  | No row reads the buffer outputs, and the buffer input pair sits in triode at the slow corner | differential swing and common-mode range at `outp` and `outn` with 20 fF loads, in tune and tune_mc | open, step 6, pending `vco_own:buffer_swing` |
| S2  | Tank leads and bank bus carry no L or R in the signed-off netlist | series L and R of the drawn leads and bus folded into the `inductor3` values of schematic and extracted netlist | open, step 6, pending `vco_own:tank_lead_lr` |
| S3  | Off bank switches see about 2 V across 1.2 V gate oxide at the fast corner | peak terminal voltages of switches, pair and buffer inputs against the kit's device ratings at the fast corner | open, step 3, pending `vco_own:device_voltage` |
