import argparse
import itertools
import sys
import time
from pathlib import Path

import numpy as np

from brenka import catalog
from brenka.char import measure
from brenka.char.setup import SLEW_HIGH, SLEW_LOW, SLEWS_NS
from brenka.study import flops

CELL = "brenka_dfsp_1"
MARGIN = 0.10                # share of vdd that Q may move, or lie from D after capture
PREPARE_SLEW_NS = 0.0966     # CLK and D edges that set up the stored value
LOAD_PF = 0.001              # smallest load of the kit's table on every Q
START_NS = 0.5
STEP_NS = 0.02               # largest time step; the source corners are breakpoints


class FallingError(flops.FlopError):
    pass


def settle_ns(vdd):
    """Quiet time after each edge, longer at a low supply where the cell is slower."""
    # The clock-to-Q of the schematic at tt grew about fivefold from 1.2 V to 0.7 V, as the cube of the supply
    # ratio does. At 1.2 V, 4 ns is eight times its slower edge.
    return round(4.0 * (1.2 / vdd) ** 3, 3)


def ramp_ns(slew):
    return round(slew / (SLEW_HIGH - SLEW_LOW), 6)


# SLEWS
def max_transition(cell=CELL):
    limits = getattr(catalog, "CLK_MAX_TRANSITION", None)
    if limits is None:
        raise FallingError("brenka.catalog has no CLK_MAX_TRANSITION")
    if cell not in limits:
        raise FallingError(f"brenka.catalog states no CLK max_transition for {cell}")
    try:
        value = float(limits[cell])
    except (TypeError, ValueError):
        raise FallingError(f"CLK max_transition of {cell} is not a number: {limits[cell]!r}") from None
    if not value > 0:
        raise FallingError(f"CLK max_transition of {cell} is {value} ns")
    return value


def slews(every=False, cell=CELL):
    """Table slews up to the CLK max_transition, and the max_transition itself where it lies between them."""
    if every:
        return list(SLEWS_NS)
    limit = max_transition(cell)
    if limit < SLEWS_NS[0]:
        raise FallingError(f"CLK max_transition of {cell} ({limit} ns) lies below the smallest table slew")
    found = [slew for slew in SLEWS_NS if slew <= limit * (1 + 1e-9)]
    if not any(abs(slew - limit) <= 1e-9 * limit for slew in found):
        found.append(limit)
    return found


# SCHEDULE
def schedule(slew_list, vdd):
    """Edge times in ns, shared by every copy; each copy ramps at its own slew."""
    settle = settle_ns(vdd)
    prepare = ramp_ns(PREPARE_SLEW_NS)
    longest = max(ramp_ns(slew) for slew in slew_list)
    rise = START_NS
    data = rise + prepare + settle
    fall = data + prepare + settle
    second_rise = fall + longest + settle
    check = second_rise + longest + settle
    found = {"settle": settle, "prepare": prepare, "rise": rise, "data": data, "fall": fall,
             "second_rise": second_rise, "check": check, "stop": check + 0.1 * settle}
    return {name: round(value, 6) for name, value in found.items()}


def runs(slew_list):
    return [{"copy": k, "slew": slew, "held": held}
            for k, (slew, held) in enumerate(itertools.product(slew_list, (0, 1)), 1)]


# DECK
def deck(header, netlist_path, ports, run_list, times, cell=CELL):
    pin_set = flops.pins(cell)
    if sorted(ports) != pin_set.names:
        raise FallingError(f"{cell} has ports {' '.join(ports)}, not {' '.join(pin_set.names)}")
    rise, data, fall, second_rise = (times[name] for name in ("rise", "data", "fall", "second_rise"))
    prepare = times["prepare"]
    lines = [f"* {cell} falling CLK edge with D opposite to Q", f'.include "{header}"', f'.include "{netlist_path}"',
             ""]
    for run in run_list:
        k, ramp = run["copy"], ramp_ns(run["slew"])
        first, second = ("'vdd'", "0") if run["held"] else ("0", "'vdd'")
        nodes = flops.nodes(pin_set, k)
        clock = (f"0 0 {rise}n 0 {rise + prepare:.6f}n 'vdd' {fall}n 'vdd' {fall + ramp:.6f}n 0 "
                 f"{second_rise}n 0 {second_rise + ramp:.6f}n 'vdd'")
        lines += [f"* COPY {k}, slew {run['slew']} ns, Q holds {run['held']}",
                  f"vdd{k} vdd{k} 0 'vdd'",
                  f"vclk{k} clk{k} 0 pwl({clock})",
                  f"vd{k} d{k} 0 pwl(0 {first} {data}n {first} {data + prepare:.6f}n {second})",
                  f"x{k} " + " ".join(nodes[port] for port in ports) + f" {cell}"]
        lines += [f"c{node} {node} 0 {LOAD_PF}p" for node in flops.loads(pin_set, k)]
        lines.append("")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS}n {times['stop']}n 0 {STEP_NS}n",
              "wrdata falling.txt " + " ".join(f"v(q{run['copy']})" for run in run_list),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, text):
    return flops.run_deck(folder, "falling", text)


def read_traces(path, run_list):
    names = ["time"] + [f"v(q{run['copy']})" for run in run_list]
    if not Path(path).is_file():
        raise FallingError(f"{path}: ngspice wrote no waveform")
    try:
        table = measure.read_table(path, names)
    except measure.MeasureError as error:
        raise FallingError(str(error)) from None
    return table["time"] * 1e9, {run["copy"]: table[f"v(q{run['copy']})"] for run in run_list}


# DECISIONS
def level_at(time_ns, q, moment):
    if not time_ns[0] <= moment <= time_ns[-1]:
        raise FallingError(f"the waveform ends at {time_ns[-1]:.3f} ns, before {moment:.3f} ns")
    return float(np.interp(moment, time_ns, q))


def movement(time_ns, q, start, end):
    """Largest distance of Q from its level at start, over start to end, in volts."""
    reference = level_at(time_ns, q, start)
    inside = (time_ns > start) & (time_ns < end)
    levels = np.concatenate(([reference, level_at(time_ns, q, end)], q[inside]))
    return float(np.max(np.abs(levels - reference))), reference


def captured(level, d, vdd):
    return abs(level - (vdd if d else 0.0)) <= MARGIN * vdd


def judge(time_ns, q, run, times, vdd):
    """A run whose preparing edge left Q more than the margin from its value counts in both rows."""
    moved, before = movement(time_ns, q, times["fall"], times["second_rise"])
    after = level_at(time_ns, q, times["check"])
    prepared = captured(before, run["held"], vdd)
    return {**run, "moved": moved / vdd, "before": before, "after": after, "prepared": prepared,
            "disturbed": moved > MARGIN * vdd or not prepared,
            "failed": not captured(after, 1 - run["held"], vdd) or not prepared}


# REPORT
def report(verdicts, table):
    if table:
        print("| slew (ns) | Q held | Q before the falling edge (V) | Q moved while CLK was low (% of vdd) "
              "| Q after the rising edge (V) | held | captured |")
        print("|---|---|---|---|---|---|---|")
    for verdict in verdicts:
        held = "no" if verdict["disturbed"] else "yes"
        caught = "no" if verdict["failed"] else "yes"
        if table:
            print(f"| {verdict['slew']} | {verdict['held']} | {verdict['before']:.3f} | {100 * verdict['moved']:.2f} "
                  f"| {verdict['after']:.3f} | {held} | {caught} |")
        else:
            print(f"slew {verdict['slew']} ns, Q held {verdict['held']}: {verdict['before']:.3f} V before the falling "
                  f"edge, moved {100 * verdict['moved']:.2f}% of vdd, {verdict['after']:.3f} V after the rising edge, "
                  f"held {held}, captured {caught}")
    print(f"q_disturbed_runs = {sum(verdict['disturbed'] for verdict in verdicts)}")
    print(f"capture_failures = {sum(verdict['failed'] for verdict in verdicts)}")


# RUNS
def simulate(setting, cell=CELL, every=False):
    """Every run in one transient; setting holds the supply, folder, header and netlist."""
    slew_list = slews(every, cell)
    folder = Path(setting["folder"])
    netlist_path, found = flops.spice_netlist(setting["netlist"], cell, folder, "falling_cells.spice")
    run_list = runs(slew_list)
    times = schedule(slew_list, setting["vdd"])
    text = deck(setting["header"], netlist_path, found["ports"], run_list, times, cell)
    time_ns, traces = read_traces(run_ngspice(folder, text), run_list)
    verdicts = [judge(time_ns, traces[run["copy"]], run, times, setting["vdd"]) for run in run_list]
    return verdicts, times


def edges(netlist_path, corner, folder, cell=CELL, every=False):
    """The bench on any netlist of cell, a CDL schematic included, at a corner of signoff/clocking.toml."""
    setting = flops.standalone(corner, folder)
    return simulate({**setting, "netlist": str(netlist_path)}, cell, every)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q of a flip-flop over a falling and a rising CLK edge, D opposite "
                                                 "to Q")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--slews", choices=("catalog", "all"), default="catalog",
                        help="table slews up to the catalog's CLK max_transition, or every table slew")
    parser.add_argument("--netlist", help="run outside signoff on this netlist or CDL schematic")
    parser.add_argument("--corner", help="with --netlist: a corner of signoff/clocking.toml")
    parser.add_argument("--out", help="with --netlist: run folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    every = args.slews == "all"
    try:
        slews(every, args.cell)
        setting = flops.run_settings("falling", args.netlist, args.corner, args.out)
        verdicts, times = simulate(setting, args.cell, every)
    except flops.FlopError as error:
        print(f"falling: {error}", file=sys.stderr)
        return 1
    print(f"corner {setting['corner']} at {setting['vdd']} V: {len(verdicts)} runs in one transient, settling time "
          f"{times['settle']} ns, {time.monotonic() - started:.1f} s")
    report(verdicts, every)
    return 0


if __name__ == "__main__":
    sys.exit(main())
