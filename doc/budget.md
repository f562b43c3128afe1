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

The figures below are the stage times that `.ci/run` printed on fresh clones of commit 0fe1bae with an empty HOME on 2026-12-21. The library is aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg (47 sites) with its Liberty at tt and ss, the demonstration block holds 96 logic instances at 72 % utilisation, and the signoff run holds the guard, qcrit, crossing, keeper and energy benches. The 2-core run was confined to cores 0 and 1 with `taskset -c 0,1`, which stands in for a 2-core machine, and ran after the 8-core run with no other simulation on the machine. Both had the locked specification beside the clone, so the lock check ran and passed. CPU time counts the stage's own processes and every child that it waited for.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 22.6 | 20.9 | 23.0 | 21.2 |
| layouts | 2.5 | 2.5 | 2.6 | 2.5 |
| extraction | 5.5 | 9.7 | 6.0 | 6.4 |
| block | 35.1 | 39.2 | 39.1 | 42.5 |
| characterise | 231.9 | 1764.9 | 1015.2 | 2023.3 |
| tests | 225.8 | 319.0 | 262.8 | 382.5 |
| signoff | 149.1 | 980.2 | 467.5 | 922.2 |
| sum of the stages | 672.5 | 3136.4 | 1816.2 | 3400.6 |

The 2-core run ended in about 30 minutes, inside the 60 of CI. Runs of the same work earlier that day (commits 2d2deb1 and 2c159f2, without the energy bench, whose deck takes 5 to 8 s a corner) used 5677 and 5779 CPU seconds and ended in 23 minutes on 8 cores and 52 on 2. The host's speed therefore moves the whole run by a factor of up to 1.8, and a 2-core machine as slow as that earlier one comes within 8 minutes of the hour.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS, then OpenSTA at both corners and the row and tie readings, under a core-minute of the 15 in the share of the macro and the block.

The characterisation ran 38 ngspice processes at the two corners and used about 29 core-minutes on 8 cores and 34 on 2, against its share of 30, and 53 in the earlier runs. It is not within its share on every host, so it stays on the pending list as `todo:budget:characterise`. aplv_dffpg's constraint tables take most of it. Its writes through the filter take up to 1.8 ns to `c1`'s midpoint at ss, its sequences give a write 3 ns to finish, its brackets span 2.5 ns to either side of zero, its bisection trials run 3 ns (6 ns for pulse width) past their last edge, and each trial carries the time-step guides of the characterisation document, section 5.2.

The environment and the tests used about 5.7 core-minutes on 8 cores and 6.7 on 2 (10.6 to 11.2 in the earlier runs), over the 5 of their share. The real width searches of the rejection and sizing tests take most of it: the search at tt for both stored values, the clamped current pulse and the check at ss, and the pairing test of finding DR-14, which searches six widths. The scan of D pulses that cut a write short, the crossing bench's setup against the plain setup deck and the other second simulations add the rest. The overrun stands on the pending list as `todo:budget:tests`.

The signoff stage includes the routed check of the block, the guard, qcrit, crossing and energy benches at both corners, the keeper bench, and the three faults, of which the guard fault runs the guard bench again on the faulty layout at both corners. It used about 15.4 to 16.3 core-minutes of its 60. The crossing bench used 148 to 164 CPU seconds of ngspice at a corner in the 8-core run. The whole run used about 52 to 57 core-minutes, inside the 120 of a 2-core hour.
