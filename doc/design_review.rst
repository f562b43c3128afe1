.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the plan review
==============================

The plan was reviewed once before any cell was drawn (Design review of the architecture, section 1). Each finding below is named by its ID there. The last column names the test or run that covers it, and says so where that test belongs to a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The guard-gate target taken over every drain node is unbounded, because 50 fC upsets a latch or ``c1`` at ss and an upset node never returns, so ``brentq`` has no bracket. The delay from ``m2`` to ``gd`` is not monotonic in the pass-transistor length.
     - high
     - The target is taken over transient nodes upstream of a guard-gate input only. An upset goes to the critical-charge study, never into a width. The length is scanned from 0.13 to 4 um before ``brentq`` refines the first bracket, and a range with no bracket is an error.
     - Later parts: the guard_margin row at ss (pending ``apsel:spec:guard_margin``), a SET bench test in which a latch node upsets and the target stays, and a sizing test with no bracket that must fail (pending ``todo:study:set_widths`` and ``todo:study:pass_sizing``).
   * - DR-2
     - A layout fault leaves the extracted netlist's inner nets without schematic names, so a bench probe of ``m2`` or ``gd`` makes ngspice fail, and a crash is no catch.
     - high
     - Every net that a bench probes or strikes carries Metal1 text in the top cell, and every fault has a build that regenerates the GDS from the patched generator.
     - This part: ``CellBuilder.label`` writes such text, and the Makefile rebuilds each GDS from its generator. Later part: the pass_gate_off_celem entries for lvs and spec:guard_margin (pending ``todo:fault:pass_gate_off_celem``).
   * - DR-3
     - Taking each cell's own worse input state hid the nMOS stack short, and the clean cell already failed the first bound of 0.5 at ss.
     - high
     - The figure compares like input states, each leakage per um of its off network's width, and takes the greater ratio. The bound is 0.7.
     - Later parts: the stack_middle_short entry for spec:inv_s1_leakage and a unit test of the ratio with unequal values in both orders (pending ``todo:fault:stack_middle_short`` and ``todo:study:standby``).
   * - DR-4
     - ``c1`` and the unguarded secondary latch of aplv_dffpg miss 50 fC at ss.
     - high
     - The row stays binding. Both are sized against Q_SET at ss with the cost tabled, and a remaining miss is a pending row by node and state.
     - Later parts: the qcrit_dffpg row at tt and ss (pending ``apsel:spec:qcrit_dffpg``) and the critical-charge table of the studies report (pending ``todo:study:qcrit``).
   * - DR-5
     - A supply dip and recovery in a noiseless simulator keeps both values even at 0 V, so a transient DRV search never fails.
     - high
     - DRV is found from the DC operating point of each stored state with a 50 mV opposing source in every loop, and the bisection shows that its low end fails and its high end holds.
     - Later parts: the retention row of the macro (pending ``todo:spec:retention``), a unit test whose low end holds and must fail, and a 100 us hold transient on one flip-flop (pending ``todo:study:standby``).
   * - DR-6
     - The CI stages of the first plan came to about 665 core-minutes of ngspice, far over the 120 of a 2-core hour.
     - high
     - The budget is kept in core-minutes. Each study runs once, as a signoff bench cut to what its row needs, and full sweeps run outside CI.
     - This part: ``scripts/stage`` prints the wall and CPU time of every CI stage, and the CI budget document keeps the last run on 8 and on 2 cores.
   * - DR-7
     - Characterising the 8 by 8 macro like a leaf cell would take about 31 CPU hours a corner.
     - high
     - The macro's Liberty is characterised on one extracted column with the other words' loads as capacitance, and compared at one point of every arc kind with the whole macro.
     - Later part: the macro's own Liberty comparison test and ``signoff/apsel_macro.toml`` (pending ``todo:macro:apsel_macro``).

2. Cases of the second review
=============================

Six cases were found later by reading the plan and the specification. Each holds for the plan as written, and each concerns a part that is not built yet, so none could be run on project cells. Stand-in runs on kit cells for section 3 showed cases 1, 2 and 5 in ngspice; cases 3, 4 and 6 rest on reasoning. The table gives each case, the rule that the part will be built to (as amended by section 3), and its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 46 20

   * - No.
     - Case
     - Rule for the part
     - Pending row
   * - 1
     - A strike on the column clock buffer or on a flip-flop's local clock inverter, while CK is low and the primary latches are transparent, opens the secondary latches and overwrites a stored word. No row strikes clock nodes.
     - The local clock inverter outputs join the struck nodes of qcrit_dffpg with D opposite Q, and pass means that no stored bit changes. The column buffer's nodes get a row of the macro's own on the extracted column at tt, ss and ff and at V_RET, with the rest of the column as a lumped extracted load checked once against the whole column. CK is filtered at the macro input, or section 9 requires each CK driver to meet the same figure.
     - ``todo:case:clock_node_strike``
   * - 2
     - In standby every bit sits in the unguarded secondary latch at V_RET = 0.6 V, where restoring current is small, and no row judges critical charge there.
     - A critical-charge figure at V_RET with CLK low, at least 50 fC, at tt, ss and ff and at ss at -40 C, judged after a window shown to be long enough, with the clock nodes of case 1 included. Stand-in runs show that sizing a stacked latch or raising V_RET can't meet it within the macro_standby bound, so the secondary latch needs another topology (for example redundant storage nodes). That is a change to the plan for the lead.
     - ``todo:case:retention_qcrit``
   * - 3
     - The guard gate is the primary latch's keeper, so a logic pulse on D that is present at the rising clock edge is latched whatever the guard delay, and guard_margin does not see it.
     - The input stage is a clocked C-element of D and a copy of D delayed by at least the target. guard_margin stays as it is. A row of its own takes the filter delay less the widest SET at D, with a capture check over strike times swept across the clock edge. The delayed-copy nodes stay out of the target and are struck separately. One delayed copy serves each row of the macro, drawn stacked, and its leakage is counted.
     - ``todo:case:input_pulse_at_edge``
   * - 4
     - In standby each Q that stores 1 puts 0.6 V on a gate of the block at 1.2 V, and its crowbar current is counted nowhere.
     - Each Q is gated at the block's supply by an AND (a NAND and an inverter, so the polarity stays) whose enable is low in standby. The gating row lies inside the macro on the block supply, with its NWell at least NW.b1 from the macro's, new supply and enable ports on gates only, and its current in the macro_standby bench, which states whether it compares power or current per supply. The enable falls before VDD leaves 1.2 V and rises after it is back.
     - ``todo:case:q_standby_gating``
   * - 5
     - Near the setup boundary the latch resolves slowly, so CLK to Q grows well past its Liberty value while timing analysis reports zero slack.
     - Setup and hold stay at the capture boundary in Liberty, because a 10 % push-out definition makes hold fail signoff's 30 % check. The characteriser also measures the push-out pad (the offset at which CLK to Q is within 10 % of its Liberty delay, at a named load) and publishes it as a figure that the block's timing adds as margin.
     - None: the characteriser finds the pad at the middle load for each D edge, and the characterisation document tables it (for example 58.8 ps for a rising D at tt, in the `make libs` run of 2026-12-19). A second simulation in the unit tests checks one entry.
   * - 6
     - aplv_celem has no keeper, so Y floats when A and B differ and drifts on leakage within microseconds at 125 C.
     - aplv_celem gets a weak keeper on Y: a narrow sense inverter and a narrower stacked feedback inverter, because a longer channel leaks more in this kit (Apsel Architecture, section 1.2). Its bench takes the DC operating point at 125 C for both unequal input states and both values of Y, sweeps a source that opposes the held value in the keeper loop, and reports the largest source at which Y stays within 10 % of its rail. The celem_hold row of the project's configuration asks for at least 50 mV.
     - None: the celem_hold row covers it (504 mV at ss and 527 mV at tt, both at 125 C, in the signoff run of the spec check that closed this case).

3. Review of the change
=======================

The rules of section 2, in their first form, were given with the plan alone to a fresh reviewer, who worked concrete cases through them with ngspice on kit cells (sg13g2_buf_2 sizes, sg13g2_dfrbp_1, sg13g2_nand2_1, sg13g2_inv_1) and on a stacked latch model, without parasitics. About 40 CPU-minutes were run. The figures show that a case exists and its size, and are not signoff figures. The table lists each fault found and what became of it in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 6 50 8 32

   * - No.
     - Rule
     - Fault shown
     - Severity
     - Outcome
   * - 1
     - 1, 2
     - In standby at 0.6 V a 50 fC strike on the column buffer gave a clock pulse of 1.2 to 4.1 ns and flipped a stored 1, and neither rule covered clock nodes at V_RET.
     - high
     - Clock nodes added to the V_RET figure (case 2).
   * - 2
     - 1
     - The buffer's load exists only in the macro, so a library row on aplv_dffpg can't judge it, and a clock node always recovers, so "holds" means nothing there.
     - medium
     - Buffer nodes moved to a macro row, pass meaning no bit changes (case 1).
   * - 3
     - 1
     - At 1.2 V a strike on the buffer's internal node gave a 185 ps (tt) or 268 ps (ss) clock pulse and overwrote the word, and a CK pulse from the block would do the same.
     - medium
     - CK filter at the macro input, or a driver requirement in section 9 (case 1).
   * - 4
     - 1
     - Benching the whole column for every clock node would take about 32 core-minutes (extrapolated).
     - low
     - One flip-flop with a lumped column load, checked once against the column (case 1).
   * - 5
     - 2
     - A stacked latch model at ss needs about 16 times unit width for 50 fC at 0.6 V, and then leaks about three times the per-bit share of the macro_standby bound. Raising V_RET to 0.8 V or 1.08 V does not close either.
     - high
     - Left open for the lead: the secondary latch needs another topology (case 2).
   * - 6
     - 2
     - At 0.6 V the cold corner (ss at -40 C) is the weakest, and recovery there takes over 25 ns.
     - medium
     - ss at -40 C and a long enough window added (case 2).
   * - 7
     - 3
     - A strike-time sweep in guard_margin would judge the input filter, not the guard gate, so the pass_gate_off_celem fault might no longer fail the row.
     - medium
     - guard_margin kept, with a separate filter row (case 3).
   * - 8
     - 3
     - The delayed copy's own nodes would raise the SET target from 0.33 to about 0.63 ns.
     - medium
     - Those nodes kept out of the target and struck separately (case 3).
   * - 9
     - 3
     - Eight inverter-sized delay stages per bit leak about twice the per-bit share at 0.6 V and ss.
     - medium
     - One delayed copy per macro row, drawn stacked (case 3).
   * - 10
     - 4
     - A NAND inverts Q in normal operation.
     - medium
     - AND gating (case 4).
   * - 11
     - 4
     - A 1.2 V gate needs its own supply, an enable port and an NWell spaced NW.b1 from the macro's.
     - medium
     - Gating row inside the macro with those ports (case 4).
   * - 12
     - 4
     - The gates run at another supply, so "macro leakage" must say whether it compares power or current.
     - low
     - The bench states it (case 4).
   * - 13
     - 4
     - The enable must fall before VDD leaves 1.2 V and rise after it returns.
     - low
     - Order stated (case 4).
   * - 14
     - 5
     - On sg13g2_dfrbp_1 at tt, hold within 10 % push-out is -22.8 ps against a capture boundary of -52.9 ps, so the cell still captures 30 % short of it and signoff would read the value as padded.
     - high
     - Liberty stays at the capture boundary, and the push-out pad is a separate figure (case 5).
   * - 15
     - 5
     - Constraint tables have no load axis.
     - low
     - The pad is taken at a named load (case 5).

No fault was found in rule 6. The reviewer noted that its DC check had no opposing source, unlike the retention criterion, so a keeper that is only just bistable would pass. The source was added (case 6).

4. Cases found while drawing
============================

One case was found while the template was drawn, by reasoning, and shown with the kit's DRC deck (``run_drc.py``) on a probe layout of aplv_tap pairs in flipped rows at offsets of 0 to 3 sites. Every offset was clean but two sites. There the substrate-tie implants of the two taps meet along 0.16 um only, and the deck reports one pSD.a error. No inset of the implant serves every offset, so the rule went to placement.

The case came back when aplv_celem and aplv_dffpg were added: signoff's abutment check then placed two taps two sites apart in flipped rows and failed on pSD.a. The template now keeps the substrate tie's implant half of pSD.b (0.16 um) above the row edge, so the implants of taps in flipped rows never touch at any offset, and the abutment check passes. A second probe, rows of abutted taps under flipped rows offset by 0 to 3 sites and run through the kit's decks as signoff runs them, found the row edge at VSS clean at every offset. At the VDD edge, where each tap cuts the pSD band around its well tie, an offset of exactly one site leaves pSD slivers (11 pSD.a and 13 pSD.b errors); offsets of 0, 2 and 3 sites are clean. Taps in neighbouring rows must therefore not be offset by one site, which aligned tap columns and OpenROAD's checkerboard of half the tap pitch both keep. The case stays listed as ``todo:case:tap_row_offset`` until the platform and the tiler hold it.

The case closed with aplv_fill_1. A one-site filler lets signoff's abutment check place taps one site apart in flipped rows, and it failed on pSD.a and pSD.b at the VDD edge as the probe had shown. The routed block met the same offset too: OpenROAD's tapcell put the taps of two rows that share a VDD rail at 24.00 and 23.52 um. The well tie's cut in the pSD band now stops pSD.a (0.31 um) below the row edge, with the tie 0.34 um below it, so the band runs on above the cut whatever lies in the row above. NWell now ends NW.c past the highest pMOS (0.01 um past the row edge), because the tie no longer sets it. With that change the abutment check passes with the filler among the cells, the routed block passes the kit's decks, and a unit test merges the pSD of a tap row and a flipped copy shifted by 0 to 6 sites and finds no pSD.a or pSD.b error in any of them (the earlier cut fails it at one and two sites). The placement rule of the template (aligned taps or three sites apart) is no longer needed by the cells, and the row ``todo:case:tap_row_offset`` is removed.

A second case came with the block. OpenROAD's router found no access point on the input pin A of aplv_inv_s1 (DRT-0073). The pin held a point on a Metal1 and a Metal2 track, as the template asks, but a Via1 pad there (0.21 by 0.29 um in the kit's technology LEF) came 0.175 um from the output strap, under M1.b (0.18 um). The pin now has an arm along the contact's track to the first Metal2 track, between the rail straps, and aplv_celem's input B, whose pad below left no room, climbs to the next Metal1 track. A unit test asks every signal pin of every cell for a Via1 landing on a Metal2 track that keeps M1.b to every other net, with cases 5 nm either side of the limit. The CLK pin of aplv_dffpg lands only at its own centre height, off the Metal1 tracks, which the router accepted.

5. Review of the change to the recovery latch
=============================================

The primary latch of aplv_dffpg was redrawn as a feedback-recovery latch after probes showed that the transmission gate from ``c1`` to ``m1`` filtered nothing (Design review of the architecture, section 4). The C-element now takes ``m1`` and ``gd``, and a clocked tristate inverter from ``c1``, with its clock devices next to ``m1``, drives ``m1`` while CLK is high. Each finding of that review is named below by its ID, with the part that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-13
     - A length found on the schematic puts guard_margin at zero by construction, so the grid snap, the bisection and the move to the extracted netlist fail the row on some builds.
     - high
     - Each length is sized to the target plus 5 %, rounded up to the grid, and the margin is measured again on the extracted netlist before the size table is written.
     - This part: MN7 and MP7 are entries of their own in the size table, and the chain engine draws each network's gate at its own length. A scratch build with MN7 at 0.80 um and MP7 at 0.36 um (40 sites) passed signoff's drc, lvs and lef checks. Later part: the sizing and the guard_margin row (pending ``todo:study:pass_sizing`` and ``apsel:spec:guard_margin``).
   * - DR-14
     - Labelling the cases by Q while the pass devices pair with the value on ``m1`` would size the wrong device or find no bracket.
     - medium
     - The stored value is named by ``m1`` in the bench, the size table and every report, and a test doubles one length and checks that its own value's rejection moves.
     - This part: the rejection bench (``apsel.studies.rejection``) takes and reports the stored value of ``m1``. Later part: the pairing test of the sizing (pending ``todo:study:pass_sizing``).
   * - DR-15
     - A scan over the whole length range reaches rejections past 3 ns, and an error on any undecided pair within 5 ns stopped the sizing before ``brentq``.
     - medium
     - The scan runs upward and stops at the first crossing. A latch that rejects 5 ns has a decided width of at least 5 ns.
     - Later part: the sizing tests (pending ``todo:study:pass_sizing``).
   * - DR-16
     - Taps of neighbouring rows at any offset once met along 0.16 um of implant.
     - medium
     - None needed: the tap is clean against a flipped row of taps at any offset.
     - The tap offset unit test (offsets of 0 to 6 sites), and signoff's abutment and routed checks.
   * - DR-17
     - A current pulse strong enough to take ``m1`` to the rail in 20 ps drives it past the rail into forward-biased junctions, so the rejection width reads short.
     - low
     - The pulse is a switch from ``m1`` to the far rail, 100 ohm when closed.
     - This part: the rejection bench closes a 100 ohm switch with 5 ps conductance ramps, and its regression test on the extracted cell at tt rejects 100 ps and flips at 2 ns for each stored value of ``m1``. Later part: the bisection of the width and its second simulation with a current pulse (pending ``todo:study:rejection_width``).

6. Cases found while characterising the recovery latch
======================================================

Three cases came up when the redrawn aplv_dffpg was characterised on its extracted netlist. None changes the plan, and the last is left open for the lead.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Case
     - Severity
     - What was done
     - Covered by
   * - 1
     - The setup boundary of the recovery latch moves with the simulator's time step: 271 ps with a 50 ps largest step, 282 ps with 10 ps and 290 to 291 ps with 0.5 ps, at one point at tt. signoff's arcs check failed the first Liberty on that point.
     - high
     - Every bisection trial carries guides, sources with a breakpoint every 20 ps or less over the swept D ramp and the clock ramp and the time after them (characterisation document, section 5.2). The Liberty then gave 291.4 and 460.5 ps at the two points compared, against 290 to 291 ps and 460 to 470 ps from 0.5 ps runs, and signoff's arcs check passed at tt and ss. The characterisation takes about 45 core-minutes, over its share of the CI budget.
     - signoff's arcs check; the setup second simulation of the unit tests, now at the fastest slews with a 1 % band.
   * - 2
     - A write at ss can take over 1.5 ns, and a trial can end with the latch between the rails.
     - medium
     - Every trial echoes the last level of ``m1``, ``c1``, ``s1`` and Q, and a level between the rails is an error. Trials run 3 ns past their last edge, and the edges of the flip-flop's passive sequence are 3 ns apart.
     - Unit tests of the echo and of levels 10 % of the supply either side of the band.
   * - 3
     - A D pulse that ends while ``c1`` is midway leaves both pass devices partly on, and ``gd`` can't pass the C-element's threshold until leakage moves it. A clock edge three times the Liberty setup later then stores the pulse's value (825 and 850 ps pulses at tt, 1.5 to 1.55 ns pulses at ss).
     - high
     - None yet: the Liberty's setup holds only after a write that was allowed to finish. The case is stated in the characterisation document, section 7.7, for the lead.
     - A listed miss in the unit tests and the pending row ``todo:case:cut_write``.
