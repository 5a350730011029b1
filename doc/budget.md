# Run-time budget

## 1. Measured times

The times below are the wall times of one run of each command in the first column, at commit d4f37ad, on an 8-core machine of the project's kind, in a fresh clone of main with an empty HOME and a copy of the lock beside it.

| Command                                 | Wall time | What it holds |
|-----------------------------------------|-----------|---------------|
| `make test`                             | 24.6 s    | 131 unit tests: 54 of the symmetry check, 37 of the guard-ring check, 14 of the mirror's Pelgrom estimate, and 26 of the xpair, mirror and guard-ring tilers, most of them in Magic |
| `make layout`                           | 2.0 s     | Magic build of the eight primitive instances |
| `signoff run signoff/primitives.toml`   | 32.6 s    | DRC, LVS and RC extraction of eight cells, nres and the mirror's ratio bench at three corners, 40 mismatch samples of the ratio bench, four crossing and eight guard-ring benches, two layout faults |
| `signoff run signoff/vco.toml`          | 1.2 s     | No VCO yet, every row open |
| `make` from a clean build               | 31.5 s    | Layout and both sign-off runs |
| `.ci/run`                               | 49.9 s    | Unit tests, `make` and the pending list |

In the `.ci/run` of that clone, the spec check of the primitives took 23 s and the kit's DRC deck 15 s. Held to two cores as `taskset -c 0,1 .ci/run` in a second fresh clone at the same commit, CI took 106 s, of which the spec check took 79 s, far inside its 60 minutes. Most of the spec check is the mirror's ratio bench with its 40 mismatch samples: without it, at commit fbf4961, the same check took 4 s on eight cores.

## 2. Open budget items

The budgets of the architecture (section 11) for the VCO rest on the seconds per simulated nanosecond of the extracted VCO netlist. That netlist does not exist yet, so none of them is measured. They are recorded here at work-plan step 6, when the VCO is assembled and the tune, startup and handcalc decks are timed at the slow corner.
