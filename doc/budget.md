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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-19, for the library of aplv_inv_s1 and aplv_tap with its Liberty at tt and ss. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. Both had the locked specification beside the clone, so the lock check ran too. CPU time counts the stage's own processes and every child that it waited for.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 15.6 | 15.1 | 16.3 | 15.9 |
| layouts | 1.1 | 1.1 | 1.4 | 1.4 |
| extraction | 2.3 | 3.9 | 2.3 | 2.5 |
| characterise | 9.8 | 20.7 | 10.0 | 19.0 |
| tests | 3.3 | 4.1 | 3.3 | 3.4 |
| signoff | 12.0 | 44.5 | 21.1 | 39.3 |
| sum of the stages | 44.1 | 89.4 | 54.4 | 81.2 |

The whole `.ci/run` on 2 cores, timed by GNU time around it, took 54.5 s of wall time and 81.6 s of CPU time. The 8-core run was not timed as a whole.

The characterisation ran 6 ngspice processes at the two corners: for aplv_inv_s1 one arc table of 25 cases (each input edge a transient of its own) and one leakage run, and for aplv_tap one leakage run. It took about 0.3 core-minutes of the 30 in its share. The whole run used about 1.5 core-minutes on either machine size, inside every share of section 1.
