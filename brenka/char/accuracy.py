"""Largest differences between two characterisation result folders, judged against their limits."""
import argparse
import json
import math
import sys
from pathlib import Path

# Figure: scale from the JSON unit, shown unit, absolute limit in the JSON unit, relative limit, judged
FIGURES = {
    "delay": (1e3, "ps", 1e-3, 0.01, True),
    "slew": (1e3, "ps", 1e-3, 0.01, True),
    "energy": (1e3, "fJ", 2e-5, 0.02, True),
    "pin capacitance": (1e3, "fF", 1e-5, 0.02, False),
    "leakage": (1.0, "pW", 0.01, 0.01, False),
}
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
          "rise_power": "energy", "fall_power": "energy"}


class AccuracyError(RuntimeError):
    pass


# READING
def results(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise AccuracyError(f"{folder} is not a folder")
    found = {f"{path.parent.name}/{path.stem}": path for path in folder.glob("*/*.json")}
    if not found:
        raise AccuracyError(f"{folder} holds no <corner>/<cell>.json results")
    return found


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise AccuracyError(f"{path}: {error}") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AccuracyError(f"{where}: {value!r} is not a number")
    return float(value)


def matched(old, new, where):
    if not isinstance(old, dict) or not isinstance(new, dict):
        raise AccuracyError(f"{where}: not a mapping")
    if old.keys() != new.keys():
        raise AccuracyError(f"{where}: {sorted(map(str, old.keys() ^ new.keys()))} on one side only")
    return sorted(old)


def keyed(items, key, where):
    found = {}
    for item in items:
        if key(item) in found:
            raise AccuracyError(f"{where}: {key(item)} given twice")
        found[key(item)] = item
    return found


def sized(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise AccuracyError(f"{where}: not a list of {length}")
    return values


def axis(old, new, name, label):
    if not isinstance(old, list) or not old or old != new:
        raise AccuracyError(f"{label}: {name} is empty, garbled or differs between the sides")
    return [number(value, f"{label} {name}") for value in old]


# PAIRS OF VALUES
def grid(old, new, where, slews, loads):
    for side in (old, new):
        for row in sized(side, len(slews), where):
            sized(row, len(loads), where)
    for i, slew in enumerate(slews):
        for j, load_pf in enumerate(loads):
            yield f"{where}, slew {slew:g} ns, load {load_pf * 1e3:g} fF", old[i][j], new[i][j]


def pairs(old, new, label):
    slews = axis(old["slews_ns"], new["slews_ns"], "slews_ns", label)
    loads = axis(old["loads_pf"], new["loads_pf"], "loads_pf", label)
    kind = old.get("kind", "combinational")
    if kind != new.get("kind", "combinational"):
        raise AccuracyError(f"{label}: {kind} on the old side, {new.get('kind', 'combinational')} on the new")

    # Tables; setup, hold and minimum pulse width are judged elsewhere
    if kind == "flop":
        groups = [(f"{label} clock to Q", old["clock_to_q"], new["clock_to_q"])]
    else:
        arc = lambda item: (item["related"], item["output"], item["when"])
        old_arcs, new_arcs = keyed(old["arcs"], arc, label), keyed(new["arcs"], arc, label)
        groups = [(f"{label} {related} to {output}" + (f" when {when}" if when else ""),
                   old_arcs[related, output, when], new_arcs[related, output, when])
                  for related, output, when in matched(old_arcs, new_arcs, f"{label} arcs")]
    for where, old_tables, new_tables in groups:
        for name, figure in TABLES.items():
            points = grid(old_tables[name], new_tables[name], f"{where} {name}", slews, loads)
            for point, old_value, new_value in points:
                yield figure, point, old_value, new_value

    # Pin energies by input slew
    if kind == "flop":
        old_power, new_power = old["pin_power"], new["pin_power"]
        if not old_power:
            raise AccuracyError(f"{label}: no pin energies")
        for pin in matched(old_power, new_power, f"{label} pin_power"):
            for when in matched(old_power[pin], new_power[pin], f"{label} pin_power {pin}"):
                old_edges, new_edges = old_power[pin][when], new_power[pin][when]
                for edge in matched(old_edges, new_edges, f"{label} pin_power {pin} {when}"):
                    where = f"{label} {pin} when {when} {edge}_power"
                    values = zip(slews, sized(old_edges[edge], len(slews), where),
                                 sized(new_edges[edge], len(slews), where))
                    for slew, old_value, new_value in values:
                        yield "energy", f"{where}, slew {slew:g} ns", old_value, new_value

    # Capacitance and leakage
    for pin in matched(old["pins"], new["pins"], f"{label} pins"):
        for name in matched(old["pins"][pin], new["pins"][pin], f"{label} pins {pin}"):
            yield "pin capacitance", f"{label} {pin} {name}", old["pins"][pin][name], new["pins"][pin][name]
    state = lambda item: item["when"]
    old_states, new_states = keyed(old["leakage"], state, label), keyed(new["leakage"], state, label)
    for when in matched(old_states, new_states, f"{label} leakage"):
        yield "leakage", f"{label} when {when}", old_states[when]["value_pw"], new_states[when]["value_pw"]


# COMPARISON
def compare(old_dir, new_dir):
    old_paths, new_paths = results(old_dir), results(new_dir)
    largest = {}
    tally = {}
    for label in matched(old_paths, new_paths, "results"):
        old, new = load(old_paths[label]), load(new_paths[label])
        try:
            for figure, where, old_value, new_value in pairs(old, new, label):
                old_value, new_value = number(old_value, where), number(new_value, where)
                scale, unit, absolute, relative, judged = FIGURES[figure]
                allowed = max(absolute, relative * abs(old_value))
                share = abs(new_value - old_value) / allowed
                counts = tally.setdefault(figure, [0, 0])
                counts[0] += share > 1.0
                counts[1] += 1
                if figure not in largest or share > largest[figure]["share"]:
                    largest[figure] = {
                        "figure": figure, "judged": judged, "where": where, "unit": unit,
                        "old": old_value * scale, "new": new_value * scale,
                        "difference": (new_value - old_value) * scale,
                        "limit": f"{absolute * scale:g} {unit} or {relative * 100:g}%",
                        "share": share, "within": share <= 1.0}
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise AccuracyError(f"{label}: results lack or garble {error!r}") from None

    # A judged figure with nothing to compare fails rather than passes
    missing = [figure for figure, spec in FIGURES.items() if spec[4] and figure not in largest]
    if missing:
        raise AccuracyError(f"no {', '.join(missing)} values to compare")
    for figure, (past, count) in tally.items():
        largest[figure]["past"], largest[figure]["count"] = past, count
    return [largest[figure] for figure in FIGURES if figure in largest]


def markdown(rows):
    lines = ["| figure | largest difference | where | old | new | limit | within | past the limit |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figure = row["figure"] if row["judged"] else f"{row['figure']} (informational)"
        unit = row["unit"]
        lines.append(f"| {figure} | {row['difference']:+.4g} {unit}, {row['share']:.1%} of limit | {row['where']} "
                     f"| {row['old']:.6g} {unit} | {row['new']:.6g} {unit} | {row['limit']} "
                     f"| {'yes' if row['within'] else 'no'} | {row['past']} of {row['count']} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest differences between two characterisation result folders")
    parser.add_argument("--old", required=True, help="folder of <corner>/<cell>.json results")
    parser.add_argument("--new", required=True, help="folder of <corner>/<cell>.json results")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.old, args.new)
    except AccuracyError as error:
        print(error, file=sys.stderr)
        return 2
    print(markdown(rows))
    return 0 if all(row["within"] for row in rows if row["judged"]) else 1


if __name__ == "__main__":
    sys.exit(main())
