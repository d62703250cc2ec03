import argparse
import sys
from pathlib import Path

import klayout.db as db

import brenka  # registers the PCell library
from brenka import router
from brenka.recipes import RECIPES


def write_cell(name, folder):
    layout = router.empty_layout()
    cell = router.build(RECIPES[name], layout)
    for index in list(layout.each_cell_top_down()):
        other = layout.cell(index)
        if other is not None and other.cell_index() != cell.cell_index() and other.parent_cells() == 0:
            layout.delete_cell(index)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build Brenka cells to GDS")
    parser.add_argument("cells", nargs="*", help="cell names (default: every recipe)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or sorted(RECIPES)
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        print(f"no recipe for {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        try:
            path = write_cell(name, Path(args.out))
        except router.RouteError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
