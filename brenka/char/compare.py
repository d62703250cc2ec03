import argparse
import json
import sys
from pathlib import Path

from brenka import tech
from brenka.catalog import KIT_CELLS, entry

POINTS = ((1, 1), (3, 5))    # (slew index, load index) named in the table
PAIRS = tuple((f"brenka_{name}", f"sg13g2_{name}") for name in (
    "inv_1", "inv_2", "buf_1", "buf_2", "nand2_1", "nand2_2", "nor2_1", "nor2_2", "a21oi_1", "a21oi_2"))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare Brenka cells with the kit's from one characterisation run")
    parser.add_argument("--char", default="build/char_compare")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(table(args.char, args.corner))
    except CompareError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
