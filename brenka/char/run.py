import argparse
import itertools
import json
import os
import re
import sys
import time
from dataclasses import asdict
from multiprocessing import Pool
from pathlib import Path

from brenka.catalog import CELLS, entry as catalog_entry
from brenka.char import flop, measure, netlist, session, setup
from brenka.char.spice import TEMPLATES, CharError, run_ngspice

RAMP_AT_NS = 0.05           # the input ramp starts this long after the operating point
SETTLE_NS = 20.0             # longest quiet time after the input ramp; an output not settled by then fails
STOP_SHARE = 0.005           # a transient stops once the output lies within this share of vdd of its new rail
SETTLED_CURRENT = 1e-9       # A: a run goes on while the supply lies further than this from the new state's leakage,
TAIL_WAIT = 1.0              # for this long after the ramp (ns) and then in a tail run with the largest step TAIL_STEP
TAIL_STEP = 0.1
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
    """The slews of an arc run, each with its ramp."""
    found = []
    for index, slew in enumerate(setup.SLEWS_NS):
        found.append({"slew": slew, "ramp": round(slew / (setup.SLEW_HIGH - setup.SLEW_LOW), 6)})
    return found


def pwl(ramp, old, new):
    """Points (s, V) of an input that holds old and ramps to new from RAMP_AT_NS."""
    return [(0.0, old), (RAMP_AT_NS * 1e-9, old), ((RAMP_AT_NS + ramp) * 1e-9, new)]


def edges(plan, vdd, rising_first, currents, loads=setup.LOADS_PF, drive=1):
    """One run for each slew, input edge and load. It starts from the operating point at the old input level and
    stops once the output lies within STOP_SHARE of vdd of its new rail, the input has reached its rail and the
    supply lies within SETTLED_CURRENT of the new state's leakage, which currents gives (A) after a rising and after
    a falling input. Its largest step resolves the output edge.

    A node that floats after the edge draws current for several ns after the output has settled, and that energy
    belongs to the edge. So a run whose supply has not settled TAIL_WAIT after the ramp stops once the output has,
    and a tail run with coarse steps repeats the edge and keeps what it draws after the first run, until the
    supply settles or SETTLE_NS after the ramp.
    """
    found = []
    for index, step in enumerate(plan):
        for input_rising in (True, False):
            output_rising = input_rising == rising_first
            leakage = currents[input_rising]
            until = (("v(out1)", "gt", vdd * (1 - STOP_SHARE)) if output_rising else
                     ("v(out1)", "lt", vdd * STOP_SHARE),)
            arrived = ("v(in1)", "gt", vdd * (1 - 1e-5)) if input_rising else ("v(in1)", "lt", vdd * 1e-5)
            found.append({**step, "input_rising": input_rising, "output_rising": output_rising,
                          "stop": round(RAMP_AT_NS + step["ramp"] + SETTLE_NS, 6), "until": until,
                          "leakage": leakage,
                          "settled": (arrived, ("vdd1#branch", "gt", -(leakage + SETTLED_CURRENT)),
                                      ("vdd1#branch", "lt", -(leakage - SETTLED_CURRENT))),
                          "pwl": pwl(step["ramp"], 0.0 if input_rising else vdd, vdd if input_rising else 0.0),
                          "tmax": [setup.largest_step(step["ramp"], load, drive) for load in loads]})
    return found


def arc_deck(cell, corner, pin, output, side, ports, netlist_path, options, sense, leakage):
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
    currents = {rising: leakage_at(leakage, {**side, pin: int(rising)}) / corner.vdd for rising in (True, False)}
    plan = edges(steps(corner.name), corner.vdd, sense == "positive_unate", currents, setup.loads(entry.drive),
                 entry.drive)
    text = TEMPLATES.get_template("arc.sp.j2").render(
        cell=cell, pin=pin, corner=corner, side=side, models=setup.model_lines(corner), options=options,
        netlist=netlist_path, loads=setup.loads(entry.drive), nodes=nodes, ports=ports)
    return text, plan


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


# RUNS
def run_arc(job):
    """One arc at one corner; the job ends with the cell's leakage at that corner, as run_leakage gives it."""
    cell, corner, pin, output, side, sense, netlist_path, options, folder, leakage = job
    ports = netlist.ports(netlist_path, cell)
    text, plan = arc_deck(cell, corner, pin, output, side, ports, netlist_path, options, sense, leakage)
    loads = setup.loads(catalog_entry(cell).drive)
    raw = [[{} for _ in loads] for _ in setup.SLEWS_NS]
    names = ["v(in1)", "v(out1)", "vdd1#branch", "vin1#branch", "@cload1[i]"]
    with session.Circuit(folder, text) as circuit:
        circuit.save(["@cload1[i]"])
        for index, edge in enumerate(plan):
            for k, load in enumerate(loads):
                where = f"{cell} {pin} at {corner.name}, slew {edge['slew']} ns, load {load} pF"
                circuit.alter("cload1", load * 1e-12)
                # The run goes on for its tail while that settles within TAIL_WAIT of the ramp's end
                waited = (RAMP_AT_NS + edge["ramp"] + TAIL_WAIT) * 1e-9
                sources = {"vin1": edge["pwl"], "vtimer": [(0.0, 0.0), (waited / 0.999, 1.0)]}
                data = circuit.transient(sources, edge["tmax"][k] * 1e-9, edge["stop"] * 1e-9, names,
                                         edge["until"] + edge["settled"], edge["until"] + (("v(timer)", "gt", 0.999),))
                tail = None
                end = float(data["time"][-1])
                if needs_tail(data, edge):
                    # The tail run repeats the edge with coarse steps and keeps what it draws after the timing run
                    sources["vtimer"] = [(0.0, 0.0), (end / 0.999, 1.0)]
                    rest = circuit.transient(sources, TAIL_STEP * 1e-9, edge["stop"] * 1e-9,
                                             ["vdd1#branch", "v(out1)", "vin1#branch", "@cload1[i]"],
                                             edge["settled"] + (("v(timer)", "gt", 0.999),))
                    last = float(rest["time"][-1])
                    if last > end:
                        tail = {"supply": -corner.vdd * measure.integral(rest["time"], rest["vdd1#branch"], end, last),
                                "charge": measure.pin_charge(rest["time"], rest["vin1#branch"], end, last),
                                "load": measure.integral(rest["time"], rest["@cload1[i]"], end, last),
                                "window": last - end}
                try:
                    figures = edge_figures(data, edge, load, corner.vdd, tail)
                except measure.MeasureError as error:
                    raise CharError(f"{where}: {error}") from None
                raw[index // 2][k]["rise" if edge["output_rising"] else "fall"] = figures
    return {"cell": cell, "corner": corner.name, "pin": pin, "output": output, "side": side,
            "sense": sense, "raw": raw}


def needs_tail(data, edge):
    """Whether a run ended before its input reached its rail or its supply settled, and before its last stop."""
    settled = all(session.holds(data, condition) for condition in edge["settled"])
    return not settled and float(data["time"][-1]) < edge["stop"] * 1e-9


def edge_figures(data, edge, load, vdd, tail=None):
    """Delay, slew, supply energy, pin charge and load charge of one edge's transient, with the supply energy,
    charges and time of its tail run, if it had one.

    The run starts from an operating point, so the output must begin at its old rail, and it fails if the output has
    not settled within measure.SETTLED of its new rail at the end. The charge into the load comes from the load
    capacitor's own current over the same time points as the supply's, so that a rising output's internal energy,
    the supply's less V times that charge, keeps no error of the integration of a large load current.
    """
    time = data["time"]
    start, end = RAMP_AT_NS * 1e-9, float(time[-1])
    vin, vout = data["v(in1)"], data["v(out1)"]
    old = 0.0 if edge["output_rising"] else vdd
    if abs(vout[0] - old) > measure.SETTLED * vdd:
        raise measure.MeasureError(f"the operating point puts the output at {vout[0]:.4g} V, not at its old level "
                                   f"{old:g} V")
    delay, slew = measure.edge(time, vin, vout, vdd, start, end, edge["input_rising"], edge["output_rising"])
    supply = -vdd * measure.integral(time, data["vdd1#branch"], start, end)
    charge = measure.pin_charge(time, data["vin1#branch"], start, end)
    load_charge = measure.integral(time, data["@cload1[i]"], start, end)
    window = end - start
    if tail is not None:
        supply += tail["supply"]
        charge += tail["charge"]
        load_charge += tail["load"]
        window += tail["window"]
    return {"delay": delay, "slew": slew, "supply": supply, "charge": charge, "window": window,
            "input_rising": edge["input_rising"], "load_charge": load_charge}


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
    """A list of the job's results, each with its share of the job's seconds."""
    kind, arguments = job
    start = time.perf_counter()
    if kind == "flop":
        results = flop.run_job(*arguments)
    else:
        results = run_arc(arguments) if kind == "arc" else run_leakage(arguments)
    results = results if isinstance(results, list) else [results]
    for result in results:
        result["seconds"] = (time.perf_counter() - start) / len(results)
    return results


def share(results):
    """Seconds of worker time in combinational arc runs, flip-flop searches and the rest."""
    found = {"combinational arcs": 0.0, "flip-flop searches": 0.0, "the rest": 0.0}
    for result in results:
        if "raw" in result:
            found["combinational arcs"] += result["seconds"]
        elif result.get("flop") == "flop_chain":
            found["flip-flop searches"] += result["seconds"]
        else:
            found["the rest"] += result["seconds"]
    return found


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
                            state = dict(run["side"])
                            before = leakage_at(leakage, {**state, pin: 0 if point["input_rising"] else 1})
                            after = leakage_at(leakage, {**state, pin: 1 if point["input_rising"] else 0})
                            energy = point["supply"] - (before + after) / 2 * point["window"]
                            if edge == "rise":
                                energy -= point["load_charge"] * corner.vdd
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
    # The flops' search chains are the longest jobs, so they start first, and the other flop runs next
    jobs = sorted(jobs_for(cells, corners, extracted, out, options),
                  key=lambda job: 0 if job[0] == "flop" and job[1][0] == "flop_chain" else 1 if job[0] == "flop" else 2)
    start = time.perf_counter()
    # ngspice's shared library grows slower with every circuit a process has loaded (a clock-to-Q run took 3.2 s
    # first and 6.8 s after six arc runs), so each job gets a fresh worker
    with Pool(processes, maxtasksperchild=1) as pool:
        # An arc's runs stop on the leakage of the state they reach, so the leakage runs come first
        results = [result for found in pool.map(run_job, [job for job in jobs if job[0] == "leakage"], chunksize=1)
                   for result in found]
        leakage = {(result["cell"], result["corner"]): result["leakage"] for result in results}
        rest = [(kind, arguments + (leakage[(arguments[0], arguments[1].name)],)) if kind == "arc"
                else (kind, arguments) for kind, arguments in jobs if kind != "leakage"]
        results += [result for found in pool.map(run_job, rest, chunksize=1) for result in found]
    spent = share(results)
    print(f"characterisation on {processes} processes took {time.perf_counter() - start:.1f} s; worker time: " +
          ", ".join(f"{name} {seconds:.1f} s" for name, seconds in spent.items()))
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
    parser.add_argument("--processes", type=int, default=len(os.sched_getaffinity(0)),
                        help="default: the cores this process may run on, as nproc counts them")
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
