# Demonstration block

The block `apsel_demo` places and routes the central cells in a real block, so that every row cell of the library is judged by signoff's routed check as it is drawn. It is built by OpenROAD-flow-scripts from a platform that `flow/platform.py` writes from the library's own views, and its netlist is written by hand from library cells, so synthesis only links it.

## 1. Design

Each of the four bits captures its data input twice. The two copies pass chains of three and of nine aplv_inv_s1, and an aplv_celem passes the bit on only while both agree, so a transient shorter than six inverter delays on either copy is held off the output stage. An aplv_dffpg retimes the result to q. Each q leaves the block a second time through a filter of the same kind (an inverter and a chain of five into an aplv_celem) as qf. A tree of three aplv_celem and an inverter drives agree, which changes only once all four bits hold the same value, and then to its complement. The netlist is `flow/apsel_demo.v` and the constraints are `flow/apsel_demo.sdc`.

The block has the following ports.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Clock, rising edge, 5.0 ns period |
| d[3:0] | input | 4 | Data in |
| q[3:0] | output | 4 | Data out, two clock cycles after d |
| qf[3:0] | output | 4 | q through the output filter |
| agree | output | 1 | Complement of the value that all four bits last held in common |
| VDD, VSS | supply | 1 each | Metal5 straps |

Each bit holds the following instances.

| Instance | Cell | Connection |
|---|---|---|
| capture_aN, capture_bN | aplv_dffpg | D from d[N], Q to qaN and qbN |
| delay_aN_1 to delay_aN_3 | aplv_inv_s1 | chain from qaN to naN |
| delay_bN_1 to delay_bN_9 | aplv_inv_s1 | chain from qbN to nbN |
| guardN | aplv_celem | A from naN, B from nbN, Y to agreedN |
| retimeN | aplv_dffpg | D from agreedN, Q to q[N] |
| invert_qN, delay_qN_1 to delay_qN_5 | aplv_inv_s1 | q[N] to nqN, and a chain from q[N] to dqN |
| filterN | aplv_celem | A from nqN, B from dqN, Y to qf[N] |

The tree holds tree01 and tree23 (aplv_celem, on agreed0 and agreed1, and on agreed2 and agreed3), tree_all (aplv_celem on both) and invert_all (aplv_inv_s1 to agree). The block has 96 logic instances: 12 aplv_dffpg, 73 aplv_inv_s1 and 11 aplv_celem on nets of fanout 1 to 3, and the clock net of fanout 12.

The constraints put 20 % of the period on the inputs and outputs, 0.1 ns of clock uncertainty, a 0.3 ns transition on clk, aplv_inv_s1 as the driver of d and 10 fF on each output.

## 2. Platform

`make platform` writes the platform into `build/platform`, outside `$FLOW_HOME`, from the committed LEF and Liberty and the built GDS. Its contents are listed below.

| Item | Value | Source |
|---|---|---|
| Technology LEF | the kit's `sg13g2_tech.lef` | `$PDK_ROOT/ihp-sg13g2` |
| Library LEF | aplv_site and every cell's abstract in one file, with the antenna areas of each signal pin | cells/*/*.lef |
| Liberty | copies of `lib/apsel_tt.lib` and `lib/apsel_ss.lib` in `lib/`, corners tt and ss | apsel.characterise |
| GDS | copies of every cell's layout in `gds/`, merged into the final GDS | build/gds |
| Site | aplv_site, 0.48 by 2.94 um | apsel.template |
| Metal1 tracks | horizontal, 0.42 um pitch, on the rows' grid | apsel.template, held against the technology LEF |
| Metal2 tracks | vertical, 0.48 um pitch, on the site centres | apsel.template, held against the technology LEF |
| Metal3 to Metal5 tracks | the technology LEF's pitch, aligned like Metal1 and Metal2 | technology LEF |
| Tap cell | aplv_tap, `tapcell -distance 19.47`, half the tap pitch of 38.94 um, in a checkerboard | tap pitch of apsel.template from LU.a and LU.b |
| End cell | aplv_tap at both ends of every row (`tapcell -endcap_master`) | Apsel Architecture, section 1.3 |
| Fill cell | aplv_fill_1 only | |
| Supply grid | Metal1 rails 0.28 um wide, Metal4 and Metal5 straps 1.2 um wide every 14.4 um | |
| Routing layers | Metal2 to Metal5 | |
| KLayout technology | the kit's `sg13g2.lyt` with its layer map | `$PDK_ROOT/ihp-sg13g2` |
| Layer RC and extraction rules | those of the kit's own ORFS platform | `$FLOW_HOME/platforms/ihp-sg13g2` |

The platform's `config.mk` names every file that the platform holds under `$(PLATFORM_DIR)`, the kit's technology LEF under `$(PDK_ROOT)` (set with `?=` to the kit that made it) and the extraction rules under `$(FLOW_HOME)`, so a copy of the folder reads nothing of the clone. `tests/test_platform.py` writes a platform, copies it to another folder, deletes the original views and reads every path of the copy's `config.mk` back through make.

The end cell closes NWell and pSD for whatever cell stands beside it. A logic cell's P+ diffusion can sit 0.15 um from its side, closer than NW.c and pSD.c allow at a row end, so no logic cell may end a row. The macro's tiler will apply the same rule (Apsel Architecture, section 3.2).

## 3. Flow

`make block` runs the flow from the netlist to the merged GDS in `build/block/work`, and copies the final database, GDS, DEF, netlist, constraints and parasitics up to `build/block`, where signoff's routed check reads `6_final.odb` and `6_final.gds`. `make timing` reports slack with OpenSTA (`flow/timing.tcl`), and `make rows` reads the placed DEF and the merged GDS (`apsel.rows` and `apsel.ties`, section 5) into `build/block/rows.rpt`. The flow configuration is `flow/config.mk`.

The die is 57.6 by 52.92 um, and the core holds fourteen rows of 100 sites from (4.8, 5.88) um, with a placement density of 0.85. `make rows` reads tap gaps of 81 sites in one half of the rows and of 40 and 57 sites in the other, so each inner row holds one aplv_dffpg of 47 sites beside smaller cells. tapcell places an extra tap in the first and the last row, which leaves no gap of 47 sites there, so the twelve flip-flops take the twelve inner rows. With rows of 90 sites, five or six flip-flops stayed unplaced (DPL-0036) at fourteen and at sixteen rows.

The library has no buffer, tie or antenna diode yet, so the steps that insert them are left out. `flow/no_buffer.tcl` stands in for repair_design and for clock tree synthesis, both of which stop for want of a buffer (RSZ-0022 and RSZ-0110), and the clock reaches the twelve flip-flops as one routed net. Tie fanout repair, port buffering, incremental repair after global routing and antenna repair are switched off.

## 4. Results

The figures below come from one `make block timing rows` run on 2026-12-21, on the views committed with the 47-site aplv_dffpg. Slack is from OpenSTA on the final database with the extracted parasitics and propagated clocks, at each corner with its own Liberty.

| Figure | Value |
|---|---|
| Logic instances | 96 (12 aplv_dffpg, 73 aplv_inv_s1, 11 aplv_celem) |
| Taps and fillers | 16 aplv_tap as taps, 28 as end cells, 397 aplv_fill_1 |
| Instances in all | 537 |
| Core utilisation | 71.6 % (1415 um² of cells, taps and end cells in 1976 um²) |
| Rows that begin with a logic cell beside the end cell | 4 (ROW_1, ROW_7, ROW_9, ROW_11, each an aplv_dffpg) |
| Rows that end with a logic cell beside the end cell | 6 (ROW_3, ROW_4, ROW_5, ROW_7, ROW_9, each an aplv_inv_s1, and ROW_11, an aplv_celem) |
| Detailed routing | 0 violations |
| Router's antenna check | 0 net and 0 pin violations, with the LEF's antenna areas |
| Setup slack, tt | 1.792 ns (capture_b2 to agree) |
| Hold slack, tt | 1.241 ns (capture_a0 to retime0) |
| Setup slack, ss | 0.712 ns (capture_b2 to agree) |
| Hold slack, ss | 1.668 ns (retime0 to q[0]) |
| signoff routed | passes: DRC clean in the kit's decks, LVS matches |

`make rows` fails when no row begins, or no row ends, with a logic cell beside the end cell, so the block keeps the case for which the end cell is there and signoff's DRC judges it on every build.

The worst setup path at both corners now runs through the nine-inverter chain and the tree to the output agree. The worst path into a flip-flop at tt, which `flow/timing.tcl` also reports, runs from capture_b2 to retime2/D. The Liberty's setup table of aplv_dffpg for a rising D, interpolated by hand at the D slew of 0.3200 ns and the CLK slew of 0.3036 ns that OpenSTA reports at the pins, gives 0.8374 ns (0.8262 ns with the two axes swapped). The slack is then 5.0 + 0.0018 (clock wire) - 0.1 - 0.8374 - 1.3920 (arrival) = 2.6724 ns, against 2.6724 ns from OpenSTA.

With the antenna areas in the LEF, `check_antennas -verbose` on the final database (one `openroad` run outside the flow, reading `6_final.odb`) gives every signal net its ratios. The greatest against its bound is the cumulative area ratio of d[2] into capture_a2/D on Metal4, 65.2 against 200. Before the antenna areas were written the same check had no gate area to judge, and its zero meant nothing.

## 5. Row ends and latch-up

Signoff's routed check runs three KLayout passes of the kit's decks on the merged GDS, read from its command lines and logs of 2026-12-20. The kit's main deck `ihp-sg13g2.drc` runs once for the front end (deep mode, with the back end, off-grid, angle, pin and forbidden-layer tables switched off) and once for the back end (flat mode, front end off). Its front-end run holds the latch-up table and with it LU.b. The extra rule set `sg13g2_maximal.drc` runs once more in flat mode and holds LU.a. Density and antenna rules are not run.

The two latch-up rules measure the following, as their decks derive them.

| Rule | Rule set | Measures | Bound |
|---|---|---|---|
| LU.a | extra (`sg13g2_maximal.drc`) | from any portion of P+ Activ inside NWell to an N+ tie in the same NWell, the ties grown in 0.1 um steps inside NWell | 20 um |
| LU.b | main (`ihp-sg13g2.drc`, latch-up table) | from N+ Activ inside PWell to a P+ tie in PWell, the ties grown in 0.5 um octagonal steps; an N+ shape passes when any part of it is reached | 20 um |

`apsel.ties` grows the ties of the merged GDS in each rule's own way and finds, by bisection to 5 nm, the least distance that reaches every diffusion. The run of section 4 gives 9.52 um for LU.a and 8.03 um for LU.b, both against 20 um. `tests/test_ties.py` holds the tool against hand figures on layouts drawn for the test, and the kit's own rules gave the same pass and fail on nine such layouts at 5 nm either side of 20 um (run outside CI).

`apsel.rows` reads what is placed. Every row begins and ends with aplv_tap. In the odd rows the left end cell and the one inner tap stand 81 sites (38.88 um) apart, origin to origin, and the inner tap and the right end cell 6 sites. In the even inner rows the gaps are 40 and 47 sites (19.2 and 22.56 um), and in the first and last row 39, 39 and 9 sites. The greatest gap in one row is therefore 38.88 um, below the template's tap pitch of 38.94 um because tapcell places on whole sites.

## 6. Limits

The block is built from the central cells alone. It has no clock tree, and its clock net is driven by the port directly. Antennas are not repaired, and signoff's routed check judges neither the block's timing nor its antennas or density. The flow's own `make lvs` is not used, because LVS is signoff's.
