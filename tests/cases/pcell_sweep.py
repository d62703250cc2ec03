import json
import sys

import klayout.db as db

import brenka
from brenka import tech

print("IMPORTED brenka")

# KLayout defines `cases` from `-rd cases=PATH` on its command line.
with open(cases) as handle:
    listed = json.load(handle)

layout = db.Layout()
layout.dbu = tech.DBU

# ONE LINE PER CASE
for case in listed:
    sys.stderr.write(f"CASE {case['name']}\n")
    sys.stderr.flush()
    cell = layout.create_cell(case["pcell"], brenka.LIBRARY_NAME, case["params"])
    shapes = 0 if cell is None else sum(cell.shapes(index).size() for index in layout.layer_indexes())
    print(f"RESULT {case['name']} shapes={shapes}")
    sys.stdout.flush()
