brenka_dfsp_1 circuit study
===========================

brenka_dfsp_1 is the library's adaptive-coupling flip-flop (ACFF), 22 devices in the form we sized here and 24 with the leader keepers that it now ships with (Stopped clock). It has a single clock phase and no local clock inverter, and uses sg13_lv_nmos and sg13_lv_pmos devices at L = 0.13 um only. We sized it on its schematic (``schematics/brenka_dfsp_1.cdl``) with ngspice and the kit's models, and ran it through a clocked capture-and-hold sequence and a falling-edge sweep.

The study found that the netlist as given cannot bring Q to 0 within the settling time at ss 1.08 V 125 C, and cannot hold Q at 0 with CLK stopped high at tt 0.70 V, at any size we ran within the row's limits. Tying the gates of the two clocked follower pull-ups (MPK1 and MPK2) to VSS instead of CLK cures both, keeps 22 devices and one clock phase, and passes every case of the study. The schematic takes this change, at the sizes below.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q = D sampled at the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - power and ground, also the wells

The input inverter (MNI, MPI) makes dn from D. While CLK is low the pMOS pass devices MPP1 and MPP2 write D and dn into the leader nodes ld and ldn. The leader inverters (MNA/MPA, MNB/MPB) drive ldx and ldnx, and the adaptive-coupling elements close the loop: AC1 (MNC1, MPC1, gate D) joins ldx to ldn, and AC2 (MNC2, MPC2, gate dn) joins ldnx to ld. Each element passes its strong level when D equals the stored value and its weak level when D differs, so the pass devices can overwrite the leader. While CLK is high the nMOS pass devices MNP1 and MNP2 copy ld and ldn into the follower nodes fd and fdn. The follower is a cross-coupled pair (MNE/MPE driving fdn, MNF/MPF driving fd) whose pull-ups run through MPK1 and MPK2, and the output inverter (MNQ, MPQ) drives Q from fdn.

Sizes
-----

Every width is on the 5 nm grid and at least 0.30 um. Inside the leader and follower there are two widths per device type (nMOS 0.30 and 0.42 um, pMOS 0.30 and 0.50 um), and no pair of devices that could share a column exceeds 0.92 um together. The sizes are the same for the given topology and for the changed one, so the change is a matter of two gate connections.

.. list-table::
   :header-rows: 1

   * - Devices
     - Width (um)
     - Reason
   * - MNI
     - 0.30
     - dn drives only the source of MPP2 and the gates of AC2
   * - MPI
     - 0.50
     - a falling D is written through dn rising, so MPI sets the setup time of a falling D. At 0.30 um that setup time is 491 ps at ss and 1.80 ns at 0.70 V, at 0.50 um 414 ps and 1.47 ns (changed topology, ``setup --corner ss --corner tt_0p70 --gate MPK1=VSS --gate MPK2=VSS --size MPI=0.30 --out build/dfsp_study/keepers_on_narrow_mpi`` against the run of the table below)
   * - MPP1, MPP2
     - 0.30
     - the coupling elements weaken the leader enough for the narrowest pass devices to write it at ss and 0.70 V, and the narrowest devices keep the CLK and D loads down. Wider pass devices gain nothing against the falling-edge race, which we did not find at any width (see below)
   * - MNA, MNB
     - 0.42
     - at a fast rising CLK edge the follower's old levels share charge with the leader nodes through the pass devices. With MNA, MNB, MNP1 and MNP2 at 0.30 um the capture of 1 after 0 failed at the 0.0186 ns slew at ff and fs 1.32 V 125 C (changed topology, ``falling --corner fs_hot --corner ff_hot --gate MPK1=VSS --gate MPK2=VSS --size MNA=0.30 --size MNB=0.30 --size MNP1=0.30 --size MNP2=0.30 --out build/dfsp_study/keepers_on_weak_leader``)
   * - MPA, MPB
     - 0.50
     - in series with the conducting pMOS of a coupling element, they hold the leader's high node while the follower's pull-down acts on it through a pass device
   * - MNC1, MNC2
     - 0.30
     - the nMOS of a coupling element passes the leader's low level in series with MNA or MNB, and the narrowest device suffices
   * - MPC1, MPC2
     - 0.50
     - the pMOS passes the leader's high level (the same duty as MPA and MPB). A pMOS that passes a 0 stops near its threshold, so its width barely resists the write
   * - MNP1, MNP2
     - 0.42
     - follower pass devices. At 0.30 um every case of the changed topology still passed, with CLK-to-Q up to 13 ps slower at tt and up to 21 ps slower at ss (command under open items). We keep 0.42 um for margin on the charge sharing at a fast CLK edge until the extracted cell is run
   * - MNE, MNF
     - 0.30
     - the follower's pull-downs must lose to the leader through a pass device. At 0.42 um the sequence captured no 1 at tt, ss or 0.70 V (changed topology, ``sequence falling --corner tt --corner ss --corner tt_0p70 --corner fs_hot --gate MPK1=VSS --gate MPK2=VSS --size MNE=0.42 --size MNF=0.42 --out build/dfsp_study/keepers_on_strong_follower``)
   * - MPE, MPF, MPK1, MPK2
     - 0.30
     - follower pull-ups. With MPK1 and MPK2 gated by VSS, two 0.30 um devices in series form a weak keeper that the leader overwrites through a pass device, also at sf
   * - MNQ, MPQ
     - 0.74, 1.12
     - output inverter at the sizes of brenka_inv_1, so Q drives like the kit's _1 cells

The CLK pin sees 2.04 um of gate in the given topology (MPP1, MPP2, MNP1, MNP2, MPK1, MPK2) and 1.44 um in the changed one.

The follower's high level
-------------------------

While CLK is high the given topology cuts both follower pull-ups, so the follower node that must rise is charged only through its nMOS pass device. With its gate at VDD that device stops conducting near VDD less the nMOS threshold (raised by the body effect), and at 0.70 V this level sits close to the switching point of the output inverter. Q then falls slowly or not at all until CLK falls and the pull-ups regenerate the follower. The same weak level makes CLK-to-Q of a falling Q about four times that of a rising Q at tt 1.20 V.

.. list-table::
   :header-rows: 1

   * - Netlist (sizes as above unless named)
     - Corner
     - Failing case
     - Command
   * - given topology
     - ss 1.08 V 125 C
     - Q at 48.0% of the supply off its rail 2 ns after the capture of 0 after 1
     - ``--out build/dfsp_study/given``
   * - given topology
     - tt 0.70 V 25 C
     - Q 97.2% off its rail 10 ns after the capture of 0 after 1, and 56.2% off after 50 ns with CLK stopped high and D at 1
     - ``--out build/dfsp_study/given``
   * - given topology, MNQ 0.885 um, MPQ 0.30 um (the most skewed output inverter the row allows)
     - tt 0.70 V 25 C
     - Q 93.9% off its rail 10 ns after the capture of 0 after 1, and 30.0% off after the 50 ns hold with CLK high
     - ``sequence --corner tt_0p70 --size MNQ=0.885 --size MPQ=0.30 --out build/dfsp_study/given_skewed_q``
   * - the same with MNP1 and MNP2 at 0.885 um
     - tt 0.70 V 25 C
     - the follower writes back into the leader and no capture of 1 succeeds
     - ``sequence --corner tt_0p70 --size MNQ=0.885 --size MPQ=0.30 --size MNP1=0.885 --size MNP2=0.885 --out build/dfsp_study/given_wide_pass``

Every command in this note is ``python3 -m benches.dfsp_study.study`` followed by the arguments shown, run from the repository's root. The limit is set by the threshold of the pass device, not by a width. The most skewed output inverter the row allows still leaves Q 30% off its rail, and wider pass devices break the capture.

The smallest change we found is to connect the gates of MPK1 and MPK2 to VSS. The follower is then a full static latch in both clock phases and the node that rises is pulled to VDD by its own pull-up. The write becomes ratioed, because the leader must overcome the pull-up chain through a pass device. The narrow MNE and MNF and the two 0.30 um pMOS in series allow it. Because the follower pull-ups no longer hang on CLK, the CLK load falls by 0.60 um of gate. We ran the changed netlist also at sf, which is the worst corner for a ratioed write by an nMOS against a pMOS, although sf is not a clock-edge corner (``sequence falling --add-corner sf_hot=sf,1.08,125 --add-corner sf_0p70=sf,0.7,25 --corner sf_hot --corner sf_0p70 --gate MPK1=VSS --gate MPK2=VSS --out build/dfsp_study/keepers_on_sf``). Both corners passed, with CLK-to-Q of 358.8 ps rising and 391.0 ps falling at sf 1.08 V 125 C, and 1.91 ns and 2.00 ns at sf 0.70 V 25 C.

Capture and hold
----------------

The sequence runs at tt 1.20 V 25 C, ss 1.08 V 125 C and tt 0.70 V 25 C with CLK and D edges of 0.0966 ns (20 to 80%) and 23.4 fF on Q. After a first capture of 0 it captures 1 after 0, holds the 1 for 50 ns with CLK stopped high and 50 ns with CLK stopped low, captures 0 after 1, holds the 0 in the same two ways, captures 1 after the held 0 and ends with a short cycle that captures 0 after 1. D toggles three or four times early in every hold and then stays opposite to Q, where the coupling elements are weakest, for at least 30 ns. Q is judged 2 ns after each capturing edge (10 ns at 0.70 V) and at the end of each hold, and must lie within 10% of the supply from its rail.

The setup time is the smallest lead of D over CLK (50% to 50%) at which Q reaches the new value with CLK-to-Q no more than 10% above its value with D well ahead. It is found for a rising and a falling D by three rounds of eight offsets in one transient each, to 3.5 ps at 1.08 and 1.20 V and 17.6 ps at 0.70 V. The table gives the larger of the two, which is always the falling D.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Captures and holds
     - CLK-to-Q rise (ps)
     - CLK-to-Q fall (ps)
     - Setup, rising D / falling D (ps)
   * - changed (MPK1, MPK2 at VSS)
     - tt 1.20 V 25 C
     - all pass, every hold ends 0.0% off its rail
     - 274.7
     - 298.7
     - 212.5 / 261.9
   * - changed
     - ss 1.08 V 125 C
     - all pass, every hold ends 0.0% off its rail
     - 425.8
     - 465.1
     - 311.3 / 413.6
   * - changed
     - tt 0.70 V 25 C
     - all pass, every hold ends 0.0% off its rail
     - 1542.6
     - 1716.8
     - 1027.3 / 1468.3
   * - given
     - tt 1.20 V 25 C
     - all pass, the captured 0 settles 4.6% off its rail
     - 253.8
     - 1033.6
     - 209.0 / 254.9
   * - given
     - ss 1.08 V 125 C
     - captures of 0 fail (48.0% off after 2 ns), the hold of 0 ends 0.1% off its rail
     - 407.0
     - none
     - no result, Q does not settle within 2 ns
   * - given
     - tt 0.70 V 25 C
     - captures of 0 and the hold of 0 with CLK high fail
     - 1601.9
     - none
     - no result

The runs were ``--gate MPK1=VSS --gate MPK2=VSS --out build/dfsp_study/keepers_on`` (352 s) and ``--out build/dfsp_study/given`` (303 s), both with two workers on a shared 8-core machine.

Falling clock edge
------------------

While CLK falls through the band between the nMOS threshold and VDD less the pMOS threshold, both sets of pass devices conduct, and new data could run through to Q. The sweep holds Q at a value it captured after the opposite value, sets D opposite to Q 2 ns (10 ns at 0.70 V) before CLK starts to fall, then lets CLK fall and rise again at the same slew. It runs every kit table slew (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns, 20 to 80%) for both stored values, one cell copy per slew and value in one transient per corner. A run is disturbed when Q moves more than 10% of the supply from its rail between the start of the falling edge and the start of the next rising edge, and it fails to capture when Q is not within 10% of D at the settling time after that rising edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Changed, disturbed and not captured
     - Changed, largest excursion
     - Given, disturbed and not captured
     - Given, largest excursion
   * - tt 1.20 V 25 C
     - 0, 0
     - 0.2% (0.0186 ns)
     - 0, 0
     - 1.1% (2.5074 ns)
   * - ss 1.08 V 125 C
     - 0, 0
     - 0.2% (0.0186 ns)
     - 0, 7
     - 3.5% (2.5074 ns)
   * - ff 1.32 V 125 C
     - 0, 0
     - 0.2% (0.0186 ns)
     - 0, 0
     - 0.6% (0.0186 ns)
   * - ff 1.32 V -40 C
     - 0, 0
     - 0.1% (0.0186 ns)
     - 0, 0
     - 0.7% (0.0186 ns)
   * - fs 1.32 V 125 C
     - 0, 0
     - 0.2% (0.0186 ns)
     - 0, 0
     - 0.4% (0.0186 ns)
   * - tt 0.70 V 25 C
     - 0, 0
     - 0.3% (0.0186 ns)
     - 7, 7
     - 90.3% (2.5074 ns)

The seven failures of the given topology at ss are its slow falling Q (0.40 to 0.53 V 2 ns after the rising edge), not a disturbance. At 0.70 V the given topology does not bring Q to 0 while CLK is high, so its runs with a stored 0 are invalid and count as disturbed. Apart from that case neither netlist shows a falling-edge disturbance at any slew or corner, and the largest excursions of the changed netlist, 0.3% of the supply or less, come at the fastest edge.

To see whether larger pass devices bring on the race, we widened MPP1 and MPP2 to 1.135 um and MNP1 and MNP2 to 0.885 um, the row's limits. The changed netlist then still had no disturbed run and no failed capture at any of the six corners (largest excursion 0.6%, ``falling --gate MPK1=VSS --gate MPK2=VSS --size MPP1=1.135 --size MPP2=1.135 --size MNP1=0.885 --size MNP2=0.885 --out build/dfsp_study/keepers_on_race_prone``), and so had the given topology at ff and fs 1.32 V 125 C (``falling --corner ff_hot --corner fs_hot`` with the same sizes, ``--out build/dfsp_study/given_race_prone``). The pass devices are therefore sized by the write at a fast rising edge and by the setup time, and on the schematic of the changed netlist the falling edge sets no limit on CLK max_transition up to 2.5074 ns. The clock-edge bench judges the extracted cell and gives the signed figures.

Stopped clock
-------------

The stopped-clock bench (``brenka/study/stopped.py``) holds the cell for 1 ms with CLK stopped high or low and D opposite the stored value, at the six clock-edge corners, and counts the runs in which Q or one of ld, ldn, fd and fdn ends more than 10% of the supply from its level. With CLK stopped high and D opposite, the leader's high node is held only through the nMOS of its coupling element, because the element's pMOS has D or dn at VDD on its gate, so it settles about an nMOS threshold below VDD. On the schematic (``python3 -m brenka.study.stopped --netlist schematics/brenka_dfsp_1.cdl --corner CORNER``, commit a721670) that is 5.96% of the supply at tt, 2.53% at ss, 3.01% at ff 1.32 V 125 C, 2.94% at fs 1.32 V 125 C and 3.35% at tt 0.70 V, and 15.19% at ff 1.32 V -40 C, where the threshold is highest. Both runs with CLK stopped high lose their level there, as on the extracted cell.

A pMOS keeper on each leader node, gated by the other leader node (MPKL1 from VDD to ld, gated by ldn, and MPKL2 to ldn, gated by ld, 0.30 um), pulls the high node to VDD. ``benches/dfsp_study/leader_keepers.cdl`` is the schematic with these two devices. At commit a721670 it lost no level at any of the six corners (the same command with ``--netlist benches/dfsp_study/leader_keepers.cdl``), and ``sequence setup falling --netlist benches/dfsp_study/leader_keepers.cdl --devices 24 --out build/dfsp_study/leader_keepers`` passed every capture, hold and falling-edge case (3 min 15 s with six workers). The keepers resist the write, so the setup time of a falling D grows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup, rising D / falling D, shipped schematic (ps)
     - Setup, rising D / falling D, with leader keepers (ps)
     - CLK-to-Q rise / fall, with leader keepers (ps)
   * - tt 1.20 V 25 C
     - 212.5 / 261.9
     - 212.5 / 276.0
     - 247.5 / 285.6
   * - ss 1.08 V 125 C
     - 311.3 / 413.6
     - 314.8 / 438.3
     - 380.7 / 441.5
   * - tt 0.70 V 25 C
     - 1027.3 / 1468.3
     - 1062.6 / 1609.3
     - 1337.2 / 1591.6

The cell ships with the keepers from commit bceca7f on, and the schematic holds them. They did not fit the old strips. Placed in the two empty pMOS slots between MPC2 and MPA and between MPC1 and MPI, the router found no channel for any of the 120 orders of the five trunk heights over CLK, D, dn, ld and ldn, each with every pair of heights for fd and fdn (a scratch search with the router of a721670, not kept in the project). The leader was therefore reordered as A, AC1, MPKL2, MPKL1, AC2, B and the input inverter, so that the two keepers share VDD between the leader's halves over two empty nMOS slots and each keeper's drain shares a column with the coupling element beside it. The track assignment search of the router (``brenka/route/assign.py``) then found a channel at its third routed candidate, with ld and fd at 1.13 um, ldn and fdn at 1.51, D at 1.89, dn at 2.27 and CLK at 2.655, and the cell is still 23 sites wide. On the extracted layout of 14b93fd, ``signoff sim signoff/clocking.toml stopped`` loses no level at any of the six corners, and every storage node and Q ends within 0.01% of its rail. The setup figures in the table above come from the schematic study. The Liberty of the cell with its keepers gives the figures of the extracted layout (README, brenka_dfsp_1).

Running the study
-----------------

``python3 -m benches.dfsp_study.study`` runs the three parts (``sequence``, ``setup``, ``falling``, or any of them named on the command line) on ``schematics/brenka_dfsp_1.cdl`` with two ngspice runs at a time, one thread each, and exits non-zero when a capture or hold fails or a part cannot finish. It reads the corners from the clock-edge limits and the ngspice options from the cells' sign-off file. ``--size DEVICE=WIDTH``, ``--gate DEVICE=NET`` and ``--add-corner NAME=PROCESS,VDD,TEMP`` change a copy of the netlist or the corner list for one run, and the schematic is never written. Each run leaves its decks, waveforms, ``report.txt`` and ``results.json`` under the folder given by ``--out``.

The kit's diode library has no fs or sf section, so these corners take the typical diode models. The cell holds no diode, so this changes nothing in the results.

Open items
----------

- The setup search and the sequence use the schematic only. The clock-edge bench and the characteriser repeat the figures on the extracted cell.
- MNP1 and MNP2 could go to 0.30 um for a smaller CLK load once the extracted cell shows margin at the 0.0186 ns slew (``sequence falling --corner tt --corner ss --corner tt_0p70 --corner fs_hot --corner ff_hot --gate MPK1=VSS --gate MPK2=VSS --size MNP1=0.30 --size MNP2=0.30 --out build/dfsp_study/keepers_on_narrow_pass``).
