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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-21. The 8-core run is of commit 2d2deb1 and the 2-core run of commit 2c159f2, which differs from it only in a refactor of aplv_dffpg's generator that leaves the GDS the same and in the fault patch's line numbers. The library is aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg (47 sites) with its Liberty at tt and ss, the demonstration block holds 96 logic instances at 72 % utilisation, and the signoff run holds the guard, qcrit, crossing and keeper benches. The 2-core run was confined to cores 0 and 1 with `taskset -c 0,1`, which stands in for a 2-core machine, while single-threaded probes ran on the other cores. Both had the locked specification beside the clone, so the lock check ran and passed. CPU time counts the stage's own processes and every child that it waited for.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 39.9 | 38.0 | 38.0 | 37.5 |
| layouts | 4.5 | 4.5 | 4.2 | 4.2 |
| extraction | 10.9 | 12.8 | 9.4 | 9.9 |
| block | 88.4 | 160.4 | 69.8 | 76.0 |
| characterise | 499.0 | 3175.0 | 1605.0 | 3193.1 |
| tests | 458.7 | 633.5 | 413.9 | 598.5 |
| signoff | 289.8 | 1652.7 | 949.0 | 1859.5 |
| sum of the stages | 1391.2 | 5676.9 | 3089.3 | 5778.7 |

The 2-core run ended in about 52 minutes, inside the 60 of CI with 8 minutes to spare. The runs of the 40-site cell on 2026-12-20 used 3824 to 4005 CPU seconds, and runs of the same work have differed by about 10 %, so a slower 2-core machine can come close to the hour.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS, then OpenSTA at both corners and the row and tie readings, about 1.3 to 2.7 core-minutes of the 15 in the share of the macro and the block.

The characterisation ran 38 ngspice processes at the two corners and used about 53 core-minutes, over the 30 of its share. aplv_dffpg's constraint tables take most of it. Its writes through the filter take up to 1.8 ns to `c1`'s midpoint at ss, its sequences give a write 3 ns to finish, its brackets span 2.5 ns to either side of zero, its bisection trials run 3 ns (6 ns for pulse width) past their last edge, and each trial carries the time-step guides of the characterisation document, section 5.2. The overrun stands on the pending list as `todo:budget:characterise`.

The environment and the tests used about 10.6 to 11.2 core-minutes, over the 5 of their share. The real width searches of the rejection and sizing tests take most of it: the search at tt for both stored values, the clamped current pulse and the check at ss, and the pairing test of finding DR-14, which searches six widths. The scan of D pulses that cut a write short, the crossing bench's setup against the plain setup deck (about 36 CPU seconds) and the other second simulations add the rest. The overrun stands on the pending list as `todo:budget:tests`.

The signoff stage includes the routed check of the block, the guard, qcrit and crossing benches at both corners, the keeper bench, and the three faults, of which the guard fault runs the guard bench again on the faulty layout at both corners. It used about 27.5 to 31.0 core-minutes of its 60. The crossing bench used 246 to 316 CPU seconds of ngspice at a corner and the qcrit bench 193 to 229. The whole run used about 95 to 96 core-minutes, inside the 120 of a 2-core hour.
