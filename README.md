# Brenka

Brenka is a standard-cell library for IHP SG13G2 aimed at logic that must keep working well below 1.2 V. Every cell is drawn by our own KLayout Python code: PCells in a `klayout.db` library named Brenka, and an in-cell router that assembles them from a recipe. The cells use the kit's CoreSite row and abut the kit's sg13g2_stdcell cells, so a block can mix both libraries.

This release holds the combinational central cells (brenka_inv, buf, nand2, nor2 and a21oi at _1 and _2), the single-phase flip-flop brenka_dfsp_1, the tie cells brenka_tiehi and brenka_tielo and the fill cells brenka_fill_1, _2 and _4, each with layout, LEF, Liberty at tt and ss, and Verilog. brenka_dfsp_1 also has its schematic, a circuit study and a clock-edge bench. A small routed block in `block/` keeps its registers on brenka_dfsp_1 and uses every row cell. The PCell library holds MOS, StackedMOS, InverterPair, ACElement, TransmissionGate and Pin. The hardened flip-flop brenka_dfdnu_1 has a schematic and its circuit study but no layout yet. The other flip-flops and the studies are open items in `signoff/pending`. `doc/datasheet.rst` is the draft datasheet.

## Commands

```
make          # cells, LEF, extracted netlists, Liberty, Verilog, the routed block and its OpenSTA reports into build/
make test     # pytest, then make, then signoff on signoff/brenka.toml, signoff/pcells.toml and signoff/clocking.toml, then make checks
```

`make study-dfsp` repeats the circuit study of brenka_dfsp_1 on its schematic (about six minutes on two cores), `make compare` characterises the kit's cells beside ours for the comparison with the kit (README, Comparison with the kit), and `make seu-compare` strikes brenka_dfsp_1 and sg13g2_dfrbp_1 (README, Upsets); `make test` runs none of them. After `make`, `python3 -m brenka.char.scan tt:setup:0:0:0` scans a flip-flop constraint in 2 ps steps around its Liberty value, `python3 -m brenka.char.accuracy --old DIR --new DIR` compares two characterisation runs, and `python3 -m benches.char_reference.reference CELL PIN CORNER I J` runs one table point in a single fine transient (README, Characterisation). `make study-dfdnu` repeats the circuit study of the hardened flip-flop brenka_dfdnu_1 on its schematic (`doc/dfdnu_study.rst`, 48 minutes on seven worker processes of an eight-core machine at commit 63ce97d, 40 of them in the upset strikes).

`make` installs the Python packages of `requirements.txt` when they are missing. The flow needs these tools on the path:

| tool | used for |
|---|---|
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` means signed off |
| KLayout (Python module `klayout`, and `klayout` for the PCell load test) | PCells, router, LEF writer |
| Magic, Netgen, ngspice | run by signoff for LVS, extraction and simulation |
| ngspice's shared library (`libngspice.so.0`) | the characteriser's transients, loaded once in each worker process |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, layer map, LEF, GDS and models |
| OpenSTA (`sta`) | the routed block's timing at tt and ss, and a unit test of the Liberty writer's output |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the routed block |
| GNU time (`/usr/bin/time`) | step times in the make log |

`signoff run signoff/brenka.toml` ends in `SIGNOFF OPEN` while `signoff/pending` holds rows, and CI prints that list and `tests/misses.txt` at the end of every run. signoff cannot judge the two pin-access rows and the block's three timing rows of the specification yet (their pending rows say why), so `make checks` holds the access count, the router log and OpenSTA's reports to those rows' bounds.

## Row template

The template is read from the kit. `python3 -m brenka.measure_template` prints the numbers below from the kit's files and exits non-zero if they differ from `brenka/tech.py`; `tests/test_template.py` runs the same comparison.

| item | value | source in the kit |
|---|---|---|
| row height, site width | 3.78 um, 0.48 um | cell LEF, SITE CoreSite |
| VSS rail | Metal1, y = -0.22 to 0.22 (0.44 um wide), full cell width | cell LEF, sg13g2_inv_1 PIN VSS |
| VDD rail | Metal1, y = 3.56 to 4.00 (0.44 um wide), full cell width | cell LEF, sg13g2_inv_1 PIN VDD |
| Metal1 and Metal3 tracks | horizontal, pitch 0.42 um, offset 0 | technology LEF |
| Metal2 tracks | vertical, pitch 0.48 um, offset 0 | technology LEF |
| Via1 | 0.19 um square, Metal1 enclosure 0.01 and 0.05 um | technology LEF, Via1_XX and ENCLOSURE BELOW |
| NWell | x = -0.24 to W + 0.24, y = 1.75 to 4.17 | GDS of sg13g2_inv_1 |
| pSD | x = -0.07 to W + 0.07, y = -0.18 to 0.18 (tap) and 1.76 to 3.60 (pMOS) | GDS of sg13g2_inv_1 |
| Activ taps | full width, y = -0.15 to 0.15 (p+) and 3.63 to 3.93 (n+) | GDS of sg13g2_inv_1 |
| tap contacts | 0.16 um, first at x = 0.16, pitch 0.48 | GDS of sg13g2_inv_1 |

W is the cell width, a whole number of sites. Design rules come from the kit's rule table (`sg13g2_tech.json`, key `techParams`) and layer numbers from its layer map (`sg13g2.lyp`), both read at run time.

Inside the cell the nMOS Activ starts at y = 0.59 and the pMOS Activ ends at y = 3.195, and gates and source or drain columns alternate on a 0.51 um pitch from x = 0.45. The router orders the devices along the row by Euler paths, places the pins, and connects each net on Metal1 with a maze search on a 0.015 um grid that keeps the Metal1 space to every other net. Where no gate order gives unbroken strips, both strips break once at the same place. Where a net cannot be routed it tries other gate orders and pin places, fewer contacts on a column, and at last one or two more sites. Once a cell routes, each column in turn takes back the contacts that its width allows where the cell still routes, so a cell whose contact mode trims every rail or signal column keeps fewer contacts only where its wiring needs the room. It reports a net that it still cannot route by name and writes no GDS.

The router lives in `brenka/route/`: `order.py` finds the device order, `place.py` places rows, pins, contacts and poly, `maze.py` searches Metal1 and Metal2, and `draw.py` turns the placed and routed cell into PCell instances and shapes. A sequential cell gives the order of each strip in its recipe, with `|` for an empty slot, and the router keeps it. Such strips may hold devices of unequal width, and a slot may carry one gate net in the nMOS row and another in the pMOS row, with the poly cut between two contacts. An nMOS and a pMOS in parallel on one slot are drawn as one ACElement (shared gate) or TransmissionGate (separate gates). A recipe that allows Metal2 lets a net that Metal1 cannot route climb through Via1 to Metal2, which stays 0.21 um clear of every pin's Metal2 landings and is written as OBS in the LEF. Every search is bounded by a count: 2,000 candidate orders and 200,000 steps for one strip, 300,000 expansions for one two-layer search, and a fixed number of pin places and net orders.

A hand-ordered recipe may also give the height of each long net's Metal1 trunk in the channel, the track assignment, and horizontal pin pieces, or name its long nets and leave both to the search in `brenka/route/assign.py`. The router then draws the channel itself before the maze routes what is left (`brenka/route/channel.py`). Gate contacts of a net sit on its trunk where the Activ allows, and otherwise at the nearest height it allows with a short jog. A column whose nMOS and pMOS carry the net is joined by a Metal2 strap between vias on its two contact stubs, and to the trunk by a Metal1 riser from either row where that keeps the space to every other net, else by a via. A contact column of one row rises to the trunk in Metal1 where it can, and through two vias and a Metal2 branch where another net is in the way. A column under another net's trunk gives up contacts from the channel side until its stub clears the trunk. Where two devices of unequal width share a column, the wider device's Activ steps back beside the narrower device's gate, to keep the GatPoly-to-Activ space. A gate contact in such strips keeps its 0.14 um from each device's own Activ, so a gate between two 0.30 um nMOS takes its contact on the trunk at 1.13 um, where the widest device beside a column would have moved it up to 1.23 um. Metal1 under a via on a stub is 0.23 by 0.40 um, so a stub joined only through Metal2 keeps the Metal1 minimum area.

The search gives each named net one of the channel's five trunk heights (1.13, 1.51, 1.89, 2.27 and 2.655 um) and each named input a pin piece at the cell's left end, from x = 0.3 um to 1.12 or 1.6 um, on a Metal2 access row (1.26, 1.68, 2.10 or 2.52 um) within 0.22 um of its trunk. It first screens assignments on rectangles. Each net's trunk runs over its columns and gate contacts, each gate contact sits at the height nearest its trunk that the Activ allows and jogs to it, and each pin piece jogs to its trunk, and all of this must keep the Metal1 space to every other net. Long nets take their heights first, and a branch ends at the first net that comes too close, so the screen looks at a small part of the 5^n assignments. Two nets whose trunks keep the space may share a height. The survivors are ranked by the length of their jogs, and the router tries them in that order until one routes. Both steps are bounded by counts, 20,000 screened candidates and 40 routed assignments.

brenka_dfsp_1 is the one cell built this way. The maze alone found no wiring for its strips: a Metal1 strap from an nMOS column to the pMOS column above leaves no room for a gate contact beside it, and five nets cross the middle of the leader. Its recipe names seven long nets (CLK, D, dn, ld, ldn, fd and fdn), and the build runs the search. On the strips of commit 14b93fd, with the leader keepers, it screens 1,059 candidates, 20 pass, and the third of them routes:

| net | trunk (um) | pin piece |
|---|---|---|
| CLK | 2.655 | x = 0.3 to 1.6 um, y = 2.52 um |
| dn | 2.27 | |
| D | 1.89 | x = 0.3 to 1.12 um, y = 1.68 um |
| ldn, fdn | 1.51 | |
| ld, fd | 1.13 | |

At commit 38fe3d3 `signoff run signoff/brenka.toml` passes lock, original, lef, rebuilt, liberty, pex, lvs, drc, abutment, routed, logic, arcs and faults, and ends in SIGNOFF OPEN on the pending rows of spec and goals. On the strips without the keepers (commit 34454f7) the search screens 1,174 candidates and the 11th of 20 routes. That is the assignment which a scratch search outside the project had found and which the cell shipped with, CLK at 2.655, D at 2.27, dn at 1.89, ld and fd at 1.51, ldn and fdn at 1.13 um, D's piece to 1.6 um at y = 2.10 and CLK's to 1.12 um at y = 2.52 (`tests/test_assign.py`).

brenka_a21oi_2 gives its strips as well, B1 B1 A2 A1 A1 A2 in both rows, with the contact count of each column (`cuts` in the recipe, a negative count sitting at the channel side) and A1's pin as a horizontal piece. In two a21oi_1 networks in parallel, no order of unbroken strips keeps the two gates of every input side by side, so one input's gates lie apart: here A2's, joined by a Metal1 wire over the bottom edge of the pMOS strip. The Y wire joins Y's nMOS columns over the top edge of the nMOS strip, and p1 joins its four pMOS columns above Y's contacts and below VDD's, so each column that a wire crosses keeps contacts only at its far end: 7 of the 10 nMOS contacts and 14 of the 21 pMOS contacts of full columns. With those counts given, the maze routes the rest; the Euler search with the contact modes and the give-back had found no wiring in 8 to 10 sites. The cell is 8 sites wide, as the kit's is.

Build times of the cells at commit 74483c1 (`python3 -m brenka.build`, each cell in its own process, four at a time on four otherwise idle cores of an 8-core machine), in seconds of wall time and of one core:

| cell | wall | core | cell | wall | core |
|---|---|---|---|---|---|
| brenka_inv_1 | 1.4 | 1.4 | brenka_nor2_2 | 18.7 | 18.6 |
| brenka_inv_2 | 2.0 | 1.9 | brenka_a21oi_1 | 6.7 | 6.4 |
| brenka_buf_1 | 7.6 | 7.2 | brenka_a21oi_2 | 1.6 | 1.7 |
| brenka_buf_2 | 6.6 | 6.5 | brenka_tiehi | 1.3 | 1.5 |
| brenka_nand2_1 | 2.6 | 2.7 | brenka_tielo | 1.2 | 1.4 |
| brenka_nand2_2 | 26.4 | 25.8 | brenka_fill_1, _2, _4 | 0.6 to 0.8 | 0.7 to 0.8 |
| brenka_nor2_1 | 3.0 | 3.2 | brenka_dfsp_1 | 2.4 | 2.5 |

The 16 cells take 83 s of one core, 5.2 s a cell on average, against a budget of 15 s. brenka_dfsp_1 with its keepers runs the track assignment search in its build: at commit 6567f48 it took 4.7 to 5.4 s of wall time and 4.5 to 5.1 s of one core in three runs, against 3.0 to 3.5 s and 2.9 to 3.2 s for the cell of 34454f7 run beside it, on a machine that other jobs kept busy. That adds about 2 s to the total and keeps the average near 5.3 s. Giving contacts back (README, Row template) runs in the cells whose order the router finds; brenka_a21oi_2 and brenka_dfsp_1 give their strips and keep the contacts their recipes give. The built GDS of every cell was compared layer by layer with the one of 58b7236 by an XOR in KLayout at 49fe040: brenka_buf_2, brenka_nand2_2 and brenka_nor2_2 differ only on Cont and Metal1, where they gain 3, 10 and 9 contacts, brenka_a21oi_2 differed there too before it was redrawn, and the other eleven are equal.

## Pin access

A Metal2 access point of a pin is a Via1 centre on (0.48 i, 0.42 j) whose Via1 and Metal1 enclosure (0.01 um on two opposite sides, 0.05 um on the other two) fit inside the pin's Metal1, with its Metal2 landing 0.21 um clear of every Metal2 obstruction. Only brenka_dfsp_1 has Metal2, so the landing condition matters only there. A strip 0.21 um wide takes a Via1 (0.19 um) with 0.01 um at the sides, so its centre must lie on the strip's centre line, and it needs 0.145 um of strip above and below the centre.

Input pins are strips from y = 1.115 to 1.825 (points at 1.26 and 1.68) or from 1.535 to 2.245 (points at 1.68 and 2.10) in the channel. Output pins are strips over an output column, in the pMOS row (points at 2.52 and 2.94) or in the nMOS row (points at 0.84 and 1.26). `python3 -m brenka.access --lef-dir build/lef` counts the points of every signal pin from the LEF, with the Metal2 landing (0.20 by 0.72 um) kept 0.21 um from every Metal2 obstruction, and prints the least count, the least count of tracks and the cells with a pin below two. The table below is its output for `lef/` at commit 731e1fd, with the rows of brenka_a21oi_2 from `lef/` at 4796c9b. Every pin of the combinational cells but brenka_a21oi_2's A1 has two points on one Metal2 track, so the stretch goal of two tracks is not met. A1 of brenka_a21oi_2 is a horizontal piece in the channel at y = 1.68 um, because A2's wire passes above A1's gates and the Y wire below them, and its two points lie on the tracks at x = 2.40 and 2.88 um.

| cell | pin | points (x, y) in um | count |
|---|---|---|---|
| brenka_a21oi_1 | A1 | (1.44, 1.26), (1.44, 1.68) | 2 |
| brenka_a21oi_1 | A2 | (1.92, 1.26), (1.92, 1.68) | 2 |
| brenka_a21oi_1 | B1 | (0.96, 1.68), (0.96, 2.1) | 2 |
| brenka_a21oi_1 | Y | (0.48, 2.52), (0.48, 2.94) | 2 |
| brenka_a21oi_2 | A1 | (2.4, 1.68), (2.88, 1.68) | 2 |
| brenka_a21oi_2 | A2 | (3.36, 1.26), (3.36, 1.68) | 2 |
| brenka_a21oi_2 | B1 | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_a21oi_2 | Y | (0.96, 0.84), (0.96, 1.26) | 2 |
| brenka_buf_1 | A | (0.48, 1.68), (0.48, 2.1) | 2 |
| brenka_buf_1 | X | (1.44, 2.52), (1.44, 2.94) | 2 |
| brenka_buf_2 | A | (0.48, 1.68), (0.48, 2.1) | 2 |
| brenka_buf_2 | X | (1.44, 2.52), (1.44, 2.94) | 2 |
| brenka_inv_1 | A | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_inv_1 | Y | (0.96, 2.52), (0.96, 2.94) | 2 |
| brenka_inv_2 | A | (1.44, 1.26), (1.44, 1.68) | 2 |
| brenka_inv_2 | Y | (0.96, 2.52), (0.96, 2.94) | 2 |
| brenka_nand2_1 | A | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_nand2_1 | B | (1.44, 1.26), (1.44, 1.68) | 2 |
| brenka_nand2_1 | Y | (0.96, 2.52), (0.96, 2.94) | 2 |
| brenka_nand2_2 | A | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_nand2_2 | B | (2.4, 1.68), (2.4, 2.1) | 2 |
| brenka_nand2_2 | Y | (0.96, 2.52), (0.96, 2.94) | 2 |
| brenka_nor2_1 | A | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_nor2_1 | B | (1.44, 1.26), (1.44, 1.68) | 2 |
| brenka_nor2_1 | Y | (0.96, 0.84), (0.96, 1.26) | 2 |
| brenka_nor2_2 | A | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_nor2_2 | B | (2.4, 1.26), (2.4, 1.68) | 2 |
| brenka_nor2_2 | Y | (0.96, 0.84), (0.96, 1.26) | 2 |
| brenka_tiehi | L_HI | (0.96, 1.26), (0.96, 1.68) | 2 |
| brenka_tielo | L_LO | (0.96, 0.84), (0.96, 1.26) | 2 |
| brenka_dfsp_1 | CLK | (0.48, 2.52), (0.96, 2.52), (1.44, 2.52) | 3 |
| brenka_dfsp_1 | D | (0.48, 1.68), (0.96, 1.68) | 2 |
| brenka_dfsp_1 | Q | (10.56, 2.52), (10.56, 2.94) | 2 |

The rows of brenka_dfsp_1 come from `build/lef` at 14b93fd. Its D and CLK pins are horizontal pieces at the cell's left end, at y = 1.68 and 2.52 um, each the end of its net's trunk. CLK takes the longer piece, so it has a third point at x = 1.44 um. The cell's Metal2 straps and branches, written as obstructions, block 15 of the 22 Metal2 tracks over it, every track from x = 1.92 to 8.16 um and the one at 9.60 um.

The kit's sg13g2_inv_1 pin A (x 0.31 to 0.625, y 1.52 to 1.85) holds one point, at (0.48, 1.68). Over the kit's whole cell LEF, `python3 -m brenka.access --kit` finds 38 signal pins with no point, 169 with one, 33 with two and 43 with three or more.

## Routed block

`block/` holds a small design in `brenka_block.v`: an 8-bit CRC register that takes one byte a cycle, a 16-bit LFSR register that steps twice a cycle, both loaded from inputs and without reset, and a structural section with one instance of every row cell. `block/constraint.sdc` clocks it at 4 ns with 0.8 ns of input and output delay. `make block` copies the ihp-sg13g2 platform of OpenROAD-flow-scripts into `build/platform`, replaces its `config.mk` with `block/platform.mk` (our site LEF, cell LEFs, tt Liberty, GDS, fill and tie cells, tracks as in the technology LEF) and runs the flow from Yosys to the final GDS. The core starts at (4.8, 4.2) um on the 0.48 by 0.42 um grid, `block/keep.tcl` makes the structural instances dont_touch, clock tree synthesis takes brenka_buf_2 and brenka_buf_1, and `block/pdn.tcl` uses Metal1 followpins under Metal4 straps because the block is too small for the platform's TopMetal ring. `make block-sta` then runs `block/sta.tcl` in OpenSTA on the final netlist and SPEF with our Liberty at tt and at ss. The SPEF comes from OpenROAD's extraction with the platform's rules, one corner for both.

In the build of commit 74483c1 the final netlist holds 315 Brenka cells and 336 fill cells. Its 24 registers and the structural instance are brenka_dfsp_1, and the clock tree is three brenka_buf_2. Repair found no setup or hold violation. signoff's routed check passed, and the detailed router reported no pin without an access point (`python3 -m brenka.route_log`). OpenSTA's reports, read by `python3 -m brenka.block_sta`, give:

| corner | worst setup slack | worst hold slack | register clock pins over CLK max_transition | worst register clock slew |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 1.946 ns | 0.212 ns | 0 | 0.164 ns |
| ss, 1.08 V, 125 C | 1.247 ns | 0.275 ns | 0 | 0.251 ns |

`block/picture.py` drew the picture below from the final GDS.

![routed block](doc/brenka_block.png)

## Using Brenka in your own design

Brenka's cells use the kit's CoreSite rows, so a design can keep the ihp-sg13g2 platform of OpenROAD-flow-scripts and add Brenka's views beside sg13g2_stdcell. We tried this on the platform's gcd design, from synthesis through `make drc` on two cores, with OpenROAD 26Q2 and Yosys 0.69. The Brenka views were those built shortly before commit 74483c1, whose minimum pulse widths took only a stored 1. The design's `config.mk` takes these lines, where `<cell>` stands for every Brenka cell but the fill cells:

| variable | value | why |
|---|---|---|
| ADDITIONAL_LEFS | `lef/brenka_<cell>.lef` | Brenka's macros use the kit's CoreSite, so `lef/brenka_site.lef` is not needed (OpenROAD drops its CoreSite as a duplicate) |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | `lib/brenka_tt_1p20V_25C.lib`, `lib/brenka_ss_1p08V_125C.lib` | the platform builds its Liberty list from these and never from ADDITIONAL_LIBS; with ADDITIONAL_LIBS, Yosys found no Brenka cell |
| ADDITIONAL_GDS | `build/gds/brenka_<cell>.gds` | merged into 6_final.gds; without it the merge fails on cells with no GDS |
| DONT_USE_CELLS | `sg13g2_<function>` for inv_1, inv_2, buf_1, buf_2, nand2_1, nand2_2, nor2_1, nor2_2, a21oi_1, a21oi_2, tiehi and tielo | synthesis and repair then take Brenka's cell for these functions |
| TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT, MIN_BUF_CELL_AND_PORTS | `brenka_tiehi L_HI`, `brenka_tielo L_LO`, `brenka_buf_1 A X` | as `override export`, because the platform sets them after the design's config is read |
| BUFFER_PORTS_ARGS | `-buffer_cell brenka_buf_1` | Brenka's footprints (`brenka_buf` and so on) differ from the kit's, so no buffer footprint has a majority and port buffering otherwise takes sg13g2_dlygate4sd3_1 |
| CTS_BUF_LIST | `brenka_buf_1 brenka_buf_2` | otherwise the clock tree is built from sg13g2_buf_8 and sg13g2_buf_16 |
| MAKE_TRACKS | a script with Metal1, 3 and 5 at 0.42 um in y, Metal2 and 4 at 0.48 um in x, offset 0 (as `block/make_tracks.tcl`) | the platform's own script lays the two pitches the other way round from the technology LEF |

Brenka's access points lie on 0.48 um in x and 0.42 um in y from the cell origin. The floorplan snapped gcd's core origin onto that grid from a CORE_MARGIN of 16.8 and of 17.5 um, and a design that gives CORE_AREA should keep its origin on multiples of 0.48 and 0.42 um. With the technology LEF's tracks all 389 preferred access points of Brenka pins in the routed gcd lay on a Metal1 and a Metal2 track. With the platform's track script every pin still had an access point, but only 58 of 289 points lay on both tracks and detailed routing took twice the time.

Because Brenka's Liberty holds brenka_dfsp_1, a design that reads it must also add that cell's LEF and GDS, or list brenka_dfsp_1 in DONT_USE_CELLS to keep the kit's flip-flops; with neither, the flow stops at 1_synth.odb (ORD-2013). Yosys then mapped all 35 registers of gcd onto brenka_dfsp_1 with no kit flip-flop made dont_use. gcd's synchronous reset and enables became logic on D, as they do with sg13g2_dfrbpq_1. Clock tree synthesis still adds dummy loads, two of them kit inverters, unless CTS_ARGS passes `-dont_use_dummy_load`.

| gcd at a 2.8 ns clock | kit cells only | with Brenka and CTS_BUF_LIST |
|---|---|---|
| cells in 6_final.v, Brenka / kit | 0 / 399 | 183 / 197 |
| flip-flops | 35 sg13g2_dfrbpq_1 | 35 brenka_dfsp_1 |
| clock buffers | 9 sg13g2_buf_8 | 5 brenka_buf_2 |
| worst setup / hold slack | 0.541 / 0.299 ns | 0.327 / 0.216 ns |
| hold buffers, pins without access point | 0, 0 | 0, 0 |
| `make drc` results | 9 | 8 |

The kit cells that remain are functions Brenka has not, among them mux2, xor2 and o21ai. The DRC results of both runs are the global density and fill coverage rules, and the kit-only run has one Metal1 space error besides. The flow's `make lvs` was not run, because it fails as installed.

## brenka_dfsp_1

brenka_dfsp_1 is 23 sites wide (11.04 by 3.78 um, 41.73 um2 against the goal of 48.99 um2), builds in about 5 s (README, Row template) and holds 24 devices, the 22 of the adaptive-coupling flip-flop and two pMOS keepers on the leader nodes (README, Stopped clock). Its strips, from the left: two empty slots for the D and CLK pins, the leader inverter A and coupling element AC1, the keepers MPKL2 and MPKL1 in the pMOS strip over two empty nMOS slots, coupling element AC2 and the leader inverter B, the input inverter, the two clocked pass pairs, the follower and the output inverter. The keepers share VDD between the two halves of the leader, and each keeper's drain shares its leader node's column with the coupling element beside it. The D and CLK pins are horizontal Metal1 pieces at the left end, and Q is a strip over the output's pMOS column. Twelve columns carry Metal2 (README, Pin access).

It has a schematic with its circuit study (`doc/dfsp_study.rst`, `make study-dfsp`). On the schematic it captures and holds both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V. `signoff/clocking.toml` runs the clock-edge bench (`brenka/study/falling.py`) on the cell's extracted netlist at tt, ss, ff 1.32 V at 125 C and -40 C, fs 1.32 V at 125 C and tt 0.70 V. It lets CLK fall with D opposite to Q at every kit table slew up to the CLK max_transition of `brenka/catalog.py`, 2.5074 ns, and then raises CLK at the same slew. At 906dd5b, with the keepers, no run disturbs Q and every rising edge captures D at every corner, so both rows of the bench pass (`signoff run signoff/clocking.toml`, SIGNOFF PASS). The largest move of Q is at the 0.0186 ns slew with Q held at 1: 0.31% of the supply at tt, 0.41% at ss, 0.28% at ff 125 C, 0.23% at ff -40 C, 0.32% at fs and 0.72% at 0.70 V (0.33, 0.44, 0.29, 0.25, 0.35 and 0.74% at b7c259f, before the keepers). On the schematic of 40bffdb the bench found 0.55% at tt, and the circuit study's own sweep, a separate deck and driver, 0.2% (`signoff sim signoff/clocking.toml falling --schematic -D slews=all` and `make study-dfsp`). The datasheet gives the device sizes and their reasons.

Its Liberty, from the characterisation of commit 086ddea on the layout of commit 14b93fd, with the keepers (README, Characterisation), gives at tt, with the figures of the former characteriser's run of e85c307 on the same layout in parentheses:

| figure | at slews of 0.0186 ns | at slews of 2.5074 ns |
|---|---|---|
| clock to Q, rise / fall, 1 fF | 157 / 211 ps (157 / 211) | 1206 / 1299 ps (1204 / 1299) |
| setup, stored 1 / stored 0 | 283 / 444 ps (292 / 494) | 2433 / 1496 ps (2468 / 1500) |
| hold, stored 1 / stored 0 | 139 / 70 ps (140 / 71) | 2452 / 927 ps (2583 / 932) |
| minimum pulse width, high / low | 178 / 371 ps (195 / 373) | 2096 / 1469 ps (2217 / 1497) |

The former searches stopped at a bracket of a tenth of the answer and returned its passing end plus 2 ps, so their constraints lay up to 12% above the least passing offset (the setup of a stored 0 by 52 ps). The searches of 086ddea return the least passing offset within 1.8% or 1.8 ps, which a 2 ps scan confirms at six points (README, Characterisation). Setup and hold both grow with the slews, so the window in which D must be still is about 0.6 ns wide at sharp edges and about 5 ns at 2.5074 ns. Both pass pairs of a single-phase flip-flop without a local clock inverter conduct in part while a slow CLK edge crosses mid-supply, which would account for this; no separate run isolated it. With the keepers the entries of the two setup tables moved by -9 to +14% against the run of 74483c1, every hold entry of a stored 1 shrank, and the hold of a stored 0 at slow edges fell to less than half, which fits a leader that now resists a D that moves after the edge. D loads its driver with 17 fF while CLK is low, because it writes the leader through MPP1, against 3.8 fF for CLK. At ss the setup of a stored 0 at 0.0186 ns is 743 ps (754 ps from the former characteriser), because the pMOS pass devices pull the leader down slowly. The figures of the other sections that name an earlier commit (energy, upsets and the routed block) come from the cell before its keepers and were not run again. In the routed block of this tree both rows of slack still meet at a 4 ns clock with no hold buffer, with 1.158 ns of setup slack and 0.231 ns of hold slack at tt (`make block-sta checks`, README, Routed block).

## brenka_dfdnu_1

brenka_dfdnu_1 is the hardened single-phase flip-flop of use case 2. It exists as a schematic (`schematics/brenka_dfdnu_1.cdl`, 68 devices) with its circuit study (`doc/dfdnu_study.rst`), and has no layout, LEF or Liberty yet. Its leader and its follower each hold two copies of D and two of its complement, interlocked by C-elements, so that an upset of any one node is corrected. `PROTECTED_PAIRS` in `brenka/catalog.py` lists the eleven node pairs whose joint upset flips Q. Each pair joins the two halves of the circuit, so the layout must put the halves apart. The datasheet gives its devices and its departures from TRIGON. `make char-dfdnu` characterises it on its schematic to time its searches before the layout exists (README, CI time).

`make study-dfdnu` at commit 63ce97d (its upset tables judged again with the protected pairs of the next commit) found:

| run | result |
|---|---|
| capture sequence, tt 1.20 V, ss 1.08 V 125 C, tt 0.70 V | every capture right |
| stopped clock, 1 ms, six corners | no level lost, every node within 0.02% of the supply |
| falling-edge race, every table slew up to 2.5074 ns, six corners | no run disturbed, every capture right |
| single strikes at 100 fC, 1.2 V and 0.70 V | 0 of 288 flip at each supply, none at 500 fC at 1.2 V |
| pair strikes at 100 fC, 1.2 V and 0.70 V | 68 and 80 of 2448 flip, all of them protected pairs |
| energy at 100 MHz, D toggling, 1.2 V and 0.70 V | 109.5 and 34.2 fJ, 2.6 times brenka_dfsp_1's schematic |

## Stopped clock

A clock gate may stop CLK for much longer than a clock period, so `signoff/clocking.toml` also runs the bench stopped (`brenka/study/stopped.py`) on every flip-flop of its list at its six corners. It stores 0 and 1, stops CLK high and low for 1 ms with D opposite the stored value, and counts the runs in which Q, or one of the storage nodes that `STORAGE_NODES` in `brenka/catalog.py` names (ld, ldn, fd and fdn for brenka_dfsp_1), ends more than 10% of the supply from its level (row stopped_clock_hold). A node's level is the rail it held a few nanoseconds after the last edge. A node that D's edge lifted past its rail holds that rail, and one that lay more than 10% from both rails then counts as lost. `brenka.study.stopped.hold` and `brenka.study.falling.edges` run the two clocking benches on any flip-flop's schematic outside signoff, taking its pins from the catalog.

`signoff sim signoff/clocking.toml stopped` gave, for the extracted brenka_dfsp_1 before its keepers (commit ad485b2) and with them (commit 14b93fd):

| corner | lost runs, before | worst node after 1 ms, before | lost runs, with keepers | leader's high node after 1 ms, with keepers |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0 | ld / ldn 5.76% of the supply below VDD | 0 | 1.2000 V |
| ss, 1.08 V, 125 C | 0 | ld / ldn 2.52% below | 0 | 1.0800 V |
| ff, 1.32 V, 125 C | 0 | ld / ldn 3.00% below | 0 | 1.3200 V |
| ff, 1.32 V, -40 C | 2 | ld / ldn 15.10% below (1.121 V) | 0 | 1.3200 V |
| fs, 1.32 V, 125 C | 0 | ld / ldn 2.92% below | 0 | 1.3200 V |
| tt, 0.70 V, 25 C | 0 | ld / ldn 3.32% below | 0 | 0.7000 V |

Q stays on its rail in every run, and with CLK stopped low every node does. With CLK stopped high and D opposite the stored value, the leader's high node was held only through the nMOS of its coupling element, whose pMOS has its gate at VDD as well, so it settled a threshold below VDD, and at -40 C that was more than 10% of the supply. A pMOS keeper on each leader node, gated by the other (MPKL1 on ld and MPKL2 on ldn, 0.30 um), now holds that node at VDD. With the keepers every storage node and Q ends within 0.005% of the supply of its rail at every corner, the largest being ldn at ff 125 C, and row stopped_clock_hold is met. On the schematic the keepers cost 5 to 10% of setup time (doc/dfsp_study.rst, Stopped clock). As a hand check, `tests/test_stopped.py` compares two final levels of the bench on the schematic with a separate `.op` deck of the same state: Q at ss with CLK stopped low (1.0800 V against 1.0800 V) and ld at ff -40 C with CLK stopped high (1.32000 V against 1.32000 V, and 1.11954 V in both before the keepers).

## Low-voltage function

`benches/lowv/lowv.sp`, written by `python3 -m benches.lowv.bench deck`, holds one copy of every Brenka cell and of the kit's sg13g2_inv_1 and sg13g2_dfrbp_1, each on its own supply and with 10 fF on every output. signoff runs it as the bench lowv on the extracted netlists, ours and the kit's alike, at every supply of the specification's rows. A combinational cell walks through its whole truth table one input at a time and back to its first state. A flip-flop captures 0, then 1 after 0, 0 after 1 and 1 after 0, with its CLK edges at its CLK max_transition, 2.5074 ns for both (for ours from `brenka/catalog.py`, for the kit's from its Liberty). Data edges take 0.1 ns, and D moves half a step after CLK falls.

Each vector lasts one step, 20 ns at 0.9 V and three times longer for every 0.1 V below, so 180 ns at 0.7 V and 4.86 us at 0.4 V. The post script `python3 -m benches.lowv.bench judge` reads the deck's waves. Every output is read 95% into each step and fails if it lies more than 10% of the supply from the rail its function gives. It prints the count of failing Brenka cells (lowv.brenka_failures), each kit cell's failures under its own name, and for each cell its worst delay (input or CLK at 50% to output at 50%) and its supply energy from the second step on, divided by the count of output transitions, so it includes the cell's leakage over those steps.

The tables come from `signoff run signoff/brenka.toml --only spec` at commit b7caebe. The bench runs nominal devices only. On them every cell works at every supply, at tt down to 0.4 V and at ss down to 0.7 V, so spec row lowv_function and stretch rows lowv_function_slow and lowv_function_deep are met. With local device mismatch brenka_dfsp_1 fails to store a 1 in some samples at tt 0.45 and 0.4 V, so lowv_function_deep, the stretch row below 0.7 V, is met on nominal devices only. Each entry gives the verdict, the worst delay and the energy per output transition.

| cell | tt 0.9 V | tt 0.8 V | tt 0.7 V |
|---|---|---|---|
| brenka_a21oi_1 | works, 193 ps, 5.96 fJ | works, 266 ps, 4.73 fJ | works, 419 ps, 3.64 fJ |
| brenka_a21oi_2 | works, 130 ps, 7.48 fJ | works, 176 ps, 5.96 fJ | works, 282 ps, 4.61 fJ |
| brenka_buf_1 | works, 147 ps, 7.42 fJ | works, 204 ps, 5.91 fJ | works, 326 ps, 4.58 fJ |
| brenka_buf_2 | works, 144 ps, 9.18 fJ | works, 198 ps, 7.31 fJ | works, 313 ps, 5.64 fJ |
| brenka_dfsp_1 | works, 2.14 ns, 33.94 fJ | works, 2.64 ns, 19.05 fJ | works, 3.65 ns, 12.69 fJ |
| brenka_inv_1 | works, 99 ps, 5.06 fJ | works, 130 ps, 4.03 fJ | works, 192 ps, 3.10 fJ |
| brenka_inv_2 | works, 70 ps, 5.60 fJ | works, 89 ps, 4.49 fJ | works, 127 ps, 3.49 fJ |
| brenka_nand2_1 | works, 154 ps, 5.81 fJ | works, 225 ps, 4.61 fJ | works, 386 ps, 3.55 fJ |
| brenka_nand2_2 | works, 105 ps, 7.37 fJ | works, 149 ps, 5.89 fJ | works, 248 ps, 4.56 fJ |
| brenka_nor2_1 | works, 190 ps, 5.42 fJ | works, 262 ps, 4.31 fJ | works, 408 ps, 3.32 fJ |
| brenka_nor2_2 | works, 132 ps, 6.72 fJ | works, 179 ps, 5.38 fJ | works, 274 ps, 4.18 fJ |
| brenka_tiehi | works | works | works |
| brenka_tielo | works | works | works |
| sg13g2_inv_1 | works, 99 ps, 5.07 fJ | works, 130 ps, 4.03 fJ | works, 192 ps, 3.10 fJ |
| sg13g2_dfrbp_1 | works, 1.14 ns, 19.85 fJ | works, 1.58 ns, 17.84 fJ | works, 2.3 ns, 13.67 fJ |

With CLK edges of 2.5074 ns, brenka_dfsp_1 takes 1.6 to 1.9 times as long as sg13g2_dfrbp_1 from CLK to Q, and more energy per output transition at 0.9 and 0.8 V but less at 0.7 V. brenka_inv_1 and sg13g2_inv_1 agree within 1 ps and 0.01 fJ.

The stretch rows at the ss corner (slow devices at 125 C), at the same supplies:

| cell | ss 0.9 V | ss 0.8 V | ss 0.7 V |
|---|---|---|---|
| brenka_a21oi_1 | works, 236 ps, 6.02 fJ | works, 324 ps, 4.80 fJ | works, 500 ps, 3.73 fJ |
| brenka_a21oi_2 | works, 157 ps, 7.59 fJ | works, 212 ps, 6.10 fJ | works, 329 ps, 4.79 fJ |
| brenka_buf_1 | works, 177 ps, 7.44 fJ | works, 244 ps, 5.94 fJ | works, 382 ps, 4.62 fJ |
| brenka_buf_2 | works, 171 ps, 9.16 fJ | works, 235 ps, 7.30 fJ | works, 364 ps, 5.67 fJ |
| brenka_dfsp_1 | works, 2.3 ns, 31.62 fJ | works, 2.86 ns, 18.29 fJ | works, 4.03 ns, 14.76 fJ |
| brenka_inv_1 | works, 118 ps, 5.10 fJ | works, 154 ps, 4.06 fJ | works, 227 ps, 3.14 fJ |
| brenka_inv_2 | works, 81 ps, 5.65 fJ | works, 103 ps, 4.53 fJ | works, 146 ps, 3.55 fJ |
| brenka_nand2_1 | works, 186 ps, 5.86 fJ | works, 269 ps, 4.66 fJ | works, 450 ps, 3.61 fJ |
| brenka_nand2_2 | works, 124 ps, 7.48 fJ | works, 175 ps, 5.99 fJ | works, 286 ps, 4.70 fJ |
| brenka_nor2_1 | works, 232 ps, 5.49 fJ | works, 319 ps, 4.37 fJ | works, 490 ps, 3.40 fJ |
| brenka_nor2_2 | works, 159 ps, 6.86 fJ | works, 216 ps, 5.52 fJ | works, 328 ps, 4.35 fJ |
| brenka_tiehi | works | works | works |
| brenka_tielo | works | works | works |
| sg13g2_inv_1 | works, 117 ps, 5.10 fJ | works, 154 ps, 4.06 fJ | works, 227 ps, 3.14 fJ |
| sg13g2_dfrbp_1 | works, 1.23 ns, 23.16 fJ | works, 1.69 ns, 18.02 fJ | works, 2.44 ns, 13.92 fJ |

The stretch rows below 0.7 V at tt:

| cell | tt 0.6 V | tt 0.5 V | tt 0.45 V | tt 0.4 V |
|---|---|---|---|---|
| brenka_a21oi_1 | works, 934 ps, 2.69 fJ | works, 3.4 ns, 1.90 fJ | works, 8.68 ns, 1.56 fJ | works, 26.7 ns, 1.27 fJ |
| brenka_a21oi_2 | works, 616 ps, 3.43 fJ | works, 2.21 ns, 2.44 fJ | works, 5.64 ns, 2.02 fJ | works, 17.4 ns, 1.66 fJ |
| brenka_buf_1 | works, 660 ps, 3.39 fJ | works, 2.02 ns, 2.38 fJ | works, 4.57 ns, 1.94 fJ | works, 12.8 ns, 1.56 fJ |
| brenka_buf_2 | works, 617 ps, 4.16 fJ | works, 2 ns, 2.91 fJ | works, 4.72 ns, 2.38 fJ | works, 13.7 ns, 1.91 fJ |
| brenka_dfsp_1 | works, 6.64 ns, 8.36 fJ | works, 20.4 ns, 5.63 fJ | works on nominal devices, 48.5 ns, 5.37 fJ; fails with mismatch | works on nominal devices, 142 ns, 4.11 fJ; fails with mismatch |
| brenka_inv_1 | works, 389 ps, 2.29 fJ | works, 1.23 ns, 1.60 fJ | works, 2.88 ns, 1.30 fJ | works, 8.48 ns, 1.04 fJ |
| brenka_inv_2 | works, 243 ps, 2.60 fJ | works, 733 ps, 1.83 fJ | works, 1.69 ns, 1.50 fJ | works, 4.95 ns, 1.21 fJ |
| brenka_nand2_1 | works, 863 ps, 2.62 fJ | works, 3.15 ns, 1.84 fJ | works, 8.04 ns, 1.51 fJ | works, 24.7 ns, 1.22 fJ |
| brenka_nand2_2 | works, 542 ps, 3.39 fJ | works, 1.96 ns, 2.39 fJ | works, 4.99 ns, 1.98 fJ | works, 15.3 ns, 1.62 fJ |
| brenka_nor2_1 | works, 790 ps, 2.46 fJ | works, 2.25 ns, 1.73 fJ | works, 4.78 ns, 1.42 fJ | works, 12.2 ns, 1.15 fJ |
| brenka_nor2_2 | works, 521 ps, 3.12 fJ | works, 1.46 ns, 2.21 fJ | works, 3.09 ns, 1.83 fJ | works, 7.88 ns, 1.51 fJ |
| brenka_tiehi | works | works | works | works |
| brenka_tielo | works | works | works | works |
| sg13g2_inv_1 | works, 388 ps, 2.29 fJ | works, 1.23 ns, 1.60 fJ | works, 2.88 ns, 1.30 fJ | works, 8.47 ns, 1.04 fJ |
| sg13g2_dfrbp_1 | works, 3.82 ns, 10.12 fJ | works, 9.66 ns, 6.28 fJ | works, 21.3 ns, 5.95 fJ | works, 59.2 ns, 4.83 fJ |

`tests/test_lowv.py` cuts the bench's deck down to the kit's sg13g2_inv_1 from its SPICE netlist and runs it at 0.7 V beside a separate deck of `.meas` statements: the bench's worst delay, 194.0 ps, agrees with the hand deck's falling delay within 0.01 ps. The same test reads the waves at each sampling time and finds every level within 10% of its rail, as the bench's verdict says.

## Energy per cycle

`benches/energy/energy.sp`, written by `python3 -m benches.energy.bench deck`, clocks brenka_dfsp_1 and sg13g2_dfrbp_1 at 100 MHz for 4 warm-up cycles and 16 counted cycles. Each flip-flop runs three times: with D held at 0, held at 1, and changing every cycle 1 ns after CLK falls, 4 ns before the edge that stores it. CLK and D reach each copy through sg13g2_buf_2 cells on a supply of their own, and the energy that a pair of drivers with no load draws on the same waves is taken off theirs, so the charge of the flip-flop's pins is counted. Q drives four sg13g2_inv_1 inputs, whose own supply is not counted, and RESET_B of the kit's cell is tied to its supply. signoff runs it as the bench energy on the extracted netlists at 1.2, 0.9, 0.8 and 0.7 V (tt, 25 C).

The post script `python3 -m benches.energy.bench judge` reads Q 4.5 ns after every counted rising edge. If our flip-flop stored a wrong level in any counted cycle, that ratio is printed as 1000 with the wrong cycles listed, so that its row fails: a flip-flop that misses captures switches less and would otherwise look frugal. A wrong capture of the kit's cell voids the run. The static ratio is the worse of D held at 0 and at 1. The fault dfsp_no_capture cuts the leader pass device MPP1 from D in the recipe and the schematic, because the strips without MPP1 have no track assignment that routes. Its rebuilt cell never stores a 1, and signoff's faults check sees spec row energy_dfsp_toggle fail.

The table comes from `signoff run signoff/brenka.toml --only faults,spec` at commit 4143342, in fJ a cycle:

| supply | brenka_dfsp_1, D static 0 / 1 | sg13g2_dfrbp_1, D static 0 / 1 | static ratio | brenka_dfsp_1, D toggling | sg13g2_dfrbp_1, D toggling | toggle ratio |
|---|---|---|---|---|---|---|
| 1.2 V | 6.17 / 6.17 | 27.04 / 27.09 | 0.228 | 57.12 | 69.30 | 0.824 |
| 0.9 V | 3.63 / 3.63 | 15.36 / 15.40 | 0.236 | 31.75 | 38.89 | 0.816 |
| 0.8 V | 2.88 / 2.88 | 12.17 / 12.21 | 0.236 | 24.98 | 30.70 | 0.814 |
| 0.7 V | 2.21 / 2.21 | 9.31 / 9.34 | 0.238 | 19.04 | 23.44 | 0.812 |

With D static, brenka_dfsp_1 takes 76 to 77% less energy a cycle than sg13g2_dfrbp_1 at every supply, which meets spec row energy_dfsp_static (at most 0.6) and its stretch row (0.4). With D changing every cycle it takes 17.6 to 18.8% less, which meets energy_dfsp_toggle (at most 1.0). For comparison only: the ACFF paper reports a 77% saving against a transmission-gate flip-flop in 40 nm CMOS (cited in TRIGON, section I).

As a hand check, the static energy at 1.2 V should be close to the CLK pin's charge from the Liberty, C V^2, plus the CLK internal energy with D static. For brenka_dfsp_1 that is 4.01 fF times 1.44 V^2, or 5.78 fJ, and -0.01 fJ of internal energy at 0.0966 ns, so 5.77 fJ against the bench's 6.17 fJ (7% above). For sg13g2_dfrbp_1, from `make compare`'s characterisation of the kit's extracted cell, it is 3.31 fF times 1.44 V^2, or 4.77 fJ, and 21.33 fJ, so 26.10 fJ against 27.04 fJ (4% above). The drivers' edges are slower than the Liberty's 0.0966 ns with a flip-flop on them, which may account for the rest.

## Threshold substitutes

SG13G2 has one threshold for thin-oxide devices, so the high- and low-threshold devices of TRIGON become sg13_lv devices of another length or stacks of minimum-length devices. The choice rests on a device study at 0.7 V (`python3 -m benches.threshold.study`, `doc/threshold_study.rst`). A longer sg13_lv_nmos conducts more up to about L = 0.26 um and leaks more at every length, so a high-threshold nMOS becomes a stack of two minimum-length devices and a low-threshold nMOS a device of L = 0.22 um, the length with the largest on-current gain at the worse of tt and ss. A longer sg13_lv_pmos conducts and leaks less, so a high-threshold pMOS becomes a device of L = 0.35 um, and no pMOS substitute has a lower threshold. The table is `THRESHOLD_SUBSTITUTES` in `brenka/catalog.py`, and the datasheet lists it with each reason.

`benches/threshold/threshold.sp`, written from that table by `python3 -m benches.threshold.bench deck`, holds each substitute beside the plain device of its type at the same width (0.30 um), and signoff runs it as the bench threshold at 0.7 V at tt and ss. The post script prints each on and off current and `wrong_direction`, the count of substitutes that do not move both currents the intended way. `signoff sim signoff/brenka.toml threshold` at commit a337783 gave 0 at both corners, so spec row threshold_substitutes is met. The smallest margin is the off current of the pMOS substitute at ss, 15% below the plain device's. signoff refuses a deck that holds no cell of the library, so the deck also carries one brenka_fill_1, which has no device, on its supply.

## Upsets

`brenka/study/upset.py` strikes the nets of a flip-flop with the current I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), tr = 10 ps and tf = 200 ps, made by ngspice's EXP source with both delays equal. A net held at 1 with nMOS diffusion is pulled toward VSS and a net held at 0 with pMOS diffusion is pushed from VDD. The source reaches the net by its flattened name (`xdut.ld`). It reads a CDL schematic or a `signoff extract` netlist, runs every case in its own folder with one ngspice thread, and also runs under signoff (`--signoff`, reading `$SIGNOFF_NETLIST`, `$SIGNOFF_HEADER` and the supply). It joins `signoff/brenka.toml` as the benches seu and seu_pairs together with brenka_dfdnu_1, so the upset rows stay pending until then.

- Each run stores a value with a rising CLK edge, moves D to its new level a quarter of the half period later, lets CLK fall and then rise again to capture D. CLK and D edges take 0.0186 ns. The half period is 8 ns at 1.2 V and grows with the cube of 1.2 V over the supply (40.3 ns at 0.7 V). It was 6 ns until the stack middles of brenka_dfdnu_1's leader, which settle 2.5 ns after CLK falls at 1.2 V, needed a longer lead.
- The states are both stored values, both clock phases and D = 0 and D = 1. A second set stops the clock for 1 ms in the struck phase before the strike, and that set also runs strike-free at 125 C. Each strike-free run must keep Q right at the end of both phases and after the capturing edge, otherwise the bench prints `reference_failures` and exits non-zero without counting a strike.
- A strike lands half a phase before the edge that ends its phase. The strike-free runs measure how long the nets take to settle within 5% of the supply after D moves and after CLK falls, and the bench fails when the lead is shorter than the source's 1.5 ns decay plus that settling time. Settling ends at the first time step inside the band, so a long step lengthens it. At 0.7 V the extracted brenka_dfsp_1 of af619fa, before its keepers, settles 2.47 ns after CLK falls, so a strike needs 3.97 ns, and it lands 20.2 ns before its edge (15 ns with the 6 ns half period).
- The sensitive nets of each state and phase come from the levels of the strike-free run at the strike moment and from the drains and sources of the netlist's devices. CLK, D, held inputs and the supplies are never struck.
- A strike flips the cell when Q lies more than 10% of the supply from its value at the end of the struck phase or after the capturing edge. Every case is struck at 100 fC. At 1.2 V every case is also struck at 500 fC, and a case that flips there is bisected in 7 steps, between 0 and 100 fC when it flipped at 100 fC and between 100 and 500 fC otherwise.
- `--pairs all` strikes every pair of nets that are sensitive in the same state and phase, two sources at once, each at the charge, and `--pairs FILE` strikes the pairs listed in a file.

A strike inside the setup window is captured whatever the hardening, and `tests/test_upset.py` shows where that window ends on the extracted brenka_dfsp_1 at 0.7 V: 100 fC on ld with CLK low and D equal to the stored 1 leaves Q at 0 after the next rising edge when struck 2.5 ns before it, and Q is right when struck 3.0 ns before it. Q is already wrong at the end of the low phase in both runs, because the strike drives ld below VSS and opens the follower's nMOS pass device.

`make seu-compare` strikes the extracted brenka_dfsp_1 and sg13g2_dfrbp_1 at 1.2 V (tt, 25 C). The tables come from its run at commit 63ce97d, with brenka_dfsp_1's leader keepers and the 8 ns half period, which took 9 and 16 minutes on one worker process of a busy machine. Each entry is the critical charge in fC, followed in parentheses by the value after the 1 ms stopped-clock hold where the two differ. A dash marks a net that is not sensitive in that state, and "> 500" a net that 500 fC does not flip. The run of af619fa, before the keepers and with the 6 ns half period, gave brenka_dfsp_1 14.1 fC at least and sg13g2_dfrbp_1 the same figures as below.

brenka_dfsp_1 (128 cases, 56 flip at 100 fC, least critical charge 13.3 fC):

| net | Q0 D0 CLK high | Q0 D1 CLK high | Q1 D0 CLK high | Q1 D1 CLK high | Q0 D0 CLK low | Q0 D1 CLK low | Q1 D0 CLK low | Q1 D1 CLK low |
|---|---|---|---|---|---|---|---|---|
| dn | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 |
| fd | 49.2 | 40.6 | 33.6 | 43.0 | 34.4 | 34.4 | 13.3 | 13.3 |
| fdn | 45.3 | 33.6 | 43.8 | 53.1 | 16.4 | 16.4 | 37.5 | 37.5 |
| ld | > 500 | 37.5 | 35.9 | 42.2 | > 500 | > 500 | > 500 | 74.2 |
| ldn | 42.2 | 36.7 | 38.3 | > 500 | 66.4 | > 500 | > 500 | > 500 |
| ldnx | > 500 | 85.2 | 63.3 | 143.8 | > 500 | > 500 | > 500 | > 500 |
| ldx | 150.0 | 63.3 | 86.7 | > 500 | > 500 | > 500 | > 500 | > 500 |
| Q | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 |

sg13g2_dfrbp_1 (177 cases, 62 flip at 100 fC, least critical charge 17.2 fC):

| net | Q0 D0 CLK high | Q0 D1 CLK high | Q1 D0 CLK high | Q1 D1 CLK high | Q0 D0 CLK low | Q0 D1 CLK low | Q1 D0 CLK low | Q1 D1 CLK low |
|---|---|---|---|---|---|---|---|---|
| clkneg | > 500 | 90.6 | 87.5 | > 500 | > 500 | 75.0 | 68.0 | > 500 |
| clkpos | > 500 | 121.9 | 75.0 (75.8) | > 500 | > 500 | 112.5 | 85.2 | > 500 |
| db | 68.8 (70.3) | > 500 | > 500 | 112.5 | > 500 | > 500 | > 500 | > 500 |
| net1 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 |
| net12 | - | - | - | - | - | - | 20.3 (21.1) | 20.3 (21.1) |
| net2 | > 500 | > 500 | > 500 | > 500 | 26.6 | 26.6 | 25.8 (26.6) | 25.8 (26.6) |
| net3 | - | - | - | - | 30.5 | 30.5 | - | - |
| net4 | 106.2 (109.4) | 106.2 (109.4) | 76.6 (77.3) | 76.6 (77.3) | 190.6 | > 500 | > 500 | 137.5 |
| net5 | 115.6 (118.8) | 115.6 (118.8) | 80.5 (81.2) | 80.5 (81.2) | 30.5 | 30.5 | 20.3 (21.1) | 20.3 (21.1) |
| net6 | 17.2 (18.0) | 17.2 (18.0) | 21.9 | 21.9 | > 500 | > 500 | > 500 | > 500 |
| net7 | - | - | 21.9 | 21.9 | - | - | - | - |
| net9 | 17.2 (18.0) | 17.2 (18.0) | - | - | > 500 (-) | - | - | - |
| Q | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 |
| Q_N | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 | > 500 |

Neither flip-flop is hardened, and both flip at a few tens of fC, in the follower (fd, fdn) for ours and, while CLK is high, in the leader's storage nets (net6, net9) for the kit's. While CLK is low, ours holds 500 fC on most leader nets, because D writes the transparent leader again before the edge, and both output inverters hold 500 fC on Q. As a hand check, `tests/test_upset.py` strikes net6 of the extracted sg13g2_dfrbp_1, held at 0 with CLK high, Q = 1 and D = 0, once by the bench's bisection and once by a separate deck (`tests/cases/upset/dfrbp_step.sp`) that steps the charge by 5 fC. The bisection gives 21.9 fC, and the deck holds Q at 20 fC and flips it at 25 fC, so the two agree within one step.

## Inner-node labels

The router can label an inner node as text on Metal1.text (8/25) with no pin shape. At commit 15e6051, a copy of the project placed such a label on the stack midpoint n1 of brenka_nand2_1, which has no Metal1 because a stack node carries no contact, and ran signoff's lvs, lef and pex on that cell. All three passed, but Magic did not attach the text to the node: its flat extraction named the node `a_154_118#`, and the `n1` in the extracted netlist comes from the schematic match. A label names a net only where the net's own Metal1 lies under it, so the router now refuses an inner label on a net without Metal1, and the shipped brenka_nand2_1 carries no inner label.

## Characterisation

`brenka.char.run` characterises the netlists that `signoff extract` writes to `build/extracted`, with the kit's ngspice models and the `[spice]` options of `signoff/brenka.toml`, at the corners of the locked limits (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). `brenka.views.liberty` writes `lib/brenka_tt_1p20V_25C.lib` and `lib/brenka_ss_1p08V_125C.lib`, and `brenka.views.verilog` takes the specify delays of `verilog/` from the tt Liberty at its second slew (0.0966 ns) and second load (0.0234 pF). Signoff's rebuilt check compares the committed views with the ones just built.

- Tables use the kit's 7 x 7 grid: slew 0.0186 to 2.5074 ns, and load 0.001 to 0.3 pF for the _1 cells and the flip-flop and 0.001 to 0.6 pF for the _2 cells, whose max_capacitance is 0.6 pF as the kit's _2 cells state. The input is a straight ramp whose 20 to 80% time is the index value, delay is taken at 50% and slew from 20 to 80%.
- Every transient starts from an operating point at the old input levels, so no run waits through a first edge. A combinational cell holds its output statically, and the run checks that the output starts within 1% of the supply of its old rail. An inner node that floats after an edge starts from its settled level, which the former runs, 20 ns after the opposite edge, had not reached (below).
- One ngspice run covers one arc at one corner. It holds one copy of the cell on its own supply and input source and runs one transient for each slew, input edge and load, changing the input's PWL and the load capacitor with `alter`. A transient stops once the output lies within 0.5% of the supply of its new rail, the input has reached its rail and the supply current lies within 1 nA of the new state's leakage, or 20 ns after the ramp. An output that has not settled within 1% of its rail at the end fails the run.
- The largest time step is a tenth of the output edge, estimated as no less than 40 ps and 3.3 ps per fF of load and unit of drive (two thirds of the fastest edges of the kit's and our cells at tt), within 2 and 20 ps. ngspice steps finely at the input ramp's corners by itself, and the input's crossings are exact on its straight ramp. The former rule, a tenth of the input ramp, stepped a slow input into a light load at 20 ps across an output edge of about 50 ps, which put its delays up to about 1.5 ps and its slews up to about 3 ps off a single fine transient (below).
- A node that floats after the edge, such as the stack node of a21oi or nor2, draws supply current for several ns after the output has settled, and its energy belongs to the edge. Where the supply has not settled 1 ns after the ramp, the transient stops once the output has, and a tail run repeats the edge with a largest step of 0.1 ns and adds the supply energy, pin charge and load charge that it draws after the first run, until the supply settles or 20 ns after the ramp.
- Runs go to a process pool of `nproc` workers, one ngspice thread each, in their own folders under `build/char`. The leakage runs come first, because every arc run stops on the leakage of the state it reaches. Arc runs and flip-flop runs use ngspice's shared library (`libngspice.so.0`, from the same build as the `ngspice` command), so that a run's transients need no new process and its vectors are read without files. Each job gets a fresh worker, because the library grows slower with every circuit a process has loaded: a clock-to-Q run of brenka_dfsp_1 at ss, with the code of 55982df on one core, took 3.2 s in a new process and 6.8 s after six arc runs in the same one.
- Internal energy is the supply energy of an edge less the leakage over its window, and, on a rising output, less V times the charge into the load. That charge is the integral of the load capacitor's own current over the supply's time points, so the large load term leaves no integration error in the difference (the former runs took off C V^2). Pin capacitance is the input source's charge over one edge divided by vdd, at slew 0.0966 ns and load 0.0234 pF. Leakage is the static power of all sources (supply and inputs) for every input state.
- Where an arc has several side states, each point takes the slowest state, with its slew and energy.
- `tests/test_char_crosscheck.py` runs the characteriser on the kit's sg13g2_inv_1 and a separate deck of `.meas` statements at slew 0.3294 ns and load 64.8 fF, stepped at 1 ps over the former 20 ns windows. Delay agrees within 1%, slew within 2%, internal energy within 5% (or 0.02 fJ), and pin capacitance within a factor of 1.43 of an AC small-signal run. `tests/test_char_reference.py` runs the same cell at a slow input into a light load against `benches/char_reference/reference.py`, a single transient at 0.5 ps steps with the former windows, within 1% or 1 ps for delay and slew and 2% or 0.02 fJ for energy.

A flip-flop (`brenka/char/flop.py`) is characterised on the same netlists, models and options.

- Each run holds one or more copies of the cell on their own supplies in the shared library. For each set of CLK and D levels that its transients start from, a priming run first stores the old level with a fast CLK pulse (slew 0.0186 ns), moves CLK and D to those levels and waits 2 ns, by which every node must lie still within 1% of the supply over the last 0.5 ns. The circuit is then loaded again with a nodeset of every node at the end of that run, and each transient starts from its operating point. Every transient checks that Q lies within 2% of the supply of its old rail from the operating point until its measured CLK edge begins, so a level held only dynamically fails (`tests/cases/dynamic_flop.spice`, finding 26).
- Clock to Q is a 7 x 7 table over CLK slew and load. Each load is a transient of its own, from an operating point with D already at the new level, and stops once Q lies within 0.5% of its rail and at least 1 ns after the CLK ramp, by when the inner nodes have settled. Q's internal power related to CLK is the supply energy of that rising CLK edge, less leakage and, for a rising Q, less V times the load's charge.
- Setup and hold are 4 x 4 tables over D slew and CLK slew on the kit's constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns), with Q loaded by 0.0234 pF. An offset passes when Q ends at the new level and its clock to Q is at most 1.10 times the relaxed value. The relaxed copy starts with D already at the new level, settled for ever before the edge, and is run once for each stored level and CLK slew in a chain of searches. A setup probe starts with D at the old level and moves it x before the CLK edge; a hold probe starts with D at the new level and takes it back x after the edge; a pulse-width probe starts from the clock's first level with D at the new level. The hold of a stored 1 is Liberty's fall_constraint, because D falls after the edge. Minimum pulse width, high and low, is the wider of the widths that store a 0 and a 1.
- Each probe is a transient of its own. It lasts until Q has had the relaxed copy's settling time after 1.10 times the relaxed clock to Q, and as long after the last input event, and ends at that deadline where Q has not crossed mid-supply. A Q that crossed in time but lies more than 10% of the supply from its rail at the end fails the run, because the window was too short to judge it.
- Each search brackets a guess from the answers known around its grid point (a line of two answers extended along the ramp, or a neighbour's answer shifted as much as an adjacent pair differs), and widens the bracket, doubling, six times at most. Within it each step takes the Illinois secant point of log(clock to Q / relaxed - 1), which runs nearly straight near the pushout limit, or the middle where the failing end does not capture at all. Given the slope of that logarithm at the neighbouring point, the search first takes a Newton step from the bracket's middle. It stops once the bracket is 1.3% of the answer or 1.3 ps, whichever is larger, fails after 12 steps, and returns the passing end plus 0.5% or 0.5 ps, about how far the failing point moves with a finer time step (design review, finding 41). Every setup, hold and pulse width therefore lies within 1.8% or 1.8 ps of the least passing offset.
- CLK's internal power is taken with D static at Q (rise and fall), and for a falling CLK with D opposite Q, which writes the leader. D's internal power is taken with CLK static low and high. Each edge is a transient of its own from its operating point, 1.5 ns after the ramp, and a run whose supply still draws more than 1% of the edge's energy (or 2 aJ) in its last 0.2 ns fails. Pin capacitance is the source's charge over vdd at slew 0.0966 ns, the larger over those states.
- Leakage is given for all eight levels of CLK, D and Q, read over the last 0.1 ms of a 1 ms transient. A state whose supply current still moves by more than 1% in the last half millisecond fails, because a node held through a coupling device settles within about 100 us.
- `tests/test_flop_crosscheck.py` runs the characteriser on the kit's sg13g2_dfrbpq_1 at tt against two separate decks. Clock to Q at CLK slew 0.0966 ns and load 23.4 fF agrees within 2% on both edges. The setup of a stored 1 at D and CLK slews of 0.51636 ns lies within 2 ps of the least passing offset of a deck that steps the offset by 2 ps from a primed timeline of its own.

### Constraints against a 2 ps scan

`python3 -m brenka.char.scan` steps the offset of one grid point in 2 ps, each offset in a transient of its own with the characteriser's timeline and pass rule, and judges the Liberty value: it must lie above the last failing offset and at most 2% or 2 ps above the least passing one. The table comes from its run on the extracted brenka_dfsp_1 against the characterisation of commit 086ddea (`--char` of that run's results). The first three rows are the points of an earlier scan at 6fff24b, before the keepers and with the former timeline of a priming pulse and D settled 2 ns before the edge, which put the setup of a stored 0 at 424 ps and of a stored 1 at about 290 to 300 ps. The former Liberty gave 494.3 and 292.4 ps for them. A pulse width of both levels is the wider of the two, as in the Liberty. `tests/test_scan.py` runs the first row's search and scan on the schematic of brenka_dfsp_1, because the tests run before extraction.

| corner | constraint | D slew, CLK slew (ns) | characterised (ps) | least passing (ps) | failing below (ps) | above the least (ps) | allowed (ps) | within |
|---|---|---|---|---|---|---|---|---|
| tt | setup of stored 0 | 0.0186, 0.0186 | 443.6 | 442.0 | 440.0 | 1.6 | 8.8 | yes |
| tt | setup of stored 1 | 0.0186, 0.0186 | 282.6 | 282.0 | 280.0 | 0.6 | 5.6 | yes |
| tt | hold of stored 1 | 0.0186, 0.0186 | 138.8 | 138.0 | 136.0 | 0.8 | 2.8 | yes |
| tt | hold of stored 0 | 0.51636, 1.263 | 527.2 | 526.0 | 524.0 | 1.2 | 10.5 | yes |
| ss | setup of stored 1 | 2.5074, 0.51636 | 1834.7 | 1818.0 | 1816.0 | 16.7 | 36.4 | yes |
| ss | mpw_low of both levels | 0.0186, 1.263 | 1338.0 | 1330.0 | 1328.0 | 8.0 | 26.6 | yes |

### Accuracy against the former method

`python3 -m brenka.char.accuracy` compares two characterisation runs point by point. The table compares the run of 086ddea (the Liberty of this tree) with the former characteriser's run of e85c307 (CI, eight cores), both on the extracted netlists of e85c307, at tt and ss. Its limits are 1% or 1 ps for delay and slew, and 2% or 0.02 fJ for energy.

| figure | largest difference | where | old | new | limit | within | past the limit |
|---|---|---|---|---|---|---|---|
| delay | +3.57 ps, 357.0% of limit | tt/brenka_a21oi_2 A1 to Y cell_rise, slew 0.3294 ns, load 1 fF | 87.9374 ps | 91.5078 ps | 1 ps or 1% | no | 103 of 3724 |
| slew | -41.06 ps, 2322.5% of limit | tt/brenka_a21oi_2 B1 to Y fall_transition, slew 1.263 ns, load 1 fF | 176.785 ps | 135.727 ps | 1 ps or 1% | no | 291 of 3724 |
| energy | +1.045 fJ, 531.4% of limit | ss/brenka_dfsp_1 clock to Q rise_power, slew 0.0186 ns, load 300 fF | 9.83294 fJ | 10.878 fJ | 0.02 fJ or 2% | no | 329 of 3892 |
| pin capacitance (informational) | +0.101 fF, 81.4% of limit | tt/brenka_a21oi_2 A2 fall_capacitance | 6.20289 fF | 6.30384 fF | 0.01 fF or 2% | yes | 0 of 80 |
| leakage (informational) | +0 pW, 0.0% of limit | ss/brenka_a21oi_1 when !A1&!A2&!B1&Y | 173.666 pW | 173.666 pW | 0.01 pW or 1% | yes | 0 of 100 |


Against the new code at 0.5 ps steps, on brenka_inv_1, brenka_nor2_1 and brenka_a21oi_2 at tt (588 points of each figure):

| figure | former run, largest difference | past the limit | run of 086ddea, largest difference | past the limit |
|---|---|---|---|---|
| delay | 357% of the limit (a21oi_2 A1, 0.3294 ns, 1 fF) | 28 | 61% (inv_1, 0.0966 ns, 108 fF) | 0 |
| slew | 3031% (a21oi_2 B1, 1.263 ns, 1 fF) | 59 | 65% (inv_1, 0.174 ns, 39 fF) | 0 |
| energy | 393% (a21oi_2 B1, 1.263 ns, 1 fF) | 114 | 141% (a21oi_2 A1, 0.0186 ns, 1 fF: 0.513 against 0.541 fJ) | 6 |

The six energies of the new run past the limit are of edges into 1 fF whose supply has a tail, and lie within 0.03 fJ. The former run's figures there mix all four causes below.

The differences past the limits have four causes, each checked at a point with a single fine transient of `benches/char_reference/reference.py` (0.5 ps steps over the former 20 ns windows) or a run of the code at 0.5 ps steps:

- Light loads with slow inputs. The former runs stepped at a tenth of the input ramp, up to 20 ps, across output edges of about 50 ps. At brenka_inv_1, 0.3294 ns into 1 fF, the reference gives delays of 63.36 and 66.65 ps and slews of 61.04 and 56.15 ps (Y rising and falling). The former run gave 62.29, 65.19, 64.00 and 58.58 ps there, and the run of 086ddea 63.34, 66.60, 61.24 and 56.33 ps.
- The history of a node that floats. A node of brenka_a21oi_2's pull-up network floats after Y falls, and its level when Y rises again depends on how long it has leaked. The former runs raised Y 20 ns after it fell, the new ones from the settled operating point. At the delay row the reference gives 87.96 ps with the former history, and the new code at 0.5 ps steps 91.50 ps from the settled state, so the new figure is the slower and settled case.
- The slowest side state. An arc with several side states takes, at each point, the state with the largest delay and that state's slew. At the slew row two states of brenka_a21oi_2's B1 differ in delay by 0.2 ps and in slew by 40 ps. The reference gives 100.27 ps and 135.67 ps for state A1 = A2 = 0 and 100.04 ps and 175.55 ps for A1 = 1, A2 = 0, and the new run (100.26, 135.73 ps) is the first of them.
- A clock to Q into 300 fF at ss. Q took longer than the former 6 ns window to settle, so the former energy, less C V^2, lost the rest of the load's charge. The former code at 0.5 ps steps gives 10.72 to 10.89 fJ into 1 to 180 fF and 9.84 fJ into 300 fF, and the new run 10.88 fJ.

Leakage is read as before and did not move. Pin capacitance moved by at most 0.10 fF (1.6%).

## Comparison with the kit

The tables come from runs of `make compare` (tt, 1.20 V, 25 C), which characterises both libraries' extracted cells with the same code. The table of the combinational cells comes from the run of commit 74483c1, with the former characteriser. The flip-flop table comes from the run of commit bf962c8, on the extracted netlists of e85c307, whose searches give every setup and hold within 1.8% or 1.8 ps of its least passing offset (README, Characterisation). That run took 390 s on eight workers for 11 of our cells and 12 of the kit's. Loads follow each cell's drive, so the _2 cells are compared at 46.8 and 360 fF.

Our cells use the kit's device widths, so most figures lie within a few percent of the kit's. Our buffers have a larger first stage (0.74 and 1.12 um against the kit's 0.55 and 0.84 um), which makes brenka_buf_2 6% faster at 0.0966 ns and 46.8 fF. brenka_a21oi_2 is now two a21oi_1 networks in parallel in the kit's 8 sites: its delays lie within 1.3% of sg13g2_a21oi_2's, and it takes 4 to 6% less energy. The buffered cell that it replaces was 34 to 82% slower at light load in the run of commit 49fe040 and took 1.9 to 2.7 times the energy. The extraction carries wiring capacitance and no resistance, so the contacts that the router gives back to the X2 cells (README, Row template) show only as a little more capacitance, and their lower resistance is not in these figures.

| cell | area (um2) | arc | input slew, load | delay rise / fall (ps) | slew rise / fall (ps) | energy rise + fall (fJ) | leakage, mean of states (pW) |
|---|---|---|---|---|---|---|---|
| brenka_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.3 / 102.6 | 102.5 / 77.1 | 3.414 | 58.0 |
| brenka_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.3 / 552.5 | 726.8 / 539.9 | 3.740 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.3 / 102.7 | 102.8 / 77.3 | 3.443 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.2 / 552.5 | 726.9 / 540.0 | 3.755 | 58.0 |
| brenka_inv_2 | 7.2576 | A to Y | 0.0966 ns, 46.8 fF | 114.2 / 101.8 | 100.9 / 76.0 | 5.598 | 116.0 |
| brenka_inv_2 | 7.2576 | A to Y | 0.3294 ns, 360 fF | 647.1 / 551.5 | 725.1 / 538.7 | 6.257 | 116.0 |
| sg13g2_inv_2 | 7.2576 | A to Y | 0.0966 ns, 46.8 fF | 114.4 / 101.9 | 101.4 / 76.3 | 5.838 | 116.0 |
| sg13g2_inv_2 | 7.2576 | A to Y | 0.3294 ns, 360 fF | 647.3 / 551.6 | 725.5 / 538.9 | 6.488 | 116.0 |
| brenka_buf_1 | 7.2576 | A to X | 0.0966 ns, 23.4 fF | 133.9 / 126.1 | 102.6 / 78.0 | 11.695 | 116.0 |
| brenka_buf_1 | 7.2576 | A to X | 0.3294 ns, 180 fF | 614.8 / 517.8 | 728.0 / 542.6 | 13.116 | 116.0 |
| sg13g2_buf_1 | 7.2576 | A to X | 0.0966 ns, 23.4 fF | 141.7 / 134.0 | 104.1 / 79.6 | 11.503 | 100.9 |
| sg13g2_buf_1 | 7.2576 | A to X | 0.3294 ns, 180 fF | 630.5 / 533.2 | 729.3 / 543.9 | 12.511 | 100.9 |
| brenka_buf_2 | 9.0720 | A to X | 0.0966 ns, 46.8 fF | 144.2 / 139.3 | 102.1 / 79.4 | 18.160 | 174.0 |
| brenka_buf_2 | 9.0720 | A to X | 0.3294 ns, 360 fF | 636.5 / 544.2 | 727.5 / 543.3 | 19.666 | 174.0 |
| sg13g2_buf_2 | 9.0720 | A to X | 0.0966 ns, 46.8 fF | 153.1 / 148.3 | 103.6 / 81.4 | 19.718 | 166.8 |
| sg13g2_buf_2 | 9.0720 | A to X | 0.3294 ns, 360 fF | 653.8 / 560.0 | 728.6 / 544.9 | 21.104 | 166.8 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 117.8 / 150.1 | 104.8 / 140.9 | 4.509 | 73.7 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 650.7 / 880.1 | 729.3 / 987.7 | 4.840 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.3 / 152.2 | 107.5 / 140.9 | 5.728 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.4 / 874.7 | 732.7 / 987.6 | 5.951 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 118.2 / 150.7 | 105.4 / 141.6 | 4.698 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 651.1 / 880.7 | 729.7 / 988.3 | 5.032 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.8 / 152.7 | 108.3 / 141.5 | 5.905 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.7 / 875.2 | 733.1 / 988.3 | 6.125 | 73.7 |
| brenka_nand2_2 | 10.8864 | A to Y | 0.0966 ns, 46.8 fF | 116.6 / 148.3 | 103.9 / 139.2 | 8.028 | 147.3 |
| brenka_nand2_2 | 10.8864 | A to Y | 0.3294 ns, 360 fF | 649.5 / 878.1 | 728.1 / 986.0 | 8.669 | 147.3 |
| brenka_nand2_2 | 10.8864 | B to Y | 0.0966 ns, 46.8 fF | 120.2 / 152.2 | 107.2 / 139.2 | 11.135 | 147.3 |
| brenka_nand2_2 | 10.8864 | B to Y | 0.3294 ns, 360 fF | 653.3 / 874.8 | 732.1 / 986.0 | 11.556 | 147.3 |
| sg13g2_nand2_2 | 10.8864 | A to Y | 0.0966 ns, 46.8 fF | 116.9 / 152.2 | 103.9 / 143.6 | 8.279 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | A to Y | 0.3294 ns, 360 fF | 650.0 / 901.6 | 728.3 / 1016.5 | 8.941 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | B to Y | 0.0966 ns, 46.8 fF | 120.4 / 156.2 | 107.4 / 143.7 | 11.308 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | B to Y | 0.3294 ns, 360 fF | 653.5 / 898.4 | 732.3 / 1016.5 | 11.737 | 145.4 |
| brenka_nor2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 193.3 / 106.4 | 207.4 / 80.9 | 5.796 | 75.9 |
| brenka_nor2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 1165.7 / 556.5 | 1460.9 / 544.2 | 5.996 | 75.9 |
| brenka_nor2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 191.4 / 104.2 | 207.4 / 78.3 | 4.381 | 75.9 |
| brenka_nor2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 1175.8 / 554.2 | 1460.9 / 541.3 | 4.684 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 193.2 / 106.3 | 208.3 / 81.0 | 5.815 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 1165.5 / 556.4 | 1461.8 / 544.4 | 6.010 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 192.1 / 104.5 | 208.4 / 78.7 | 4.550 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 1176.4 / 554.4 | 1461.8 / 541.7 | 4.847 | 75.9 |
| brenka_nor2_2 | 10.8864 | A to Y | 0.0966 ns, 46.8 fF | 193.2 / 106.3 | 205.1 / 80.5 | 11.453 | 151.7 |
| brenka_nor2_2 | 10.8864 | A to Y | 0.3294 ns, 360 fF | 1165.9 / 556.5 | 1458.6 / 544.0 | 11.843 | 151.7 |
| brenka_nor2_2 | 10.8864 | B to Y | 0.0966 ns, 46.8 fF | 189.1 / 103.5 | 205.1 / 77.5 | 7.868 | 151.7 |
| brenka_nor2_2 | 10.8864 | B to Y | 0.3294 ns, 360 fF | 1173.3 / 553.3 | 1458.6 / 540.5 | 8.437 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | A to Y | 0.0966 ns, 46.8 fF | 193.4 / 106.4 | 205.7 / 80.7 | 11.542 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | A to Y | 0.3294 ns, 360 fF | 1166.1 / 556.6 | 1459.1 / 544.1 | 11.937 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | B to Y | 0.0966 ns, 46.8 fF | 189.5 / 103.7 | 205.6 / 77.8 | 8.151 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | B to Y | 0.3294 ns, 360 fF | 1173.7 / 553.5 | 1459.1 / 540.8 | 8.721 | 151.7 |
| brenka_a21oi_1 | 9.0720 | A1 to Y | 0.0966 ns, 23.4 fF | 198.3 / 157.5 | 208.0 / 148.2 | 6.879 | 104.7 |
| brenka_a21oi_1 | 9.0720 | A1 to Y | 0.3294 ns, 180 fF | 1171.5 / 888.2 | 1461.5 / 995.7 | 7.091 | 104.7 |
| brenka_a21oi_1 | 9.0720 | A2 to Y | 0.0966 ns, 23.4 fF | 204.6 / 160.0 | 214.5 / 148.2 | 8.160 | 104.7 |
| brenka_a21oi_1 | 9.0720 | A2 to Y | 0.3294 ns, 180 fF | 1177.6 / 883.1 | 1468.5 / 995.8 | 8.264 | 104.7 |
| brenka_a21oi_1 | 9.0720 | B1 to Y | 0.0966 ns, 23.4 fF | 198.5 / 104.6 | 214.5 / 82.3 | 5.854 | 104.7 |
| brenka_a21oi_1 | 9.0720 | B1 to Y | 0.3294 ns, 180 fF | 1183.2 / 555.1 | 1468.6 / 545.3 | 6.152 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | A1 to Y | 0.0966 ns, 23.4 fF | 199.2 / 158.1 | 208.3 / 148.4 | 6.997 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | A1 to Y | 0.3294 ns, 180 fF | 1172.5 / 888.9 | 1461.8 / 996.0 | 7.226 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | A2 to Y | 0.0966 ns, 23.4 fF | 205.1 / 160.4 | 214.7 / 148.4 | 8.248 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | A2 to Y | 0.3294 ns, 180 fF | 1178.2 / 883.6 | 1468.9 / 996.0 | 8.358 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | B1 to Y | 0.0966 ns, 23.4 fF | 198.8 / 104.7 | 214.7 / 82.5 | 5.970 | 104.7 |
| sg13g2_a21oi_1 | 9.0720 | B1 to Y | 0.3294 ns, 180 fF | 1183.5 / 555.3 | 1468.9 / 545.6 | 6.267 | 104.7 |
| brenka_a21oi_2 | 14.5152 | A1 to Y | 0.0966 ns, 46.8 fF | 196.7 / 156.1 | 205.4 / 146.5 | 12.894 | 209.4 |
| brenka_a21oi_2 | 14.5152 | A1 to Y | 0.3294 ns, 360 fF | 1169.8 / 886.9 | 1458.8 / 994.1 | 13.306 | 209.4 |
| brenka_a21oi_2 | 14.5152 | A2 to Y | 0.0966 ns, 46.8 fF | 203.6 / 159.3 | 211.9 / 146.5 | 15.631 | 209.4 |
| brenka_a21oi_2 | 14.5152 | A2 to Y | 0.3294 ns, 360 fF | 1176.8 / 882.5 | 1465.9 / 994.1 | 15.882 | 209.4 |
| brenka_a21oi_2 | 14.5152 | B1 to Y | 0.0966 ns, 46.8 fF | 195.9 / 103.5 | 211.8 / 81.4 | 10.568 | 209.4 |
| brenka_a21oi_2 | 14.5152 | B1 to Y | 0.3294 ns, 360 fF | 1180.4 / 554.0 | 1465.9 / 544.3 | 11.105 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A1 to Y | 0.0966 ns, 46.8 fF | 198.0 / 156.8 | 206.6 / 147.2 | 13.503 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A1 to Y | 0.3294 ns, 360 fF | 1171.1 / 887.7 | 1460.1 / 994.9 | 13.916 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A2 to Y | 0.0966 ns, 46.8 fF | 206.1 / 161.3 | 213.3 / 147.3 | 16.558 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A2 to Y | 0.3294 ns, 360 fF | 1179.6 / 884.7 | 1467.4 / 994.9 | 16.825 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | B1 to Y | 0.0966 ns, 46.8 fF | 197.4 / 103.9 | 213.3 / 82.1 | 11.169 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | B1 to Y | 0.3294 ns, 360 fF | 1182.0 / 554.3 | 1467.4 / 545.1 | 11.717 | 209.4 |

brenka_dfsp_1 is 21% smaller than sg13g2_dfrbp_1 and 15% smaller than sg13g2_dfrbpq_1, which has no Q_N, and leaks 2.2 to 2.4 times less. A clock edge with D static at Q costs it about nothing from its supply, because CLK drives only the gates of its pass devices, where the kit's flip-flops take 22 fJ a clock cycle; its CLK pin is 14% larger, 3.8 against 3.3 fF, and that charge comes from the clock driver. It is 12 to 52% slower from CLK to Q at 0.0966 ns and 23.4 fF and much slower to set up, and its hold times are positive where the kit's are negative (README, brenka_dfsp_1). With the exact searches the kit's holds moved by up to 25 ps against the former run, to -52.3 and -38.7 ps for sg13g2_dfrbp_1 at 0.0186 ns, where the former gave -27.2 and -34.6 ps.

| cell | area (um2) | CLK slew, Q load | clock to Q rise / fall (ps) | D and CLK slew | setup rise / fall (ps) | hold rise / fall (ps) | CLK capacitance (fF) | CLK energy rise + fall, D static (fJ) | leakage, mean of states (pW) |
|---|---|---|---|---|---|---|---|---|---|
| brenka_dfsp_1 | 41.7312 | 0.0966 ns, 23.4 fF | 289.5 / 351.9 | 0.0186 ns | 282.6 / 443.6 | 69.7 / 138.8 | 3.79 | -0.001 | 225.8 |
| brenka_dfsp_1 | 41.7312 | 0.3294 ns, 180 fF | 841.1 / 847.6 | 0.51636 ns | 676.5 / 703.8 | 210.6 / 599.7 | 3.79 | -0.001 | 225.8 |
| sg13g2_dfrbp_1 | 52.6176 | 0.0966 ns, 23.4 fF | 258.0 / 245.8 | 0.0186 ns | 156.5 / 147.4 | -52.3 / -38.7 | 3.32 | 22.099 | 545.6 |
| sg13g2_dfrbp_1 | 52.6176 | 0.3294 ns, 180 fF | 756.1 / 655.4 | 0.51636 ns | 235.4 / 211.4 | -155.9 / -118.5 | 3.32 | 22.099 | 545.6 |
| sg13g2_dfrbpq_1 | 48.9888 | 0.0966 ns, 23.4 fF | 231.8 / 232.0 | 0.0186 ns | 160.8 / 144.7 | -60.8 / -42.0 | 3.32 | 22.092 | 487.6 |
| sg13g2_dfrbpq_1 | 48.9888 | 0.3294 ns, 180 fF | 729.6 / 641.3 | 0.51636 ns | 237.0 / 209.8 | -161.3 / -121.2 | 3.32 | 22.092 | 487.6 |

## CI time

CI runs `.ci/run`, which installs the Python packages, checks that the tools and ngspice's shared library are present and runs `make test` in a clean tree with an empty HOME. The make log prints a `time` line for each step, and the characterisation prints its worker time by kind of run.

The figures below come from one run of `.ci/run` on a clean clone of commit 65dc0a9, with shared/ beside it, pinned to two cores with `taskset -c 0,1`, on an otherwise quiet machine. The characteriser's pool takes as many workers as the cores the process may run on, so it ran two. The cell builds of that run add up to 91 s of the two cores.

| step | time on 2 cores | budget |
|---|---|---|
| install and pytest (1217 tests) | 196 s | 3 min |
| cells and LEF (16 cells), extract | 91 s of cell builds, 5 s | 3 min |
| characterisation, tt and ss: 12 cells with 44 arc runs and 24 leakage runs, and brenka_dfsp_1 with 160 searches in 16 chains, 28 clock-to-Q and pin-energy runs and 2 leakage runs | 360 s | 25 min |
| of which combinational arcs, flip-flop searches and the rest, as worker time of the two cores | 231 s, 368 s, 114 s | |
| block, synthesis to route, and its OpenSTA runs | 56 s | 5 min |
| signoff brenka (with 14 runs of the low-voltage and energy benches and three faults) | 770 s | 18 min |
| signoff pcells | 1 s | 3 min |
| signoff clocking (extracted brenka_dfsp_1, six corners) | 73 s | 2 min |
| whole `.ci/run` | 1538 s | 60 min |

The former characteriser took 1500 s of this table at 644929b, so the step is 4.2 times faster, at the target of 6 minutes with nothing to spare. The same characterisation, pinned to the same two cores but outside CI, took 379 s, and the run of a9e2b3d, whose workers each ran many jobs in turn, took 579 s (README, Characterisation, on fresh workers). The searches of brenka_dfsp_1 cost 2.3 s of one core each on average in this run (worker time over 160 searches, the pulse-width chains at about three times the setup and hold chains), against 5.9 s before. On one otherwise idle core the 16 setup searches of a stored 1 took 1.32 s each at tt and 1.29 s at ss. A search takes about 7 transients of one copy, where the former took 2.4 to 2.6 of up to six copies. The clocking step runs one ngspice transient a corner with 14 copies of the extracted cell.

The hardened flip-flops do not fit yet. `make char-dfdnu` characterises brenka_dfdnu_1 on its schematic (68 devices, no parasitics) at tt and ss. Its run at e2281ff, on three workers while the kit comparison ran on the other five cores, took 645 s, with 1278 s of worker time in its 160 searches (8.0 s each) and 617 s in its clock-to-Q, pin-energy and leakage runs, so the cell adds about 1900 s of worker time. brenka_sdfdnu_1 has constraints on D, SCD and SCE at both levels, about 208 searches a corner against 80, and about 1.2 times the devices. Scaling its searches by 2.6 and 1.2 and its other runs by 1.2 and 1.5 for the scan pins gives about 5100 s more. The two cells would thus add about 7000 s of worker time, about 58 minutes on two cores, to today's 6 minutes, against a budget of 20 minutes for the characterisation of all three flip-flops, and their extracted netlists will carry parasitics as well. plan:budget:flop_search stays pending with these figures.
