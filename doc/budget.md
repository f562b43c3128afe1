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

The figures below are the stage times that `.ci/run` printed on a fresh clone with an empty HOME on 2026-12-19, for the library of aplv_inv_s1 and aplv_tap. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. CPU time counts the stage's own processes and every child that it waited for. Extraction runs inside signoff.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 15.4 | 14.6 | 15.3 | 14.7 |
| layouts | 1.6 | 1.6 | 1.8 | 1.7 |
| tests | 1.1 | 1.1 | 1.3 | 1.2 |
| signoff | 19.5 | 57.7 | 25.2 | 48.2 |
| whole `.ci/run` | 37.8 | 75.1 | 43.7 | 66.0 |

The whole run used 1.3 core-minutes on 8 cores and 1.1 on 2 cores, well inside every share of section 1.
