import argparse
import itertools
import sys
import time
from pathlib import Path

import numpy as np

from brenka import catalog
from brenka.char import measure
from brenka.study import flops
from brenka.study.falling import LOAD_PF, PREPARE_SLEW_NS, START_NS, ramp_ns, settle_ns

CELL = "brenka_dfsp_1"
MARGIN = 0.10                # share of vdd that a level may end from where it was held
HOLD_NS = 1.0e6              # CLK stopped for 1 ms after its last edge
STEP_NS = 1.0
LARGEST_STEP_NS = 1.0e4      # the PWL corners of the edges are breakpoints, so the quiet hold may take 10 us steps
END_SLACK = 1e-6             # share of the stop time by which the last point may fall short
LEVELS = ("high", "low")


class StoppedError(flops.FlopError):
    pass


# CASES
def cases():
    return [{"copy": k, "clock": clock, "stored": stored}
            for k, (clock, stored) in enumerate(itertools.product(LEVELS, (0, 1)), 1)]


def case_name(case):
    return f"CLK stopped {case['clock']}, stored {case['stored']}, D {1 - case['stored']}"


def storage_nodes(cell, nets=None):
    """The catalog's storage nodes of cell, each checked against the inner nets of its netlist."""
    table = getattr(catalog, "STORAGE_NODES", None)
    if table is None:
        raise StoppedError("brenka.catalog has no STORAGE_NODES")
    names = table.get(cell)
    if not names:
        raise StoppedError(f"brenka.catalog names no storage nodes of {cell}")
    if not isinstance(names, tuple) or not all(isinstance(name, str) and name.strip() for name in names) or \
            len({name.lower() for name in names}) != len(names):
        raise StoppedError(f"storage nodes of {cell} are not a tuple of distinct net names: {names!r}")
    if nets is not None:
        missing = [name for name in names if name.lower() not in nets]
        if missing:
            raise StoppedError(f"the netlist of {cell} has no inner net {', '.join(missing)}")
    return names


# SCHEDULE
def schedule(vdd):
    """CLK rises onto the stored value, D moves opposite, then CLK falls where it stops low."""
    settle = settle_ns(vdd)
    ramp = ramp_ns(PREPARE_SLEW_NS)
    rise = START_NS
    data = rise + ramp + settle
    fall = data + ramp + settle
    found = {"settle": settle, "ramp": ramp, "rise": rise, "data": data, "fall": fall,
             "settled": fall + ramp + settle, "end": fall + ramp + HOLD_NS}
    return {name: round(value, 6) for name, value in found.items()}


def probes(case, pin_set, names):
    """Saved vectors of one case by level name: the stored output, then the storage nodes."""
    found = {pin_set.stored: f"v(q{case['copy']})"}
    found.update({name: f"v(x{case['copy']}.{name.lower()})" for name in names})
    return found


# DECK
def deck(header, netlist_path, ports, pin_set, names, case_list, times):
    wanted = pin_set.names
    if sorted(ports) != wanted:
        raise StoppedError(f"{pin_set.cell} has ports {' '.join(ports)}, not {' '.join(wanted)}")
    ramp = times["ramp"]
    rise, data, fall = times["rise"], times["data"], times["fall"]
    lines = [f"* {pin_set.cell} with CLK stopped 1 ms and D opposite the stored value", f'.include "{header}"',
             f'.include "{netlist_path}"', ""]
    saved = []
    for case in case_list:
        k = case["copy"]
        table = flops.nodes(pin_set, k)
        clock = f"0 0 {rise}n 0 {rise + ramp:.6f}n 'vdd'"
        if case["clock"] == "low":
            clock += f" {fall}n 'vdd' {fall + ramp:.6f}n 0"
        first, second = ("'vdd'", "0") if case["stored"] else ("0", "'vdd'")
        lines += [f"* CASE {k}, {case_name(case)}",
                  f"vdd{k} vdd{k} 0 'vdd'",
                  f"vclk{k} clk{k} 0 pwl({clock})",
                  f"vd{k} d{k} 0 pwl(0 {first} {data}n {first} {data + ramp:.6f}n {second})",
                  f"x{k} " + " ".join(table[port] for port in ports) + f" {pin_set.cell}"]
        lines += [f"c{node} {node} 0 {LOAD_PF}p" for node in flops.loads(pin_set, k)]
        lines.append("")
        saved += probes(case, pin_set, names).values()
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS:g}n {times['end']:.6f}n 0 {LARGEST_STEP_NS:g}n",
              "wrdata stopped.txt " + " ".join(saved), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, text):
    return flops.run_deck(folder, "stopped", text)


def read_waves(path, pin_set, names, case_list):
    """Time in ns, and each case's levels by name."""
    columns = {case["copy"]: probes(case, pin_set, names) for case in case_list}
    if not Path(path).is_file():
        raise StoppedError(f"{path}: ngspice wrote no waves")
    try:
        table = measure.read_table(path, ["time"] + [column for found in columns.values()
                                                     for column in found.values()])
    except measure.MeasureError as error:
        raise StoppedError(str(error)) from None
    return table["time"] * 1e9, {k: {name: table[column] for name, column in found.items()}
                                  for k, found in columns.items()}


# DECISIONS
def level_at(time_ns, wave, moment):
    # ngspice can end a 1 ms transient a few ps before its stop time, so the last point stands for the stop.
    if not time_ns[0] <= moment <= time_ns[-1] + END_SLACK * moment:
        raise StoppedError(f"the waves end at {time_ns[-1]:.3f} ns, before {moment:.3f} ns")
    return float(np.interp(moment, time_ns, wave))


def judge(time_ns, levels, case, times, vdd, stored_pin, names):
    """Q is held against the stored value, each storage node against the rail it held once the cell settled."""
    rows = []
    for name in [stored_pin, *names]:
        if name not in levels:
            raise StoppedError(f"no wave of {name} in {case_name(case)}")
        start = level_at(time_ns, levels[name], times["settled"])
        end = level_at(time_ns, levels[name], times["end"])
        if name == stored_pin:
            rail = vdd if case["stored"] else 0.0
        else:
            rail = vdd if start >= vdd / 2 else 0.0
        # A node that D's edge lifted past its rail holds that rail's level; the end is judged both ways
        beyond = start - vdd if rail else -start
        railed = abs(start - rail) <= MARGIN * vdd or beyond > 0
        moved = abs(end - rail) / vdd
        rows.append({"name": name, "start": start, "end": end, "rail": rail, "railed": railed, "moved": moved,
                     "lost": not railed or moved > MARGIN})
    worst = max(rows, key=lambda row: (row["lost"], row["moved"]))
    return {**case, "rows": rows, "worst": worst, "lost": any(row["lost"] for row in rows)}


# REPORT
def report(verdicts):
    lines = []
    for verdict in verdicts:
        levels = []
        for row in verdict["rows"]:
            text = f"{row['name']} {row['start']:.4f} to {row['end']:.4f} V"
            if not row["railed"]:
                text += " (not at a rail after the last edge)"
            levels.append(text)
        worst = verdict["worst"]
        lines.append(f"{case_name(verdict)}: {', '.join(levels)}; worst {worst['name']} ends "
                     f"{100 * worst['moved']:.2f}% of vdd from {worst['rail']:g} V, "
                     f"{'level lost' if verdict['lost'] else 'held'}")
    lines.append(f"lost_levels = {sum(verdict['lost'] for verdict in verdicts)}")
    return lines


# RUNS
def simulate(setting, cell=CELL):
    """All four cases in one transient; setting holds the supply, folder, header and netlist."""
    pin_set = flops.pins(cell)
    folder = Path(setting["folder"])
    netlist_path, found = flops.spice_netlist(setting["netlist"], cell, folder, "stopped_cells.spice")
    names = storage_nodes(cell, found["nets"])
    case_list = cases()
    times = schedule(setting["vdd"])
    text = deck(setting["header"], netlist_path, found["ports"], pin_set, names, case_list, times)
    time_ns, waves = read_waves(run_ngspice(folder, text), pin_set, names, case_list)
    verdicts = [judge(time_ns, waves[case["copy"]], case, times, setting["vdd"], pin_set.stored, names)
                for case in case_list]
    return verdicts, times


def hold(netlist_path, corner, folder, cell=CELL):
    """The bench on any netlist of cell, a CDL schematic included, at a corner of signoff/clocking.toml."""
    setting = flops.standalone(corner, folder)
    return simulate({**setting, "netlist": str(netlist_path)}, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q and the storage nodes of a flip-flop after CLK stops for 1 ms "
                                                 "with D opposite the stored value")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", help="run outside signoff on this netlist or CDL schematic")
    parser.add_argument("--corner", help="with --netlist: a corner of signoff/clocking.toml")
    parser.add_argument("--out", help="with --netlist: run folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        setting = flops.run_settings("stopped", args.netlist, args.corner, args.out)
        verdicts, times = simulate(setting, args.cell)
    except flops.FlopError as error:
        print(f"stopped: {error}", file=sys.stderr)
        return 1
    print(f"corner {setting['corner']} at {setting['vdd']:g} V: {args.cell}, {len(verdicts)} cases in one transient, "
          f"levels at {times['settled']:g} ns and {times['end']:g} ns, {time.monotonic() - started:.1f} s")
    print("\n".join(report(verdicts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
