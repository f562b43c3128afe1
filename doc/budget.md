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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-20, for the library of aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg (redrawn with its feedback-recovery primary latch) with its Liberty at tt and ss, and the demonstration block routed from it. The first run had the machine's 8 cores. The second was the same run confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine, one commit earlier, before aplv_celem's passive sequences were given back their 1 ns spacing. Both had the locked specification beside the clone, so the lock check ran and passed. CPU time counts the stage's own processes and every child that it waited for. The whole run was not timed apart from its stages.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 29.8 | 28.1 | 26.2 | 25.6 |
| layouts | 4.9 | 4.8 | 4.1 | 4.1 |
| extraction | 12.0 | 13.6 | 11.2 | 11.4 |
| block | 75.5 | 89.0 | 67.0 | 74.4 |
| characterise | 351.5 | 2695.8 | 1224.3 | 2437.8 |
| tests | 112.3 | 113.1 | 101.2 | 101.0 |
| signoff | 45.3 | 194.0 | 128.3 | 242.5 |
| sum of the stages | 631.3 | 3138.4 | 1562.3 | 2896.8 |

The 2-core run ended in about 26 minutes, inside the 60 of CI.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS and then OpenSTA at both corners, about 1.2 to 1.5 core-minutes of the 15 in the share of the macro and the block.

The characterisation ran 38 ngspice processes at the two corners and used 41 to 45 core-minutes, over the 30 of its share. aplv_dffpg's constraint tables take most of it. Its writes through the guard-gate filter are slow, its bisection trials run 3 ns past their last edge, and each trial carries the time-step guides of the characterisation document, section 5.2, which about double the CPU time of those tables. The overrun stands on the pending list as `todo:budget:characterise`. The tests include the rejection bench's regression test on the extracted flip-flop, the scan of D pulses that cut a write short (about 50 CPU seconds), and second simulations of the flip-flop and the keeper, about 2 core-minutes in all. The signoff stage includes the routed check of the block, the keeper bench of the celem_hold row at both corners and the two faults, and used about 3 to 4 core-minutes. The whole run used about 48 to 52 core-minutes, inside the 120 of a 2-core hour.
