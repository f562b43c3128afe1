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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-19, for the library of aplv_inv_s1, aplv_tap, aplv_celem and aplv_dffpg with its Liberty at tt and ss. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. Both had the locked specification beside the clone, so the lock check ran too. CPU time counts the stage's own processes and every child that it waited for.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 10.1 | 9.7 | 10.6 | 10.1 |
| layouts | 1.4 | 1.4 | 1.7 | 1.7 |
| extraction | 3.3 | 6.5 | 3.9 | 4.3 |
| characterise | 79.1 | 596.6 | 298.4 | 593.4 |
| tests | 27.3 | 28.1 | 27.4 | 27.5 |
| signoff | 16.5 | 69.6 | 35.6 | 67.6 |
| sum of the stages | 137.7 | 711.9 | 377.6 | 704.6 |

The whole `.ci/run` on 2 cores, timed by GNU time around it, took 377.6 s of wall time and 704.7 s of CPU time. On 8 cores the shell's `time` around it gave 137.7 s of wall time and 712.0 s of CPU time.

The characterisation ran 36 ngspice processes at the two corners. aplv_dffpg's tables (CLK to Q, setup and hold, pulse width, the quiet edges for capacitance and energy, and the push-out pad) take most of it, and the stage used about 10 core-minutes of the 30 in its share. The tests include second simulations of the flip-flop (one CLK to Q delay, one setup and one push-out pad) and of the keeper hold bench, about 0.5 core-minutes. The signoff stage includes the keeper bench of the celem_hold row at both corners and the two faults, and used about 1.1 core-minutes. The whole run used about 12 core-minutes on either machine size, inside every share of section 1.
