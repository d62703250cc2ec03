# Brenka

Brenka is a standard-cell library for IHP SG13G2 aimed at logic that must keep working well below 1.2 V. Every cell is drawn by our own KLayout Python code: PCells in a `klayout.db` library named Brenka, and an in-cell router that assembles them from a recipe. The cells use the kit's CoreSite row and abut the kit's sg13g2_stdcell cells, so a block can mix both libraries.

This release holds brenka_inv_1 and brenka_nand2_1 with layout, LEF, Liberty at tt and ss, and Verilog. The rest of the cell list, the routed block and the studies are open items in `signoff/pending`.

## Commands

```
make          # cells, LEF, extracted netlists, Liberty and Verilog into build/
make test     # pytest, then make, then signoff on signoff/brenka.toml and signoff/pcells.toml
```

`make` installs the Python packages of `requirements.txt` when they are missing. The flow needs these tools on the path:

| tool | used for |
|---|---|
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` means signed off |
| KLayout (Python module `klayout`, and `klayout` for the PCell load test) | PCells, router, LEF writer |
| Magic, Netgen, ngspice | run by signoff for LVS, extraction and simulation |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, layer map, LEF, GDS and models |
| OpenSTA (`sta`) | a unit test reads the Liberty writer's output |
| GNU time (`/usr/bin/time`) | step times in the make log |

`signoff run signoff/brenka.toml` ends in `SIGNOFF OPEN` while `signoff/pending` holds rows, and CI prints that list and `tests/misses.txt` at the end of every run.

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

Inside the cell the nMOS Activ starts at y = 0.59 and the pMOS Activ ends at y = 3.195. Input pins are vertical Metal1 strips 0.21 um wide from y = 1.115 to 1.825 on x = 0.48 i, with the poly contact under the strip.

## Pin access

A Metal2 access point of a pin is a Via1 centre on (0.48 i, 0.42 j) whose Via1 and Metal1 enclosure fit inside the pin's Metal1, with its Metal2 landing 0.21 um clear of every Metal2 obstruction. Neither cell has Metal2, so the landing condition always holds. The counts below are worked out from the pin rectangles of `lef/`. A strip 0.21 um wide takes a Via1 (0.19 um) with 0.01 um at the sides, so its centre must lie on the strip's centre line, and it needs 0.145 um of strip above and below the centre.

| cell | pin | Metal1 (um) | points (x, y) | count |
|---|---|---|---|---|
| brenka_inv_1 | A | x 0.375 to 0.585, y 1.115 to 1.825 | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_inv_1 | Y | x 0.855 to 1.065, y 0.61 to 3.175 | x = 0.96, y = 0.84 to 2.94 | 6 |
| brenka_nand2_1 | A | x 1.335 to 1.545, y 1.115 to 1.825 | (1.44, 1.26), (1.44, 1.68) | 2 |
| brenka_nand2_1 | B | x 0.375 to 0.585, y 1.115 to 1.825 | (0.48, 1.26), (0.48, 1.68) | 2 |
| brenka_nand2_1 | Y | x 0.855 to 1.065, y 0.87 to 3.175, and a bar at y 0.61 to 0.87 | x = 0.96, y = 1.26 to 2.94, and y = 0.84 on the joined metal | 6 |

Each pin reaches one Metal2 track. The kit's sg13g2_inv_1 pin A (x 0.31 to 0.625, y 1.52 to 1.85) holds one point, at (0.48, 1.68).

## Inner-node labels

The router can label an inner node as text on Metal1.text (8/25) with no pin shape. We placed such a label on the stack midpoint n1 of brenka_nand2_1, which has no Metal1 because a stack node carries no contact, and ran signoff's lvs, lef and pex on that cell. All three passed, but Magic did not attach the text to the node: its flat extraction named the node `a_154_118#`, and the `n1` in the extracted netlist comes from the schematic match. A label names a net only where the net's own Metal1 lies under it, so the router now refuses an inner label on a net without Metal1, and the shipped brenka_nand2_1 carries no inner label.

## Characterisation

`brenka.char.run` characterises the netlists that `signoff extract` writes to `build/extracted`, with the kit's ngspice models and the `[spice]` options of `signoff/brenka.toml`, at the corners of the locked limits (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). `brenka.views.liberty` writes `lib/brenka_tt_1p20V_25C.lib` and `lib/brenka_ss_1p08V_125C.lib`, and `brenka.views.verilog` takes the specify delays of `verilog/` from the tt Liberty at its second slew (0.0966 ns) and second load (0.0234 pF). Signoff's rebuilt check compares the committed views with the ones just built.

- Tables use the kit's 7 x 7 grid (slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). The input is a straight ramp whose 20 to 80% time is the index value, delay is taken at 50% and slew from 20 to 80%.
- One ngspice run covers one arc at one corner. It holds seven copies of the cell, one per load, each on its own supply and input source, and steps through the seven slews with `alterparam` and `reset`. Each copy sees a rising and then a falling input edge, 20 ns apart. Runs go to a process pool of `nproc` workers, one ngspice thread each, in their own folders under `build/char`.
- Internal energy is the supply energy of an edge less the leakage over the window, and less C V^2 of the load on a rising output. Pin capacitance is the input source's charge over one edge divided by vdd, at slew 0.0966 ns and load 0.0234 pF. Leakage is the static power of all sources (supply and inputs) for every input state.
- Where an arc has several side states, each point takes the slowest state, with its slew and energy.
- `tests/test_char_crosscheck.py` runs the characteriser on the kit's sg13g2_inv_1 and a separate deck of `.meas` statements at slew 0.3294 ns and load 64.8 fF. Delay agrees within 1%, slew within 2%, internal energy within 5% (or 0.02 fJ), and pin capacitance within a factor of 1.43 of an AC small-signal run.

## Comparison with the kit

The table comes from one run of `make compare` at commit ec3c7a9 (tt, 1.20 V, 25 C), which characterises both libraries' extracted cells with the same code. Our two cells use the kit's device sizes for now, so their figures lie within 3% of the kit's.

| cell | area (um2) | arc | input slew, load | delay rise / fall (ps) | slew rise / fall (ps) | energy rise + fall (fJ) | leakage, mean of states (pW) |
|---|---|---|---|---|---|---|---|
| brenka_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.5 / 102.7 | 102.7 / 77.1 | 3.451 | 58.0 |
| brenka_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.4 / 552.6 | 726.9 / 540.0 | 3.775 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.0966 ns, 23.4 fF | 115.3 / 102.7 | 102.8 / 77.3 | 3.443 | 58.0 |
| sg13g2_inv_1 | 5.4432 | A to Y | 0.3294 ns, 180 fF | 648.2 / 552.5 | 726.9 / 540.0 | 3.755 | 58.0 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 117.9 / 150.3 | 105.0 / 141.2 | 4.576 | 73.7 |
| brenka_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 650.8 / 880.3 | 729.5 / 988.0 | 4.907 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.6 / 152.5 | 107.8 / 141.1 | 5.815 | 73.7 |
| brenka_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.6 / 875.0 | 732.8 / 987.9 | 6.038 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.0966 ns, 23.4 fF | 118.2 / 150.7 | 105.4 / 141.6 | 4.698 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | A to Y | 0.3294 ns, 180 fF | 651.1 / 880.7 | 729.7 / 988.3 | 5.032 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.0966 ns, 23.4 fF | 120.8 / 152.7 | 108.3 / 141.5 | 5.905 | 73.7 |
| sg13g2_nand2_1 | 7.2576 | B to Y | 0.3294 ns, 180 fF | 653.7 / 875.2 | 733.1 / 988.3 | 6.125 | 73.7 |

## CI time

CI runs `.ci/run`, which installs the Python packages, checks that the tools are present and runs `make test` in a clean tree with an empty HOME. The make log prints a `time` line for each step.

The figures below come from one run of `.ci/run` on a clean clone of commit 8a57e33, pinned to two cores with `taskset -c 0,1`. The budget column is the plan's two-core budget for the full library.

| step | time on 2 cores | budget |
|---|---|---|
| install and pytest (278 tests) | 16 s | 3 min |
| cells, LEF, extract | 3 s | 3 min |
| characterisation, tt and ss (2 cells, 6 arc runs, 4 leakage runs) | 38 s | 15 min |
| block | not built yet | 8 min |
| signoff brenka | 26 s | 25 min |
| signoff pcells | 1 s | 3 min |
| whole `.ci/run` | 87 s | 60 min |
