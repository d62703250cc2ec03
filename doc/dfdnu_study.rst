brenka_dfdnu_1 circuit study
============================

brenka_dfdnu_1 is the hardened single-phase flip-flop of use case 2 (Q = D at the rising edge of CLK, pins CLK, D, Q, VDD and VSS). It started as a reconstruction of TRIGON from the text of its sections III.A and III.B, whose figures we do not have. The reading of the leader as two coupled Schmitt-trigger inverters failed the paper's own single-node claims on our schematic, and split-output nodes sit a threshold from a rail, so the schematic (``schematics/brenka_dfdnu_1.cdl``, 68 devices) keeps TRIGON's frame and replaces both latches' cores with interlocked C-elements. This note gives the circuit, every departure from the paper with the run that forced it, and the runs that show the schematic's function, stopped-clock hold, falling-edge race, upsets and energy. ``make study-dfdnu`` repeats every run below.

Circuit
-------

The leader is transparent while CLK is low and holds while CLK is high. The follower is the other way round.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - What it does
   * - Input inverters
     - MNIA, MPIA, MNIB, MPIB, MNDA, MPDA, MNDB, MPDB
     - make dna and dnb from D, and da from dna and db from dnb, so that D reaches gates only
   * - Leader pass devices
     - MPP1 to MPP4 (pMOS, gate CLK, 0.50 um)
     - write da into n12, db into n12b, dna into n11 and dnb into n11b
   * - Leader C-elements
     - ML11, ML11B, ML12, ML12B (0.80 um)
     - n11 = C(n12, n12b), n11b = C(n12b, n12), n12 = C(n11, n11b), n12b = C(n11b, n11), each pulling down to a rail of its own
   * - Adaptive coupling
     - MAC11, MAC11B, MAC12, MAC12B (nMOS 0.80 um, pMOS 0.30 um)
     - one element between each pull-down rail and VSS, gated by D for n11 and n11b, by dna for n12 and by dnb for n12b
   * - Follower pass devices
     - MT3, MT4, MT5, MTM3 (nMOS, gate CLK, 0.30 um)
     - copy n12 into m1, n12b into m2, n11b into m4 and n11 into m3
   * - Follower C-elements
     - MF3, MF4 (0.30 um, L = 0.20 um)
     - m3 = C(m1, m2) and m4 = C(m2, m1)
   * - Keepers of m1 and m2
     - MK1, MK2 (0.30 um, L = 0.26 um)
     - m1 = C(m3, m4) and m2 = C(m4, m3), weak
   * - Output
     - MQP1, MQP2, MQN1, MQN2 (1.12 and 0.74 um)
     - Q = C(m3, m4)
   * - Keeper of Q
     - MQIN, MQIP (0.30 um), MQKN, MQKP (0.30 um, L = 0.50 um), MQKN3, MQKN4, MQKP3, MQKP4 (0.30 um)
     - hold Q while m3 and m4 disagree, cut off while they agree

Every C-element is a stack of two pMOS from VDD and a stack of two nMOS to VSS (or to its rail), gated by the same two nodes, so its output follows its inputs while they agree and floats while they differ. A single upset node therefore never turns a C-element over. It only lets go of the C-element's output, and the node is rewritten by the C-elements that it feeds back through. The four leader nodes form such a ring, and so do the four follower nodes, each with two copies of D (n12 and n12b, m1 and m2) and two of its complement (n11 and n11b, m3 and m4).

An adaptive-coupling element conducts fully while D agrees with the value that its C-element holds and only down to a pMOS threshold above VSS while D differs. While CLK is low this weakens exactly the pull-downs that the pMOS pass devices must overcome to write a new 1. While CLK is high the follower's pass devices pass the full low level of m1 to m4 back into the leader's low nodes, so a weakened rail does not leave a leader node at a degraded level. The pull-ups of the leader go straight to VDD, so its high nodes stay at the rail whatever D does.

The follower's writes are differential. A new 1 arrives at m1 and m2 through nMOS devices, a threshold below VDD, but the same edge pulls m3 and m4 fully low, which switches the keepers of m1 and m2 to their pull-ups. A new 0 arrives at m1 and m2 fully and turns m3 and m4 high through their C-elements. The follower is sized weaker than the leader (narrow, longer devices), so that at the rising edge the follower's old state, shared through four pass devices, does not turn the leader over.

Departures from the paper
-------------------------

The frame of TRIGON stays: a single-phase leader and follower, four pMOS pass devices and four adaptive-coupling elements in the leader, nMOS pass devices that cut the follower off from the leader while it holds, low-threshold T4 and T5, and storage nodes whose copies restore each other. Within it the schematic departs from the paper as follows. Each departure names the run that forced it. The variants named below are kept in ``benches/dfdnu_study/`` and differ from the schematic only as stated.

- **Leader core.** The draft of commit 34454f7 read section III.A as two Schmitt-trigger inverters, each with a stack of two pMOS and two nMOS and a feedback device on each stack middle (n7 to n10), with T1 as the high-threshold feedback pMOS. With the follower of the schematic behind it (``schmitt_leader.cdl``), 24 single strikes flipped Q at 1.2 V, every one with CLK high on n11, n12 or a follower node joined to them, at 49 to 93 fC. A strike that lifts n12 above VDD turns on the stack device between n12 and its own stack middle n9, so one strike moves both nodes that gate the other inverter's pull-down. The schematic replaces the two inverters with four interlocked C-elements, in which no node drives both gates of another node's stack. Its nodes n11 and n12 keep the paper's names for the leader's two outputs, and n11b and n12b are their copies. Nothing in it plays the part of n7 to n10, T1 or T2, so those names are not used.
- **Adaptive coupling on pull-down rails only.** In the draft of commit 34454f7 the elements sat on the rails of both stacks, and with CLK stopped high and D opposite the stored value n12 ended 12.6% of the supply below VDD at tt, on the threshold-degraded pull-up rail. The schematic puts all four elements on the pull-down rails, where the follower's pass devices restore the full low level while CLK is high.
- **Four input inverters.** With one inverter feeding both complement nodes (``one_inverter.cdl``, commit fe1f9bc, ``python3 -m brenka.study.upset --cell brenka_dfdnu_1 --netlist benches/dfdnu_study/one_inverter.cdl --vdd 0.7``), a strike on its output dna with CLK high and the cell holding 1 lifted dna past VDD by more than a pMOS threshold, which opened the pass devices of n11 and n11b together, and Q flipped in 2 of 256 single cases. The design review (finding 31) found the same on the pin D, which fed both MPP1 and MPP2. Each leader node is now written from an inverter of its own (dna, dnb, and da and db behind them), and D reaches gates only.
- **Follower core.** Section III.B has split-output inverters, whose nodes m3 and m4 are each pulled toward one rail by a device of the other type and so sit a threshold from that rail. At 0.7 V that is more than half the supply, and in the draft the keeper that the degraded m4 gates lifted a stored 0 on m1 within 1 ms at every corner run (commit 34454f7). The schematic makes m3 and m4 C-elements of m1 and m2, with full levels, and feeds each of the four follower nodes from its own leader node.
- **Static m1 and m2.** Finding 26 of the Design review of the Brenka plan shows that m1 and m2 cannot hold a 1 with CLK stopped low on off nMOS devices alone, so each has a keeper. The keepers are C-elements of m3 and m4, which is the blocking-feedback idea that section III.B takes from its reference 13: one upset node among m3 and m4 switches a keeper off, and m1 and m2 keep their charge until m3 and m4 agree again. The paper's reliance on the subthreshold current of T4 and T5 for holding falls away, and m1 and m2 carry both diffusion types, so they are sensitive in both states.
- **No m5 and no T6.** Q is the output of a C-element of m3 and m4, which lets go of Q while m3 and m4 disagree. Without a keeper on Q (``no_q_keeper.cdl``, commit fe1f9bc, ``--pairs`` with the one pair m2 m3 at 1.2 V), striking m2 and m3 together left m3 and m4 apart and Q floating, and Q flipped by the bench's measure in 16 of 16 cases, at 13.3 fC at least. In one probed case Q ended at 1.39 V, 16% of the supply above VDD. A plain keeper (an inverter and a weak inverter back, L = 1.0 um) fought the output C-element at 0.70 V and left Q at 0.54 V when the energy bench sampled it, 4.5 ns after the edge (a scratch run not kept in the project). The keeper of the schematic runs through two parallel devices gated by m3 and m4 on each side, so it is cut off whenever m3 and m4 agree and never opposes the output C-element.
- **Threshold substitutes.** T4 and T5 take the low-threshold nMOS substitute of the catalog (L = 0.22 um), which ``benches.dfdnu_study.study sizes`` checks against the table. The circuit has no counterpart of T1 or T6, so the high-threshold substitutes are not used.
- **Protected pairs.** TRIGON protects one pair by distance, m1 and m2. Here every pair that one node of {dna, n11, n12, m1, m3} forms with its counterpart in {dnb, n11b, n12b, m2, m4} can flip Q, because a ring of four C-elements cannot restore two copies of the same value at once. While CLK is high a follower node stands for the leader node that its pass device joins, and an input inverter's output lifted past VDD opens the pass device behind it, so m1 with n12b, m2 with n12, m3 with n11b, m4 with n11, dna with dnb, dna with n11b and dnb with n11 are pairs too. The eleven pairs that the study found are ``PROTECTED_PAIRS`` in ``brenka/catalog.py``. Every one of them joins the two halves of the circuit, so a layout that puts one half at each end of the cell keeps all of them apart.
- **Design review.** One reviewer worked the changed circuit through with decks of the reviewer's own (Design review, section Review of the brenka_dfdnu_1 circuit). Its findings led to the inverters da and db and to the protected pairs, and two of them strike nodes in a direction that their diffusion does not allow.

Runs on the schematic
---------------------

Every figure below comes from ``python3 -m benches.dfdnu_study.study -j 7`` at commit 63ce97d, which ``make study-dfdnu`` runs. It took 48 minutes on seven worker processes of an eight-core machine, most of it in the upsets (40 minutes). The upset tables of that run were judged again with the protected pairs of the next commit (``python3 -m benches.dfdnu_study.study upsets --reuse``), which added (dna, n11b) and (dnb, n11) after the 0.70 V pairs.

Function
~~~~~~~~

``benches.dfdnu_study.sequence`` captures 0, 1, 1, 0, 0, 1, 1 with CLK and D edges of 30 ps, 10 fF on Q and a half period of 10 ns times (1.2 V / vdd) squared, and reads Q just before each falling CLK edge. Every capture is right at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V.

Stopped clock
~~~~~~~~~~~~~

``brenka.study.stopped`` stops CLK for 1 ms, high and low, with each stored value and D opposite it, at the six corners of ``signoff/clocking.toml``, and checks Q and the storage nodes n11, n11b, n12, n12b, m1, m2, m3 and m4 of ``STORAGE_NODES``. lost_levels is 0 at every corner, and no node ends more than 0.02% of the supply from its rail (m2 at ff 1.32 V 125 C with CLK stopped low).

Falling edge
~~~~~~~~~~~~

``brenka.study.falling`` lets CLK fall with D opposite Q at every table slew up to 2.5074 ns, then raises it at the same slew. No run disturbs Q and every rising edge captures, at all six corners, so CLK max_transition is 2.5074 ns, as for brenka_dfsp_1. The largest move of Q is at the 0.0186 ns slew with Q held at 1: 0.89% of the supply at tt, 1.07% at ss, 0.88% at ff 125 C, 0.74% at ff -40 C, 0.99% at fs and 1.42% at 0.70 V.

Upsets
~~~~~~

``brenka/study/upset.py`` strikes every sensitive net, and every pair of nets sensitive in the same state and phase, at 100 fC at 1.2 V and 0.70 V, with both stored values, both phases, D = 0 and D = 1, and again after a 1 ms stopped-clock hold. At 1.2 V each case is also struck at 500 fC and bisected where it flips. The half period of the bench is 8 ns at 1.2 V. It was 6 ns, too short for the Schmitt-trigger leader, whose stack middles settled 2.5 ns after CLK fell, and it stays at 8 ns for every cell. The schematic settles 0.81 ns after CLK falls at 1.2 V and 12.0 ns at 0.70 V, and its strikes land 4.0 and 20.2 ns before their edges.

No single strike flips Q at either supply, and at 1.2 V none does at 500 fC either. Every pair that flips is one of the eleven protected pairs:

.. list-table::
   :header-rows: 1

   * - Strikes
     - 1.2 V
     - 0.70 V
   * - Single nets
     - 288 cases, 0 flip, none at 500 fC
     - 288 cases, 0 flip
   * - Pairs
     - 2448 cases, 68 flip
     - 2448 cases, 80 flip
   * - Pairs outside ``PROTECTED_PAIRS``
     - 0 flip
     - 0 flip

The flipping pairs, with the least critical charge over the states at 1.2 V:

.. list-table::
   :header-rows: 1

   * - Pair
     - Cases that flip, 1.2 V / 0.70 V
     - Least critical charge at 1.2 V
     - Phases
   * - m1 + m2
     - 16 / 16
     - 10.9 fC
     - both
   * - m3 + m4
     - 16 / 16
     - 16.4 fC
     - both
   * - n11 + n11b
     - 8 / 10
     - 28.1 fC
     - mostly CLK high
   * - n12 + n12b
     - 8 / 8
     - 25.8 fC
     - mostly CLK high
   * - m1 + n12b, m2 + n12
     - 6 / 6 each
     - 47.7 fC
     - mostly CLK high
   * - m3 + n11b, m4 + n11
     - 4 / 6 each
     - 57.8 fC
     - CLK high
   * - dna + dnb
     - 0 / 2
     - above 500 fC
     - CLK high
   * - dna + n11b, dnb + n11
     - 0 / 2 each
     - above 500 fC
     - CLK high

``build/dfdnu_study/upsets/`` holds the bench's table of every case (node or pair, state and phase, flip at 100 fC, critical charge where it flips at 500 fC). TRIGON's claims, struck on the nodes that our circuit has, in the states and phases that sections III.A and III.B name, with D = 0 and D = 1 and after a stopped-clock hold:

.. list-table::
   :header-rows: 1

   * - Claim
     - Held value, phase
     - Section
     - Result
   * - n11, n12
     - 1 and 0, CLK high
     - III.A
     - no flip in 4 cases each at either supply, none at 500 fC
   * - m1, m2, m3, Q
     - 1, CLK low
     - III.B
     - no flip in 4 cases each at either supply, none at 500 fC
   * - m4, Q
     - 0, CLK low
     - III.B
     - no flip in 4 cases each at either supply, none at 500 fC
   * - m1 + m3, m2 + m3
     - 1, CLK low
     - III.B
     - no flip in 4 cases each at either supply, none at 500 fC
   * - m1 + Q, m2 + Q
     - 1, CLK low
     - IV.A
     - no flip in 4 cases each at either supply, none at 500 fC
   * - n7 to n10, m5 and every pair with them
     - 
     - III.A, III.B
     - no such node in our circuit

The paper struck 75 fC and reports no flip. Our circuit meets every claim that names a node it has, at 100 fC and both supplies. Claims on n7 to n10 and m5 have no counterpart. The paper's one protected pair, m1 and m2, is ours as well, at 10.9 fC the weakest, and it needs distance in the layout like the other ten.

Faults for the hardened cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cut-off devices of our follower are the keepers' series devices. ``tests/faults/dnu_cutoff_removed.patch`` deletes MK1N1, the device of m1's pull-down keeper that m4 gates, and joins its nets, and ``tests/faults/dnu_cutoff_held_on.patch`` ties its gate to VDD. Either way m1 is pulled down whenever m3 alone is high. The study runs the capture sequence at tt, ss and 0.70 V and strikes m2 and m3 together at 100 fC at 1.2 V on the intact schematic and on a copy with each patch:

- intact: every capture right, and m2 + m3 flips Q in none of 16 cases;
- dnu_cutoff_removed: every capture right, and m2 + m3 flips Q in 8 cases;
- dnu_cutoff_held_on: every capture right, and m2 + m3 flips Q in 8 cases.

The strike-free runs of the upset bench stay right on both copies. m2 + m3 is no protected pair, so on the drawn cell either fault will be caught by row seu_pairs.

Energy
~~~~~~

``benches/dfdnu_study/energy.py`` runs the energy bench's deck (README, Energy per cycle) on the schematics of brenka_dfdnu_1 and brenka_dfsp_1 at tt 25 C: 100 MHz, 4 warm-up and 16 counted cycles, CLK and D through sg13g2_buf_2, Q on four sg13g2_inv_1, every counted capture checked. In fJ a cycle:

.. list-table::
   :header-rows: 1

   * - Flip-flop
     - Supply
     - D static 0
     - D static 1
     - D toggling
   * - brenka_dfdnu_1
     - 1.2 V
     - 6.80
     - 6.80
     - 109.48
   * - brenka_dfdnu_1
     - 0.70 V
     - 2.34
     - 2.34
     - 34.22
   * - brenka_dfsp_1
     - 1.2 V
     - 2.98
     - 2.98
     - 41.98
   * - brenka_dfsp_1
     - 0.70 V
     - 1.06
     - 1.06
     - 13.41

With D toggling the hardened cell takes 2.6 times brenka_dfsp_1's energy at 1.2 V and 2.55 times at 0.70 V, and with D static 2.3 times, because its clock drives eight pass devices against brenka_dfsp_1's four. The schematics carry no wiring, so the extracted cells will take more. As a hand check, an ideal CLK source gave brenka_dfsp_1's schematic 2.31 fC a rise at 1.2 V (a separate deck on the schematic before its keepers, which touch no CLK gate), or 2.77 fJ of C V squared. The bench's static figure, 2.98 fJ, lies 7% above it, the margin that the README gives for the extracted cell against its Liberty.

Sizes and sites
~~~~~~~~~~~~~~~

Every device is 0.30 um wide or more and at most 0.80 um (nMOS) and 1.12 um (pMOS), within the row that brenka_dfsp_1 uses, which ``benches.dfdnu_study.study sizes`` checks. The 68 devices fall into 34 gate columns where an nMOS and a pMOS of the same gate share a column: 4 for the input inverters, 4 for the leader and follower pass devices (all gated by CLK), 8 for the leader C-elements, 4 for the coupling elements, 4 each for the follower C-elements and the keepers of m1 and m2, 2 for the output and 4 for the keeper of Q. brenka_dfsp_1 spends 20 slots (13 gate columns, 5 breaks and 2 pin slots) in 23 sites. At its rate of one break for every two or three columns, brenka_dfdnu_1 would take 34 columns, 11 to 17 breaks and 2 pin slots, 50 to 56 sites, and its longer devices (L from 0.20 to 0.50 um) add about 1.4 um, so about 53 to 59 sites against the area goal of 58 sites (105.2352 um2). The estimate counts columns and was not laid out. The halves that the protected pairs must keep apart and the routing of D and CLK to four and eight gates decide the real width.
