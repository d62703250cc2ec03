import argparse
import re
import sys
from pathlib import Path

from brenka.catalog import CELLS
import numpy as np

from brenka.char import netlist, setup
from brenka.char.run import TEMPLATES, CharError, arcs_of, run_ngspice, static_states, when

MARGIN = 0.10                # share of vdd an output may lie from its rail


def verdict(level, expected, vdd):
    """Whether a settled output level counts as the expected logic value."""
    rail = vdd if expected else 0.0
    return abs(level - rail) <= MARGIN * vdd + 1e-12


def deck(cell, corner, vdd, ports, netlist_path, options):
    entry = CELLS[cell]
    states = static_states(cell, ports)
    for state in states:
        state["when"] = when(state["levels"])
    text = TEMPLATES.get_template("levels.sp.j2").render(
        cell=cell, corner=corner, vdd=vdd, models=setup.model_lines(corner), options=options,
        netlist=netlist_path, ports=ports, states=states, outputs=entry.outputs)
    return text, states


def parse_levels(log, states, outputs):
    found = []
    for k, state in enumerate(states, 1):
        for name in outputs:
            matches = re.findall(rf"^\s*v\(out{k}_{name}\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
            if len(matches) != 1:
                raise CharError(f"{len(matches)} levels printed for {name} in {state['when'] or 'the only state'}")
            try:
                found.append((state, name, float(matches[0])))
            except ValueError:
                raise CharError(f"garbled level {matches[0]!r} for {name}") from None
    return found


def check(cell, corner, vdd, extracted, out, options):
    """Worst distance of an output from its rail, as a share of vdd, over every input state."""
    path = str(Path(extracted, f"{cell}.spice").resolve())
    ports = netlist.ports(path, cell)
    text, states = deck(cell, corner, vdd, ports, path, options)
    log = run_ngspice(Path(out, f"{cell}_{vdd:g}V"), text)
    worst = 0.0
    failures = []
    for state, name, level in parse_levels(log, states, CELLS[cell].outputs):
        rail = vdd if state["expected"][name] else 0.0
        worst = max(worst, abs(level - rail) / vdd)
        if not verdict(level, state["expected"][name], vdd):
            failures.append(f"{name} = {level:.3f} V with {state['when']}")
    return worst, failures


def switching_point(vin, vout, vdd):
    """Input level at which the output passes vdd / 2, by linear interpolation."""
    difference = vout - vdd / 2
    crossings = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(crossings) != 1:
        raise CharError(f"the output passes vdd / 2 {len(crossings)} times")
    i = crossings[0]
    return float(vin[i] + (vin[i + 1] - vin[i]) * difference[i] / (difference[i] - difference[i + 1]))


def switching_points(cell, corner, vdd, extracted, out, options):
    """Switching point of every input, as a share of vdd, in its first sensitising side state."""
    path = str(Path(extracted, f"{cell}.spice").resolve())
    ports = netlist.ports(path, cell)
    entry = CELLS[cell]
    found = {}
    for pin in entry.inputs:
        output = entry.outputs[0]
        side, _ = arcs_of(entry, pin, output)[0]
        nodes = {port: ("in" if port == pin else "out" if port == output else "vdd1" if port == "VDD"
                        else "0" if port == "VSS" else f"side_{port}") for port in ports}
        text = TEMPLATES.get_template("sweep.sp.j2").render(
            cell=cell, pin=pin, corner=corner, vdd=vdd, side=side, models=setup.model_lines(corner), options=options,
            netlist=path, ports=ports, nodes=nodes, step=round(vdd / 700, 6))
        folder = Path(out, f"{cell}_{pin}_{vdd:g}V")
        run_ngspice(folder, text)
        vin, vout = _sweep(folder)
        found[pin] = switching_point(vin, vout, vdd) / vdd
    return found


def _sweep(folder):
    table = np.loadtxt(folder / "sweep.txt", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise CharError(f"{folder}: the sweep output is garbled")
    return table[:, 1], table[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static output levels of the logic cells at a low supply")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--vdd", type=float, action="append")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lowv_dc")
    parser.add_argument("--config", default="signoff/brenka.toml")
    args = parser.parse_args(argv)
    corners, spice = setup.configuration(args.config)
    corner = next(c for c in corners if c.name == "tt")
    cells = args.cells or sorted(name for name, entry in CELLS.items() if entry.kind != "fill")
    failed = False
    print("| cell | " + " | ".join(f"{v:g} V" for v in args.vdd or [0.7]) + " |")
    print("|---|" + "---|" * len(args.vdd or [0.7]))
    for cell in cells:
        row = []
        for vdd in args.vdd or [0.7]:
            try:
                worst, failures = check(cell, corner, vdd, args.extracted, args.out, spice.get("options", ""))
            except (CharError, netlist.NetlistError, setup.SetupError) as error:
                print(f"{cell}: {error}", file=sys.stderr)
                return 1
            failed |= bool(failures)
            text = f"{worst:.2%} from the rail" + (f", fails: {'; '.join(failures)}" if failures else "")
            if CELLS[cell].inputs:
                points = switching_points(cell, corner, vdd, args.extracted, args.out, spice.get("options", ""))
                text += ", switching at " + ", ".join(f"{pin} {share:.2f} vdd" for pin, share in points.items())
            row.append(text)
        print(f"| {cell} | " + " | ".join(row) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
