Design review
=============

The design review of the architecture, held before design work, found eight faults. The first table keeps them with the fix and the test or run of this project that covers each. A finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A longer-L nMOS conducts more and leaks more (reverse short-channel effect), so it cannot stand in for a high-threshold device.
     - high
     - Substitutes are chosen from a device study at tt and ss, with spec row threshold_substitutes.
     - Not built yet. The threshold bench and the hardened flip-flop are open (``brenka:spec:threshold_substitutes``, ``brief:datasheet:threshold_substitutions``).
   * - 2
     - Deleting a cut-off device may change no hold-phase strike, or break the cell so that a wrong Q is counted as an upset.
     - high
     - Strike-free reference runs (seu_reference), the deleted device chosen so that they stay right, and a second fault that holds a cut-off gate on.
     - Not built yet (``brenka:spec:seu_reference``, ``brief:fault:dnu_cutoff_removed``, ``brief:fault:dnu_cutoff_held_on``).
   * - 3
     - narrow_pin could not reach the count, because pins were drawn outside any PCell and the count read the committed LEF.
     - high
     - A Pin PCell draws every signal pin, the count reads build/lef, and the fault rebuilds cells and LEF.
     - ``Router.draw`` leaves the pin strips to the Pin PCell instances, ``python3 -m brenka.access`` reads ``build/lef``, and the [[fault]] narrow_pin rebuilds cells and LEF in signoff's copy and is caught by the count (``tests/test_access_count.py`` also gives a 0.20 um strip no point). Spec row pin_access itself cannot be judged by signoff yet (``brenka:spec:pin_access``, a tool row), so ``make checks`` holds the count to its bound.
   * - 4
     - The access count ignored Metal2, so a strap over a pin kept its points.
     - medium
     - A point counts only if its Metal2 landing, stretched to 0.72 um, stays 0.21 um from every Metal2 obstruction.
     - ``brenka.access`` keeps the 0.20 by 0.72 um landing 0.21 um from every Metal2 obstruction, and ``tests/test_access_count.py`` plants obstructions at 0.20 and 0.22 um in x and in y. No cell has Metal2 yet.
   * - 5
     - CI did not fit 60 minutes on 2 cores.
     - high
     - A 2-core budget, narrow constraint searches, fewer upset transients, and a timed 2-core run recorded by each issue that adds work.
     - The README's CI time table, from a run of ``.ci/run`` pinned to two cores.
   * - 6
     - The block stopped at floorplan: no site without the kit's cell LEF, no tie cells, and the flow removed structural buffers.
     - high
     - lef/brenka_site.lef, brenka_tiehi and brenka_tielo, and dont_touch on structural instances.
     - ``make block`` runs the flow on Brenka cells alone with ``lef/brenka_site.lef`` and the tie cells, and ``block/keep.tcl`` makes the structural instances dont_touch; signoff's routed check passes DRC and LVS on the result. Spec row block_pin_access cannot be judged by signoff yet (``brenka:spec:block_pin_access``, a tool row), so ``make checks`` reads the router's log with ``python3 -m brenka.route_log``.
   * - 7
     - Under a layout fault the benches and the spacing script could not find m1 and m2 by name.
     - medium
     - The router labels named inner nodes as text on Metal1.text in the top cell, and the scripts fail on a missing name.
     - Partly built. A label over the bare stack diffusion of brenka_nand2_1 passed lvs, lef and pex but Magic did not attach it (README, Inner-node labels), so ``Router.draw_inner_labels`` refuses a label on a net without Metal1 (``tests/test_router.py``). The spacing script is open (``brenka:spec:seu_spacing``).
   * - 8
     - The PCell sweep could not be DRC-clean (LU.b), and finger widths derived from w were not checked.
     - medium
     - Tie rings around swept devices, checks on derived finger widths, sweep points on the grid.
     - Partly built. ``brenka.pcells.params.finger_width`` refuses 0.15u with 4 fingers and 0.74u with 3 fingers (``tests/test_params.py``, ``tests/test_pcells_klayout.py``). The sweep and its sign-off are open (``pcells:spec:pcell_load``, ``pcells:spec:pcell_refusal``, ``brief:pcells:sweep_drc``).

Second review
-------------

A second reading of the architecture and the specification gave five cases about the flip-flops and their benches. Nothing of these parts is built yet, so none could be simulated. Each rule below is part of the part's description from now on, and each case is named in the reason of the pending row of its part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Pending row
   * - 1
     - A slow falling CLK (2.5 ns at 20 to 80%) leaves the pMOS leader switches and the nMOS follower switches both on for about 1.7 ns at 1.2 V, so new D can reach Q on the falling edge. Every constraint is measured at the rising edge.
     - high
     - For both flip-flops, simulate a falling CLK with D opposite to Q at every table slew and corner. Size the switches so that Q holds, and give the proven range as CLK max_transition.
     - ``brief:cell:brenka_dfsp_1``, ``brief:cell:brenka_dfdnu_1``
   * - 2
     - The adaptive-coupling gates follow D, so a leader that holds with CLK high is weakest when D differs from the stored state. A bench that keeps D equal to Q strikes only the strong leader.
     - high
     - Run every strike and strike-free case with D = 0 and D = 1 for each held state and clock phase, and find the sensitive nodes in each of the eight states.
     - ``brenka:spec:seu_reference``, ``brenka:spec:seu_single``, ``brenka:spec:seu_pairs``
   * - 3
     - The hardened follower restores from the charge on m1 and m2. With the clock stopped, a floating m1 or m2 decays in microseconds, after which a strike, or leakage alone, can lose Q. A strike a few nanoseconds into the hold phase finds the charge fresh.
     - high
     - m1 and m2 are held statically in both states. Strike-free and strike runs also start after a stopped-clock hold long enough for leakage to settle, with a strike-free run at 125 C.
     - ``brief:cell:brenka_dfdnu_1``, ``brenka:spec:seu_reference``, ``brenka:spec:seu_single``
   * - 4
     - In brenka_sdfdnu_1, D is a mux output with diffusion that may lie near the leader, so one particle can switch the coupling gates while it strikes a leader node. brenka_dfdnu_1 has no such pair.
     - high
     - Run the same strikes and the pair-spacing measurement on the extracted brenka_sdfdnu_1, mux nodes included, and count its flips in the same figures.
     - ``brief:cell:brenka_sdfdnu_1``, ``brenka:spec:seu_pairs``
   * - 5
     - At 0.7 V and 100 MHz a flip-flop that fails to capture does not switch its follower and loads, so its energy falls and the ratio rows pass because the cell failed.
     - medium
     - The energy bench checks Q of every flip-flop in every counted cycle at each supply, and a wrong capture fails the figure.
     - ``brenka:spec:energy_dfsp_static``, ``brenka:spec:energy_dfsp_toggle``

Review of the sequential plan
-----------------------------

Before the flip-flop work, a further reading of the requirements and the architecture with the clocked parts in view found four faults, and the architecture was fixed. The first was shown on a rough 22-device ACFF that is not our design, so it shows where the hazard lives and not that our cell has it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A falling CLK passes a band in which a leader pMOS pass device and a follower nMOS pass device both conduct. The band is absent at ss and 0.7 V and widest at ff 1.32 V 125 C, where the rough ACFF let Q flip from 1.75 ns of CLK slew, so a study at tt, ss and 0.7 V alone would have stated CLK max_transition = 2.5 ns.
     - high
     - The falling-edge bench runs in its own configuration at tt, ss, ff 1.32 V at 125 C and -40 C, fs 1.32 V at 125 C and tt 0.7 V, and CLK max_transition is the largest slew at which both rows hold at every corner.
     - ``signoff/clocking.toml`` with bench ``falling`` (``brenka/study/falling.py``, tests in ``tests/test_falling.py``), rows falling_edge_hold and rising_edge_capture, run by ``make test``. On the schematic both rows hold at all six corners up to 2.5074 ns, and the circuit study found no falling-edge disturbance even with pass devices at the row's limits (``doc/dfsp_study.rst``). On the extracted layout both rows pass at all six corners (``signoff run signoff/clocking.toml`` at b7c259f), and their pending rows are dropped.
   * - 10
     - One transient of a 22-device flip-flop takes about 0.6 s, and six bisection steps over 320 searches per corner come to about 37 minutes on two cores against 15 minutes for all characterisation.
     - high
     - Seeded secant searches inside a bracket, short transients around the capturing edge, and a cost per search measured on brenka_dfsp_1 before the other flip-flops are characterised.
     - ``brenka/char/flop.py`` brackets each search from the answers around its grid point and runs one probe a transient from an operating point, ending a failed probe at its deadline (README, Characterisation, and findings 19, 20 and 38 to 42). The README's CI table gives the cost of a search of brenka_dfsp_1 and the projection for the hardened flip-flops, which do not fit the budget yet (finding 42), and signoff's arcs check passed setup, hold and pulse widths at tt and ss at dde8ff1.
   * - 11
     - CTS can leave a register clock pin slower than the cell's CLK max_transition, or a path with negative hold slack, while every CI step passes.
     - medium
     - Locked spec rows block_setup_slack, block_hold_slack and block_clock_slew from a bench that reads OpenSTA's reports of the routed block.
     - The block's registers are brenka_dfsp_1 behind a clock tree of brenka_buf_2, and ``python3 -m brenka.block_sta`` reads OpenSTA's reports of the routed block at tt and ss in ``make checks``: no negative slack and no register clock pin over CLK max_transition (README, Routed block). signoff cannot judge the three rows yet, so they stand as tool rows in ``signoff/pending``. ``tests/test_block_sta.py`` fails a report with a negative path, no paths, a missing section or a garbled number.
   * - 12
     - A one-minute router limit per cell over 19 cells is 9.5 minutes on two cores against 3 minutes for cells, LEF and extraction, and four faults that rebuild the library would take 38 of the sign-off step's 25 minutes.
     - medium
     - 15 s of one core per cell on average, router searches bounded by counts, build times in the README, and each fault rebuilding only the cell its patch touches.
     - The router's searches are bounded by counts (``TRAIL_LIMIT`` and ``STEP_LIMIT`` in ``brenka/route/order.py``, ``SEARCH_LIMIT`` in ``brenka/route/maze.py``, pin places and net orders in ``brenka/router.py``), with tests of a 12-device strip in ``tests/test_router.py``. The fault narrow_pin rebuilds brenka_inv_1 alone, and the faults check took 12 s of the two-core CI run at 772cf5f. The README gives each cell's build time with the run that made it.

Review of the channel routing
-----------------------------

The maze router found no wiring for the flip-flop's hand order, so the router took a channel mode: the recipe gives each long net's Metal1 trunk height with the strip order, gate contacts sit on the trunks, a column whose nMOS and pMOS carry one net is joined by a Metal2 strap, a single contact column rises in Metal1 where it is clear and through a Metal2 branch where it is not, and D and CLK are horizontal pin pieces at the cell's left end. One reviewer, given the requirements and this plan and no part of the code, worked the flip-flop's order and heights through it. The drawn cell was then checked against each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The CLK contact at slot 12 ends 0.045 um from a Metal1 riser that would bring dn down from its pMOS contact at column 13, if "clear" meant only that no trunk's interval contains the column.
     - high
     - A riser or strap joint is drawn only where the drawn Metal1 of every other net, contacts included, keeps its space. Otherwise the column takes a Metal2 branch, as column 13 does.
     - ``signoff run signoff/brenka.toml``, check drc, passes on brenka_dfsp_1 (``make test`` at b7c259f).
   * - 14
     - Q has one nMOS and pMOS column. As a Metal2 strap its obstruction would cover Q's only access track. As a Metal1 bar it would pass 0.045 um from the fdn contact at slot 19.
     - high
     - Pin nets never take a lone Metal2 strap. The maze joins Q in Metal1 around the fdn contact, and the column keeps one nMOS contact, so the fdn trunk at 1.13 um passes over it.
     - drc and lef pass, and ``python3 -m brenka.access`` counts two points on Q. ``tests/test_router.py`` checks the contact count of both Q columns.
   * - 15
     - A gate contact that slides 0.3 um can overlap a neighbouring gate's poly, or leave its own gate.
     - high
     - The pad spans from the contact to its own gates, and it is placed only where it keeps the GatPoly space to every other gate and to the poly already drawn.
     - drc and lvs pass on brenka_dfsp_1.
   * - 16
     - The change as planned puts Metal2 on eleven columns (seven straps of one net, ldx and ldnx alone, and branches at columns 11 and 13), which block 14 of the 22 Metal2 tracks over the cell. In the drawn cell the maze adds a twelfth, the VSS gate of MPK1 and MPK2, and the LEF's obstructions block 16 of the 22 tracks, every track from x = 1.92 to 8.64 um and the one at 9.60, so a block cannot cross the flip-flop on Metal2 there.
     - medium
     - The README gives the count. Moving each strap onto the nearest Metal2 track where its column lies within 0.09 um of one was tried on a copy of b7c259f: only the straps at x = 1.98 and 2.49 um moved, and the count fell from 16 to 15 tracks, so the move was not kept.
     - The routed block places the cell and passes signoff's routed check (``make test`` at b7c259f). Fewer blocked tracks need fewer Metal2 columns, which only another order could give.
   * - 17
     - D's landings at y = 2.10 and CLK's at 2.52 overlap on both tracks they share, so once one pin takes a track the other has one access point left.
     - low
     - D's piece reaches x = 1.60, so D has a third access point at (1.44, 2.10) that CLK's landings do not reach.
     - ``python3 -m brenka.access --lef-dir build/lef`` lists three points on D and two on CLK.
   * - 18
     - A Via1 on a 0.20 um Metal2 strap has 0.005 um of side enclosure.
     - medium
     - Every via has its own Metal2 pad, 0.21 by 0.29 um, on the strap.
     - drc passes on brenka_dfsp_1.

Review of the sequential characterisation
-----------------------------------------

One reviewer looked for faults in the flip-flop characteriser, the load index by drive and the clocked block, given only the issue, the architecture and a description of the searches, waveforms, tables and block as first built, with their first results. The cases below were worked through step by step, with small scripts and with an ngspice deck of the reviewer's own on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - brenka_dfsp_1 needed 309 transients a corner, and its 287 s on eight processes put one transient at 2 to 4 s of one core. The flip-flop alone would take 10 to 19 minutes on two cores, where the budget gave 15 minutes to all characterisation, and three flip-flops would not fit at all. No cost of one search was given.
     - high
     - The cost of one search is measured and the budget table renewed from a run pinned to two cores. Transients start from operating points (since 086ddea).
     - The README's CI table and the search cost beside it. Since 086ddea transients start from operating points, with a nodeset of every node taken from a priming run, so the kit's flip-flops need no labels (finding 40).
   * - 20
     - The margin is close to a step from a relaxed pass to a failed capture, so the secant point gains almost nothing and a fixed count of steps can leave a bracket of 5 to 12 ps. Near zero that breaks the arcs check's "disturbed 30% short": a true limit of 30 ps was reported as 43.2 ps, where the cell still passes 30% short.
     - high
     - A search goes on until its bracket is a tenth of its answer, or of 10 ps for an answer nearer zero, and fails after seven steps. The guard beyond the last pass is 2 ps, without a share of the answer.
     - ``tests/test_flop.py`` resolves answers at 0 and 30 ps after a 2.07 ns ramp step and fails a search that does not resolve within its steps. Since 086ddea a search stops at 1.3% or 1.3 ps and keeps 0.5% or 0.5 ps beyond its last pass (finding 41). The arcs check of ``signoff run signoff/brenka.toml`` passed setup, hold and pulse width at tt and ss at dde8ff1, where brenka_dfsp_1's smallest positive constraint is 40 ps.
   * - 21
     - A falling CLK with D opposite Q writes the leader, and no table held that energy. A clock pin group without conditions would also add the CLK rise energy to the Q arc's, which already holds the whole edge.
     - medium
     - CLK's internal power has four groups: D and Q equal (rise and fall measured with D static), and D opposite Q (fall measured, rise 0 because the Q arc holds it). D moves only while CLK is low in the clock-to-Q runs.
     - ``tests/test_flop.py`` checks the groups and the leakage taken off each window. OpenSTA's report_power on a one-flop netlist against an ngspice energy per cycle was not run; the energy bench of the next issue compares energy per cycle.
   * - 22
     - Without its own track script a design on the stock platform lays Metal2 at 0.42 um, so only one column in seven of Brenka's 0.48 um access points lies on a track.
     - medium
     - The README section on using Brenka in one's own design gives a MAKE_TRACKS script with the technology LEF's pitches and a core origin on the 0.48 by 0.42 um grid.
     - The gcd design of OpenROAD-flow-scripts routed with it, every Brenka access point on both tracks and no pin without access (README, Using Brenka in your own design).
   * - 23
     - The block's clock-slew row counts pins over CLK max_transition, 2.5074 ns, which is more than half the 4 ns period, so a clock edge that never reaches the rail within a phase would pass.
     - low
     - The row's definition is the specification's and stays. The README gives the worst slew at a register clock pin of the routed block, read from OpenSTA.
     - README, Routed block.
   * - 24
     - The flow repairs setup and hold with the tt Liberty only, while the rows hold at tt and ss.
     - low
     - No change: the block bench times the routed block at both corners and each row holds at ss.
     - ``make checks`` (``python3 -m brenka.block_sta``) reads both corners' reports.
   * - 25
     - A node held only through a weak coupling device settles within 10 us at ss and 100 us at tt, so leakage read after 30 ns was off: brenka_dfsp_1's state CLK, !D, Q read 1373 pW at tt after 30 ns and 297 pW after 1 ms.
     - low
     - Leakage is read over the last 0.1 ms of a 1 ms transient, and a state whose supply current moved by more than 1% in the last half millisecond fails.
     - ``tests/test_flop.py`` fails a leakage run whose Q ends away from its level or whose supply sinks current; the drift check runs in every characterisation. The arcs check's leakage items pass at tt and ss.

Review of the brenka_dfdnu_1 circuit
------------------------------------

The circuit of brenka_dfdnu_1 changed from TRIGON's Schmitt-trigger leader and split-output follower to interlocked C-elements in both latches (``doc/dfdnu_study.rst``). One reviewer, given only the requirements of the circuit study and a plan of the changed circuit with its netlist of 60 devices (before the inverters da and db and the cut-off keeper of Q), worked cases through it on the kit's models with decks of the reviewer's own (no wiring, D driven by sg13g2_inv_1, CLK by sg13g2_inv_2, strikes with the bench's time constants). The reviewer struck every node in both directions, whatever its diffusion. Our bench and TRIGON pull a node with nMOS diffusion only toward VSS and push a node with pMOS diffusion only toward VDD, so two of the findings lie outside that model. The stopped-clock hold at the six corners, the falling-edge race up to 3.12 ns, the hold of D after the edge and the captures at tt, ss and 0.70 V held in the reviewer's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - At tt 0.70 V, with the cell holding 0 and CLK high, 100 fC on the pin D inside the cell lifted D 0.85 V above VDD. The pass devices MPP1 and MPP2 opened together, n12 and n12b rose to about 1.0 V, and Q flipped. 75 fC held.
     - high
     - D reaches gates only. Two more inverters make da from dna and db from dnb, and MPP1 and MPP2 write n12 and n12b from them, so one strike on an inverter output reaches one leader node (64 devices).
     - ``make study-dfdnu`` at 63ce97d struck da, db, dna and dnb as single nets at 1.2 V and 0.70 V, and no single strike flipped Q (doc/dfdnu_study.rst, Upsets). The bench never strikes a pin, and D now has no diffusion in the cell.
   * - 32
     - Both copies of one value in the leader, (n12, n12b) or (n11, n11b), struck together with CLK high at 1.2 V and 0.70 V, flip Q at 20 to 40 fC. A ring of four C-elements cannot restore two copies of the same value.
     - high
     - The pairs are protected by distance and declared in ``PROTECTED_PAIRS`` of ``brenka/catalog.py``. Each joins the two halves of the circuit, so the layout puts one half at each end of the cell.
     - ``make study-dfdnu`` at 63ce97d struck every sensitive pair at 1.2 V and 0.70 V, and every pair that flipped Q is one of the eleven protected pairs. The spacing is judged on the layout by row seu_spacing, which stays pending with the cell.
   * - 33
     - (m3, m4), the inputs of the output C-element, flip Q in every state, phase and supply, and with CLK high they turn the leader over through their pass devices. The reviewer also flipped Q by pulling the stack middles pu3 and pu4 below their level and by pushing pd3 and pd4 above it.
     - high
     - (m3, m4) is a protected pair. The middles' cases need a pMOS-only node pulled toward VSS or an nMOS-only node pushed toward VDD, which neither the bench nor TRIGON counts, so there is no fix for them.
     - As 32. In that run the bench found pu3, pu4, pd3 and pd4 sensitive in no state, because each sits at the rail toward which a strike on its diffusion would move it, so it struck none of them.
   * - 34
     - With CLK high a follower node stands for the leader node behind its pass device, so (n12, m2), (n12b, m1), (n11, m4) and (n11b, m3) are (n12, n12b) and (n11, n11b) again. At 0.70 V, n12 pulled to -0.93 V with CLK low opened T3 and pulled m1 below VSS.
     - high
     - These four pairs are protected as well, and each joins the two halves.
     - As 32.
   * - 35
     - (n11, n11b) pulled below VSS at 1.2 V with CLK low and the cell holding 0 opened MTM3 and T5, whose gates are at VSS, and m3 and m4 fell. 70 fC held and 100 fC flipped Q. (n12, n12b) does the same through T3 and T4.
     - high
     - The pairs are the protected pairs of 32. A transmission gate or a second series device in the follower's inputs would isolate it, at the price of a clock inverter or a longer write path, and was not taken.
     - As 32.
   * - 36
     - Pulling the keeper stack middles pk1 and pk2 down, or pushing nk1 and nk2 up, flips m1 and m2 together at 1.2 V with CLK low.
     - medium
     - None. pk1 and pk2 carry pMOS diffusion only and nk1 and nk2 nMOS only, so a strike moves them the other way.
     - In the same run the bench found pk1, pk2, nk1 and nk2 sensitive in no state, for the same reason as in 33, so it struck none of them.
   * - 37
     - (dna, dnb) pushed above VDD at 0.70 V with CLK high and the cell holding 1 opened MPP3 and MPP4, and n11 and n11b rose together.
     - medium
     - (dna, dnb) is a protected pair, and the study found (dna, n11b) and (dnb, n11) at 0.70 V as well. (da, db) did not flip Q.
     - As 32.

Review of the faster characterisation
-------------------------------------

Before the faster characterisation was put into the flow, one reviewer, given only the requirements and a plan of the method with its first results, and none of the source, worked cases through it with decks of the reviewer's own on the kit's models and our extracted cells. The method then stopped an arc's transient once the output had settled, primed each flip-flop circuit for 0.4 ns before taking its nodeset, and returned a constraint's passing end with no guard. The C V dv load correction, the probe windows, the hold probe that starts with D at the new level, and the 1.5 ns windows of the pin energies held in the reviewer's runs, and the search and a scan gave the same verdict for each offset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A slow input ramp goes on after the output has settled. In 175 of 392 transients (seven cells, both edges, all slews, the two lightest loads, tt and ss) the run stopped before the ramp ended. brenka_buf_1 falling at tt, 2.5074 ns and 1 fF, gave 14.59 fJ against 17.98 fJ over the former 20 ns window, and a pin capacitance of 2.20 against 3.40 fF.
     - high
     - A run stops only once the input has reached its rail as well, and a tail run with coarse steps adds what the edge draws after the first run (README, Characterisation).
     - ``tests/test_char.py`` (a run whose input is short of its rail needs a tail) and ``tests/test_char_reference.py`` at 0.6408 ns into 23.4 fF, against a single fine transient over the former windows. The accuracy table of the README, run of dde8ff1.
   * - 39
     - A node that floats after the edge keeps drawing supply current for several ns after the output has settled. brenka_a21oi_1 A1 rising at tt, 0.0186 ns and 1 fF, took 0.297 fJ where the output settled against 0.546 fJ over 20 ns, and came within 2% only 11.6 to 15.3 ns after the edge.
     - high
     - A run goes on until the supply lies within 1 nA of the new state's leakage, or for 1 ns after the ramp and then in a tail run with steps of up to 0.1 ns, until it does or 20 ns after the ramp. The leakage runs come first for that.
     - ``tests/test_char.py`` (supply just inside and just past 1 nA of leakage, either side). The accuracy table of the README.
   * - 40
     - At ss, 0.4 ns after D moved, the leader was still moving (ld 0.978 V, ldn 0.298 V), and an operating point from a nodeset taken then put Q at 1.08 V with the cell storing 0. The method's Q check then stops the run.
     - high
     - The priming run waits 2 ns after its last edge, and every node must lie still within 1% of the supply over the last 0.5 ns, or the run fails.
     - ``tests/test_session.py`` (a node still moving at the end of a priming run fails) and ``tests/test_flop.py`` (the operating point of a dynamic latch does not hold its level). Both corners of brenka_dfsp_1 characterised at dde8ff1.
   * - 41
     - With steps of 1 and 0.5 ps instead of the method's 3.1 ps, the hold of D rising moved from 84.68 to 85.09 ps at tt and from 141.60 to 142.07 ps at ss. An answer returned at the passing end with no guard may fail a check that simulates with finer steps.
     - medium
     - A search stops at a bracket of 1.3% or 1.3 ps and returns its passing end plus 0.5% or 0.5 ps, which keeps every answer within 1.8% or 1.8 ps of the least passing offset.
     - ``tests/test_flop.py`` (resolution and guard stay within 2% or 2 ps, and the guard is added) and the scan table of the README.
   * - 42
     - One probe transient of brenka_dfsp_1 took 0.077 to 0.199 s, and three copies (72 devices, about brenka_sdfdnu_1's size) 3.0 to 6.1 times as long. At 7 to 9.5 transients a search, the hardened flip-flops' 320 searches would take more than the 6 minutes on two cores by themselves.
     - medium
     - None yet. The README gives the projection from ``make char-dfdnu`` on brenka_dfdnu_1's schematic, and plan:budget:flop_search stays pending with it.
     - README, CI time.
