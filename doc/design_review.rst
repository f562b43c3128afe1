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
     - The guard_margin row at tt and ss (``apsel.studies.guard``, run by signoff on the extracted cell), the SET bench test in which a latch node upsets and the target stays (``tests/test_setwidth.py``), and the sizing tests whose range brackets no root and must fail (``tests/test_sizing.py``).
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
     - The qcrit_dffpg row at tt and ss (``apsel.studies.qcrit``, run by signoff on the extracted cell; it fails, and the pending row ``apsel:spec:qcrit_dffpg`` lists every case below 50 fC and the three sizing attempts) and the critical-charge tables of Studies, section 4. The tables of the other study flip-flops wait for those cells (pending ``todo:study:qcrit``).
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

Six cases were found later by reading the plan and the specification. Each holds for the plan as written, and each concerns a part that is not built yet, so none could be run on project cells. Stand-in runs on kit cells for section 3 showed cases 1, 2 and 5 in ngspice; cases 3, 4 and 6 rest on reasoning. The table gives each case, the rule that the part is built to as the plan now states it, and its pending rows. Section 3 records the first form of the rules and what its reviewer found, and section 4 the review of the change that replaced rules 1 to 4 in part. The keeper figure of rule 6 was changed later (Design review of the architecture, section 5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 46 20

   * - No.
     - Case
     - Rule for the part
     - Pending row
   * - 1
     - A strike on the column clock buffer or on a flip-flop's local clock inverter, while CK is low and the primary latches are transparent, opens the secondary latches and overwrites a stored word. No row strikes clock nodes.
     - The local clock nodes of every flip-flop are struck with its storage nodes in the critical-charge study, in all four (Q, CLK) states with D opposite to Q, so that a clock pulse that opens a latch shows as an upset (Apsel Architecture, section 5.3). The macro's bit, aplv_dffpgi, takes CKA from the CK pin and CKB from CK through aplv_dly, each through a column buffer of its own. Each write port is two series devices, one gated from CKA and one from CKB, and the input stage opens only while both are low, so a strike on a single clock node opens no port and reopens no primary latch. The qcrit_bit row of the macro's configuration strikes the local clock inverters of CKA and CKB and the nodes of both column buffers at tt, ss and ff, with CK low and D opposite to Q, and with CK high and D opposite to the value being written. The rest of the column is a lumped load checked once against the whole extracted column, and pass means that no stored bit changes. The qcrit_retention row strikes the same nodes at V_RET (case 2). CKA and CKB are both high only for a CK pulse longer than the filter delay, and the filter_capture row strikes the block-side CK driver with the extracted column attached (case 3).
     - ``todo:case:clock_node_strike``, ``todo:spec:qcrit_bit``, ``todo:spec:qcrit_retention`` and ``todo:spec:filter_capture``
   * - 2
     - In standby every bit sits in the unguarded secondary latch at V_RET = 0.6 V, where restoring current is small, and no row judges critical charge there.
     - Each bit of the macro is an aplv_dffpgi, whose secondary latch is a DICE of minimum-width devices with four write ports. A single-node strike of up to 1 pC is restored there at every corner at 0.6 V (Apsel Architecture, section 1.2). The qcrit_retention row of the macro's configuration asks for a least critical charge of 50 fC over the bit's storage nodes and the clock nodes of case 1, at V_RET with CK low, at tt, ss and ff and at ss at -40 C. Its window is 200 ns, and a second run at 1000 ns agrees at one point. A strike that collects on two nodes of one DICE pair is bounded by the pair spacing, which the node-spacing study tables. Section 3 records why a stacked latch could not meet the figure. The four study flip-flops keep the study's secondary latches, whose limits at V_RET are measured, not designed out.
     - ``todo:case:retention_qcrit``, ``todo:spec:qcrit_retention`` and ``todo:cell:aplv_dffpgi``
   * - 3
     - The guard gate is the primary latch's keeper, so a logic pulse on D that is present at the rising clock edge is latched whatever the guard delay, and guard_margin does not see it.
     - The input stage of aplv_dffpgi is a clocked C-element of D and DD, where DD is D through the aplv_dly at the head of the bit's row, so a pulse shorter than the filter delay on either input is not captured at any time across the edge. aplv_dly is drawn stacked, its delay is longer than the widest SET at Q_SET at every corner, and its leakage is counted in macro_standby. guard_margin stays the guard gate's own row and holds at tt and ss. The filter_margin row of the macro's configuration takes aplv_dly's delay, the lesser of both edges into the load of a whole row, less the widest SET at Q_SET, at tt, ss and ff. The filter_capture row strikes the driving cell of D and each drain node of the data and clock aplv_dly at Q_SET, at strike times swept across the rising edge of CK in steps of a tenth of the target, with D opposite to Q, and counts the wrong values captured. The nodes of aplv_dly stay out of the target. The four study flip-flops keep the study's input stage, and their capture of such a pulse is measured.
     - ``todo:case:input_pulse_at_edge``, ``todo:spec:filter_margin``, ``todo:spec:filter_capture`` and ``todo:cell:aplv_dly``
   * - 4
     - In standby each Q that stores 1 puts 0.6 V on a gate of the block at 1.2 V, and its crowbar current is counted nowhere.
     - Each Q leaves the macro through a minimum-width aplv_nand2 of the bit's QN and the enable QEN, with QEN on the device next to VSS, so Q keeps its sense while QEN is high and reads 1 while it is low. The gating cells sit in a row of their own inside the macro on the block's supply VDDB, with their NWell at least NW.b1 (1.8 um) from the macro's. With QEN low the off QEN device cuts the only path across VDDB, so a QN at V_RET draws no crowbar current. QEN and VDDB are ports of the macro, and every input lands on gates only. macro_standby compares power, summed over VDD at V_RET and VDDB at the corner supply with QEN low, so the gating row is counted. Standby is entered by holding every CK low, lowering QEN and then lowering VDD to V_RET. It is left by raising VDD to 1.2 V, waiting for it to settle and then raising QEN.
     - ``todo:case:q_standby_gating``, ``todo:cell:aplv_nand2`` and ``todo:spec:macro_standby``
   * - 5
     - Near the setup boundary the latch resolves slowly, so CLK to Q grows well past its Liberty value while timing analysis reports zero slack.
     - Setup and hold stay at the capture boundary in Liberty, because a 10 % push-out definition makes hold fail signoff's 30 % check. The characteriser also finds the push-out pad, the offset beyond the boundary at which CLK to Q is within 10 % of its table value at the middle load, and the datasheet gives it as margin that the block's timing adds.
     - None: the characteriser finds the pad at the middle load for each D edge, and the characterisation document tables it in section 10. A second simulation in the unit tests checks one entry. The datasheet that gives it is a later part (pending ``todo:view:datasheet``).
   * - 6
     - aplv_celem has no keeper, so Y floats when A and B differ and drifts on leakage within microseconds at 125 C.
     - aplv_celem gets a weak keeper on Y: a narrow sense inverter and a narrower stacked feedback inverter, because a longer channel leaks more in this kit (Apsel Architecture, section 1.2). Its bench takes the DC operating point at 125 C for both unequal input states and both values of Y, with a DC current at Y that pulls it toward the opposite rail, and reports the largest current at which Y stays within 10 % of its rail. A point at which Y lies outside the rails is an error. The celem_hold row (``celem.hold_ua``) asks for at least 1 uA at tt and ss (Apsel Architecture, section 5.4). This figure replaced a source of at least 50 mV in the keeper loop, which passed a cell whose keeper pull-up was removed (Design review of the architecture, section 5).
     - None yet for the current figure, which a later part builds. Until it lands, the celem_hold row of the project's configuration still measures the source in the keeper loop against 50 mV (504 mV at ss and 527 mV at tt, both at 125 C, in the signoff run of the spec check that closed this case).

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
     - CK filter at the macro input, or a driver requirement among the limits of the plan (case 1).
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

Outcomes 3, 5 and 10 and the source of rule 6 were replaced later. Section 4 gives the review of the change that replaced the first three, and section 2 gives the rules as they now stand.

4. Review of the change for the second review's cases
=====================================================

The rule that section 3 left open, a secondary latch that holds Q_SET at V_RET, led to a change of the plan (Design review of the architecture, section 3). Each macro bit is stored in aplv_dffpgi, with a DICE secondary latch, a filtered data input and split clocks, and Q is gated by a row on the block supply. The four study flip-flops stay as the study draws them. One fresh reviewer worked cases through the changed plan with ngspice stand-ins of kit cells, in about 3 CPU-minutes. Each of its findings is named below by its ID, with the part that covers it. None of these parts is built yet, so each row names its pending rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-8
     - CKA and CKB both came from the CK pin, so a 50 fC strike on the block's CK driver raised both for 185 ps at tt and 268 ps at ss, longer than a write through two series port devices takes (148 ps at tt, 258 ps at ss), and overwrote a stored word.
     - high
     - CKB is CK through aplv_dly, so CKA and CKB overlap only for a CK pulse longer than the filter delay. The capture bench strikes the block-side CK driver with the extracted column attached.
     - Later parts: the filter_capture row of the macro's configuration at tt, ss and ff (pending ``todo:spec:filter_capture``), on aplv_dly, aplv_dffpgi and the macro (pending ``todo:cell:aplv_dly``, ``todo:cell:aplv_dffpgi`` and ``todo:macro:apsel_macro``).
   * - DR-9
     - The filter was sized and judged at ss only. A stand-in delay that just meets the widest SET at ss passes pulses by 61 ps at tt and 66 ps at ff, and guard_margin had the same gap.
     - medium
     - filter_margin and filter_capture are rows of the macro's configuration at tt, ss and ff, with delays taken into a whole row's load. guard_margin holds at tt and ss.
     - In part, the library's guard_margin row at tt and ss, whose bench is being built. The row stays pending (``apsel:spec:guard_margin``) until it lands. Later part: the filter_margin row of the macro's configuration at tt, ss and ff (pending ``todo:spec:filter_margin`` and ``todo:cell:aplv_dly``).
   * - DR-10
     - An AND per Q at the block supply leaks through its off output pMOS with QEN low. The kit's and2_1 takes 0.83 to 1.00 of a bit's whole share, so macro_standby could not fall below about 0.3.
     - medium
     - Q is a minimum-width NAND (aplv_nand2) of the bit's QN and QEN, with QEN on the device next to VSS. In standby the off QEN device cuts the only path across VDDB, a QN at V_RET draws no crowbar current, and Q reads 1.
     - Later parts: the macro_standby row, which counts VDDB with QEN low (pending ``todo:spec:macro_standby``), on aplv_nand2 and the macro (pending ``todo:cell:aplv_nand2`` and ``todo:macro:apsel_macro``).
   * - DR-11
     - With the primary latch clocked from CKA alone, a strike on the CKA buffer during a write dropped CKA for 185 to 268 ps. The primary latch reopened and took the next word's D, and the ports wrote it when CKA returned while CKB was still high.
     - medium
     - The input stage opens only while CKA and CKB are both low, and the keeper holds while either is high. Clock nodes are struck in the CK-high phase too.
     - Later part: the qcrit_bit row at the macro's supply, with clock nodes in both phases (pending ``todo:spec:qcrit_bit`` and ``todo:cell:aplv_dffpgi``).
   * - DR-12
     - The macro's Liberty added the other words' load on D only. The weak aplv_dly that drives DD took 364 ps into one bit but 1194 ps into a row at ss, so the setup of D was 0.8 to 1.8 ns optimistic.
     - low
     - The one-column build adds the row load on DD as on D, and the setup of D at ss is always among the points compared with the whole macro.
     - Later part: the macro's own Liberty comparison test (pending ``todo:macro:apsel_macro`` and ``todo:cell:aplv_dly``).

The reviewer found no fault in a minimum-width DICE held in DC at 0.6, 0.3 and 0.2 V with the primary latch opposite through off ports, at every corner. It did not check the layout budgets of the gating row, the CI time of the new benches, charge sharing within a DICE pair, or how OpenSTA reads a flip-flop with two clock pins. OpenSTA and Yosys were later found to read an ``ff`` group clocked on CKA and CKB with no warning.

5. Cases found while drawing
============================

One case was found while the template was drawn, by reasoning, and shown with the kit's DRC deck (``run_drc.py``) on a probe layout of aplv_tap pairs in flipped rows at offsets of 0 to 3 sites. Every offset was clean but two sites. There the substrate-tie implants of the two taps meet along 0.16 um only, and the deck reports one pSD.a error. No inset of the implant serves every offset, so the rule went to placement.

The case came back when aplv_celem and aplv_dffpg were added: signoff's abutment check then placed two taps two sites apart in flipped rows and failed on pSD.a. The template now keeps the substrate tie's implant half of pSD.b (0.16 um) above the row edge, so the implants of taps in flipped rows never touch at any offset, and the abutment check passes. A second probe, rows of abutted taps under flipped rows offset by 0 to 3 sites and run through the kit's decks as signoff runs them, found the row edge at VSS clean at every offset. At the VDD edge, where each tap cuts the pSD band around its well tie, an offset of exactly one site leaves pSD slivers (11 pSD.a and 13 pSD.b errors); offsets of 0, 2 and 3 sites are clean. Taps in neighbouring rows must therefore not be offset by one site, which aligned tap columns and OpenROAD's checkerboard of half the tap pitch both keep. The case stays listed as ``todo:case:tap_row_offset`` until the platform and the tiler hold it.

The case closed with aplv_fill_1. A one-site filler lets signoff's abutment check place taps one site apart in flipped rows, and it failed on pSD.a and pSD.b at the VDD edge as the probe had shown. The routed block met the same offset too: OpenROAD's tapcell put the taps of two rows that share a VDD rail at 24.00 and 23.52 um. The well tie's cut in the pSD band now stops pSD.a (0.31 um) below the row edge, with the tie 0.34 um below it, so the band runs on above the cut whatever lies in the row above. NWell now ends NW.c past the highest pMOS (0.01 um past the row edge), because the tie no longer sets it. With that change the abutment check passes with the filler among the cells, the routed block passes the kit's decks, and a unit test merges the pSD of a tap row and a flipped copy shifted by 0 to 6 sites and finds no pSD.a or pSD.b error in any of them (the earlier cut fails it at one and two sites). The placement rule of the template (aligned taps or three sites apart) is no longer needed by the cells, and the row ``todo:case:tap_row_offset`` is removed.

A second case came with the block. OpenROAD's router found no access point on the input pin A of aplv_inv_s1 (DRT-0073). The pin held a point on a Metal1 and a Metal2 track, as the template asks, but a Via1 pad there (0.21 by 0.29 um in the kit's technology LEF) came 0.175 um from the output strap, under M1.b (0.18 um). The pin now has an arm along the contact's track to the first Metal2 track, between the rail straps, and aplv_celem's input B, whose pad below left no room, climbs to the next Metal1 track. A unit test asks every signal pin of every cell for a Via1 landing on a Metal2 track that keeps M1.b to every other net, with cases 5 nm either side of the limit. The CLK pin of aplv_dffpg lands only at its own centre height, off the Metal1 tracks, which the router accepted.

6. Review of the change to the recovery latch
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
     - The sizing of ``apsel.studies.sizing`` (both lengths set by the tt check, 5 % guard band, rounded up to the 5 nm grid) and the guard_margin row at tt and ss, measured again on the extracted netlist of the redrawn cell before the size table was committed (margins of 55.9 ps at tt and 276.0 ps at ss in the signoff run, Studies, section 3.4).
   * - DR-14
     - Labelling the cases by Q while the pass devices pair with the value on ``m1`` would size the wrong device or find no bracket.
     - medium
     - The stored value is named by ``m1`` in the bench, the size table and every report, and a test doubles one length and checks that its own value's rejection moves.
     - The rejection bench takes and reports the stored value of ``m1``. The pairing test of ``tests/test_sizing.py`` lengthens each pass device in turn from 0.13 um to 0.26 um and checks that its own value's rejection moves, and a test of ``tests/test_rejection.py`` reads the runs' own waveforms for the stored value and checks at ss that the two stored values give opposite results at one width.
   * - DR-15
     - A scan over the whole length range reaches rejections past 3 ns, and an error on any undecided pair within 5 ns stopped the sizing before ``brentq``.
     - medium
     - The scan runs upward and stops at the first crossing. A latch that rejects 5 ns has a decided width of at least 5 ns, and only a latch that upsets at the shortest width tried is an error.
     - The sizing tests of ``tests/test_sizing.py``: a scan that crosses at its first point, and a range that brackets no root, which must fail.
   * - DR-16
     - Without the rule that taps of neighbouring rows are aligned or three sites apart, tapcell may leave an end cell at any offset from a tap of the row that shares its rail, and at two sites their implants once met along 0.16 um (pSD.a).
     - medium
     - None needed: the tap is clean against a flipped row of taps at any offset.
     - The tap offset unit test (offsets of 0 to 6 sites), and signoff's abutment and routed checks.
   * - DR-17
     - A current pulse strong enough to take ``m1`` to the rail in 20 ps drives it past the rail into forward-biased junctions, so the rejection width reads short.
     - low
     - The pulse is a switch from ``m1`` to the far rail, 100 ohm when closed.
     - The rejection bench closes a 100 ohm switch with 5 ps conductance ramps and bisects the width to 2 ps. Its second simulation, a current pulse that falls to zero within 10 mV of the far rail, rejects and upsets within 6 ps of the switch's bracket at tt (``tests/test_rejection.py``).

7. Cases found while characterising the recovery latch
======================================================

Six cases came up when the redrawn aplv_dffpg was characterised on its extracted netlist and checked across supply and temperature. The third is left open for the lead.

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
   * - 4
     - At ss, 1.08 V, 25 C a rising D crawled 3.2 ns, because a pMOS sensed the pass pMOS's weak low.
     - high
     - 1 um nMOS devices sense both weak levels (section 8).
     - The slow_liberty row.
   * - 5
     - Documents stated the SET target as covering every SET at Q_SET, the push-out pad beyond its one point, and no temperature range.
     - low
     - Each now states its cases, its point and 25 C to 125 C.
     - Reading.
   * - 6
     - At ss a write still drew 0.8 uA 3 ns after D, counted as leakage, so clock edges storing 0 were 8 to 17 % low in energy.
     - low
     - Each window leaves out its states' DC leakage (characterisation document, section 7.1).
     - The clock_energy row.

8. Review of the change to the filter's sensing
================================================

The C-element of aplv_dffpg now senses every weak level that turns one of its networks on as a high passed by an nMOS and sensed by a 1 um nMOS. Its pull-down keeps ``m1`` and ``gd``, with MN9 at 1 um. Its pull-up keeps MP8 on ``m1`` and takes MP9's gate from ``gdp``, which a second pass pair (MN20 at 1 um and MP20, both gated by ``c1b``) and an inverter (MN21 at 1 um in series with MN22 on ``m2``, and MP21) make from ``m2``. One fresh reviewer, given Apsel Architecture and the change with its probe figures, worked cases through a schematic stand-in of its own with about 13 CPU minutes of ngspice. Its six findings follow, each with what was done and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - WS-1
     - The pass pair MN7 and MP7 is still gated by ``c1`` directly. In the stand-in, the setup after the worst cut write was about 65 ps above the clean setup at tt and at ss, so a cut_write row would fail.
     - high
     - None in this change, which keeps the drawn structure: the buffer ``c1b`` and ``c1r`` of Apsel Architecture, section 1.2 is not drawn yet. On the extracted cell the unit test's scan at twice the Liberty setup now stores every width right, where the 40-site cell failed it.
     - The cut-write scan of the unit tests; the pending row ``todo:case:cut_write``.
   * - WS-2
     - Moving MN7 and MP7 onto ``m2`` leaves the stored 1 filtered by the second pair, so the planted fault may pass guard_margin.
     - high
     - None needed on the extracted cell: signoff's fault run gave guard.margin_ps of -43.3 ps at tt (rejection 344 ps against a 387.3 ps target) and 16.1 ps at ss, so the fault fails the row at tt.
     - The pass_gate_off_celem_guard entry of signoff's faults check.
   * - WS-3
     - MP7 no longer governs the rejection of a stored 1, so the sizing of Apsel Architecture, section 5.2 does not reach the devices that now set it (MN20, MN21, MN9).
     - medium
     - The lengths of MN9, MN20 and MN21 were set from runs on copies of the extracted netlist, not by the sizing search. The pairing test keeps the pMOS case as a listed miss.
     - ``tests/test_sizing.py``; the pending row ``todo:case:pass_pair_pairing``.
   * - WS-4
     - The 1 um MN9 holds ``c1`` low more weakly, so ``c1`` holds less charge.
     - medium
     - None: on the extracted cell ``c1`` holds 14 fC at tt and 11 fC at ss with Q = 0 and CLK high, against 17 and 13 fC before, and 19 and 15 fC with Q = 1. The least charge of the cell is still ``s1`` (10 fC at tt, 8 fC at ss).
     - The qcrit_dffpg row and its pending row; Studies, section 4.2.
   * - WS-5
     - At 47 sites two flip-flops do not fit between two taps at the own-row pitch of Apsel Architecture, section 1.3.
     - medium
     - The demonstration block's rows grew from 90 to 100 sites, so each inner row holds one flip-flop. The rule of two flip-flops a gap waits for the neighbour-counted pitch.
     - signoff's routed check; the pending row ``todo:case:tap_gap_two_flops``.
   * - WS-6
     - The change's figures came from netlist copies, partly without MN22.
     - low
     - Every figure was measured again on the extracted 47-site cell.
     - Characterisation, sections 10 and 12; Studies, section 3.4.

The reviewer also struck ``c1b``, ``gdb``, ``gdp`` and ``ng1`` at 1 pC with CLK high in both states at tt and ss (all held), found no static state with two devices fighting, and found the standby current at ss, 125 C, 0.6 V 78 pA above that of the plan's buffered cell. It did not check the extracted netlist, hold, pulse widths, the ff corner or the macro's bit.
