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

The figures below are the stage times that `.ci/run` printed on fresh clones of commit 83b37b9 with an empty HOME on 2026-12-20. That commit added the critical-charge bench of the qcrit_dffpg row. The library is aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg (40 sites) with its Liberty at tt and ss, the demonstration block holds 96 logic instances at 73 % utilisation, and the signoff run holds the guard, qcrit and keeper benches. The first run had the machine's 8 cores. The second, of the same commit, was confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. Both had the locked specification beside the clone, so the lock check ran and passed. CPU time counts the stage's own processes and every child that it waited for. The whole run was not timed apart from its stages.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 25.5 | 25.0 | 23.9 | 23.3 |
| layouts | 3.6 | 3.5 | 3.6 | 3.6 |
| extraction | 8.6 | 12.8 | 9.4 | 9.7 |
| block | 55.6 | 62.7 | 55.3 | 59.7 |
| characterise | 308.6 | 2366.7 | 1285.7 | 2551.6 |
| tests | 270.9 | 408.9 | 326.5 | 480.6 |
| signoff | 150.8 | 944.0 | 451.1 | 876.4 |
| sum of the stages | 823.6 | 3823.6 | 2155.5 | 4004.9 |

The 2-core run ended in about 36 minutes, inside the 60 of CI. The runs of the commit before the qcrit bench used 3218.7 to 3300.3 CPU seconds in all, and runs of the same work have differed by about 10 %.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS, then OpenSTA at both corners and the row and tie readings, about 1.0 core-minute of the 15 in the share of the macro and the block.

The characterisation ran 38 ngspice processes at the two corners and used 36 to 43 core-minutes, over the 30 of its share. aplv_dffpg's constraint tables take most of it. Its writes through the sized pass pair take up to 2.2 ns at ss, its sequences give a write 3 ns to finish, its bisection trials run 3 ns (6 ns for pulse width) past their last edge, and each trial carries the time-step guides of the characterisation document, section 5.2. The overrun stands on the pending list as `todo:budget:characterise`.

The environment and the tests used about 6.5 to 8.4 core-minutes, over the 5 of their share. The real width searches of the rejection and sizing tests take most of it: the search at tt for both stored values, the clamped current pulse and the check at ss (about 1.7 core-minutes), and the pairing test of finding DR-14, which searches six widths (about 3.3 core-minutes). The scan of D pulses that cut a write short and the other second simulations add about 2 core-minutes. The critical-charge test with its rectangular-strike deck takes about 22 CPU seconds, and the LEF, row, tie and spacing tests take a few seconds. The overrun stands on the pending list as `todo:budget:tests`.

The signoff stage includes the routed check of the block, the guard and qcrit benches at both corners, the keeper bench, and the three faults, of which the guard fault runs the guard bench again on the faulty layout at both corners. It used about 14.6 to 15.7 core-minutes of its 60. The qcrit bench alone used 153 CPU seconds of ngspice at each corner on 2 cores, and 158 to 165 on 8 cores, where it ran beside the other benches. The whole run used about 64 to 67 core-minutes, inside the 120 of a 2-core hour.
