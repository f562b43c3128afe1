# Studies

The hardening studies size and judge aplv_dffpg's guard-gate filter against the single-event transients (SETs) of the library's own cells. Each study is product code under `apsel/studies`. The part that a specification row needs runs in every CI run as a signoff bench on the extracted netlists, and the full sweeps run outside CI with `make studies`, which writes its reports into `build/studies`. Every figure below names the run that made it.

## 1. Cross-section model

The recovery-path study fits its measured cross-sections with a sigmoid in the guard-gate delay d (section II, "Analysis and Design Target for Guard-Gate Delay", Eq. 1).

CS(d) = 3.27e-10 / (1 + exp(0.07 (d - 63.8))) cm² per bit, d in ps

`apsel.studies.crosssection` gives the model and its inverse. The study sets its design target at 2e-12 cm² per bit and scales the delay by 1.2 for the heavier Xe ion. The table compares the model, recomputed by `python -m apsel.studies.crosssection` in the `make studies` run of 2026-12-20, with the study's own figures and with the SG13G2 target of section 2.4.

| Figure | Model | Study | SG13G2 target, tt | SG13G2 target, ss |
|---|---|---|---|---|
| Delay at 2e-12 cm² per bit (ps) | 136.5 | 137 | | |
| The same times 1.2 (ps) | 163.8 | about 165 | 385.2 | 537.4 |

The model's delays at other cross-sections are listed below.

| Cross-section (cm² per bit) | 1e-10 | 1e-11 | 1e-12 | 1e-13 |
|---|---|---|---|---|
| Delay (ps) | 75.5 | 113.2 | 146.5 | 179.4 |

The study scaled its rounded 137 ps, so its 165 ps sits 1.2 ps above the model's own product. These figures belong to 65 nm FD-SOI and are compared only, never used as pass marks. In SG13G2 bulk the widest SET at Q_SET over the target cases of section 2.2 is 2.3 times the study's delay at tt and 3.3 times at ss.

## 2. SET widths

### 2.1 Bench

`apsel.studies.setwidth` injects a double-exponential current at a drain node, I(t) = Q / (tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)) with tau_r = 5 ps and tau_f = 50 ps, written as an ngspice `exp` current source. A strike on an nMOS drain pulls a high node toward VSS, and one on a pMOS drain pulls a low node toward VDD. The width is the time the node spends past 50 % of the supply, read between the two interpolated crossings. The window runs 6 ns after the strike plus 20 ns per pC. A node that is not back within 10 % of its rail at the end of the window has upset, and it is reported for the critical-charge study and never counted as a width. A node that has neither come back nor settled within 10 % of the opposite rail over the last 1 ns is an error.

Each logic cell's output drives the D input of an extracted aplv_dffpg with CLK low, so the struck node is loaded as a node upstream of a guard-gate input is. aplv_dffpg is struck with CLK low, its primary latch open and the input stage driving `m1`. The flip-flop's secondary latch would sit between the rails at the DC operating point, so it starts from a stored 0. One ngspice process runs every case of one cell, and the largest time step is 5 ps. Against a 1 ps largest step the target widths moved by 0.3 % or less.

A node is struck only with the sense that opposes its level, and only where a drain of that kind sits on it. The inner nodes of the stacks (`nmid`, `pmid` of both cells) and of the keeper (`kn`, `kp`) carry drains of one kind only, and where such a node sits at a rail the opposing strike would need a drain of the other kind, so they are listed as not struck. A node that sits between the rails in a state is not struck in that state.

### 2.2 Widths at Q_SET

The target nodes are the outputs of the logic cells in their driven states and `m1` and `m2` of aplv_dffpg with CLK low (Apsel Architecture, section 5.2). aplv_celem's Y with unequal inputs is a storage node and is judged by critical charge, as are `gd` and the holding latches. With CLK high the transfer stage drives `s1`, and a strike there at Q_SET leaves a wider pulse at Q than the target at both corners. It is not a target case, so guard.margin_ps is larger than the margin against every SET at Q_SET. The table gives each target case at Q_SET = 50 fC from `python -m apsel.studies.setwidth --corner tt ss` of 2026-12-21, the target line of `make studies` (`build/studies/target.txt`, on the extracted netlists of that day, aplv_dffpg at 47 sites). No target case upset. The widths are in ps.

| Cell | Node | State | Strike | tt | ss |
|---|---|---|---|---|---|
| aplv_inv_s1 | Y | A = 0 | nMOS | 189.1 | 245.0 |
| aplv_inv_s1 | Y | A = 1 | pMOS | 162.1 | 218.4 |
| aplv_celem | Y | A = B = 0 | nMOS | 361.1 | 437.2 |
| aplv_celem | Y | A = B = 1 | pMOS | 229.9 | 307.9 |
| aplv_dffpg | `m1` | CLK = 0, D = 0 | nMOS | 385.2 | 537.4 |
| aplv_dffpg | `m1` | CLK = 0, D = 1 | pMOS | 318.5 | 460.6 |
| aplv_dffpg | `m2` | CLK = 0, D = 1 | nMOS | 196.2 | 262.4 |
| aplv_dffpg | `m2` | CLK = 0, D = 0 | pMOS | 177.5 | 245.6 |

### 2.3 Width against charge

The sweep strikes every node of section 2.1 at 5, 10, 20, 50, 100, 200, 500 and 1000 fC. The table gives the widest width of each node kind at each charge, from the sweep line of `make studies` run alone on 2026-12-21 (`build/studies/setwidth.txt`, 144 strikes a corner). A held node that upsets at a charge is marked as such and counted in no width. The widths are in ps.

| Node | Corner | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC | 200 fC | 500 fC | 1000 fC |
|---|---|---|---|---|---|---|---|---|---|
| aplv_inv_s1 Y | tt | 0 | 27 | 134 | 189 | 226 | 263 | 311 | 346 |
| aplv_inv_s1 Y | ss | 0 | 116 | 192 | 245 | 283 | 319 | 366 | 402 |
| aplv_celem Y, driven | tt | 0 | 34 | 298 | 361 | 401 | 438 | 486 | 521 |
| aplv_celem Y, driven | ss | 0 | 209 | 383 | 437 | 478 | 517 | 566 | 602 |
| aplv_celem `yk`, inputs equal | tt | 0 | 144 | 386 | 438 | 476 | 512 | 557 | 593 |
| aplv_celem `yk`, inputs equal | ss | 70 | 461 | 523 | 574 | 611 | 647 | 694 | 730 |
| aplv_dffpg `m1`, CLK low | tt | 0 | 0 | 221 | 385 | 425 | 462 | 510 | 546 |
| aplv_dffpg `m1`, CLK low | ss | 0 | 86 | 414 | 537 | 576 | 612 | 660 | 695 |
| aplv_dffpg `m2`, CLK low | tt | 0 | 0 | 91 | 196 | 236 | 276 | 326 | 367 |
| aplv_dffpg `m2`, CLK low | ss | 0 | 0 | 186 | 262 | 300 | 338 | 388 | 426 |
| aplv_celem Y, held | tt | 0 | upset | upset | upset | upset | upset | upset | upset |
| aplv_celem Y, held | ss | 416 | upset | upset | upset | upset | upset | upset | upset |
| aplv_celem `yk`, held | tt | 0 | 165 | upset | upset | upset | upset | upset | upset |
| aplv_celem `yk`, held | ss | 54 | upset | upset | upset | upset | upset | upset | upset |

A width of 0 means that the node never crossed 50 % of the supply. Each row takes the widest of its states and senses, and "upset" means that every struck case of the row upset. The sweep used 415 CPU seconds at tt and 427 at ss.

The keeper's sense node `yk` gives wider pulses than Y, but it drives only the keeper's feedback gates and is no input of a guard gate, so it stays out of the target. aplv_celem's Y held with unequal inputs upsets from 10 fC and its `yk` from 10 to 20 fC, which the critical-charge study takes up.

### 2.4 Target

The guard-gate target is the widest width at Q_SET over the target cases of section 2.2, at each corner.

| Corner | Target (ps) | Set by |
|---|---|---|
| tt | 385.2 | aplv_dffpg `m1`, CLK = 0, D = 0, nMOS strike |
| ss | 537.4 | aplv_dffpg `m1`, CLK = 0, D = 0, nMOS strike |

The 47-site aplv_dffpg widened the pulse on its own `m1` from 354.7 to 385.2 ps at tt and from 494.0 to 537.4 ps at ss, so `m1` now sets the target at both corners, where aplv_celem's Y set it at tt before. `m1` drives longer wires in the larger cell, and those widths are read, not simulated apart.

## 3. Guard-gate rejection and the pass pair

### 3.1 Rejection width

`apsel.studies.rejection` measures the filter's rejection width as Apsel Architecture, section 5.2 defines it. With CLK high, a switch from `m1` to the far rail (100 ohm closed, 5 ps conductance ramps) closes for T, and the latch rejects the pulse when `c1`, `m1` and Q are back within 20 % of their rails at the end of a window that ends 6 ns after the pulse. A level between the rails, or one that moves during the last 1 ns, is an error. The stored value is named by the level of `m1`. One ngspice process scans 16, 32, 64 ps and so on to 4096 ps and then 5 ns, and bisection between the widest rejected and the narrowest upset width follows, one run a step, until the bracket is 2 ps wide. A latch that rejects 5 ns has a width of at least 5 ns, and one that upsets at 16 ps is an error.

### 3.2 Sizing of the pass pair

The nMOS pass device (MN7) governs the rejection of a stored 0 on `m1` and the pMOS (MP7) that of a stored 1. `apsel.studies.sizing` sizes each on its own stored value as Apsel Architecture, section 5.2 states: a scan of the length upward from 0.13 um at ss to the first length whose rejection reaches 1.05 times the target, `scipy.optimize.brentq` within that bracket, a check of the margin at tt, the same search on the lesser of the two guarded margins where that check fails, and rounding up to the 5 nm grid. It runs on a copy of the extracted netlist with the device's length changed, the other device kept as drawn.

The lengths of the size table came from a run on the extracted netlist of the 38-site drawing with both devices at 0.13 um (`python -m apsel.studies.sizing --target tt=363.4p ss=489.9p --device both`, 2026-12-20, 28 CPU minutes). At ss both devices reach the target at 0.13 um, so the tt check set both lengths. The points it evaluated follow.

| Device, stored value of `m1` | Corner | 0.13 um | 0.18 um | 0.26 um | 0.36 um | 0.50 um | 0.70 um | 1.0 um |
|---|---|---|---|---|---|---|---|---|
| MN7, 0 | ss | 664 | 518 | 464 | 476 | 538 | 672 | 956 |
| MN7, 0 | tt | 316 | 262 | 242 | 252 | 288 | 364 | 526 |
| MP7, 1 | ss | 606 | 672 | 780 | | | | |
| MP7, 1 | tt | 312 | 372 | 444 | | | | |

Rejection widths are in ps. The nMOS rejection dips between 0.18 and 0.36 um, where the threshold of an `sg13_lv_nmos` is lower than at 0.13 um, and rises after it. brentq ended near 0.738 um and 0.191 um, rounded up to 0.740 um and 0.195 um, with margins at tt of 18.6 ps and 20.6 ps on that netlist, each device sized with the other at 0.13 um.

Run again by `make studies` on the extracted netlist of the sized drawing, with the other device at its drawn length, the same rule stops at 0.13 um for each device, because the tt check then passes: MN7 at 0.13 um rejects 370 ps at tt (margin 5.9 ps) with MP7 at 0.195 um, and MP7 at 0.13 um rejects 382 ps (margin 17.9 ps) with MN7 at 0.74 um. The two lengths therefore interact, and each search holds the other device where it finds it. The size table keeps the pair found from the 0.13 um baseline. A search of both lengths together is not written.

That sizing ran on the 40-site drawing, in which the C-element sensed `gd` with 0.13 um devices. In the drawn cell (47 sites) a stored 1 on `m1` is filtered by a second pass pair from `m2` (MN20 at 1 um and MP20, gated by `c1b`) and an inverter onto `gdp` (MN21 at 1 um, in series with MN22), and MN9 senses `gd` at 1 um (Characterisation, section 12). MP7 then no longer governs the stored 1: at 0.26 um against 0.13 um it moves that rejection by 18 ps at tt, short of the 20 ps that the pairing test asks, which keeps the case as a listed miss. The 1 um lengths were set from runs on copies of the extracted netlist, not by this search.

### 3.3 Figures against the two lengths

The cell was redrawn with the two lengths. MN7's 0.74 um takes two more sites (40 in all), because the columns east of the pass pair move by whole sites to keep the pins of D and Q on their Metal2 tracks. The table sets the drawing with both devices at 0.13 um beside the sized one and beside the drawn cell, which adds the 1 um sensing devices. The rejection widths come from the search of section 3.1, and setup, hold and CLK to Q from the Liberty of each drawing at its middle entries (characterisation document, section 10).

| Figure | Corner | MN7 and MP7 at 0.13 um (38 sites) | MN7 0.740 um, MP7 0.195 um (40 sites) | Drawn, 1 um sensing (47 sites) |
|---|---|---|---|---|
| Rejection width, `m1` = 0 and `m1` = 1 (ps) | tt | 316 and 312 | 420 and 466 | 530 and 752 |
| Rejection width, `m1` = 0 and `m1` = 1 (ps) | ss | 664 and 606 | 770 and 822 | 990 and 1394 |
| Setup, D rise and fall (ps) | tt | 451.1 and 467.9 | 622.2 and 519.1 | 837.4 and 626.7 |
| Setup, D rise and fall (ps) | ss | 852.2 and 956.1 | 1069.8 and 922.5 | 1514.0 and 1124.2 |
| Hold, D rise and fall (ps) | tt | -436.0 and -458.5 | -606.5 and -502.1 | -822.6 and -615.8 |
| Hold, D rise and fall (ps) | ss | -828.3 and -945.2 | -1044.1 and -893.5 | -1488.2 and -1102.0 |
| CLK to Q rise and fall (ps) | tt | 612 and 647 | 612 and 647 | 612 and 647 |
| CLK to Q rise and fall (ps) | ss | 928 and 997 | 922 and 997 | 928 and 997 |
| Area (um²) | | 53.63 | 56.45 | 66.33 |

The rejection widths of the first drawing come from the guard bench run by `signoff sim` on 2026-12-20, those of the sized one from the `make studies` run of the same day (`build/studies/rejection.txt`), and those of the drawn cell from the guard bench in the signoff run of 2026-12-21. The Liberty of each drawing is the one committed with it. The sized pass pair raises the setup of a rising D by 171 ps at tt and 218 ps at ss, moves that of a falling D by 51 ps and -34 ps, costs 2.8 um² of area, and leaves CLK to Q as it was.

The critical charges of `m1` and `c1` against the two lengths come from the bench of section 4, run by `python -m apsel.studies.qcrit --study --nodes m1 c1 --lengths ...` on 2026-12-20 on copies of the extracted netlist of the sized 40-site drawing with the pass devices' lengths changed, as the sizing makes them. The table gives the least charge held over the two states with CLK high, in fC, with the state in which `m1` holds 1 first. Every other state holds at 1 pC.

| MN7, MP7 (um) | `m1` at tt | `m1` at ss | `c1` at tt | `c1` at ss |
|---|---|---|---|---|
| 0.13, 0.13 | 192 and 202 | holds 1 pC | 16 and 14 | 12 and 11 |
| 0.74, 0.13 | 271 and holds 1 pC | holds 1 pC | 16 and 17 | 13 and 14 |
| 0.13, 0.195 | 837 and 251 | holds 1 pC | 16 and 14 | 13 and 11 |
| 0.74, 0.195 | holds 1 pC | holds 1 pC | 17 and 17 | 13 and 14 |

Each device raises the charge of the stored value of `m1` whose rejection width it sets (section 3.2): MP7 that of a stored 1 and MN7 that of a stored 0. The longer channels also add gate area on `c1`, whose charge rises by up to 3 fC.

### 3.4 The guard_margin row

`apsel.studies.guard` is the signoff bench of the guard_margin row. It runs the target cases of section 2.2 at Q_SET, with the flip-flop's netlist from signoff and the logic cells' netlists from `make extracted`, and the rejection search of section 3.1 for both stored values, and prints `guard.margin_ps`, the lesser rejection width less the widest SET at Q_SET over those target cases, at the same corner. A run at one corner took 71 CPU seconds at tt and 78 at ss (`signoff sim` of 2026-12-20 on an intermediate drawing of 39 sites with the same lengths, signoff's own extraction included).

The signoff run of 2026-12-21 on the drawn cell (47 sites) gave the figures below, in ps.

| Corner | Target | Rejection, `m1` = 0 | Rejection, `m1` = 1 | guard.margin_ps |
|---|---|---|---|---|
| tt | 385.2 | 530 | 752 | 144.8 |
| ss | 537.4 | 990 | 1394 | 452.6 |

The stored 0, which MN7 and the 1 um MN9 govern, sets the margin at both corners. The target of both corners is set by `m1` of aplv_dffpg with CLK and D low (nMOS strike). Each search took 9 or 10 ngspice runs.

The planted fault pass_gate_off_celem moves the gates of MN7 and MP7 from `c1` to `m2`. The signoff run of the fault on 2026-12-21, on signoff's extraction of the faulty layout, gave the figures below, so the row fails at tt.

| Corner | Target | Rejection, `m1` = 0 | Rejection, `m1` = 1 | guard.margin_ps |
|---|---|---|---|---|
| tt | 387.3 | 344 | 700 | -43.3 |
| ss | 543.9 | 560 | 1298 | 16.1 |

With its gates on `m2` the pass pair follows a strike through the forward and delay inverters, so `gd` follows `m1` within a few gate delays and the rejection of a stored 0 falls by a third at tt and 43 % at ss. The stored 1 is filtered by the second pass pair, which the fault leaves on `c1b`, so its rejection hardly moves. The fault fails the row at tt only, by 43.3 ps. On the 40-site drawing, where MN7 and MP7 filtered both stored values, the fault gave -152.2 ps at tt and -133.5 ps at ss.

### 3.5 Second simulations

One SET width and one rejection width are each found again by a second deck in the unit tests. A B-source written with the double exponential as a time expression gives aplv_inv_s1's Y at 50 fC at tt 188.20 and 161.55 ps for the two senses, against 188.74 and 162.03 ps from the bench. A current pulse of 2 mA toward the far rail that falls to zero over the last 10 mV before it (so it holds `m1` at the rail and never drives it past) rejects 6 ps short of the switch's rejected width and upsets 6 ps past its upset width, for both stored values at tt. At ss one pulse between the two stored values' widths is rejected by one and upsets the other, with the switch and with the current, so a swapped stored value fails the test.

## 4. Critical charge

### 4.1 Bench

`apsel.studies.qcrit` strikes one node of a flip-flop with the double exponential of section 2.1 and finds by bisection the largest charge that the flip-flop holds, to 1 fC. Each node is struck in all four (Q, CLK) states with D held at the complement of Q, so that a clock strike that opens a latch writes the wrong value. The strike opposes the node's level: an nMOS drain pulls a high node low and a pMOS drain pulls a low node high. The struck and judged nodes of the two flip-flops are listed below.

| Cell | Struck nodes | Judged nodes |
|---|---|---|
| aplv_dffpg | `m1` `m2` `dl` `gd` `gdb` `gdp` `c1` `c1b` `s1` `s2` `ckn` `ckp` | `m1` `m2` `dl` `gd` `gdb` `gdp` `c1` `c1b` `s1` `s2` Q |
| sg13g2_dfrbp_1 | `net6` `net4` (master) `net5` `net2` (slave) `clkneg` `clkpos` | `net6` `net4` `net5` `net2` Q Q_N |

The state is set by `.ic` on the latch nets, which holds them through the operating point and frees them at the start of the transient. Every judged node must sit within 10 % of the supply of its level at the strike (0.5 ns), or the run is an error. A node holds when it ends the 6 ns window within 20 % of the supply of its level, and anything else, the other rail or a level between, is an upset. The verdict must not change over the last 1 ns of the window, or the run has not settled and is an error. In the runs of this section every judged node was within its band of its final level 1.7 ns after the strike or sooner.

The search runs 1 pC first, and a node that holds there is reported as holding. Otherwise it bisects between the largest charge shown to hold and the least shown to upset, on the geometric mean while one is more than twice the other and on the arithmetic mean after that. The low end of 1 fC is run only when no charge above it has held, and an upset there is an error, because no holding end is shown. The figure of a case is the largest charge shown to hold. Both ends of the least case are run again over a window four times longer and must give the same verdicts. All open searches take one trial a round, dealt over the cores with three or more trials in each ngspice process.

### 4.2 aplv_dffpg beside sg13g2_dfrbp_1

The tables give the largest charge held in fC, at tt and then at ss. aplv_dffpg's come from the qcrit bench in the signoff run of 2026-12-21 on the extracted drawn cell (47 sites), and sg13g2_dfrbp_1's from `python -m apsel.studies.qcrit --study --corner tt ss` on 2026-12-20, on the netlist from `signoff extract`. "1 pC" means that the node holds at 1 pC. The state is written as Q, CLK.

| aplv_dffpg node | 0, 0 | 0, 1 | 1, 0 | 1, 1 |
|---|---|---|---|---|
| `m1`, `m2`, `dl`, `gd`, `gdb`, `gdp`, `c1b` | 1 pC | 1 pC | 1 pC | 1 pC |
| `c1` | 1 pC | 14 / 11 | 1 pC | 19 / 15 |
| `s1` | 12 / 9 | 1 pC | 10 / 8 | 1 pC |
| `s2` | 15 / 12 | 1 pC | 17 / 13 | 1 pC |
| `ckn` | 25 / 20 | 1 pC | 23 / 18 | 1 pC |
| `ckp` | 1 pC | 1 pC | 25 / 18 | 1 pC |

| sg13g2_dfrbp_1 node | 0, 0 | 0, 1 | 1, 0 | 1, 1 |
|---|---|---|---|---|
| `net6` | 1 pC | 10 / 8 | 1 pC | 11 / 8 |
| `net4` | 1 pC | 55 / 43 | 1 pC | 46 / 39 |
| `net5` | 16 / 12 | 63 / 49 | 12 / 10 | 48 / 40 |
| `net2` | 13 / 10 | 1 pC | 11 / 8 | 1 pC |
| `clkneg` | 34 / 26 | 40 / 29 | 29 / 22 | 41 / 30 |
| `clkpos` | 74 / 92 | 186 / 681 | 35 / 25 | 38 / 34 |

The least charge of aplv_dffpg is 10 fC at tt and 8 fC at ss, both on `s1` holding 1 with CLK low. That of sg13g2_dfrbp_1 is 10 fC at tt and 8 fC at ss, both on the master node `net6` with CLK high. The guard gate keeps every node of aplv_dffpg's primary latch at 1 pC except `c1`, which it can't protect (Apsel Architecture, section 9), where the kit's master node `net6` holds only 8 to 11 fC with CLK high. The unguarded secondary latch of aplv_dffpg holds about as much as the kit's slave latch with CLK low (8 to 17 fC against 8 to 16 fC), and its local clock inverters, narrower than the kit's, hold 18 fC at ss against 22 fC. The bench took 225 CPU seconds at tt and 223 at ss on the drawn cell, and the 2026-12-20 study took 181 to 209 for sg13g2_dfrbp_1 at a corner. On the 40-site drawing `c1` held 17 / 13 and 17 / 14 fC. The 1 um MN9 now holds `c1` low less strongly, so the state with Q = 0 lost 2 to 3 fC, and the gate of the `c1b` inverter added load, so the state with Q = 1 gained 1 to 2 fC.

### 4.3 The qcrit_dffpg row

The bench runs under signoff at tt and ss on the extracted aplv_dffpg and prints `qcrit.dffpg_min_fc` with the node and state that set it. The row's bound is 50 fC and the drawn cell gives 10 fC at tt and 8 fC at ss, so the row fails. The pending row `apsel:spec:qcrit_dffpg` lists every case below 50 fC at both corners and the three sizing attempts of section 4.4.

### 4.4 Sizing attempts

The weak nodes are the secondary latch and `c1`, so three sizings doubled the devices that restore them, each on top of the last, as a second parallel stack with inner nodes of its own. Each was drawn by the generator, passed drc, abutment, lvs and lef in `signoff run --only`, and was extracted, run through the bench and the guard bench by `signoff sim`, and characterised at tt and ss, on 2026-12-20. The attempts are kept in the history of the main branch as commits 4e7c588 (A1), e63f37f (A2) and ba9680e (A3), and the tree keeps the drawn cell.

| Attempt | Devices doubled | Node restored |
|---|---|---|
| A1 | MN16 to MN18 and MP16 to MP18, the stacked feedback inverter | `s1` |
| A2 | A1 and MN14, MN15, MP14, MP15, the RSR inverter | `s2` |
| A3 | A2 and MN8, MN9, MP8, MP9, the C-element's output stacks | `c1` |

The table sets the attempts beside the 40-site cell that they started from. Charges are the largest held in fC, given as nMOS and pMOS strike for `s1` and `s2` and as Q = 0 and Q = 1 for `c1` (CLK high) and `ckn` (CLK low). Setup and CLK to Q are the Liberty's middle entries, and leakage is `cell_leakage_power`.

| Figure | 40-site cell | A1 | A2 | A3 |
|---|---|---|---|---|
| Sites, area (um²) | 40, 56.45 | 43, 60.68 | 44, 62.09 | 47, 66.33 |
| Least charge at tt, node | 10, `s1` | 16, `s2` | 17, `c1` | 19, `s1` |
| Least charge at ss, node | 8, `s1` | 13, `c1` | 13, `c1` | 15, `s1` |
| `s1` at ss | 8 and 9 | 14 and 16 | 15 and 17 | 15 and 17 |
| `s2` at ss | 12 and 13 | 13 and 15 | 21 and 23 | 21 and 23 |
| `c1` at ss | 13 and 14 | 13 and 14 | 13 and 14 | 22 and 23 |
| `ckn` at ss | 20 and 18 | 27 and 25 | 28 and 25 | 28 and 25 |
| guard.margin_ps, tt and ss | 55.9 and 276.0 | 55.9 and 276.0 | 55.9 and 276.0 | -36.8 and 68.6 |
| Leakage, tt and ss (pW) | 446.8 and 1575 | 479.6 and 1646 | 504.2 and 1722 | 528.8 and 1797 |
| Setup D rise and fall, tt (ps) | 622 and 519 | 597 and 463 | 597 and 462 | 493 and 403 |
| Setup D rise and fall, ss (ps) | 1070 and 923 | 1040 and 850 | 1038 and 849 | 843 and 753 |
| CLK to Q rise and fall, tt (ps) | 612 and 647 | 727 and 804 | 706 and 741 | 700 and 741 |
| CLK to Q rise and fall, ss (ps) | 922 and 997 | 1109 and 1246 | 1070 and 1150 | 1060 and 1150 |

No attempt comes near 50 fC. Doubling a restoring stack raises its node's charge by 6 to 9 fC at ss, and `ckn` and `ckp` hold 7 fC more from A1 on, most likely from the gate load of its added clock devices. A3 fails the guard_margin row at tt. Its filter is shorter: the rejection search of the unit tests found 340 to 354 ps at tt on A3, where it expects 410 to 456 ps, and `m1` upsets from 331 fC with CLK high. The likely cause is that the stronger C-element also pulls `c1` over while `gd` sits at the pass pair's weak level, which was not simulated apart. A1 and A2 keep the guard margin, but at 43 and 44 sites two of them no longer fit in the 81-site gap between the block's taps (Apsel Architecture, section 1.3), so the demonstration block could not be placed with either. The 40-site cell was therefore kept then. The cell has since grown to 47 sites for its filter (Characterisation, section 12) and the block's rows to 100 sites, so an attempt's width would now cost area, not placement. The pending row lists the attempts, and A2's doubled secondary latch is the candidate once the buffered redraw of the cell is in place. Raising `c1` without shortening the filter needs charge on the node, such as the MOS capacitor of Apsel Architecture, section 1.2, which was not tried.

### 4.5 Second simulation

A unit test finds the least case at tt (`s1` holding 1 with CLK low, held at 10 fC and upset at 11 fC) with the bench and then strikes it from a deck of its own with a 50 ps rectangular current, written as an ngspice `pulse` source. A scan of that deck held at 8 fC and upset from 9 fC. The test asks that 0.6 times the bench's upset charge holds and 1.3 times upsets, so a bench that read half or twice the charge fails, and that 1.3 times with the sense reversed holds, so a swapped sense fails.

## 5. Node spacing

`apsel.studies.spacing` measures, with klayout.db on the GDS, the least distance between the source and drain diffusions of the two nets of each sensitive node pair. It extracts the devices with the derivations of the kit's KLayout LVS deck (butted source and tap contacts included, bulk terminals left out, because the project's cells carry no well ties), compares the result with the cell's schematic, and names each net through the comparison's cross reference, so the kit's cell, whose GDS labels only its pins, is measured the same way as the project's. A comparison that fails, a net that matches only by a guess, a label on the wrong net, a layer that the extraction does not read and a net with no diffusion are errors. The kit's GDS and CDL are read in place.

The table gives the pairs of both cells from `python -m apsel.studies.spacing` on 2026-12-21, on the GDS of the drawn aplv_dffpg (47 sites) and the kit's sg13g2_stdcell.gds. The distance is edge to edge, over the nMOS and pMOS diffusions of each net together.

| Cell | Pair | Least distance (um) | Where |
|---|---|---|---|
| aplv_dffpg | `m1` and `gd`, the C-element's pull-down inputs | 3.090 | pMOS diffusions |
| aplv_dffpg | `m1` and `gdp`, the C-element's pull-up inputs | 7.200 | pMOS diffusions |
| aplv_dffpg | `m1` and `m2` | 5.240 | pMOS diffusions |
| aplv_dffpg | `s1` and `s2` | 0.990 | nMOS diffusions |
| sg13g2_dfrbp_1 | `net6` and `net4`, master | 0.230 | pMOS diffusions |
| sg13g2_dfrbp_1 | `net5` and `net2`, slave | 1.215 | pMOS diffusions |

No pair touches. A unit test on a layout drawn for it checks one distance against a hand figure of 0.5 um. The DICE pairs of aplv_dffpgi wait for that cell.
