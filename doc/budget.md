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

The figures below are the stage times that `.ci/run` printed on fresh clones with an empty HOME on 2026-12-20, on the commit that added the antenna areas to the LEF, the row and tie readings, and the demonstration block of 96 logic instances at 73 % utilisation. The library is aplv_inv_s1, aplv_tap, aplv_fill_1, aplv_celem and aplv_dffpg (its pass pair sized by the SET study, 40 sites) with its Liberty at tt and ss, and the signoff run holds the guard bench of the guard_margin row. The first run had the machine's 8 cores. The second, of the same commit, was confined to 2 cores with `taskset -c 0,1`, which stands in for a 2-core machine. Both had the locked specification beside the clone, so the lock check ran and passed. CPU time counts the stage's own processes and every child that it waited for. The whole run was not timed apart from its stages.

| Stage | Wall, 8 cores (s) | CPU, 8 cores (s) | Wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|
| environment | 27.1 | 26.2 | 28.2 | 27.6 |
| layouts | 3.5 | 3.5 | 3.8 | 3.8 |
| extraction | 8.1 | 12.6 | 8.2 | 8.5 |
| block | 52.2 | 58.5 | 58.3 | 64.0 |
| characterise | 297.3 | 2281.9 | 1097.4 | 2188.9 |
| tests | 235.5 | 364.7 | 278.7 | 416.5 |
| signoff | 104.2 | 552.9 | 261.1 | 509.4 |
| sum of the stages | 727.9 | 3300.3 | 1735.7 | 3218.7 |

The 2-core run ended in about 29 minutes, inside the 60 of CI.

A third 8-core run, after one small change to the tie reading, used 42.4 core-minutes in characterisation, 8.1 in the environment and tests, and 10.6 in signoff, with the same verdict. The spread between runs of the same work is therefore about 10 %.

The block stage runs OpenROAD-flow-scripts from the netlist to the merged GDS, then OpenSTA at both corners and the row and tie readings, about 1.0 core-minute of the 15 in the share of the macro and the block.

The characterisation ran 38 ngspice processes at the two corners and used 36 to 38 core-minutes, over the 30 of its share. aplv_dffpg's constraint tables take most of it. Its writes through the sized pass pair take up to 2.2 ns at ss, its sequences give a write 3 ns to finish, its bisection trials run 3 ns (6 ns for pulse width) past their last edge, and each trial carries the time-step guides of the characterisation document, section 5.2. The overrun stands on the pending list as `todo:budget:characterise`.

The environment and the tests used about 6.5 to 7.4 core-minutes, over the 5 of their share. The real width searches of the rejection and sizing tests take most of it: the search at tt for both stored values, the clamped current pulse and the check at ss (about 1.7 core-minutes), and the pairing test of finding DR-14, which searches six widths (about 3.3 core-minutes). The scan of D pulses that cut a write short and the other second simulations add about 2 core-minutes. The LEF, row and tie tests take about a second. The overrun stands on the pending list as `todo:budget:tests`.

The signoff stage includes the routed check of the block, the guard bench at both corners, the keeper bench, and the three faults, of which the guard fault runs the guard bench again on the faulty layout at both corners. It used about 8.5 to 9.2 core-minutes of its 60. The whole run used about 54 to 55 core-minutes, inside the 120 of a 2-core hour.
