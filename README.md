# Brenka

Brenka is a standard-cell library for IHP SG13G2 aimed at logic that must keep working well below 1.2 V. Every cell is drawn by our own KLayout Python code: PCells in a `klayout.db` library named Brenka, and an in-cell router that assembles them from a recipe. The cells use the kit's CoreSite row and abut the kit's sg13g2_stdcell cells, so a block can mix both libraries.

This release holds the combinational central cells (brenka_inv, buf, nand2, nor2 and a21oi at _1 and _2), the tie cells brenka_tiehi and brenka_tielo and the fill cells brenka_fill_1, _2 and _4, each with layout, LEF, Liberty at tt and ss, and Verilog. A small routed block in `block/` uses every row cell. The single-phase flip-flop brenka_dfsp_1 has its schematic, a circuit study, layout, LEF, a Verilog model and a clock-edge bench, and its Liberty comes with the sequential characterisation. The PCell library holds MOS, StackedMOS, InverterPair, ACElement, TransmissionGate and Pin. The flip-flop's Liberty, the other flip-flops and the studies are open items in `signoff/pending`. `doc/datasheet.rst` is the draft datasheet.

## Commands

```
make          # cells, LEF, extracted netlists, Liberty, Verilog and the routed block into build/
make test     # pytest, then make, then signoff on signoff/brenka.toml, signoff/pcells.toml and signoff/clocking.toml, then make checks
```

`make study-dfsp` repeats the circuit study of brenka_dfsp_1 on its schematic (about six minutes on two cores); `make test` does not run it.

`make` installs the Python packages of `requirements.txt` when they are missing. The flow needs these tools on the path:

| tool | used for |
|---|---|
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` means signed off |
| KLayout (Python module `klayout`, and `klayout` for the PCell load test) | PCells, router, LEF writer |
| Magic, Netgen, ngspice | run by signoff for LVS, extraction and simulation |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, layer map, LEF, GDS and models |
| OpenSTA (`sta`) | a unit test reads the Liberty writer's output |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the routed block |
| GNU time (`/usr/bin/time`) | step times in the make log |

`signoff run signoff/brenka.toml` ends in `SIGNOFF OPEN` while `signoff/pending` holds rows, and CI prints that list and `tests/misses.txt` at the end of every run. signoff cannot judge the two pin-access rows of the specification yet (their pending rows say why), so `make checks` holds the count and the router log to those rows' bounds.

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

A hand-ordered recipe may also give the height of each long net's Metal1 trunk in the channel, the track assignment, given in the recipe like the order, and horizontal pin pieces. The router then draws the channel itself before the maze routes what is left (`brenka/route/channel.py`). Gate contacts of a net sit on its trunk where the Activ allows, and otherwise at the nearest height it allows with a short jog. A column whose nMOS and pMOS carry the net is joined by a Metal2 strap between vias on its two contact stubs, and to the trunk by a Metal1 riser from either row where that keeps the space to every other net, else by a via. A contact column of one row rises to the trunk in Metal1 where it can, and through two vias and a Metal2 branch where another net is in the way. A column under another net's trunk gives up contacts from the channel side until its stub clears the trunk. Where two devices of unequal width share a column, the wider device's Activ steps back beside the narrower device's gate, to keep the GatPoly-to-Activ space. Metal1 under a via on a stub is 0.23 by 0.40 um, so a stub joined only through Metal2 keeps the Metal1 minimum area.

brenka_dfsp_1 is the one cell built this way. The maze alone found no wiring for its strips: a Metal1 strap from an nMOS column to the pMOS column above leaves no room for a gate contact beside it, and five nets cross the middle of the leader. A scratch search outside the project, over the order of the seven leader slots with the channel's five heights (1.13, 1.51, 1.89, 2.27 and 2.655 um) and D and CLK entering from the cell's left end, showed which orders have a track assignment at all. The recipe takes one of them, and `signoff run signoff/brenka.toml` passes drc, lvs, pex, lef, abutment and original on it.

brenka_a21oi_2 gives its strips as well, B1 B1 A2 A1 A1 A2 in both rows, with the contact count of each column (`cuts` in the recipe, a negative count sitting at the channel side) and A1's pin as a horizontal piece. In two a21oi_1 networks in parallel, no order of unbroken strips keeps the two gates of every input side by side, so one input's gates lie apart: here A2's, joined by a Metal1 wire over the bottom edge of the pMOS strip. The Y wire joins Y's nMOS columns over the top edge of the nMOS strip, and p1 joins its four pMOS columns above Y's contacts and below VDD's, so each column that a wire crosses keeps contacts only at its far end: 7 of the 10 nMOS contacts and 14 of the 21 pMOS contacts of full columns. With those counts given, the maze routes the rest; the Euler search with the contact modes and the give-back had found no wiring in 8 to 10 sites. The cell is 8 sites wide, as the kit's is.

Build times of the cells at commit 49fe040 (`python3 -m brenka.build`, each cell in its own process, four at a time on four cores of an 8-core machine whose other cores ran the unit tests and sign-off), in seconds of wall time and of one core:

| cell | wall | core | cell | wall | core |
|---|---|---|---|---|---|
| brenka_inv_1 | 2.2 | 2.1 | brenka_nor2_2 | 35.8 | 35.5 |
| brenka_inv_2 | 3.0 | 2.8 | brenka_a21oi_1 | 9.8 | 10.1 |
| brenka_buf_1 | 12.6 | 12.2 | brenka_a21oi_2 | 87.8 | 85.5 |
| brenka_buf_2 | 9.8 | 9.6 | brenka_tiehi | 1.6 | 1.8 |
| brenka_nand2_1 | 4.7 | 4.9 | brenka_tielo | 1.4 | 1.7 |
| brenka_nand2_2 | 47.0 | 46.3 | brenka_fill_1, _2, _4 | 0.9 to 1.0 | 1.0 to 1.1 |
| brenka_nor2_1 | 4.8 | 4.9 | brenka_dfsp_1 | 3.7 | 3.8 |

The 16 cells take 224 s of one core, 14.0 s a cell on average, against a budget of 15 s. In single builds of the same commit, giving contacts back took 0.8 to 1.9 s in brenka_buf_2, brenka_nand2_2 and brenka_nor2_2 and 14 s in brenka_a21oi_2, whose 33 tries each route the cell again, and nothing in a cell that keeps every contact. At 40bffdb the 15 cells without it took 188 s. The built GDS of every cell was compared layer by layer with the one of 58b7236 by an XOR in KLayout: brenka_buf_2, brenka_nand2_2, brenka_nor2_2 and brenka_a21oi_2 differ only on Cont and Metal1, where they gain 3, 10, 9 and 11 contacts, and the other eleven are equal.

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
| brenka_dfsp_1 | CLK | (0.48, 2.52), (0.96, 2.52) | 2 |
| brenka_dfsp_1 | D | (0.48, 2.1), (0.96, 2.1), (1.44, 2.1) | 3 |
| brenka_dfsp_1 | Q | (10.56, 2.52), (10.56, 2.94) | 2 |

The rows of brenka_dfsp_1 come from `build/lef` at b7c259f. Its D and CLK pins are horizontal pieces at the cell's left end, at y = 2.10 and 2.52 um, each the end of its net's trunk. Their landings overlap on the tracks at x = 0.48 and 0.96 um, so D has a third point at x = 1.44 um that CLK's landings do not reach. The cell's Metal2 straps and branches, written as obstructions, block 16 of the 22 Metal2 tracks over it, every track from x = 1.92 to 8.64 um and the one at 9.60 um.

The kit's sg13g2_inv_1 pin A (x 0.31 to 0.625, y 1.52 to 1.85) holds one point, at (0.48, 1.68). Over the kit's whole cell LEF, `python3 -m brenka.access --kit` finds 38 signal pins with no point, 169 with one, 33 with two and 43 with three or more.

## Routed block

`block/` holds a small design in `brenka_block.v`: a CRC-8 update of one byte, two steps of a 16-bit LFSR, and a structural section with one instance of every row cell. `make block` copies the ihp-sg13g2 platform of OpenROAD-flow-scripts into `build/platform`, replaces its `config.mk` with `block/platform.mk` (our site LEF, cell LEFs, tt Liberty, GDS, fill and tie cells, tracks as in the technology LEF) and runs the flow from Yosys to the final GDS. The core starts at (4.8, 4.2) um on the 0.48 by 0.42 um grid, `block/keep.tcl` makes the structural instances dont_touch, and `block/pdn.tcl` uses Metal1 followpins under Metal4 straps because the block is too small for the platform's TopMetal ring.

Yosys mapped the design onto 169 Brenka cells, 13 of them the structural instances, among them one brenka_dfsp_1 on its own clock and data inputs. It reads that cell's ports from `block/brenka_dfsp_1_ports.v` until the cell has a Liberty, so the flow places and routes it from its LEF without timing it. After placement and timing repair the netlist holds 193 cells, and 403 instances with the fill cells. At commit b7c259f signoff's routed check found no DRC violation and matched all 902 devices in LVS, and the detailed router reported no pin without an access point (`python3 -m brenka.route_log`). `block/picture.py` drew the picture below from the final GDS.

![routed block](doc/brenka_block.png)

## brenka_dfsp_1

brenka_dfsp_1 is 23 sites wide (11.04 by 3.78 um, 41.73 um2 against the goal of 48.99 um2) and builds in 3.7 s (build-time table, 49fe040). Its strips, from the left: two empty slots for the D and CLK pins, the leader inverter B and coupling element AC2, the leader inverter A and coupling element AC1, the input inverter, the two clocked pass pairs, the follower and the output inverter. The D and CLK pins are horizontal Metal1 pieces at the left end, and Q is a strip over the output's pMOS column. Twelve columns carry Metal2 (README, Pin access).

It has a schematic with its circuit study (`doc/dfsp_study.rst`, `make study-dfsp`). On the schematic it captures and holds both values at tt 1.20 V, ss 1.08 V 125 C and tt 0.70 V. `signoff/clocking.toml` runs the clock-edge bench (`brenka/study/falling.py`) on the cell's extracted netlist at tt, ss, ff 1.32 V at 125 C and -40 C, fs 1.32 V at 125 C and tt 0.70 V. It lets CLK fall with D opposite to Q at every kit table slew up to the CLK max_transition of `brenka/catalog.py`, 2.5074 ns, and then raises CLK at the same slew. At b7c259f no run disturbs Q and every rising edge captures D at every corner, so both rows of the bench pass. The largest move of Q is at the 0.0186 ns slew with Q held at 1: 0.33% of the supply at tt, 0.44% at ss, 0.29% at ff 125 C, 0.25% at ff -40 C, 0.35% at fs and 0.74% at 0.70 V. On the schematic of 40bffdb the bench found 0.55% at tt, and the circuit study's own sweep, a separate deck and driver, 0.2% (`signoff sim signoff/clocking.toml falling --schematic -D slews=all` and `make study-dfsp`). The datasheet gives the device sizes and their reasons.

## Inner-node labels

The router can label an inner node as text on Metal1.text (8/25) with no pin shape. At commit 15e6051, a copy of the project placed such a label on the stack midpoint n1 of brenka_nand2_1, which has no Metal1 because a stack node carries no contact, and ran signoff's lvs, lef and pex on that cell. All three passed, but Magic did not attach the text to the node: its flat extraction named the node `a_154_118#`, and the `n1` in the extracted netlist comes from the schematic match. A label names a net only where the net's own Metal1 lies under it, so the router now refuses an inner label on a net without Metal1, and the shipped brenka_nand2_1 carries no inner label.

## Characterisation

`brenka.char.run` characterises the netlists that `signoff extract` writes to `build/extracted`, with the kit's ngspice models and the `[spice]` options of `signoff/brenka.toml`, at the corners of the locked limits (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). `brenka.views.liberty` writes `lib/brenka_tt_1p20V_25C.lib` and `lib/brenka_ss_1p08V_125C.lib`, and `brenka.views.verilog` takes the specify delays of `verilog/` from the tt Liberty at its second slew (0.0966 ns) and second load (0.0234 pF). Signoff's rebuilt check compares the committed views with the ones just built.

- Tables use the kit's 7 x 7 grid (slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). The input is a straight ramp whose 20 to 80% time is the index value, delay is taken at 50% and slew from 20 to 80%.
- One ngspice run covers one arc at one corner. It holds seven copies of the cell, one per load, each on its own supply and input source, and steps through the seven slews with `alterparam` and `reset`. Each copy sees a rising and then a falling input edge, 20 ns apart. Runs go to a process pool of `nproc` workers, one ngspice thread each, in their own folders under `build/char`.
- Internal energy is the supply energy of an edge less the leakage over the window, and less C V^2 of the load on a rising output. Pin capacitance is the input source's charge over one edge divided by vdd, at slew 0.0966 ns and load 0.0234 pF. Leakage is the static power of all sources (supply and inputs) for every input state.
- Where an arc has several side states, each point takes the slowest state, with its slew and energy.
- `tests/test_char_crosscheck.py` runs the characteriser on the kit's sg13g2_inv_1 and a separate deck of `.meas` statements at slew 0.3294 ns and load 64.8 fF. Delay agrees within 1%, slew within 2%, internal energy within 5% (or 0.02 fJ), and pin capacitance within a factor of 1.43 of an AC small-signal run.

## Comparison with the kit

The table comes from one run of `make compare` at commit 49fe040 (tt, 1.20 V, 25 C), which characterises both libraries' extracted cells with the same code. Our cells use the kit's device widths, so most figures lie within a few percent of the kit's. Our buffers have a larger first stage (0.74 and 1.12 um against the kit's 0.55 and 0.84 um), which makes them 5 to 8% faster at 0.0966 ns and 23.4 fF. brenka_a21oi_2 is buffered (see the datasheet): at 0.0966 ns and 23.4 fF it is 34 to 82% slower than sg13g2_a21oi_2 and takes 1.9 to 2.7 times the energy, and at 0.3294 ns and 180 fF it is 22 to 32% faster on most edges, because its output inverter has no devices in series, though B1 to a falling Y is 5% slower.

Against the run of 65e8830, brenka_buf_2, brenka_nand2_2, brenka_nor2_2 and brenka_a21oi_2 have the contacts that the router gives back (README, Row template). The extraction carries wiring capacitance and no resistance, so the added contacts show only as a little more capacitance: brenka_nand2_2 is up to 1.0 ps slower and takes up to 9% more energy at 23.4 fF, and brenka_nor2_2 up to 1.1 ps and 5%. Their lower contact resistance is not in these figures.

| cell | area (um2) | arc | input slew, load | delay rise / fall (ps) | slew rise / fall (ps) | energy rise + fall (fJ) | leakage, mean of states (pW) |
|---|---|---|---|---|---|---|---|
| brenka_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.3 / 102.6 | 102.5 / 77.1 | 3.414 | 58.0 |
| brenka_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.3 / 552.5 | 726.8 / 539.9 | 3.740 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.3 / 102.7 | 102.8 / 77.3 | 3.443 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.2 / 552.5 | 726.9 / 540.0 | 3.755 | 58.0 |
| brenka_inv_2 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 81.6 / 75.6 | 59.8 / 47.3 | 5.264 | 116.0 |
| brenka_inv_2 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 399.4 / 354.5 | 368.7 / 277.7 | 6.088 | 116.0 |
| sg13g2_inv_2 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 81.8 / 75.8 | 60.0 / 47.5 | 5.510 | 116.0 |
| sg13g2_inv_2 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 399.5 / 354.6 | 369.2 / 277.9 | 6.323 | 116.0 |
| brenka_buf_1 | 7.2576 | A to X | 0.0966 ns, 23.4 fF | 133.9 / 126.1 | 102.6 / 78.0 | 11.695 | 116.0 |
| brenka_buf_1 | 7.2576 | A to X | 0.3294 ns, 180 fF | 614.8 / 517.8 | 728.0 / 542.6 | 13.116 | 116.0 |
| sg13g2_buf_1 | 7.2576 | A to X | 0.0966 ns, 23.4 fF | 141.7 / 134.0 | 104.1 / 79.6 | 11.503 | 100.9 |
| sg13g2_buf_1 | 7.2576 | A to X | 0.3294 ns, 180 fF | 630.5 / 533.2 | 729.3 / 543.9 | 12.511 | 100.9 |
| brenka_buf_2 | 9.0720 | A to X | 0.0966 ns, 23.4 fF | 111.4 / 112.7 | 55.6 / 45.7 | 17.775 | 174.0 |
| brenka_buf_2 | 9.0720 | A to X | 0.3294 ns, 180 fF | 388.9 / 347.2 | 368.4 / 277.0 | 19.432 | 174.0 |
| sg13g2_buf_2 | 9.0720 | A to X | 0.0966 ns, 23.4 fF | 120.2 / 121.2 | 57.2 / 48.0 | 19.265 | 166.8 |
| sg13g2_buf_2 | 9.0720 | A to X | 0.3294 ns, 180 fF | 406.1 / 363.0 | 369.5 / 278.5 | 20.828 | 166.8 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 117.8 / 150.1 | 104.8 / 140.9 | 4.509 | 73.7 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 650.7 / 880.1 | 729.3 / 987.7 | 4.840 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.3 / 152.2 | 107.5 / 140.9 | 5.728 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.4 / 874.7 | 732.7 / 987.6 | 5.951 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 118.2 / 150.7 | 105.4 / 141.6 | 4.698 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 651.1 / 880.7 | 729.7 / 988.3 | 5.032 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.8 / 152.7 | 108.3 / 141.5 | 5.905 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.7 / 875.2 | 733.1 / 988.3 | 6.125 | 73.7 |
| brenka_nand2_2 | 10.8864 | A to Y | 0.0966 ns, 23.4 fF | 83.9 / 100.6 | 62.0 / 78.1 | 7.603 | 147.3 |
| brenka_nand2_2 | 10.8864 | A to Y | 0.3294 ns, 180 fF | 401.8 / 512.6 | 371.4 / 499.2 | 8.444 | 147.3 |
| brenka_nand2_2 | 10.8864 | B to Y | 0.0966 ns, 23.4 fF | 87.5 / 104.2 | 64.3 / 76.9 | 10.837 | 147.3 |
| brenka_nand2_2 | 10.8864 | B to Y | 0.3294 ns, 180 fF | 405.5 / 508.8 | 375.2 / 499.3 | 11.415 | 147.3 |
| sg13g2_nand2_2 | 10.8864 | A to Y | 0.0966 ns, 23.4 fF | 84.3 / 102.8 | 62.0 / 80.3 | 7.834 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | A to Y | 0.3294 ns, 180 fF | 402.2 / 524.8 | 371.6 / 514.8 | 8.697 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | B to Y | 0.0966 ns, 23.4 fF | 87.6 / 106.7 | 64.5 / 79.2 | 11.008 | 145.4 |
| sg13g2_nand2_2 | 10.8864 | B to Y | 0.3294 ns, 180 fF | 405.7 / 521.2 | 375.3 / 514.7 | 11.583 | 145.4 |
| brenka_nor2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 193.3 / 106.4 | 207.4 / 80.9 | 5.796 | 75.9 |
| brenka_nor2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 1165.7 / 556.5 | 1460.9 / 544.2 | 5.996 | 75.9 |
| brenka_nor2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 191.4 / 104.2 | 207.4 / 78.3 | 4.381 | 75.9 |
| brenka_nor2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 1175.8 / 554.2 | 1460.9 / 541.3 | 4.684 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 193.2 / 106.3 | 208.3 / 81.0 | 5.815 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 1165.5 / 556.4 | 1461.8 / 544.4 | 6.010 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 192.1 / 104.5 | 208.4 / 78.7 | 4.550 | 75.9 |
| sg13g2_nor2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 1176.4 / 554.4 | 1461.8 / 541.7 | 4.847 | 75.9 |
| brenka_nor2_2 | 10.8864 | A to Y | 0.0966 ns, 23.4 fF | 125.6 / 80.4 | 111.9 / 50.5 | 11.169 | 151.7 |
| brenka_nor2_2 | 10.8864 | A to Y | 0.3294 ns, 180 fF | 649.4 / 359.4 | 738.1 / 282.3 | 11.684 | 151.7 |
| brenka_nor2_2 | 10.8864 | B to Y | 0.0966 ns, 23.4 fF | 121.4 / 77.5 | 112.7 / 48.2 | 7.424 | 151.7 |
| brenka_nor2_2 | 10.8864 | B to Y | 0.3294 ns, 180 fF | 657.2 / 356.3 | 738.1 / 279.2 | 8.217 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | A to Y | 0.0966 ns, 23.4 fF | 125.8 / 80.5 | 112.7 / 50.6 | 11.261 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | A to Y | 0.3294 ns, 180 fF | 649.7 / 359.5 | 738.6 / 282.5 | 11.786 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | B to Y | 0.0966 ns, 23.4 fF | 121.9 / 77.7 | 113.2 / 48.5 | 7.713 | 151.7 |
| sg13g2_nor2_2 | 10.8864 | B to Y | 0.3294 ns, 180 fF | 657.7 / 356.5 | 738.5 / 279.5 | 8.499 | 151.7 |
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
| brenka_a21oi_2 | 16.3296 | A1 to Y | 0.0966 ns, 23.4 fF | 177.3 / 165.5 | 56.5 / 46.3 | 30.307 | 283.8 |
| brenka_a21oi_2 | 16.3296 | A1 to Y | 0.3294 ns, 180 fF | 446.4 / 406.0 | 368.3 / 276.3 | 31.283 | 283.8 |
| brenka_a21oi_2 | 16.3296 | A2 to Y | 0.0966 ns, 23.4 fF | 184.7 / 167.4 | 56.5 / 46.3 | 31.719 | 283.8 |
| brenka_a21oi_2 | 16.3296 | A2 to Y | 0.3294 ns, 180 fF | 458.2 / 404.0 | 368.3 / 276.3 | 32.488 | 283.8 |
| brenka_a21oi_2 | 16.3296 | B1 to Y | 0.0966 ns, 23.4 fF | 178.2 / 142.3 | 56.5 / 45.9 | 29.177 | 283.8 |
| brenka_a21oi_2 | 16.3296 | B1 to Y | 0.3294 ns, 180 fF | 459.1 / 374.2 | 368.2 / 276.4 | 30.595 | 283.8 |
| sg13g2_a21oi_2 | 14.5152 | A1 to Y | 0.0966 ns, 23.4 fF | 130.2 / 108.8 | 113.4 / 85.0 | 13.175 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A1 to Y | 0.3294 ns, 180 fF | 654.5 / 522.1 | 739.5 / 507.8 | 13.717 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A2 to Y | 0.0966 ns, 23.4 fF | 138.4 / 113.0 | 119.6 / 84.2 | 16.343 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | A2 to Y | 0.3294 ns, 180 fF | 663.2 / 518.7 | 746.7 / 507.8 | 16.692 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | B1 to Y | 0.0966 ns, 23.4 fF | 129.5 / 78.0 | 119.7 / 52.7 | 10.731 | 209.4 |
| sg13g2_a21oi_2 | 14.5152 | B1 to Y | 0.3294 ns, 180 fF | 665.9 / 356.9 | 746.8 / 283.8 | 11.496 | 209.4 |

## CI time

CI runs `.ci/run`, which installs the Python packages, checks that the tools are present and runs `make test` in a clean tree with an empty HOME. The make log prints a `time` line for each step.

The figures below come from one run of `.ci/run` on a clean clone of commit 04dce0b, with shared/ beside it and pinned to two cores with `taskset -c 0,1`, while cell builds and unit tests ran on the machine's other six cores for part of the time. The budget column is the two-core budget for the full library. `make cells` builds the cells two at a time on two cores. Their build times in that run add up to 244 s, and a separate run of `make cells lef` in the same clone, on the same two cores with the machine otherwise idle, took 152 s of wall time (226 s of cell builds). Characterisation is the longest step, and it took 743 s in the run of 24cb165.

| step | time on 2 cores | budget |
|---|---|---|
| install and pytest (619 tests) | 106 s | 3 min |
| cells and LEF (16 cells), extract | 152 s and 8 s | 3 min |
| characterisation, tt and ss (12 cells, 44 arc runs, 24 leakage runs) | 858 s | 15 min |
| block, synthesis to route | 62 s | 8 min |
| signoff brenka (with two faults) | 103 s | 25 min |
| signoff pcells | 1 s | 3 min |
| signoff clocking (extracted brenka_dfsp_1, six corners) | 88 s | 2 min |
| whole `.ci/run` | 1420 s | 60 min |

The clocking step runs one ngspice transient a corner with 14 copies of the extracted cell, and takes about as long as it took on the schematic.

