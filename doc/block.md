# Demonstration block

The block `apsel_demo` places and routes the central cells in a real block, so that every row cell of the library is judged by signoff's routed check as it is drawn. It is built by OpenROAD-flow-scripts from a platform that `flow/platform.py` writes from the library's own views, and its netlist is written by hand from library cells, so synthesis only links it.

## 1. Design

Each of the four bits captures its data input twice. Both copies are inverted and meet at an aplv_celem, which passes the bit on only while the copies agree, and an aplv_dffpg retimes the result to the output. A transient on one copy is therefore held off the output stage. The netlist is `flow/apsel_demo.v` and the constraints are `flow/apsel_demo.sdc`.

The block has the following ports.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Clock, rising edge, 5.0 ns period |
| d[3:0] | input | 4 | Data in |
| q[3:0] | output | 4 | Data out, two clock cycles after d |
| VDD, VSS | supply | 1 each | Metal5 straps |

Each bit holds the following instances.

| Instance | Cell | Connection |
|---|---|---|
| capture_aN, capture_bN | aplv_dffpg | D from d[N], Q to qaN and qbN |
| invert_aN, invert_bN | aplv_inv_s1 | qaN and qbN to naN and nbN |
| guardN | aplv_celem | A from naN, B from nbN, Y to agreedN |
| retimeN | aplv_dffpg | D from agreedN, Q to q[N] |

The constraints put 20 % of the period on the inputs and outputs, 0.1 ns of clock uncertainty, a 0.3 ns transition on clk, aplv_inv_s1 as the driver of d and 10 fF on each q.

## 2. Platform

`make platform` writes the platform into `build/platform`, outside `$FLOW_HOME`, from the committed LEF and Liberty and the built GDS. Its contents are listed below.

| Item | Value | Source |
|---|---|---|
| Technology LEF | the kit's `sg13g2_tech.lef` | `$PDK_ROOT/ihp-sg13g2` |
| Library LEF | aplv_site and every cell's abstract in one file | cells/*/*.lef |
| Liberty | `lib/apsel_tt.lib` and `lib/apsel_ss.lib`, corners tt and ss | apsel.characterise |
| GDS | every cell's layout, merged into the final GDS | build/gds |
| Site | aplv_site, 0.48 by 2.94 um | apsel.template |
| Metal1 tracks | horizontal, 0.42 um pitch, on the rows' grid | apsel.template, held against the technology LEF |
| Metal2 tracks | vertical, 0.48 um pitch, on the site centres | apsel.template, held against the technology LEF |
| Metal3 to Metal5 tracks | the technology LEF's pitch, aligned like Metal1 and Metal2 | technology LEF |
| Tap cell | aplv_tap, 38.94 um apart in a row, rows offset by half of it (`tapcell -distance 19.47`) | tap pitch of apsel.template from LU.a and LU.b |
| End cell | aplv_tap at both ends of every row (`tapcell -endcap_master`) | Apsel Architecture, section 1.3 |
| Fill cell | aplv_fill_1 only | |
| Supply grid | Metal1 rails 0.28 um wide, Metal4 and Metal5 straps 1.2 um wide every 14.4 um | |
| Routing layers | Metal2 to Metal5 | |
| KLayout technology | the kit's `sg13g2.lyt` with its layer map | `$PDK_ROOT/ihp-sg13g2` |
| Layer RC and extraction rules | those of the kit's own ORFS platform | `$FLOW_HOME/platforms/ihp-sg13g2` |

## 3. Flow

`make block` runs the flow from the netlist to the merged GDS in `build/block/work`, and copies the final database, GDS, DEF, netlist, constraints and parasitics up to `build/block`, where signoff's routed check reads `6_final.odb` and `6_final.gds`. The flow configuration is `flow/config.mk`. The die is 57.6 by 52.92 um, and the core holds fourteen rows of 100 sites from (4.8, 5.88) um. A row segment between taps is at most 78 sites long, so it holds one aplv_dffpg of 40 sites, and the core has a row for each of the twelve flip-flops and two to spare. The twelve rows of 90 sites that held the 38-site drawing left two flip-flops unplaced (DPL-0036).

The library has no buffer, tie or antenna diode yet, so the steps that insert them are left out. `flow/no_buffer.tcl` stands in for repair_design and for clock tree synthesis, both of which stop for want of a buffer (RSZ-0022 and RSZ-0110), and the clock reaches the twelve flip-flops as one routed net. Tie fanout repair, port buffering, incremental repair after global routing and antenna repair are switched off. The router's own antenna check found no violation.

## 4. Results

The figures below come from one `make block timing` run on 2026-12-20, on the views committed with aplv_dffpg's sized pass pair (40 sites). Slack is from OpenSTA (`flow/timing.tcl`) on the final database with the extracted parasitics and propagated clocks, at each corner with its own Liberty.

| Figure | Value |
|---|---|
| Logic instances | 24 (12 aplv_dffpg, 8 aplv_inv_s1, 4 aplv_celem) |
| Taps and fillers | 16 aplv_tap as taps, 28 as end cells, 732 aplv_fill_1 |
| Instances in all | 800 |
| Core utilisation | 48 % (943 um² of cells, taps and end cells) |
| Detailed routing | 0 violations, 0 antenna violations |
| Setup slack, tt | 3.299 ns |
| Hold slack, tt | 0.952 ns |
| Setup slack, ss | 2.774 ns |
| Hold slack, ss | 1.593 ns |
| signoff routed | DRC clean in the kit's decks, LVS matches 528 devices |

The worst setup path at tt now runs from d[1] to capture_b1, because the sized pass pair lengthened the flip-flop's setup. The Liberty's setup table for a rising D, interpolated by hand at the D slew of 0.102 ns and the CLK slew of 0.305 ns that OpenSTA reports at the pins, gives 0.5373 ns. The slack is then 5.0 + 0.0025 (clock wire) - 0.1 - 0.5373 - 1.0 - 0.0664 (input drive) = 3.2988 ns, against 3.2988 ns from OpenSTA.

## 5. Limits

The kit's deck runs LU.a (well ties) but holds no LU.b, so the distance from the block's nMOS to a substrate tie rests on the tap placement. OpenROAD's checkerboard puts the taps of a row 38.94 um apart and offsets neighbouring rows by half of it, and every row also begins and ends with aplv_tap. A reading of the DEF of section 4 found that every row starts and ends with aplv_tap, and every point of every row lies within 19.44 um, along the row, of the centre of an aplv_tap in the same row, whose ties share both of its rails. The taps of one row stand 38.88 um (81 sites) apart where the checkerboard places two. The ties lie within about 1.5 um of their rail, which keeps both under the 20 um of LU.a and LU.b.

The block is the first of the central cells alone. It has no clock tree, and its clock net is driven by the port directly. Antennas are not repaired, and signoff's routed check judges neither the block's timing nor its antennas or density. The flow's own `make lvs` is not used, because LVS is signoff's.
