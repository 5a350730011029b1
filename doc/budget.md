# Run-time budget

## 1. Measured times

The times below were measured at work-plan step 1 on an 8-core machine of the project's kind, in a fresh clone of main with an empty HOME and a copy of the lock beside it. Each is the wall time of one run of the command.

| Command                                 | Wall time | What it holds |
|-----------------------------------------|-----------|---------------|
| `make test`                             | 3.0 s     | 54 unit tests of the symmetry check, 7 of the tiler in Magic |
| `make layout`                           | 0.4 s     | Magic build of the four xpair instances |
| `signoff run signoff/primitives.toml`   | 8.0 s     | DRC, LVS and RC extraction of four cells, three corners of nres, four crossing benches, one layout fault |
| `signoff run signoff/vco.toml`          | 0.6 s     | No VCO yet, every row open |
| `make` from a clean build               | 8.8 s     | Layout and both sign-off runs |
| `.ci/run`                               | 11.1 s    | Unit tests, `make` and the pending list |

The kit's DRC deck takes most of the primitives run (5 s over four cells). The same `.ci/run` held to two cores with `taskset -c 0,1` took 14.3 s, far inside the 60 minutes of CI.

## 2. Open budget items

The budgets of the architecture (section 11) for the VCO rest on the seconds per simulated nanosecond of the extracted VCO netlist. That netlist does not exist yet, so none of them is measured. They are recorded here at work-plan step 6, when the VCO is assembled and the tune, startup and handcalc decks are timed at the slow corner.
