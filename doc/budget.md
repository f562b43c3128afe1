# CI budget

## 1. Budget

CI may run on a machine of two cores, so the budget is kept in core-minutes. The stages and their shares follow the plan.

| Stage | Budget (core-minutes) |
|---|---|
| Environment and unit tests | 5 |
| Layouts, LEF, extraction | 5 |
| Characterisation, two corners | 30 |
| Macro and block through OpenROAD | 15 |
| Signoff runs, benches and faults included | 60 |
| Margin | 5 |

## 2. Last full run

The figures below are the stage times that `.ci/run` printed on a fresh clone with an empty HOME, run on an 8-core machine on 2026-12-19 (library of aplv_inv_s1 and aplv_tap). CPU time counts the stage's own processes and every child that it waited for. Extraction runs inside signoff.

| Stage | Wall (s) | CPU (s) | CPU (core-minutes) |
|---|---|---|---|
| environment | 15.4 | 14.6 | 0.24 |
| layouts | 1.6 | 1.6 | 0.03 |
| tests | 1.1 | 1.1 | 0.02 |
| signoff | 19.5 | 57.7 | 0.96 |
| whole `.ci/run` | 37.8 | 75.1 | 1.25 |

No run on a 2-core machine has been made yet. The signoff stage spreads the kit's DRC decks over the cores, so on two cores its wall time should grow by about the ratio of its CPU to wall time (about 3), to roughly a minute.
