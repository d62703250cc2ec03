import argparse
import itertools
import json
import os
import re
import sys
from dataclasses import asdict
from multiprocessing import Pool
from pathlib import Path

from brenka.catalog import CELLS, entry as catalog_entry
from brenka.char import flop, measure, netlist, setup
from brenka.char.spice import TEMPLATES, CharError, run_ngspice

RISE_AT_NS = 0.2
SETTLE_NS = 20.0             # quiet time after each input ramp; the output must reach its rail within it
CAPACITANCE_POINT = (1, 1)   # slew and load index where pin capacitance is taken


# LOGIC
def evaluate(function, levels):
    """A Liberty function such as !(A&B) for a dict of input levels."""
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"levels[{m.group(0)!r}]", function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return bool(eval(text, {"__builtins__": {}}, {"levels": levels}))


def when(levels):
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def arcs_of(entry, pin, output):
    """Side states in which output follows pin, each with the output's sense."""
    others = [name for name in entry.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = evaluate(entry.function[output], {**side, pin: 0})
        high = evaluate(entry.function[output], {**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


# DECKS
def steps(corner_name):
    found = []
    for index, slew in enumerate(setup.SLEWS_NS):
        ramp = round(slew / (setup.SLEW_HIGH - setup.SLEW_LOW), 6)
        tmax = round(min(max(ramp / 10, 0.002), 0.02), 6)
        found.append({"slew": slew, "ramp": ramp, "tmax": tmax, "tstep": tmax, "file": f"slew{index}.txt"})
    return found


def arc_deck(cell, corner, pin, output, side, ports, netlist_path, options):
    entry = catalog_entry(cell)
    nodes = {}
    for port in ports:
        if port == pin:
            nodes[port] = "in#"
        elif port == output:
            nodes[port] = "out#"
        elif port == "VDD":
            nodes[port] = "vdd#"
        elif port == "VSS":
            nodes[port] = "0"
        elif port in side:
            nodes[port] = f"side#_{port}"
        elif port in entry.outputs:
            nodes[port] = f"open#_{port}"
        else:
            raise CharError(f"{cell}: port {port} of the netlist is not in the catalog")
    plan = steps(corner.name)
    longest = max(step["ramp"] for step in plan)
    fall_at = round(RISE_AT_NS + longest + SETTLE_NS, 6)
    stop = round(fall_at + longest + SETTLE_NS, 6)
    text = TEMPLATES.get_template("arc.sp.j2").render(
        cell=cell, pin=pin, corner=corner, side=side, models=setup.model_lines(corner), options=options,
        netlist=netlist_path, loads=setup.loads(entry.drive), nodes=nodes, ports=ports, steps=plan,
        rise_at=RISE_AT_NS, fall_at=fall_at, stop=stop)
    return text, plan, fall_at, stop


def static_states(cell, ports):
    """Every input state of a cell, each copy on its own supply and input sources, with its outputs' levels."""
    entry = catalog_entry(cell)
    states = []
    for values in itertools.product((0, 1), repeat=len(entry.inputs)):
        levels = dict(zip(entry.inputs, values))
        k = len(states) + 1
        nodes = {}
        for port in ports:
            if port in levels:
                nodes[port] = f"in{k}_{port}"
            elif port == "VDD":
                nodes[port] = f"vdd{k}"
            elif port == "VSS":
                nodes[port] = "0"
            elif port in entry.outputs:
                nodes[port] = f"out{k}_{port}"
            else:
                raise CharError(f"{cell}: port {port} of the netlist is not in the catalog")
        expected = {name: evaluate(entry.function[name], levels) for name in entry.outputs}
        states.append({"levels": levels, "nodes": nodes, "expected": expected})
    return states


def leakage_deck(cell, corner, ports, netlist_path, options):
    states = static_states(cell, ports)
    for state in states:
        state["when"] = when({**state["levels"], **state["expected"]})
    text = TEMPLATES.get_template("leakage.sp.j2").render(
        cell=cell, corner=corner, models=setup.model_lines(corner), options=options,
        netlist=netlist_path, ports=ports, states=states)
    return text, states


# NGSPICE
def columns(count):
    names = ["time"]
    for k in range(1, count + 1):
        names += [f"v(in{k})", f"v(out{k})", f"i(vdd{k})", f"i(vin{k})"]
    return names


def run_arc(job):
    cell, corner, pin, output, side, sense, netlist_path, options, folder = job
    ports = netlist.ports(netlist_path, cell)
    text, plan, fall_at, stop = arc_deck(cell, corner, pin, output, side, ports, netlist_path, options)
    run_ngspice(folder, text)
    rising_first = sense == "positive_unate"
    loads = setup.loads(catalog_entry(cell).drive)
    names = columns(len(loads))
    raw = []
    for step in plan:
        data = measure.read_table(Path(folder) / step["file"], names)
        time = data["time"]
        per_load = []
        for k in range(1, len(loads) + 1):
            vin, vout = data[f"v(in{k})"], data[f"v(out{k})"]
            windows = ((RISE_AT_NS * 1e-9, fall_at * 1e-9, True), (fall_at * 1e-9, stop * 1e-9, False))
            figures = {}
            for start, end, input_rising in windows:
                output_rising = input_rising == rising_first
                try:
                    delay, slew = measure.edge(time, vin, vout, corner.vdd, start, end, input_rising, output_rising)
                except measure.MeasureError as error:
                    raise CharError(f"{cell} {pin} at {corner.name}, slew {step['slew']} ns, "
                                    f"load {loads[k - 1]} pF: {error}") from None
                supply = -corner.vdd * measure.integral(time, data[f"i(vdd{k})"], start, end)
                charge = measure.pin_charge(time, data[f"i(vin{k})"], start, end)
                edge = "rise" if output_rising else "fall"
                figures[edge] = {"delay": delay, "slew": slew, "supply": supply, "charge": charge,
                                 "window": end - start, "input_rising": input_rising}
            per_load.append(figures)
        raw.append(per_load)
    return {"cell": cell, "corner": corner.name, "pin": pin, "output": output, "side": side,
            "sense": sense, "raw": raw}


def run_leakage(job):
    cell, corner, netlist_path, options, folder = job
    ports = netlist.ports(netlist_path, cell)
    text, states = leakage_deck(cell, corner, ports, netlist_path, options)
    log = run_ngspice(folder, text)
    try:
        found = parse_leakage(log, states, corner.vdd)
    except CharError as error:
        raise CharError(f"{cell} leakage at {corner.name} in {folder}: {error}") from None
    return {"cell": cell, "corner": corner.name, "leakage": found}


def parse_leakage(log, states, vdd):
    """Static power of each state from ngspice's printed currents, a source that delivers power reading negative.

    watts counts every source (supply and inputs, so gate leakage from a high input is in); supply_watts is VDD's alone.
    """
    def current(name, state):
        matches = re.findall(rf"^\s*i\({re.escape(name)}\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(matches) != 1:
            raise CharError(f"{len(matches)} currents printed for {name} in {state['when']}")
        try:
            return float(matches[0])
        except ValueError:
            raise CharError(f"garbled current {matches[0]!r} for {name} in {state['when']}") from None

    found = {}
    for k, state in enumerate(states, 1):
        supply = current(f"vdd{k}", state)
        if supply > 0:
            raise CharError(f"the supply sinks {supply:g} A in {state['when']}")
        total = -vdd * supply
        for name, level in state["levels"].items():
            total -= (vdd if level else 0.0) * current(f"vin{k}_{name}", state)
        found[state["when"]] = {"levels": state["levels"], "watts": total, "supply_watts": -vdd * supply}
    return found


def run_job(job):
    kind, arguments = job
    if kind == "flop":
        return flop.run_job(*arguments)
    return run_arc(arguments) if kind == "arc" else run_leakage(arguments)


# TABLES
def worst(candidates):
    """Per table point, the side state with the largest delay; its slew and energy go with it."""
    if not candidates:
        raise CharError("no side state to choose from")
    rows, cols = len(candidates[0]), len(candidates[0][0])
    chosen = [[None] * cols for _ in range(rows)]
    for i in range(rows):
        for j in range(cols):
            chosen[i][j] = max((c[i][j] for c in candidates), key=lambda point: point["delay"])
    return chosen


def leakage_at(leakage, levels):
    for entry in leakage.values():
        if entry["levels"] == levels:
            return entry["supply_watts"]
    raise CharError(f"no leakage figure for input state {levels}")


def tables(cell, corner, arc_results, leakage):
    """Liberty tables (ns, pF, pJ) for one cell at one corner from the raw runs."""
    entry = catalog_entry(cell)
    loads = setup.loads(entry.drive)
    arcs = []
    capacitance = {}
    for pin in entry.inputs:
        for output in entry.outputs:
            runs = [r for r in arc_results if r["pin"] == pin and r["output"] == output]
            if not runs:
                raise CharError(f"{cell}: no run for the arc {pin} to {output}")
            senses = {r["sense"] for r in runs}
            if len(senses) != 1:
                raise CharError(f"{cell}: {pin} to {output} is not unate")
            per_edge = {}
            for edge in ("rise", "fall"):
                candidates = []
                for run in runs:
                    table = []
                    for i, per_load in enumerate(run["raw"]):
                        row = []
                        for j, figures in enumerate(per_load):
                            point = dict(figures[edge])
                            load_f = loads[j] * 1e-12
                            state = dict(run["side"])
                            before = leakage_at(leakage, {**state, pin: 0 if point["input_rising"] else 1})
                            after = leakage_at(leakage, {**state, pin: 1 if point["input_rising"] else 0})
                            energy = point["supply"] - (before + after) / 2 * point["window"]
                            if edge == "rise":
                                energy -= load_f * corner.vdd ** 2
                            point["energy"] = energy
                            row.append(point)
                        table.append(row)
                    candidates.append(table)
                per_edge[edge] = worst(candidates)
            arc = {"related": pin, "output": output, "sense": senses.pop(), "when": ""}
            for edge in ("rise", "fall"):
                chosen = per_edge[edge]
                arc[f"cell_{edge}"] = [[round(p["delay"] * 1e9, 9) for p in row] for row in chosen]
                arc[f"{edge}_transition"] = [[round(p["slew"] * 1e9, 9) for p in row] for row in chosen]
                arc[f"{edge}_power"] = [[round(p["energy"] * 1e12, 12) for p in row] for row in chosen]
            arcs.append(arc)
            i, j = CAPACITANCE_POINT
            for run in runs:
                for edge in ("rise", "fall"):
                    point = run["raw"][i][j][edge]
                    key = "rise_capacitance" if point["input_rising"] else "fall_capacitance"
                    value = abs(point["charge"]) / corner.vdd * 1e12
                    capacitance.setdefault(pin, {}).setdefault(key, 0.0)
                    capacitance[pin][key] = max(capacitance[pin][key], round(value, 9))
    states = [{"when": name, "value_pw": round(value["watts"] * 1e12, 6)} for name, value in leakage.items()]
    return {"cell": cell, "corner": asdict(corner), "slews_ns": list(setup.SLEWS_NS), "loads_pf": list(loads),
            "arcs": arcs, "pins": capacitance, "leakage": states}


# DRIVER
def jobs_for(cells, corners, extracted, out, options):
    jobs = []
    for corner in corners:
        for cell in cells:
            netlist_path = str(Path(extracted, f"{cell}.spice").resolve())
            entry = catalog_entry(cell)
            if entry.kind == "fill":
                raise CharError(f"{cell} is a fill cell and has nothing to characterise")
            base = Path(out, corner.name, cell).resolve()
            if entry.kind == "flop":
                jobs += [("flop", job) for job in flop.jobs(cell, corner, netlist_path, options, str(base))]
                continue
            jobs.append(("leakage", (cell, corner, netlist_path, options, str(base / "leakage"))))
            for pin in entry.inputs:
                for output in entry.outputs:
                    for index, (side, sense) in enumerate(arcs_of(entry, pin, output)):
                        folder = base / f"{pin}_{output}_{index}"
                        jobs.append(("arc", (cell, corner, pin, output, side, sense, netlist_path, options, str(folder))))
    return jobs


def characterise(cells, corners, extracted, out, options, processes):
    for cell in cells:
        try:
            catalog_entry(cell)
        except KeyError as error:
            raise CharError(str(error)) from None
        netlist.ports(Path(extracted, f"{cell}.spice"), cell)
    # The flops' searches are the longest jobs, so they start first
    jobs = sorted(jobs_for(cells, corners, extracted, out, options), key=lambda job: job[0] != "flop")
    with Pool(processes) as pool:
        results = pool.map(run_job, jobs, chunksize=1)
    written = []
    for corner in corners:
        for cell in cells:
            mine = [r for r in results if r["cell"] == cell and r["corner"] == corner.name]
            if catalog_entry(cell).kind == "flop":
                result = flop.tables(cell, corner, mine)
            else:
                leakage = next(r["leakage"] for r in mine if "leakage" in r)
                result = tables(cell, corner, [r for r in mine if "raw" in r], leakage)
            path = Path(out, corner.name, f"{cell}.json")
            path.write_text(json.dumps(result, indent=1) + "\n")
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells with ngspice on their extracted netlists")
    parser.add_argument("cells", nargs="*", help="default: every catalog cell")
    parser.add_argument("--config", default="signoff/brenka.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--processes", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        corners, spice = setup.configuration(args.config)
        if args.corner:
            corners = [c for c in corners if c.name in args.corner]
            if len(corners) != len(set(args.corner)):
                raise CharError(f"unknown corner among {args.corner}")
        cells = args.cells or sorted(name for name, entry in CELLS.items() if entry.characterised)
        for path in characterise(cells, corners, args.extracted, args.out, spice.get("options", ""), args.processes):
            print(path)
    except (CharError, setup.SetupError, netlist.NetlistError, measure.MeasureError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
