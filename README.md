# Brenka

Brenka is a standard-cell library for IHP SG13G2 aimed at logic that must keep working well below 1.2 V. Every cell is drawn by our own KLayout Python code: PCells in a `klayout.db` library named Brenka, and an in-cell router that assembles them from a recipe. The cells use the kit's CoreSite row and abut the kit's sg13g2_stdcell cells, so a block can mix both libraries.

This release holds brenka_inv_1 and brenka_nand2_1. The rest of the cell list, the Liberty views, the routed block and the studies are open items in `signoff/pending`.

## Commands

```
make          # cells, LEF, Verilog and extracted netlists into build/
make test     # pytest, then make, then signoff on signoff/brenka.toml and signoff/pcells.toml
```

`make` installs the Python packages of `requirements.txt` when they are missing. The flow needs these tools on the path:

| tool | used for |
|---|---|
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` means signed off |
| KLayout (Python module `klayout`, and `klayout` for the PCell load test) | PCells, router, LEF writer |
| Magic, Netgen, ngspice | run by signoff for LVS, extraction and simulation |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, layer map, LEF, GDS and models |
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

## CI time

CI runs `.ci/run`, which installs the Python packages, checks that the tools are present and runs `make test` in a clean tree with an empty HOME. The make log prints a `time` line for each step.

The figures below come from one run of `.ci/run` on a clean clone of commit fb68190, pinned to two cores with `taskset -c 0,1`. The budget column is the plan's two-core budget for the full library.

| step | time on 2 cores | budget |
|---|---|---|
| install and pytest (213 tests) | 7 s | 3 min |
| cells, LEF, extract | 2 s | 3 min |
| characterisation | not built yet | 15 min |
| block | not built yet | 8 min |
| signoff brenka | 29 s | 25 min |
| signoff pcells | 1 s | 3 min |
| whole `.ci/run` | 42 s | 60 min |
