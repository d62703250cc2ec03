Brenka datasheet (draft)
========================

Brenka cells sit on the kit's CoreSite row (0.48 um by 3.78 um) and abut sg13g2_stdcell. Every cell is built by the in-cell router from a recipe of sg13_lv_nmos and sg13_lv_pmos devices at L = 0.13 um, wired on poly and Metal1 only. Timing, power and leakage are in ``lib/`` at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Devices (width per device)
   * - brenka_inv_1
     - Y = !A
     - 3
     - 5.4432
     - 1 nMOS 0.74 um, 1 pMOS 1.12 um
   * - brenka_inv_2
     - Y = !A
     - 4
     - 7.2576
     - 2 nMOS 0.74 um, 2 pMOS 1.12 um in parallel
   * - brenka_buf_1
     - X = A
     - 4
     - 7.2576
     - two inverter stages, each 1 nMOS 0.74 um and 1 pMOS 1.12 um
   * - brenka_buf_2
     - X = A
     - 5
     - 9.072
     - input stage as brenka_inv_1, output stage as brenka_inv_2
   * - brenka_nand2_1
     - Y = !(A & B)
     - 4
     - 7.2576
     - 2 nMOS 0.74 um in series, 2 pMOS 1.12 um in parallel
   * - brenka_nand2_2
     - Y = !(A & B)
     - 6
     - 10.8864
     - two brenka_nand2_1 networks in parallel
   * - brenka_nor2_1
     - Y = !(A | B)
     - 4
     - 7.2576
     - 2 nMOS 0.74 um in parallel, 2 pMOS 1.12 um in series
   * - brenka_nor2_2
     - Y = !(A | B)
     - 6
     - 10.8864
     - two brenka_nor2_1 networks in parallel
   * - brenka_a21oi_1
     - Y = !((A1 & A2) | B1)
     - 5
     - 9.072
     - nMOS 0.74 um (A1 and A2 in series, B1 across), pMOS 1.12 um (A1 and A2 in parallel, B1 in series)
   * - brenka_a21oi_2
     - Y = !((A1 & A2) | B1)
     - 8
     - 14.5152
     - two brenka_a21oi_1 networks in parallel, which share the pMOS node between the A pair and B1
   * - brenka_tiehi
     - L_HI = 1
     - 3
     - 5.4432
     - pMOS 0.84 um driving L_HI, its gate held low by a diode-connected nMOS 0.42 um
   * - brenka_tielo
     - L_LO = 0
     - 3
     - 5.4432
     - nMOS 0.42 um driving L_LO, its gate held high by a diode-connected pMOS 0.84 um
   * - brenka_fill_1, _2, _4
     - none
     - 1, 2, 4
     - 1.8144, 3.6288, 7.2576
     - rails, taps and wells only

brenka_a21oi_2 is two brenka_a21oi_1 networks in parallel: 12 devices in 8 sites, with unbroken strips in the order B1 B1 A2 A1 A1 A2. Its input pins take 5.9 to 6.2 fF against brenka_a21oi_1's 2.9 to 3.3 fF (tt Liberty of 4796c9b). A2's two gates lie apart and are joined in Metal1, and the columns under the cell's long wires keep part of their contacts (README, Row template). The tie cells drive their output through a device, so a block never ties a gate straight to a rail.

Sizing for low supply
---------------------

We kept the kit's device widths for every cell (nMOS 0.74 um and pMOS 1.12 um per device in the logic cells). At 0.7 V on typical devices every cell holds its outputs at the rails in every input state, and each input switches its output within 2% of mid-supply, so a narrower or wider pMOS would not improve the balance. The table comes from ``python3 -m brenka.study.lowv_dc --vdd 0.7 --vdd 1.2`` on the extracted netlists of commit dda7942, and for brenka_a21oi_2 of commit 4796c9b. Output levels are the worst distance from the rail over all input states, and switching points are taken with the other inputs in their first sensitising state.

.. list-table::
   :header-rows: 1

   * - Cell
     - 0.7 V
     - 1.2 V
   * - brenka_inv_1, brenka_inv_2
     - at the rails, A switches at 0.52 vdd
     - at the rails, A switches at 0.50 vdd
   * - brenka_buf_1, brenka_buf_2
     - at the rails, A switches at 0.52 vdd
     - at the rails, A switches at 0.50 vdd
   * - brenka_nand2_1, brenka_nand2_2
     - at the rails, A and B switch at 0.52 vdd
     - at the rails, A and B switch at 0.51 vdd
   * - brenka_nor2_1, brenka_nor2_2
     - at the rails, A at 0.51 vdd, B at 0.52 vdd
     - at the rails, A at 0.50 vdd, B at 0.49 vdd
   * - brenka_a21oi_1
     - at the rails, A1, A2 and B1 at 0.52 vdd
     - at the rails, A1 at 0.51 vdd, A2 and B1 at 0.50 vdd
   * - brenka_a21oi_2
     - at the rails, A1, A2 and B1 at 0.52 vdd
     - at the rails, A1 at 0.51 vdd, A2 and B1 at 0.50 vdd
   * - brenka_tiehi, brenka_tielo
     - at the rails
     - at the rails

The low-voltage function bench of the specification drives every cell through its vectors on the extracted netlists (README, Low-voltage function). At commit b7caebe every cell works at tt from 0.9 V down to 0.4 V and at ss from 0.9 V down to 0.7 V, on nominal devices; with local mismatch brenka_dfsp_1 fails to store a 1 in some samples at tt 0.45 and 0.4 V.

brenka_dfsp_1
-------------

brenka_dfsp_1 is the single-phase adaptive-coupling flip-flop (Q = D at the rising edge of CLK, pins CLK, D and Q). Its schematic (``schematics/brenka_dfsp_1.cdl``) has 24 devices. The input inverter makes dn from D. While CLK is low the pMOS pass devices MPP1 and MPP2 write D and dn into the leader nodes ld and ldn, whose loop closes through two adaptive-coupling elements (AC1 with gate D, AC2 with gate dn), so the leader is weakest when D differs from the stored value. While CLK is high the nMOS pass devices MNP1 and MNP2 copy the leader into the follower nodes fd and fdn, and the output inverter drives Q from fdn. The follower's pull-ups run through MPK1 and MPK2, whose gates are held at VSS: with these gates on CLK, the follower's rising node was charged only through an nMOS pass device while CLK was high, and Q missed its rail at ss 1.08 V 125 C and at tt 0.70 V for every size the row allows. The keepers MPKL1 and MPKL2 pull the leader's high node to VDD, each gated by the other leader node.

.. list-table::
   :header-rows: 1

   * - Devices
     - Width (um)
     - Reason
   * - MNI, MPI
     - 0.30, 0.50
     - MPI sets the setup time of a falling D, which is written through dn rising
   * - MPP1, MPP2
     - 0.30
     - the coupling elements let the narrowest pass devices write the leader at ss and 0.70 V, and keep the CLK and D loads low
   * - MNA, MNB, MPA, MPB
     - 0.42, 0.50
     - the leader holds its nodes against charge sharing with the follower at the fastest CLK edge
   * - MNC1, MNC2, MPC1, MPC2
     - 0.30, 0.50
     - coupling elements, each in series with a leader inverter device
   * - MNP1, MNP2
     - 0.42
     - follower pass devices, with margin for the fastest CLK edge
   * - MNE, MNF, MPE, MPF, MPK1, MPK2
     - 0.30
     - the follower must lose to the leader through a pass device, so its pull-downs are narrow and its pull-ups are two devices in series
   * - MPKL1, MPKL2
     - 0.30
     - with CLK stopped high and D opposite the stored value, the coupling element's nMOS alone left the leader's high node 15% of the supply below VDD at ff 1.32 V -40 C; the keepers cost 5 to 10% of setup time
   * - MNQ, MPQ
     - 0.74, 1.12
     - output inverter at the sizes of brenka_inv_1

On the schematic the cell captures and holds both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V, with CLK-to-Q of 274.7 and 298.7 ps (rise and fall) at tt 1.20 V and the longest setup time, that of a falling D, of 261.9 ps (``make study-dfsp`` on the schematic of 40bffdb). A falling CLK at every table slew up to 2.5074 ns, with D opposite to Q, leaves Q unchanged at every corner of ``signoff/clocking.toml``, and the next rising edge captures D, so CLK max_transition is 2.5074 ns (``signoff sim signoff/clocking.toml falling --schematic -D slews=all``, commit 40bffdb). ``doc/dfsp_study.rst`` gives the runs behind every size and figure, and ``make study-dfsp`` repeats the study. On the extracted layout with the keepers (commit 906dd5b) the same bench finds no disturbed run and no failed capture at any of the six corners, with the largest move of Q 0.72% of the supply at tt 0.70 V, and the stopped-clock bench loses no level (``signoff run signoff/clocking.toml``).

The layout is 23 sites wide (11.04 by 3.78 um, 41.73 um2). D and CLK are Metal1 pieces at the cell's left end, D at y = 1.68 um with access points at x = 0.48 and 0.96 um and CLK at y = 2.52 um with points at x = 0.48, 0.96 and 1.44 um. Q is a strip over the output's pMOS column with points at (10.56, 2.52) and (10.56, 2.94). The cell uses Metal2 inside, which the LEF writes as obstructions. In the LEF of 14b93fd it blocks 15 of the 22 Metal2 tracks over the cell, so a block router must take vertical runs there to another layer or around the cell.

The Liberty of the layout with the keepers (commit 14b93fd, characterised at 086ddea) gives, at tt with slews of 0.0186 ns, a clock to Q of 157 ps rising and 211 ps falling into 1 fF, a setup of 283 ps for a stored 1 and 444 ps for a stored 0, a hold of 139 and 70 ps, and minimum pulse widths of 178 ps high and 371 ps low, each within 1.8% or 1.8 ps of the least passing offset. Setup and hold both grow with the slews, to 2.4 and 2.5 ns at 2.5074 ns, so a clock tree must keep its edges sharp and a block needs hold margin where its data paths are short. D presents 17 fF while CLK is low, because it writes the leader through MPP1, and CLK presents 3.8 fF. Leakage ranges from 200 to 269 pW over the eight levels of CLK, D and Q at tt. CLK's internal energy with D static at Q is about -3.3 fJ on the rising edge and +3.3 fJ on the falling edge at 0.0966 ns: the clock moves charge into the cell's supply and back, and its pin charge comes from the clock driver. On the energy bench at 100 MHz (README, Energy per cycle) it takes 6.17 fJ a cycle at 1.2 V and 2.21 fJ at 0.7 V with D static, 23 to 24% of sg13g2_dfrbp_1's, and 57.1 and 19.0 fJ with D changing every cycle 1 ns after CLK falls, 81 to 82% of the kit cell's.

brenka_dfdnu_1
--------------

brenka_dfdnu_1 is the hardened single-phase flip-flop (Q = D at the rising edge of CLK). It exists as a schematic with its circuit study (``schematics/brenka_dfdnu_1.cdl``, ``doc/dfdnu_study.rst``). It has no layout, LEF or Liberty yet, so it is not part of the library's views.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, D is stored at its rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 

The leader holds D and its complement in two copies each (n12, n12b and n11, n11b), interlocked by four C-elements, and is written through four pMOS pass devices while CLK is low, with an adaptive-coupling element on each pull-down rail. The follower holds two copies of each value too (m1, m2 and m3, m4), fed from the four leader nodes through nMOS pass devices while CLK is high. m3 and m4 are C-elements of m1 and m2, and m1 and m2 are kept by weak C-elements of m3 and m4. Q is a C-element of m3 and m4 with a weak keeper. The circuit departs from TRIGON's text in its leader, its follower and its output, for reasons that ``doc/dfdnu_study.rst`` gives with the runs behind them.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - MNIA, MPIA, MNIB, MPIB, MNDA, MPDA, MNDB, MPDB
     - 0.30, 0.50 / 0.13
     - an inverter for each leader node (dna, dnb, da, db), so that one strike on an inverter output reaches one leader node and D reaches gates only
   * - MPP1 to MPP4
     - 0.50 / 0.13
     - leader pass devices
   * - ML11, ML11B, ML12, ML12B (16 devices)
     - 0.80 / 0.13
     - the leader must win against the follower's old state, shared through four pass devices at the rising edge, which leaders of 0.30 and 0.50 um did not at 0.70 V
   * - MAC11, MAC11B, MAC12, MAC12B
     - nMOS 0.80, pMOS 0.30 / 0.13
     - adaptive-coupling elements, the nMOS as wide as the stack above it
   * - MT3, MTM3
     - 0.30 / 0.13
     - follower pass devices of m1 and m3
   * - MT4, MT5
     - 0.30 / 0.22
     - follower pass devices of m2 and m4, TRIGON's low-threshold T4 and T5 with the catalog's substitute
   * - MF3, MF4 (8 devices)
     - 0.30 / 0.20
     - follower C-elements, weak so that the follower loses to the leader at the rising edge
   * - MK1, MK2 (8 devices)
     - 0.30 / 0.26
     - keepers of m1 and m2, weaker than the C-elements that restore m3 and m4
   * - MQP1, MQP2, MQN1, MQN2
     - 1.12, 0.74 / 0.13
     - output C-element, each stack as wide as brenka_inv_1's devices
   * - MQIN, MQIP, MQKN, MQKP, MQKN3, MQKN4, MQKP3, MQKP4
     - 0.30 / 0.13, MQKN and MQKP 0.30 / 0.50
     - keeper of Q while m3 and m4 disagree, cut off while they agree

On the schematic (``make study-dfdnu`` at commit 63ce97d) the cell captures and holds both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V, holds every storage node and Q within 0.02% of the supply through a 1 ms stopped clock at the six corners of ``signoff/clocking.toml``, and passes the falling-edge race at every table slew up to 2.5074 ns at those corners, so its CLK max_transition is 2.5074 ns. No single strike of 100 fC flips Q at 1.2 V or 0.70 V, nor at 500 fC at 1.2 V. Q flips only when both nodes of one of these eleven pairs are struck together, which the layout must keep apart (``PROTECTED_PAIRS`` in ``brenka/catalog.py``): m1 and m2, m3 and m4, n11 and n11b, n12 and n12b, m1 and n12b, m2 and n12, m3 and n11b, m4 and n11, dna and dnb, dna and n11b, dnb and n11. The least critical charge of a protected pair is 10.9 fC (m1 and m2 at 1.2 V). With D toggling at 100 MHz the schematic takes 109.5 fJ a cycle at 1.2 V and 34.2 fJ at 0.70 V, 2.6 times brenka_dfsp_1's schematic, and 6.80 and 2.34 fJ with D static.

Departures from TRIGON's text, each with its run in ``doc/dfdnu_study.rst``:

- the leader is four interlocked C-elements, not two coupled Schmitt-trigger inverters, which failed the paper's single-node claims;
- the four adaptive-coupling elements sit on the leader's pull-down rails only;
- each leader node is written from an inverter of its own, and D reaches gates only;
- m3 and m4 are C-elements of m1 and m2 instead of split-output inverters;
- m1 and m2 are held by weak C-elements of m3 and m4, so that they hold both levels with CLK stopped;
- the cell has no m5 and no T6, and Q is a C-element of m3 and m4 with a keeper that is cut off while m3 and m4 agree;
- ten pairs besides m1 and m2 must be protected by distance.

Threshold substitutions
-----------------------

SG13G2 has one threshold for thin-oxide devices, so the high- and low-threshold devices of TRIGON (sections III.A and III.B) become sg13_lv devices of another length or stacks of minimum-length devices. No cell of this release uses them. The schematic of brenka_dfdnu_1 gives its follower pass devices MT4 and MT5, TRIGON's low-threshold T4 and T5, the low-threshold nMOS substitute, and has no counterpart of T1 or T6 (section brenka_dfdnu_1 below). The table is ``THRESHOLD_SUBSTITUTES`` in ``brenka/catalog.py``, and ``doc/threshold_study.rst`` gives the device study behind each choice. The paper does not give every device's type. We read T1 as a high-threshold pMOS that leaves the gate of T2 slightly above GND (section III.A), and T6 as an nMOS pass device of the follower, as the follower's pass devices of ACFF are.

.. list-table::
   :header-rows: 1

   * - Paper device
     - Flavour
     - Our device
     - W (um)
     - L (um)
     - In series
     - Reason
   * - T6
     - high, nMOS
     - sg13_lv_nmos
     - 0.30
     - 0.13
     - 2
     - a longer sg13_lv_nmos leaks more at every length (reverse short-channel effect), so only a stack of minimum-length devices lowers both currents
   * - T1
     - high, pMOS
     - sg13_lv_pmos
     - 0.30
     - 0.35
     - 1
     - a longer sg13_lv_pmos conducts less, and at this width its off current at ss drops below the plain device's only from L = 0.26 um, so L = 0.35 um keeps a 15% margin there
   * - T4, T5
     - low, nMOS
     - sg13_lv_nmos
     - 0.30
     - 0.22
     - 1
     - this length keeps the largest on-current gain over the plain device at the worse of tt and ss, and the device leaks more as well
   * - none
     - low, pMOS
     - none
     -
     -
     -
     - a longer sg13_lv_pmos conducts less and SG13G2 has one thin-oxide threshold, so no device conducts more than the plain pMOS

The threshold bench (``benches/threshold/threshold.sp``, written from the table) measures every substitute and the plain device of its type at W = 0.30 um and L = 0.13 um at 0.7 V. The on current is taken with gate and drain at the supply, and the off current with the gate off and the drain at the supply. A high-threshold substitute must carry less than the plain device in both, and a low-threshold one more, and spec row threshold_substitutes allows no substitute that fails this. The figures below come from ``signoff sim signoff/brenka.toml threshold`` at commit a337783, where the row was met at tt and ss (wrong_direction = 0 at both).

.. list-table::
   :header-rows: 1

   * - Substitute
     - Corner
     - On current, substitute / plain (uA)
     - Off current, substitute / plain (pA)
   * - T6, two nMOS 0.30/0.13
     - tt 25 C
     - 5.626 / 12.765
     - 1.1166 / 3.4999
   * - T1, pMOS 0.30/0.35
     - tt 25 C
     - 4.2035 / 7.6989
     - 2.0705 / 8.6769
   * - T4 and T5, nMOS 0.30/0.22
     - tt 25 C
     - 19.082 / 12.765
     - 13.517 / 3.4999
   * - T6, two nMOS 0.30/0.13
     - ss 125 C
     - 4.4402 / 10.071
     - 9.0356 / 26.944
   * - T1, pMOS 0.30/0.35
     - ss 125 C
     - 3.3575 / 6.0715
     - 61.465 / 72.464
   * - T4 and T5, nMOS 0.30/0.22
     - ss 125 C
     - 13.489 / 10.071
     - 164.55 / 26.944

The smallest margin is the off current of T1's substitute at ss, 15% below the plain device's. The low-threshold substitute gains 34% of on current at ss and 49% at tt, at the price of 6.1 and 3.9 times the plain device's leakage.

Layout notes
------------

- Input pins are vertical Metal1 strips 0.21 um wide on x = 0.48 i in the channel between the nMOS and pMOS rows, either from y = 1.115 to 1.825 or from 1.535 to 2.245, each with two Via1 points on one Metal2 track. Output pins are strips of the same width over an output column in a row.
- Where the router needs room for Metal1 over the diffusion, it keeps fewer contacts on a column (down to one), starting with the rail columns. brenka_nand2_2 and brenka_nor2_2 have one contact on every source and drain column, and the other cells keep one to three.
