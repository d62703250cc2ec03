import argparse
import json
import sys
from pathlib import Path

from brenka.catalog import entry as catalog_entry
from brenka.char import measure, netlist, run, setup
from brenka.char.spice import CharError, run_ngspice

RISE_AT = 0.2                # ns
QUIET = 20.0                 # ns after each ramp, as the former characteriser waited
STEP = 0.0005                # ns, the largest time step


class ReferenceError(RuntimeError):
    pass


# DECK
def deck(cell, corner, pin, side, ports, netlist_path, options, ramp, load, step=STEP):
    """One copy of the cell, the input rising and then falling QUIET ns after each ramp, in one fine transient."""
    entry = catalog_entry(cell)
    output = entry.outputs[0]
    fall_at = RISE_AT + ramp + QUIET
    stop = fall_at + ramp + QUIET
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append("a")
        elif port == output:
            nodes.append("y")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in side:
            nodes.append(f"side_{port}")
        elif port in entry.outputs:
            nodes.append(f"open_{port}")
        else:
            raise ReferenceError(f"{cell}: port {port} of the netlist is not in the catalog")
    lines = [f"* {cell} {pin} at {corner.name}, ramp {ramp} ns, load {load} pF, steps of {step} ns",
             *setup.model_lines(corner), f".temp {corner.temp}", f".option {options}" if options else "",
             f'.include "{netlist_path}"', f"vdd vdd 0 {corner.vdd}",
             f"vin a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + ramp:.6f}n {corner.vdd} {fall_at:.6f}n {corner.vdd} "
             f"{fall_at + ramp:.6f}n 0)"]
    lines += [f"vside_{name} side_{name} 0 {corner.vdd if level else 0}" for name, level in side.items()]
    lines += [f"x1 {' '.join(nodes)} {cell}", f"cload y 0 {load}p", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step}n {stop + 0.1:.6f}n 0 {step}n", "wrdata waves.txt v(a) v(y) i(vdd) i(vin)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", fall_at, stop


# POINT
def point(cell, corner, pin, side, sense, netlist_path, options, slew_index, load_index, folder, leakage):
    """Delay and slew (s) and internal energy (J) of both output edges at one table point."""
    entry = catalog_entry(cell)
    loads = setup.loads(entry.drive)
    if not (0 <= slew_index < len(setup.SLEWS_NS) and 0 <= load_index < len(loads)):
        raise ReferenceError(f"no table point ({slew_index}, {load_index})")
    ramp = setup.SLEWS_NS[slew_index] / (setup.SLEW_HIGH - setup.SLEW_LOW)
    load = loads[load_index]
    ports = netlist.ports(netlist_path, cell)
    text, fall_at, stop = deck(cell, corner, pin, side, ports, netlist_path, options, ramp, load)
    run_ngspice(folder, text)
    data = measure.read_table(Path(folder) / "waves.txt", ["time", "v(a)", "v(y)", "i(vdd)", "i(vin)"])
    rising_first = sense == "positive_unate"
    found = {}
    for start, end, input_rising in ((RISE_AT, fall_at, True), (fall_at, stop, False)):
        output_rising = input_rising == rising_first
        delay, slew = measure.edge(data["time"], data["v(a)"], data["v(y)"], corner.vdd, start * 1e-9, end * 1e-9,
                                   input_rising, output_rising)
        before = run.leakage_at(leakage, {**side, pin: 0 if input_rising else 1})
        after = run.leakage_at(leakage, {**side, pin: 1 if input_rising else 0})
        energy = measure.internal_energy(data["time"], data["i(vdd)"], corner.vdd, start * 1e-9, end * 1e-9,
                                         (before + after) / 2, load * 1e-12, output_rising)
        found["rise" if output_rising else "fall"] = {"delay": delay, "slew": slew, "energy": energy}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="One table point of an arc in a single fine transient with the "
                                                 "former characteriser's windows, beside two Liberty results")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("corner")
    parser.add_argument("slew_index", type=int)
    parser.add_argument("load_index", type=int)
    parser.add_argument("--state", type=int, default=0, help="side state, in the order of brenka.char.run.arcs_of")
    parser.add_argument("--char", nargs="*", default=[], help="result folders to print beside the reference")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--config", default="signoff/brenka.toml")
    parser.add_argument("--out", default="build/char_reference")
    args = parser.parse_args(argv)
    try:
        corners, spice = setup.configuration(args.config)
        corner = next((c for c in corners if c.name == args.corner), None)
        if corner is None:
            raise ReferenceError(f"no corner {args.corner} in {args.config}")
        entry = catalog_entry(args.cell)
        states = run.arcs_of(entry, args.pin, entry.outputs[0])
        if not 0 <= args.state < len(states):
            raise ReferenceError(f"{args.cell} {args.pin} has {len(states)} side states")
        side, sense = states[args.state]
        netlist_path = str(Path(args.extracted, f"{args.cell}.spice").resolve())
        folder = Path(args.out, f"{args.cell}_{args.pin}_{args.corner}_{args.slew_index}_{args.load_index}").resolve()
        leakage = run.run_leakage((args.cell, corner, netlist_path, spice.get("options", ""),
                                   str(folder / "leakage")))["leakage"]
        found = point(args.cell, corner, args.pin, side, sense, netlist_path, spice.get("options", ""),
                      args.slew_index, args.load_index, str(folder / "point"), leakage)
        tables = []
        for folder_name in args.char:
            result = json.loads(Path(folder_name, args.corner, f"{args.cell}.json").read_text())
            arc = next(a for a in result["arcs"] if a["related"] == args.pin)
            tables.append((folder_name, arc))
    except (ReferenceError, CharError, setup.SetupError, netlist.NetlistError, measure.MeasureError, KeyError,
            OSError, ValueError, StopIteration) as error:
        print(f"reference failed: {error}", file=sys.stderr)
        return 2
    i, j = args.slew_index, args.load_index
    for edge in ("rise", "fall"):
        figures = found[edge]
        row = [f"{edge}: delay {figures['delay'] * 1e12:.2f} ps, slew {figures['slew'] * 1e12:.2f} ps, "
               f"energy {figures['energy'] * 1e15:.4f} fJ"]
        for name, arc in tables:
            row.append(f"{name}: {arc[f'cell_{edge}'][i][j] * 1e3:.2f}, {arc[f'{edge}_transition'][i][j] * 1e3:.2f}, "
                       f"{arc[f'{edge}_power'][i][j] * 1e3:.4f}")
        print(" | ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
