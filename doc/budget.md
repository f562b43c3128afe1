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

The figures below are the stage times that `.ci/run` printed on fresh clones of the same commit with an empty HOME on 2026-12-19, for the library of aplv_inv_s1 and aplv_tap. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine, and had the locked specification beside the clone so that the lock check ran too. CPU time counts the stage's own processes and every child that it waited for. Extraction runs inside signoff.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 13.5 | 13.1 | 13.5 | 13.1 |
| layouts | 1.5 | 1.5 | 1.5 | 1.5 |
| tests | 1.0 | 1.0 | 1.1 | 1.1 |
| signoff | 11.0 | 45.4 | 22.4 | 41.0 |
| whole `.ci/run` | 27.1 | 61.0 | 38.6 | 56.8 |

The whole run used about 1.0 core-minute on either machine size, well inside every share of section 1.
