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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-19, for the library of aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg with its Liberty at tt and ss, and the demonstration block routed from it. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. Both had the locked specification beside the clone, so the lock check ran too. CPU time counts the stage's own processes and every child that it waited for.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 9.6 | 9.2 | 10.0 | 9.5 |
| layouts | 1.8 | 1.8 | 1.7 | 1.7 |
| extraction | 3.7 | 7.7 | 3.7 | 4.0 |
| block | 22.3 | 26.8 | 23.6 | 25.8 |
| characterise | 72.3 | 540.1 | 265.5 | 528.5 |
| tests | 26.8 | 27.6 | 24.4 | 24.4 |
| signoff | 18.6 | 86.7 | 37.7 | 72.4 |
| sum of the stages | 155.1 | 699.9 | 366.6 | 666.3 |

The whole `.ci/run`, timed by GNU time around it, took 155.2 s of wall time and 700.0 s of CPU time on 8 cores, and 366.6 s of wall time and 666.6 s of CPU time on 2 cores.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS and then OpenSTA at both corners, about 0.4 core-minutes of the 15 in the share of the macro and the block. Of its 22 to 24 s of wall time, the flow's steps took about 10 s by their own logs (detailed routing 2.2 s, global routing 1.2 s, the GDS merge 1.9 s, the final report 1.3 s, and each other step about 0.2 s). The rest is the flow's Makefile, which starts a Python process for its defaults at each step.

The characterisation ran 36 ngspice processes at the two corners. aplv_dffpg's tables (CLK to Q, setup and hold, pulse width, the quiet edges for capacitance and energy, and the push-out pad) take most of it, and the stage used about 9 core-minutes of the 30 in its share. The tests include second simulations of the flip-flop (one CLK to Q delay, one setup and one push-out pad) and of the keeper hold bench, about 0.5 core-minutes. The signoff stage includes the routed check of the block, the keeper bench of the celem_hold row at both corners and the two faults, and used about 1.2 to 1.4 core-minutes. The whole run used about 11 to 12 core-minutes on either machine size, inside every share of section 1.
