brenka_dfdnu_1 circuit study
============================

brenka_dfdnu_1 is the hardened single-phase flip-flop of use case 2, reconstructed from the text of TRIGON (sections III.A and III.B), whose figures we do not have. This note records how far the reconstruction has come on its schematic. It is not finished. The draft netlist (``benches/dfdnu_study/draft.cdl``, 41 devices) captures both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V, but loses a stored 0 within a 1 ms stopped-clock hold at every corner we ran, so no strike, falling-edge or energy run has been made on it yet, and ``schematics/brenka_dfdnu_1.cdl`` does not exist.

Leader: the coupled Schmitt-trigger core
----------------------------------------

TRIGON names six sensitive leader nodes, n7 to n12, and lists for each held value the ones a strike can upset (section III.A). A node is sensitive at 1 only with nMOS diffusion and at 0 only with pMOS diffusion, so the lists fix the diffusion of every node:

.. list-table::
   :header-rows: 1

   * - Node
     - Sensitive while holding
     - Diffusion this implies
     - Part in our reconstruction
   * - n11, n12
     - 1 and 0
     - nMOS and pMOS
     - outputs of Schmitt inverters A and B
   * - n7, n9
     - 1 (n7), 0 (n9)
     - pMOS only
     - middle of the pMOS stack of A and of B
   * - n8, n10
     - 0 (n8), 1 (n10)
     - nMOS only
     - middle of the nMOS stack of A and of B

Two Schmitt-trigger inverters fit this exactly. Each has a stack of two pMOS from VDD to its output with a feedback pMOS from the stack's middle to VSS gated by the output, and a stack of two nMOS to VSS with a feedback nMOS from the middle to VDD gated by the output. A pMOS feedback device pulls its middle only to about one threshold above VSS, which is the "slightly higher than GND" gate level of T2 that section III.A gives for its high-threshold T1. We therefore read T1 as a feedback pMOS and give both feedback pMOS the high-threshold pMOS substitute (L = 0.35 um), and both feedback nMOS, their mirror, the high-threshold nMOS substitute (two devices of L = 0.13 um in series). The substitution table in ``brenka/catalog.py`` names T1 under the high-threshold pMOS and T6, which we read as an nMOS pass device of the follower, under the nMOS.

Each inverter's two stacks take one gate from the other inverter's output and one from a middle node of the other inverter. Section III.A drives the pMOS stack from the other pMOS middle, whose low level sits a threshold above VSS. In a scratch deck of the leader alone (not kept in the project), that coupling held the low output at 0.27 V at tt 0.70 V, because a stack gated by a level one threshold from its rail barely conducts at that supply. The draft crosses the coupling instead: the pMOS stack of A takes n12 and n10 (the other nMOS middle, a full 0 while it matters), and the nMOS stack takes n12 and n9. In the same scratch deck the crossed leader wrote and held full levels at tt 1.20 V and 0.70 V. The diffusion of every node, and so both lists of section III.A, stay as they were.

The ACFF embedding follows the count that the text gives, four pMOS pass devices and four adaptive-coupling elements. The pass devices write D into n12 and n9 and its complement into n11 and n7, which keeps n7 and n9 pMOS-only. The coupling elements cannot sit on n7 to n10 without adding the other diffusion type, so the draft puts them between each stack and its rail, gated by D for inverter A and by its complement for B. Each element then gives a full rail to the stack that holds the stored value while D agrees with it and only a threshold-degraded rail while D differs, which is the adaptive weakening of ACFF. This adds four rail nodes with both diffusion types that the paper does not list.

Follower: cut-off devices, split outputs and keepers
----------------------------------------------------

Section III.B gives the follower's nodes m1 to m5 and Q, the cut-off devices T3 and T4 that are off in the hold phase and feed the inputs of two split-output inverters, the low-threshold T4 and T5, and the high-threshold transmission gate T6, which keeps a flip of m5 from reaching Q. The draft follows it in part:

- T3 and T4 (nMOS, gate CLK) write n12 into m1 and m2 while CLK is high, and T5 (nMOS, gate CLK) writes n11 into m4. T4 and T5 take the low-threshold substitute (L = 0.22 um).
- m3 is pulled up through two pMOS in series gated by m1 and m2, and pulled down by a pMOS gated by m4, so it is pMOS-only and sensitive only while the cell holds 1, as section III.B lists. m4 is pulled down through two nMOS gated by m1 and m2 and pulled up by an nMOS gated by m3, so it is nMOS-only and sensitive only while the cell holds 0.
- Q is driven by a pMOS gated by m4 and an nMOS gated by m3, the node that reaches a full rail in the state where each device must conduct. The draft has no m5 and no T6 yet.
- m1 and m2 each have a pMOS keeper from VDD, gated by m4 and by m3. This is the departure that finding 26 of the Design review of the Brenka plan forces: with CLK stopped low every device on m1 and m2 is otherwise an off nMOS, which cannot hold a 1. The keepers give m1 and m2 pMOS diffusion, so they become sensitive while the cell holds 0 as well.

Runs so far
-----------

Every run below is ``python3 -m benches.dfdnu_study.sequence`` at commit 32a2281, with ``--netlist`` naming the file of the first column, which captures 0, 1, 1, 0, 0, 1, 1 at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V with CLK and D edges of 30 ps, 10 fF on Q and a half period of 10 ns times (1.2 V / vdd) squared, and reads Q just before each falling CLK edge. The two variants differ from the draft only in the keepers and in the output stage, whose pMOS is gated by m3 and nMOS by m4.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt 1.20 V
     - ss 1.08 V 125 C
     - tt 0.70 V
   * - ``draft.cdl``
     - all captures right
     - all captures right
     - all captures right
   * - ``clocked_keepers.cdl``, keepers in series with a pMOS gated by CLK, so they act only while CLK is low
     - all captures right
     - all captures right
     - every capture of 1 fails (Q at 0.13 to 0.59 V)
   * - ``plain_keepers.cdl``, inverter keepers of L = 1.0 um that act in both phases
     - every capture of 1 fails (Q at 0 V)
     - the first capture of 1 fails
     - every capture of 1 fails

With inverter keepers that act while CLK is high, the follower's old level reaches n12 through T3 and T4 at the rising edge. A scratch probe of ``plain_keepers.cdl`` at tt 1.20 V saw n12 fall from 1.20 V to 0.56 V within 0.2 ns of the edge and to 0.04 V within 1 ns, below the leader's switching point, so the leader flipped instead of the follower. Keepers that act only while CLK is low removed that at tt and ss, but at 0.70 V the split outputs then fail. m3 is pulled down only by a pMOS, so its low level stays near 0.4 V, about a pMOS threshold, and m1 and m2, written through nMOS devices to about 0.35 V, leave the pMOS stack above m3 partly on, so a pMOS output device gated by m3 barely conducts. Every node that is pulled toward one rail by a device of the other type has this threshold drop, which at 0.70 V is more than half the supply in SG13G2. The draft drives each output device from the node that reaches the full rail when it must conduct (the pMOS from m4, the nMOS from m3) and lets the pMOS keepers act in both phases, which lifts m1 to the full level while CLK is high once T5 has pulled m4 down.

A scratch run of ``brenka.study.stopped.hold`` on the draft, with a temporary catalog entry that names n11, n12, m1 and m2 as storage nodes, held every stored 1 but lost every stored 0 with D at 1. lost_levels was 2 at ss, ff 1.32 V 125 C, fs 1.32 V 125 C and tt 0.70 V, and 3 at tt, where n12 also ended 12.6% of the supply below VDD with CLK stopped high and D at 0. At ff 1.32 V -40 C ngspice stopped with a time step too small at 579 ns. With the cell holding 0, m4 sits about an nMOS threshold below VDD, so the pMOS keeper of m1, which m4 gates, is partly on and lifts m1 until the follower flips. With CLK stopped high the leader flips as well, because the adaptive coupling leaves its holding stacks on threshold-degraded rails while D differs. The keepers must therefore be gated by nodes with a full level, and the leader must hold its state on its rails while D differs, before any strike is worth running.

Two scratch runs (not kept in the project) point the next step. Without the coupling elements, with the stacks narrowed to 0.42 um (nMOS) and 0.50 um (pMOS) and the pass devices widened to 0.50 um, the leader alone wrote and held both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V. With that leader in the draft, the stopped-clock hold with CLK high kept its levels at ss, ff 1.32 V 125 C and fs 1.32 V 125 C, but the draft then captured no 0 at tt 0.70 V, and a stored 0 was still lost with CLK stopped low, through the keeper of m1 that m4's degraded level leaves partly on.

Open items
----------

- A follower whose keepers hold m1 and m2 at both levels for 1 ms at all six clocking corners, most likely with the both-type node m5 and T6 between it and Q as section III.B describes, and a leader that holds its state while D differs with CLK stopped high.
- The falling-edge race at every table slew with ``brenka.study.falling.edges``, the strikes at 100 fC of every node and pair that sections III.A and III.B list and then of every node and pair that ``brenka/study/upset.py`` finds sensitive, the cut-off device for the faults, the sizes and the site estimate, and the energy per cycle.
- ``schematics/brenka_dfdnu_1.cdl``, ``make study-dfdnu`` and the datasheet's section on the cell.
