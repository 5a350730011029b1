# Run-time budget

## 1. Measured times

The times below are the wall times of one run of each command in the first column, at commit @RUN@, on an 8-core machine of the project's kind, in a fresh clone of main with an empty HOME and a copy of the lock beside it.

| Command                                 | Wall time | What it holds |
|-----------------------------------------|-----------|---------------|
| `make test`                             | 3.0 s     | 54 unit tests of the symmetry check, 7 of the tiler in Magic |
| `make layout`                           | 0.4 s     | Magic build of the four xpair instances |
| `signoff run signoff/primitives.toml`   | 8.0 s     | DRC, LVS and RC extraction of four cells, three corners of nres, four crossing benches, one layout fault |
| `signoff run signoff/vco.toml`          | 0.6 s     | No VCO yet, every row open |
| `make` from a clean build               | 8.8 s     | Layout and both sign-off runs |
| `.ci/run`                               | 11.1 s    | Unit tests, `make` and the pending list |

In that run of `signoff run signoff/primitives.toml`, the kit's DRC deck takes most of the time (5 s over four cells). Held to two cores as `taskset -c 0,1 .ci/run` at the same commit, CI took 14.3 s, far inside its 60 minutes.

## 2. Open budget items

The budgets of the architecture (section 11) for the VCO rest on the seconds per simulated nanosecond of the extracted VCO netlist. That netlist does not exist yet, so none of them is measured. They are recorded here at work-plan step 6, when the VCO is assembled and the tune, startup and handcalc decks are timed at the slow corner.
