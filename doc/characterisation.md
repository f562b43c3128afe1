# Characterisation

The Liberty of the library is characterised by `python -m apsel.characterise` on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's `cornerMOSlv` models. Each ngspice process runs one table, every case of it in turn, on one thread and in a run folder of its own under `build/characterise`. The processes are spread over the cores by a process pool. ngspice chooses its own time step under a bound set by the input ramp.

## 1. Corners

The corners are read from the locked specification, so the Liberty and signoff use the same ones.

| Corner | Models | VDD | Temperature | File |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | lib/apsel_tt.lib |
| ss | mos_ss | 1.08 V | 125 C | lib/apsel_ss.lib |

The library is specified from 25 C to 125 C, the temperatures of these corners, at supplies from 1.08 V to 1.2 V (section 12). Below 25 C it is not: at ss, 1.08 V and -40 C a setup trial of a rising D 1588 ps ahead of the clock left aplv_dffpg's `m1` at 0.53 V 30 ns after the clock edge, so the crossing bench (`apsel.studies.crossing` at that point, run outside signoff on 2026-12-21) stopped with an error and gave no setup there.

## 2. Delay and slew tables

Delays are taken at 50 % of the supply and slews from 20 % to 80 %, with `slew_derate_from_library` 1, as in the kit's Liberty. The input is a straight ramp from rail to rail whose full length is the slew index over 0.6. Each input edge starts from the DC operating point, so the inner node of a stacked network starts where leakage leaves it. The load is a capacitor to ground.

The tables are 5 by 5. The index values are five of the kit's seven, and the loads are scaled by the cell's drive against sg13g2_inv_1 (0.5 for aplv_inv_s1, whose networks are two devices in series at about the kit's widths).

| Index | Values |
|---|---|
| Input slew (ns) | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 |
| Load at drive 1 (pF) | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| Load of aplv_inv_s1 (pF) | 0.0005, 0.0117, 0.0324, 0.09, 0.15 |

A case runs from the start of the input edge until 1 ns plus 40 ns per pF of load over the drive after the ramp ends. The output must then lie within 5 % of its rail, or the run is an error. The largest time step is 2 % of the input ramp, between 0.5 ps and 10 ps. A run of aplv_inv_s1 at both corners with a tenth of each of these bounds, on 2026-12-19, moved no delay by more than 0.3 ps and no slew by more than 1.1 ps (1.9 %), both at the third slew and the smallest load.

A cell with more than one input is run in every side state that lets the output follow the input, and each table takes the slowest state at each point. The largest slew index is the inputs' `max_transition`, and the largest load the outputs' `max_capacitance`.

## 3. Capacitance, energy and leakage

Pin capacitance is the charge that the input source gives over the whole edge, divided by the supply, at the middle point of the table (slew 0.3294 ns, the third load). `rise_capacitance` and `fall_capacitance` come from the rising and falling input, and `capacitance` is their mean.

The internal energy of an output edge is the charge from VDD over the case times the supply, less the leakage over the same time and, for a rising output, the load's C V². Charge that the input edge couples into VDD through the pMOS gates is returned on the next edge, so a falling output of the stacked inverter shows a small negative energy and its rising output carries the balance. The sum of the two is the cell's switching energy.

Leakage is taken from the DC operating point in every input state, as the power of every source: VDD, and each input held high, which feeds its gate's leakage. `cell_leakage_power` is the mean over the states.

## 4. Verilog models

`python -m apsel.verilog` writes each cell's model from the committed typical Liberty. Each specify delay is the table entry at the middle of the grid (slew index 3 of 5, load index 3 of 5), `cell_rise` for the output's rise and `cell_fall` for its fall. Cells with no logic (aplv_tap) get an empty module, as the kit's filler has.

A cell that holds state gets a user-defined primitive of its own in the same file. The C-element's primitive holds the rows of its statetable, and further rows for an input at x where both of its values give the same next state. The flip-flop's primitive stores D on a rising CLK, keeps its value on a falling CLK and goes to x when its notifier moves, as the kit's `ihp_dff` does. The flip-flop's `$setuphold` limits are the middle entries of the setup and hold tables (D and CLK slew 0.51636 ns), `posedge D` from `rise_constraint` and `negedge D` from `fall_constraint`. Its `$width` limits are the middle entries of the pulse width tables, `posedge CLK` for a high pulse and `negedge CLK` for a low one.

## 5. Cells that hold state

### 5.1 Sequences

A cell that holds state can't start a measured edge from the DC operating point, because the operating point does not know the stored value. Each measured edge is therefore the last of a short input sequence that first sets the state up. The sequences of one table run in one ngspice process, one after the other. Every input source of that process is a piecewise-linear source with a fixed number of edge slots, each slot a parameter set of time, ramp and sweep sense, and `alterparam` with `reset` loads the next sequence. Slots that a sequence does not use lie beyond the end of its run.

Edges that only set a state up have the ramp of the first slew index (0.0186 ns, a 31 ps ramp). Each sequence is checked in Python before the deck is written, so that the edges of one source never overlap and all of them end within the run, at every gap that a bisection may try.

### 5.2 Accuracy

The runs of these cells set the truncation error tolerance `trtol` to 0.3 and bound the time step at 10 ps for measured edges. ngspice then takes fine steps only around the edges. On the CDL-derived netlist of the first drawing of aplv_dffpg at tt, on 2026-12-19, the CLK to Q delays of these settings and of a 0.25 ps largest step agreed within 0.3 ps and their slews within 0.5 ps. The combinational rule of section 2 (largest step 2 % of the ramp, with the default `trtol`) differed from the 0.25 ps run by up to 2.0 ps in slew on the flip-flop's fastest outputs, which is why it is not used for these cells. That comparison was not repeated on the redrawn flip-flop, whose CLK to Q is held by the second simulation of the unit tests (a fixed 0.8 ps step, within 2 %).

Bisection trials need more. The feedback-recovery latch of aplv_dffpg decides a setup trial by a slow race between a write through the weak pass pair and the clock edge, and the boundary moves with the time step. On the extracted netlist at tt, on 2026-12-20, the setup of a falling D at a D slew of 0.0186 ns and a CLK slew of 0.51636 ns read 271 ps with a 50 ps largest step, 282 ps with 10 ps and 290 to 291 ps with 0.5 ps, and at both slews 0.0186 ns it read 444 ps with 50 ps against 460 to 470 ps with 0.5 ps. Each bisection trial therefore carries two guides. A guide is a 0 V source with a corner every 20 ps or less, so ngspice places a breakpoint there, over a window that opens 50 ps ahead of a decisive edge. For setup the windows cover the swept D ramp and 2.5 ns after it, and the clock ramp and 0.5 ns after it. A write through the filter takes up to 1.8 ns to the midpoint of `c1` at ss, which a window of 1.5 ns did not cover. For hold they cover the clock ramp and the late D ramp, each with 0.5 ns after it, and for pulse width both clock edges of the pulse. A corner that a short window does not need is parked past the end of the run. With the guides the two points above read 291.4 ps and 460.5 ps, the largest step elsewhere is 100 ps, and the whole setup table at tt moved by 0.4 ps at most against a 50 ps step elsewhere. The guides cost about twice the CPU time of the unguided tables.

### 5.3 Bisection

Setup, hold and minimum pulse width are found by bisection on whether the cell stores the intended value. A trial passes when the output ends within 10 % of the supply of the intended rail, and every trial must show the output at the old value just before the measured clock edge, or the sequence is an error. All bisection steps of one table run inside one ngspice process, in a `.control` loop that echoes each trial's gap and output levels to a file.

Each trial also echoes the last level of every latch net that the cell's description names (`m1`, `c1`, `s1` and Q for aplv_dffpg). A trial in which one of them ends more than 10 % of the supply from both rails is an error, never a pass or a fail, because the write had not settled. A netlist that lacks one of these nets is refused before any run. A setup or hold trial runs 3 ns past its last edge, and a pulse-width trial 6 ns. On the CDL-derived netlist at ss the latch settled within 2.3 ns of the last edge in trials at least 0.1 ps from a boundary of six sweeps, and within 2.7 ns at least 0.01 ps from it, so a trial that lands closer than that to a boundary can still stop the run. With the sized pass pair a low clock pulse at its boundary at ss (1097.7 ps, 0.4 ps from it) left `m1` at 0.67 V 3 ns after the last edge and stopped the run of 2026-12-20, hence the longer window for pulse width. A hold sweep's first D edge is a whole write that must finish before the earliest swept edge, so it leads that edge by 3 ns. With 0.1 ns the write was still running at ss when the swept edge came, the swept write stalled as in section 7.7, and the cell still worked 30 % short of the hold boundary.

The first point of a table starts from its whole bracket. Every further point starts from the last point's value, 200 ps to either side, and widens that bracket fourfold at a time, never beyond the whole bracket. A bracket widened upwards bisects from its last failing end, not from the first low end. The bisection stops when the bracket is 0.5 ps wide, and the Liberty value is its passing end. The same process then runs two checks. The cell must still work 2 ps above the value and must fail 30 % short of it, or 2 ps short where that is more. Short of a negative value means further below it, so a hold of -50 ps is checked at -65 ps.

Python reads the echoed trail and checks it again, step by step. A bracket that does not bracket within the whole range, a pass below a failure, a step outside its bracket, a bracket left wider than 0.5 ps, or a failed check is an error, never a clipped value. Signoff's arcs check runs the cell at the Liberty value plus 5 %, 2 ps or 3 % of the CLK to Q table entry at the first slew and load, whichever is most, and at least 30 % short of it. The 0.5 ps resolution and the 1.2 ps step dependence of section 5.2 therefore lie inside its margin.

## 6. aplv_celem

### 6.1 Arcs

The C-element's Liberty has a statetable on A and B (low and low gives a high IQ, high and high a low IQ, and unequal inputs keep it) and `state_function : "IQ"` on Y, with negative-unate combinational arcs from A and from B. The loads are scaled by a drive of 0.3, since each network is a stack of two devices of 0.40 um (nMOS) and 0.60 um (pMOS).

Each arc's delay is taken with the other input at the value that lets Y switch. For a rising input the sequence starts with both inputs low (Y high), raises the other input with a 31 ps ramp, waits 1 ns while the keeper holds Y, and then raises the measured input, so Y falls. For a falling input it starts with both high and lowers the other input first. Timing, window and settling follow section 2, from the start of the measured ramp.

### 6.2 Capacitance and energy

Pin capacitance is taken at the middle slew. `rise_capacitance` is the greater of the switching rise of section 6.1 and a rise with the other input low, which leaves Y alone. `fall_capacitance` is the greatest of the switching fall and two falls that leave Y alone, with the other input low (Y held high) and high (Y held low).

Y's internal power holds the whole internal energy of each switching edge, less the load's C V² on a rising Y. An input's own internal power holds only the edges that never move Y, so that no edge is counted twice. These are its rise with the other input low (`when` the other input is low) and its fall with the other input high (`when` it is high).

### 6.3 Leakage

Leakage is given for six states. These are both equal input states and each unequal state with Y held high and held low, each as a `when` condition that names Y. All six copies of the cell are solved in one DC operating point, each with its own sources, and each held Y is given to the solver as a `.nodeset`. A state whose Y ends more than 5 % of the supply from the intended rail is an error.

## 7. aplv_dffpg

### 7.1 CLK to Q

The flip-flop's Liberty has an `ff (IQ, IQN)` group with `clocked_on : "CLK"` and `next_state : "D"`, `function : "IQ"` on Q, and a `rising_edge` arc from CLK to Q. The output inverter (0.54 um nMOS, 0.80 um pMOS) has about 0.7 of the widths of the kit's sg13g2_inv_1, so the loads are the kit's scaled by 0.7.

Each table case is one sequence. A first clock pulse (rising at 0.1 ns, 1 ns high) stores the old value with D at the old value. D then moves to the new value at 1.4 ns, and the measured clock edge comes 3 ns after it, or later where Q needs longer to settle with the case's load. Delay, slew and the settling check follow section 2 from the start of the measured clock ramp. The push-out run of section 7.4 checks that the 3 ns lead is long enough for the delay, since CLK to Q with twice that lead must agree within 0.2 % or 0.5 ps.

The energy of a case, and of each window of section 7.5, is the charge from VDD over the window times the supply, less the leakage of the cell's own states. That is the DC supply current of the (CLK, D, Q) state ahead of the edge up to the edge's midpoint, and that of the state after it from there to the window's end, both from the operating points of section 7.6. The supply current at the window's ends is not used, because at ss a write of a 0 through the filter still draws about 0.8 uA 3 ns after D, although `c1` crosses 50 % about 1.7 ns after D. What remains of that write falls inside the clock edge's window and adds about 0.2 fJ to it at ss.

### 7.2 Setup and hold

Setup and hold of D are tabled against the rising CLK for D rising and falling, in 3 by 3 tables over three of the kit's four constraint slews (0.0186, 0.51636 and 1.263 ns), the constrained D slew as `index_1` and the related CLK slew as `index_2`. Every trial loads Q with the smallest load of the delay tables.

For setup, a clock pulse stores the old value, and D then moves to the new value a swept gap ahead of the measured clock edge (50 % to 50 %). The trial passes when Q stores the new value. For hold, D holds the new value over the clock edge and moves back a swept gap after it, and the trial passes when Q keeps the new value. A hold of rising D therefore keeps a low value. Every sequence starts with Q opposite to the value that it must store, so that Q switches, as in the case that signoff's arcs check simulates. Each bracket covers 2.5 ns plus half of both ramps to either side of zero, because the setup of a rising D at ss reaches 1.5 ns at the middle entry and more at the fastest slews.

Because both limits sit at a pass or fail boundary, the setup of one D edge and the hold of the same edge add up to little. Over the tables of the run of section 10 the sums lie between 9.1 ps and 23.3 ps at tt and between 20.9 ps and 58.7 ps at ss, and at the middle point they are 15.8 ps for a rising D and 17.1 ps for a falling D at tt. The setup and hold sequences start from opposite stored values, and a negative sum, which an earlier run found, shows how far their two boundaries for the same D edge can lie apart. Near a boundary CLK to Q grows far beyond its table value, which section 7.4 puts a figure on.

### 7.3 Minimum pulse width

The `min_pulse_width` arc on CLK has a high pulse as `rise_constraint` and a low pulse as `fall_constraint`, over the same three slews. A high pulse must store a new D that has been in place for 3 ns, and a low pulse must let the primary latch take a D that changed while CLK was high. Each is found for both stored values and the greater is tabled.

The width is measured 50 % to 50 %. A pulse is never shorter than its own ramp plus 1 ps, since a shorter one does not reach the rail. Where the cell already works at that least width the table gives it, as the kit's tables do at slow slews, and the check short of the value is left out where it would fall below the least width. Signoff checks the pulse width only at the first slew index.

### 7.4 Push-out pad

The push-out pad is the gap beyond the setup boundary at which CLK to Q is back within 10 % of its table value, at a D and CLK slew of 0.3294 ns and the middle load (0.04536 pF at a drive of 0.7), for each D edge. One ngspice process finds the setup boundary at that point by the bisection of section 5.3, takes the reference CLK to Q with a data lead of 3 ns and of 6 ns, and then bisects between the boundary and 3 ns for the least gap at which Q has passed 50 % by the clock edge plus 1.1 times the reference. The reference must agree with the delay table within 1 % or 1 ps. Where Q has already passed 50 % by that time at the boundary itself, the pad is 0, and a bisection step after that is an error. The pad is printed by `python -m apsel.characterise` and tabled in section 10. It is margin that the block's timing adds, not a Liberty entry.

### 7.5 Capacitance and energy

One sequence for each slew index runs the edges that leave Q alone, each in a window of 3 ns after its ramp (1 ns for aplv_celem, section 6). A write through the filter has moved `c1` past 50 % well within a window, though at ss its last 0.8 uA runs on into the next one, and the windows are longer than the stall of section 7.7, which a 1 ns window met at ss. Each window's energy leaves out the leakage of its states, as in section 7.1. These are D rising and falling with CLK low and with CLK high, CLK rising and falling with D and Q low, and CLK falling and rising with D and Q high. Q is checked at the end of every window. Pin capacitance at the middle slew is the greatest over these edges, and for CLK also over the two switching edges of the middle delay case.

CLK's internal power is the greater energy of its quiet edges over the two stored values. D has one internal power group `when` CLK is low and one `when` it is high. Q's internal power from CLK is the internal energy of the switching clock edge less the load's C V² on a rising Q and less CLK's own rise energy at the same slew, because a power tool adds CLK's entry on every clock edge.

The clock_energy row of signoff holds the clock edge's energy against a second simulation. `benches/clock_energy.sp` stores 0 and 1 in two copies of the cell at a CLK slew of 0.3294 ns and 0.04536 pF, with the measured clock ramp starting 8 ns plus 40 ns per pF of load after D, so that the write has finished. It takes the energy from each copy's supply from the start of the clock ramp to 3 ns plus 40 ns per pF after its end, less the mean supply current over the last nanosecond ahead of the ramp, and on a rising Q less the load's C V². `apsel.studies.energy` sets each against CLK's `rise_power` plus Q's entry, which is what a power tool adds for that edge, and prints the greater error, which must be at most 5 %. It refuses a run in which a write or latch net lies more than 10 % of the supply from both rails ahead of the edge or at the window's end, or in which the supply current ahead of the edge moved by more than 5 nA from one nanosecond to the next. `signoff sim` on 2026-12-21 gave the following figures.

| Corner | Edge stores | Re-simulated (fJ) | Liberty (fJ) | Error (%) |
|---|---|---|---|---|
| tt | 0 | 22.343 | 22.367 | 0.11 |
| tt | 1 | 21.937 | 21.965 | 0.13 |
| ss | 0 | 18.100 | 18.329 | 1.26 |
| ss | 1 | 17.705 | 17.749 | 0.25 |

`python -m apsel.studies.energy --study` (also in `make studies`) runs the sequences of this section and of section 7.1 again with D and every passive edge 8 ns ahead of the measured edge, and compares every internal power entry of the committed Liberty with them. Its run of 2026-12-21 (180 CPU seconds) found all 80 entries of each corner within 5 %.

| Corner | Entries within 5 % | Worst entry | Liberty (fJ) | Re-simulated (fJ) | Error (%) |
|---|---|---|---|---|---|
| tt | 80 of 80 | D `rise_power` when CLK, slew 3 | -0.781 | -0.765 | 2.12 |
| ss | 80 of 80 | Q `fall_power`, slew 5, load 1 | 10.463 | 10.237 | 2.21 |

The D entries with CLK high lie near zero (-0.8 to 1.4 fJ), so their share moves most with the leakage that is subtracted. 8 ns after a clock edge the cell still draws 8 to 10 nA at ss against 1.8 nA of leakage, and a probe that took the supply current just ahead of each window as leakage put these entries up to about 11 % (0.07 fJ) from the Liberty.

### 7.6 Leakage

Leakage is given in all eight (CLK, D, Q) states, each a `when` condition that names Q. The copies of the cell are solved in one DC operating point with `.nodeset` on Q and on the labelled nets `ckn`, `ckp`, `m1`, `m2`, `dl`, `gd`, `gdb`, `gdp`, `c1`, `c1b`, `s1` and `s2`. A netlist without one of these nets is an error, and so is a state in which Q, `m1` or `s1` ends more than 5 % of the supply from its intended rail.

### 7.7 Writes cut short

The pass pair MN7 and MP7 is gated by `c1` itself. When a D pulse ends while `c1` is midway, both devices are partly on and `gd` is left between the rails. On the drawing before the long sensing nMOS (section 10), the next write then stalled until leakage moved `gd`, and at tt, with D and CLK slews of 0.51636 ns, a stored 1, and D falling twice the Liberty setup (1.04 ns) ahead of the clock after a high pulse, Q stayed at 1 after pulses of 950 to 1000 ps. On the drawn cell the same scan (`tests/test_second_simulation.py`, 2026-12-21, D falling 1.25 ns ahead of the clock after pulses of 600 to 1200 ps in 25 ps steps) stores every width right, because MN9 at 1 um senses the weak high that MN7 leaves on `gd`. The design review's schematic stand-in of the change (Design review, section 8) still put the setup after the worst pulse about 65 ps above the clean setup at tt and at ss, so the Liberty's setup is not shown to hold after every cut write. No bench measures that history setup yet, and the pending list keeps the case as `todo:case:cut_write`.

## 8. Run time

Each ngspice process runs one table on one thread in its own folder under `build/characterise`, and `python -m apsel.characterise` prints the CPU time of each corner's processes. The `make libs` run of 2026-12-21 that wrote the committed Liberty took the following CPU time on 8 cores, with 228 s of wall time.

| Corner | Processes | CPU (s) |
|---|---|---|
| tt | 19 | 856 |
| ss | 19 | 916 |

Both corners together took about 30 core-minutes, the characterisation's share of the CI budget. A run of the same tables earlier that day took 3041 CPU seconds, about 51 core-minutes, so the figure moves with the host (CI budget, section 2). The flip-flop's constraint tables take most of it: its writes are slow, its runs end 3 ns (6 ns for pulse width) after the last edge, its brackets span 2.5 ns to either side, and its bisection trials carry the guides of section 5.2.

## 9. aplv_inv_s1 beside sg13g2_inv_1

The figures below were read from lib/apsel_tt.lib and lib/apsel_ss.lib as rebuilt by `make libs` on 2026-12-19 after the input pin of aplv_inv_s1 gained its Via1 arm, and from the kit's Liberty of the same corners (`sg13g2_stdcell_typ_1p20V_25C`, `sg13g2_stdcell_slow_1p08V_125C`). The kit's values at loads that its grid does not hold are interpolated linearly along the load.

| Figure | Corner | aplv_inv_s1 | sg13g2_inv_1 |
|---|---|---|---|
| Area (um²) | | 4.2336 | 5.4432 |
| Input capacitance (fF) | tt | 4.87 | 2.87 |
| Rise delay, slew 0.3294 ns, 32.4 fF (ps) | tt | 376 | 250 |
| Fall delay, slew 0.3294 ns, 32.4 fF (ps) | tt | 325 | 236 |
| Rise delay, slew 0.3294 ns, 32.4 fF (ps) | ss | 514 | 334 |
| Fall delay, slew 0.3294 ns, 32.4 fF (ps) | ss | 440 | 320 |
| Leakage, A low (pW) | tt | 37.8 | 43.5 |
| Leakage, A high (pW) | tt | 56.4 | 82.5 |
| Leakage, A low (pW) | ss | 38.0 | 135 |
| Leakage, A high (pW) | ss | 231 | 478 |

At the same load the stacked inverter is 1.4 to 1.5 times slower than the kit's inverter, and it leaks less in both states. Its input capacitance is higher, because each input drives four gates. At 25 C most of the leakage with A high is gate current from the input, which stacking does not cut.

## 10. aplv_celem and aplv_dffpg

The figures below were read from lib/apsel_tt.lib and lib/apsel_ss.lib as written by `make libs` on 2026-12-21 from the extracted netlists of that day, after aplv_dffpg's C-element gained its long sensing nMOS devices (47 sites, section 12), and from the push-out lines that it printed. Delays are at a slew of 0.3294 ns and the middle load of each cell, and constraints at the middle entry of their tables (D and CLK slew 0.51636 ns).

| Figure | Corner | aplv_celem | aplv_dffpg |
|---|---|---|---|
| Transistors | | 10 | 45 |
| Area (um²) | | 11.29 | 66.33 |
| Middle load (fF) | | 19.44 | 45.36 |
| Rise delay, from A or CLK (ps) | tt | 769 | 612 |
| Fall delay, from A or CLK (ps) | tt | 369 | 647 |
| Rise delay, from A or CLK (ps) | ss | 1030 | 928 |
| Fall delay, from A or CLK (ps) | ss | 523 | 997 |
| Setup, D rise and fall (ps) | tt | | 837.4 and 626.7 |
| Hold, D rise and fall (ps) | tt | | -822.6 and -615.8 |
| Setup, D rise and fall (ps) | ss | | 1514.0 and 1124.2 |
| Hold, D rise and fall (ps) | ss | | -1488.2 and -1102.0 |
| Least high and low pulse at 0.0186 ns (ps) | tt | | 156.8 and 899.3 |
| Least high and low pulse at 0.0186 ns (ps) | ss | | 254.7 and 1638.4 |
| Input capacitance, A and B or CLK and D (fF) | tt | 1.83 and 1.58 | 2.04 and 1.99 |
| Leakage over the states (pW) | tt | 41.4 to 64.4 | 889 to 972 |
| Leakage over the states (pW) | ss | 136 to 389 | 1405 to 2412 |

The push-out pad of section 7.4 came out as follows in the same run.

| Corner | D edge | Setup boundary (ps) | Pad (ps) |
|---|---|---|---|
| tt | rise | 825.2 | 27.3 |
| tt | fall | 614.5 | 0.0 |
| ss | rise | 1505.9 | 52.9 |
| ss | fall | 1121.8 | 0.0 |

At the middle point the setup of one D edge and the hold of the same edge nearly cancel, since both sit at a boundary of section 7.2. A block that times aplv_dffpg on its Liberty alone may therefore let D arrive just ahead of the boundary, where CLK to Q is pushed out, so it adds the pad as margin. The pad holds at that slew and load only; at the fastest slews and the smallest load a rising D needs a larger one. For a falling D the recovery latch either takes the new value or restores the old one, and CLK to Q is within 10 % of its table value at the boundary itself.

Setup at tt grew from 207.5 and 95.1 ps in the first drawing to 451.1 and 467.9 ps with the feedback-recovery latch, to 622.2 and 519.1 ps with the sized pass pair, and to 837.4 and 626.7 ps with the long sensing nMOS devices, because a write must pass the filter before the clock edge. The least low pulse grew for the same reason. CLK to Q and the least high pulse hardly moved. Leakage rose from 323 to 604 pW at tt and 1129 to 1947 pW at ss over the states of the 40-site drawing. The three 1 um nMOS devices (MN9, MN20 and MN21, 0.40 um² of gate each) add the most gate area, and in every state at least one of them is on. That gate current is the likely cause of the rise at tt, read from the device sizes and not simulated apart.

## 11. aplv_dffpg beside sg13g2_dfrbp_1

The kit's sg13g2_dfrbp_1 is the nearest flip-flop of the kit. It has a reset and a second output, which aplv_dffpg lacks. Its figures were read from the kit's Liberty of the same corners (`sg13g2_stdcell_typ_1p20V_25C`, `sg13g2_stdcell_slow_1p08V_125C`) at the same slew and load as section 10, interpolated linearly along the load, and its transistors were counted in the kit's CDL.

| Figure | Corner | aplv_dffpg | sg13g2_dfrbp_1 |
|---|---|---|---|
| Transistors | | 45 | 34 |
| Area (um²) | | 66.33 | 52.62 |
| CLK to Q rise, 45.36 fF (ps) | tt | 612 | 412 |
| CLK to Q fall, 45.36 fF (ps) | tt | 647 | 373 |
| CLK to Q rise, 45.36 fF (ps) | ss | 928 | 613 |
| CLK to Q fall, 45.36 fF (ps) | ss | 997 | 567 |
| Setup, D rise and fall (ps) | tt | 837.4 and 626.7 | 185.9 and 170.6 |
| Hold, D rise and fall (ps) | tt | -822.6 and -615.8 | -137.5 and -94.2 |
| Setup, D rise and fall (ps) | ss | 1514.0 and 1124.2 | 285.2 and 236.8 |
| Hold, D rise and fall (ps) | ss | -1488.2 and -1102.0 | -191.0 and -101.9 |

CLK to Q of aplv_dffpg is 1.5 to 1.8 times the kit's. Its secondary latch is stacked, its Q leaves through an RSR stage and an output inverter of about 0.7 of the kit inverter's widths, and its 0.40 um and 0.60 um latch devices are narrower than the kit's. Its setup is 3.7 to 5.3 times the kit's, because a write must pass the guard-gate filter before the clock edge, as the recovery-path study also reports for its guard-gate flip-flops. Its hold is as far below zero, so the window in which D must be steady is about as narrow as the kit's, but it sits earlier, and section 7.7 adds the case of a write cut short.

## 12. Constraints at other supplies and temperatures

The Liberty holds two corners. A block that is timed on the ss Liberty relies on it at every supply from 1.08 V to 1.2 V and every temperature from 25 C to 125 C, with tt, ss or ff transistors. For setup and both pulse widths of aplv_dffpg, ss at 125 C is the slowest of these crossings only if the write through the guard-gate filter slows as the temperature rises, as ordinary gates do at these supplies.

### 12.1 The filter's weak levels

A pass device that is on passes a level of the other sense only part of the way, so the filter's delay depends on how well the C-element's input device turns on at that weak level. In the 40-site drawing the C-element sensed `gd` with a 0.13 um pMOS (MP9) and nMOS (MN9). With a stored 1 on `m1` only the pMOS pass device MP7 was on, so a falling `dl` brought `gd` down only to about 0.5 V, and MP9 was barely on. An `sg13_lv_pmos` of W 0.6 um at Vsg = 0.5 V carries 0.07 uA at ss and 25 C against 0.56 uA at 125 C, so the write crawled far longer when cold. At ss, 1.08 V, 25 C the setup of a rising D was 2356.7 ps against the ss Liberty's 1069.8 ps, and the least low pulse 2199.6 ps against 1171.2 ps (crossing bench of section 12.2, `signoff sim` of 2026-12-21 on that drawing).

A long `sg13_lv_nmos` has a low threshold in this kit: at Vgs = 0.5 V, ss and 25 C, W 0.4 um carries 0.40 uA at L = 0.13 um and 2.97 uA at 0.4 um. The drawn cell (47 sites) therefore senses every weak level that turns a network of the C-element on as a high passed by an nMOS and sensed by a 1 um nMOS. The table lists the devices of the filter.

| Devices | Role |
|---|---|
| MN7, MP7, gates on `c1` | pass `dl` onto `gd`; MN7's weak high filters a stored 0 on `m1` |
| MN9, 1 um | the C-element's pull-down input on `gd` |
| MN23, MP23 | inverter from `c1` onto `c1b` |
| MN20 (1 um), MP20, gates on `c1b` | pass `m2` onto `gdb`; MN20's weak high filters a stored 1 on `m1` |
| MN21 (1 um), MN22, MP21 | inverter from `gdb` onto `gdp`; MN22, on `m2` next to VSS, keeps the supply off the long MN21 while `gdp` is high |
| MP9 | the C-element's pull-up input on `gdp` |

The lengths were chosen from probe runs of 2026-12-21 on copies of the extracted netlist with the devices' lengths changed, timing the write from D to `c1` at 50 % with CLK low in a deck that is not kept. Shorter MN20 and MN21 (0.5 to 0.7 um) wrote a rising D up to a quarter faster at ss and 125 C, but 3 to 8 % slower at 25 C than at 125 C. At 1 um the write took 1822 ps at 125 C and 1819 ps at 25 C, where the 40-site drawing took 1622 ps and 3146 ps.

### 12.2 The crossing bench

`apsel.studies.crossing` measures setup, hold and both pulse widths of aplv_dffpg at the middle constraint entry (D and CLK slews of 0.51636 ns) with the sweeps of section 7, and compares each with the middle entry of the ss Liberty plus 5 % or 2 ps, whichever is larger. Its brackets reach 4 ns to either side and each trial runs 30 ns past its last edge, because a trial 1 ps past the setup boundary at ss and 25 C left `m1` at mid-rail 8 ns after the clock edge and resolved 22 ns after it. A pulse width is the greater over both stored values, as in section 7.3. Two own rows of signoff judge it at 25 C at each corner: slow_liberty takes the least margin over setup and pulse widths (`crossing.margin_ps`) and slow_liberty_hold that over hold (`crossing.hold_margin_ps`). A run at one corner takes about 280 CPU seconds.

Hold is the negative of the write through the filter, so it grows at every crossing that writes faster than ss at 125 C, and the slow corner can't bound it there. slow_liberty_hold therefore stays on the pending list, and at tt the tt Liberty is the bound for hold.

### 12.3 Every crossing

`python -m apsel.studies.crossing --study` runs every crossing of 1.08 V and 1.2 V, 25 C and 125 C, and tt, ss and ff transistors on the extracted drawn cell with the kit's models. The table gives the figures in ps from the run of 2026-12-21, against the ss Liberty of section 10 in the last row.

| Process | VDD (V) | T (C) | Setup rise | Setup fall | Hold rise | Hold fall | High pulse | Low pulse | Setup and pulse margin | Hold margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 25 | 1053.2 | 741.1 | -1035.1 | -728.0 | 861.6 | 1149.6 | 43.1 (width high) | -378.8 (hold rise) |
| tt | 1.08 | 125 | 1166.2 | 905.7 | -1151.7 | -890.3 | 861.6 | 1252.1 | 43.1 (width high) | -262.2 (hold rise) |
| tt | 1.20 | 25 | 837.5 | 626.6 | -823.0 | -615.9 | 861.6 | 907.0 | 43.1 (width high) | -590.9 (hold rise) |
| tt | 1.20 | 125 | 986.1 | 791.2 | -974.0 | -777.9 | 861.6 | 1050.5 | 43.1 (width high) | -439.9 (hold rise) |
| ss | 1.08 | 25 | 1504.1 | 969.5 | -1477.1 | -955.0 | 861.6 | 1646.1 | 43.1 (width high) | -91.9 (hold fall) |
| ss | 1.08 | 125 | 1514.2 | 1123.8 | -1490.2 | -1102.1 | 861.6 | 1643.6 | 43.1 (width high) | 55.3 (hold fall) |
| ss | 1.20 | 25 | 1114.3 | 783.8 | -1094.1 | -771.6 | 861.6 | 1215.5 | 43.1 (width high) | -319.7 (hold rise) |
| ss | 1.20 | 125 | 1231.8 | 955.9 | -1213.4 | -938.4 | 861.6 | 1328.3 | 43.1 (width high) | -200.5 (hold rise) |
| ff | 1.08 | 25 | 801.9 | 593.3 | -789.7 | -583.5 | 861.6 | 861.6 | 43.1 (width high) | -624.1 (hold rise) |
| ff | 1.08 | 125 | 945.2 | 741.7 | -935.7 | -731.6 | 861.6 | 994.4 | 43.1 (width high) | -478.1 (hold rise) |
| ff | 1.20 | 25 | 666.9 | 515.6 | -656.8 | -507.6 | 861.6 | 861.6 | 43.1 (width high) | -757.0 (hold rise) |
| ff | 1.20 | 125 | 821.5 | 648.5 | -813.5 | -640.8 | 861.6 | 861.6 | 43.1 (width high) | -600.4 (hold rise) |
| Liberty | | | 1514.0 | 1124.2 | -1488.2 | -1102.0 | 861.6 | 1642.5 | | |

Every setup and pulse width lies within the ss Liberty and its allowance. The least margin, 43.1 ps at every crossing, is the allowance on the high pulse, which at this slew is its own ramp plus 1 ps everywhere (section 7.3). The setup of a rising D at ss is 1504.1 ps at 25 C and 1514.2 ps at 125 C, and the low pulse 1646.1 ps against 1643.6 ps, 3.6 ps over the Liberty's 1642.5 ps and inside its allowance. Hold is within the Liberty's only at ss, 1.08 V, 125 C, where it was characterised. The run used 3136 CPU seconds over the twelve crossings, and the bench at ss, 125 C found the Liberty's setup of a rising D again within 0.2 ps.
