# Run-time budget

## 1. Measured times

The times below are the wall times of one run of each command in the first column, at commit d243c93, on an 8-core machine of the project's kind. `.ci/run` ran in a fresh clone of main with an empty HOME and a copy of the lock beside it, and the other two commands in the working tree at the same commit.

| Command                                 | Wall time | What it holds |
|-----------------------------------------|-----------|---------------|
| `make test`                             | 22.0 s    | 169 unit tests: the symmetry check, the guard-ring check, the mirror's Pelgrom estimate, the bank's weight post script, and the xpair, mirror, guard-ring and bank tilers, most of the tiler tests in Magic |
| `make layout`                           | 2.9 s     | Magic build of the ten primitive instances and the EXTBlock pass over their GDS |
| `.ci/run`                               | 6 min 28 s | Unit tests, `make` (layout, `signoff run` on `signoff/primitives.toml` and `signoff/vco.toml`) and the pending list |

With the varicap pair, at commit c14ea66, `.ci/run` took 6 min 29 s in the same way: 300 unit tests, and a sign-off of the primitives whose spec check took 306 s, RC extraction 87 s (with the own netlists of the two pairs), the five faults 51 s and DRC 19 s. The pair's large-signal bench takes about 70 s a corner and runs beside the bank's benches.

With the spiral, at commit 2cfeab0, `.ci/run` took 4 min 8 s in the same way: 459 unit tests, among them the shield check's, the spiral model's (ngspice on the bare subcircuit) and the Cox comparison, which draws both leaves with `klayout -zz` and extracts them with Magic (about 10 s in all), and a sign-off of the primitives whose spec check took 160 s, RC extraction 59 s (with the own netlists of the three spirals), the seven faults 36 s and DRC 8 s. `make layout` took 16 s in a fresh clone, of which the two spiral leaves and their segment checks took 5.4 s. At commit 4a59fcf `make test` took 68 s for 475 tests, 36 s of them in the tests of the leaf script, each of which starts `klayout -zz` with the kit's PCell library.

With the bank redrawn in three instances, at commit 4c328c2, `.ci/run` took 5 min 40 s in the same way: 531 unit tests, and a sign-off of the primitives whose spec check took 209 s, RC extraction 26 s, the seven faults 34 s and DRC 12 s. The bank's swing bench now drives 0.95 V and runs one 2 ns transient at the top code and one 4 ns transient at code 0 at a 2 ps step, about 3 min 20 s a corner through `signoff sim`, and the AC bench with its 40 mismatch samples of three banks takes about 15 s of ngspice a sample.

In the earlier `.ci/run` the sign-off of the primitives spent 346 s in its spec check, 98 s in RC extraction, 22 s in the four faults and 14 s in the kit's DRC deck. Most of the spec check is the bank's swing bench, a 4 ns transient of both extracted banks at each corner (about 4.5 minutes a corner, run side by side), and the bank's AC bench with its 40 mismatch samples. Both benches use KLU, without which the AC bench took about 20 times as long. `signoff run signoff/vco.toml` takes about a second, since the VCO is not built.

At commit d4f37ad, before the bank, `.ci/run` took 50 s on eight cores and 106 s held to two cores with `taskset -c 0,1`. The two-core run was not repeated with the bank. Three corners of about 4.5 minutes each on two cores put the swing bench alone at an estimated 9 to 14 minutes there, far inside the 60 minutes of CI, but this was not measured.

## 2. Open budget items

The budgets of the architecture (section 11) for the VCO rest on the seconds per simulated nanosecond of the extracted VCO netlist. That netlist does not exist yet, so none of them is measured. They are recorded here at work-plan step 6, when the VCO is assembled and the tune, startup and handcalc decks are timed at the slow corner.
