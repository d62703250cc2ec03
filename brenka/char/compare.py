import argparse
import json
import sys
from pathlib import Path

from brenka import tech
from brenka.catalog import KIT_CELLS, entry

POINTS = ((1, 1), (3, 5))    # (slew index, load index) named in the table
PAIRS = tuple((f"brenka_{name}", f"sg13g2_{name}") for name in (
    "inv_1", "inv_2", "buf_1", "buf_2", "nand2_1", "nand2_2", "nor2_1", "nor2_2", "a21oi_1", "a21oi_2"))
FLOPS = ("brenka_dfsp_1", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")
CONSTRAINT_POINTS = (0, 1)   # D and CLK slew index of the setup and hold columns
ENERGY_SLEW = 1              # CLK slew index of the clock energy
STATIC_STATES = ("!D&!Q", "D&Q")


class CompareError(RuntimeError):
    pass


def load(folder, corner, cell):
    path = Path(folder, corner, f"{cell}.json")
    if not path.is_file():
        raise CompareError(f"{path} does not exist")
    return json.loads(path.read_text())


def rows(results, cell):
    area = entry(cell).sites * tech.SITE_WIDTH * tech.ROW_HEIGHT
    leakage = sum(state["value_pw"] for state in results["leakage"]) / len(results["leakage"])
    found = []
    for arc in results["arcs"]:
        for i, j in POINTS:
            slew, load_pf = results["slews_ns"][i], results["loads_pf"][j]
            energy = (arc["rise_power"][i][j] + arc["fall_power"][i][j]) * 1e3
            found.append([cell, f"{area:.4f}", f"{arc['related']} to {arc['output']}", f"{slew:g} ns, {load_pf * 1e3:g} fF",
                          f"{arc['cell_rise'][i][j] * 1e3:.1f} / {arc['cell_fall'][i][j] * 1e3:.1f}",
                          f"{arc['rise_transition'][i][j] * 1e3:.1f} / {arc['fall_transition'][i][j] * 1e3:.1f}",
                          f"{energy:.3f}", f"{leakage:.1f}"])
    return found


def table(folder, corner):
    header = ["cell", "area (um2)", "arc", "input slew, load", "delay rise / fall (ps)",
              "slew rise / fall (ps)", "energy rise + fall (fJ)", "leakage, mean of states (pW)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for ours, kit in PAIRS:
        if kit not in KIT_CELLS:
            raise CompareError(f"{kit} is not a comparison cell")
        for cell in (ours, kit):
            try:
                found = rows(load(folder, corner, cell), cell)
            except (KeyError, IndexError, TypeError, ZeroDivisionError) as error:
                raise CompareError(f"{cell} at {corner}: results lack {error}") from None
            lines += ["| " + " | ".join(row) + " |" for row in found]
    return "\n".join(lines)


def flop_rows(results, cell):
    """Area, clock-to-Q, setup, hold, CLK capacitance and energy, and leakage of one flop."""
    area = entry(cell).sites * tech.SITE_WIDTH * tech.ROW_HEIGHT
    c2q = results["clock_to_q"]
    slews, loads, constraint = results["slews_ns"], results["loads_pf"], results["constraint_slews_ns"]
    clock = results["pins"]["CLK"]
    capacitance = (clock["rise_capacitance"] + clock["fall_capacitance"]) / 2 * 1e3
    energies = [edges["rise"][ENERGY_SLEW] + edges["fall"][ENERGY_SLEW]
                for when, edges in results["pin_power"]["CLK"].items() if when in STATIC_STATES]
    if len(energies) != len(STATIC_STATES):
        raise CompareError(f"{cell}: CLK energy with D static is not given in both stored states")
    leakage = sum(state["value_pw"] for state in results["leakage"]) / len(results["leakage"])
    found = []
    for (i, j), k in zip(POINTS, CONSTRAINT_POINTS):
        found.append([cell, f"{area:.4f}", f"{slews[i]:g} ns, {loads[j] * 1e3:g} fF",
                      f"{c2q['cell_rise'][i][j] * 1e3:.1f} / {c2q['cell_fall'][i][j] * 1e3:.1f}",
                      f"{constraint[k]:g} ns",
                      f"{results['setup']['rise'][k][k] * 1e3:.1f} / {results['setup']['fall'][k][k] * 1e3:.1f}",
                      f"{results['hold']['rise'][k][k] * 1e3:.1f} / {results['hold']['fall'][k][k] * 1e3:.1f}",
                      f"{capacitance:.2f}", f"{max(energies) * 1e3:.3f}", f"{leakage:.1f}"])
    return found


def flop_table(folder, corner):
    header = ["cell", "area (um2)", "CLK slew, Q load", "clock to Q rise / fall (ps)", "D and CLK slew",
              "setup rise / fall (ps)", "hold rise / fall (ps)", "CLK capacitance (fF)",
              "CLK energy rise + fall, D static (fJ)", "leakage, mean of states (pW)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in FLOPS:
        if cell.startswith("sg13g2_") and cell not in KIT_CELLS:
            raise CompareError(f"{cell} is not a comparison cell")
        try:
            found = flop_rows(load(folder, corner, cell), cell)
        except (KeyError, IndexError, TypeError, ZeroDivisionError, ValueError) as error:
            raise CompareError(f"{cell} at {corner}: results lack {error}") from None
        lines += ["| " + " | ".join(row) + " |" for row in found]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare Brenka cells with the kit's from one characterisation run")
    parser.add_argument("--char", default="build/char_compare")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(table(args.char, args.corner))
        print()
        print(flop_table(args.char, args.corner))
    except CompareError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
