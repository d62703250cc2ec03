import argparse
import re
import sys
from pathlib import Path

from brenka import spec_limits

REPORTS = ("build/block/sta/tt.rpt", "build/block/sta/ss.rpt")
SECTIONS = ("parasitic annotation", "unannotated drivers", "cells without liberty", "setup", "hold",
            "register clock pins", "max slew violators")
ROWS = (("block_setup_slack", "block.worst_setup_slack_ns", "ns"),
        ("block_hold_slack", "block.worst_hold_slack_ns", "ns"),
        ("block_clock_slew", "block.clock_slew_violations", "pins"))

NUMBER = r"-?\d+\.\d+"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ANNOTATION = re.compile(r"^Found (\S+) (unannotated|partially unannotated) drivers?\.$")
SLEW_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
SLEW_HEADER = re.compile(r"^Pin\s+Limit\s+Slew\s+Slack$")


class BlockStaError(RuntimeError):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise BlockStaError(f"{what} {text!r} is not a number")
    return float(text)


def sections(text):
    """Lines of every section of a report, by name."""
    lines = text.splitlines()
    found = {}
    for name in SECTIONS:
        begins = [index for index, line in enumerate(lines) if line == f"==== BEGIN {name} ===="]
        ends = [index for index, line in enumerate(lines) if line == f"==== END {name} ===="]
        if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
            raise BlockStaError(f"section {name} is missing or incomplete")
        found[name] = lines[begins[0] + 1:ends[0]]
    return found


def corner(text):
    names = re.findall(r"^# corner (\S+)$", text, re.M)
    if len(names) != 1:
        raise BlockStaError(f"the report names its corner {len(names)} times")
    return names[0]


def check_annotation(lines, drivers):
    """Every driver with loads carries parasitics; a listed driver with no load, such as a CTS load cell, may not."""
    counts = {}
    for kind in ("unannotated", "partially unannotated"):
        found = [match[1] for match in map(ANNOTATION.match, lines) if match and match[2] == kind]
        if len(found) != 1:
            raise BlockStaError(f"the parasitic annotation gives {kind} drivers {len(found)} times")
        if not found[0].isdigit():
            raise BlockStaError(f"{kind} drivers {found[0]!r} is not a count")
        counts[kind] = int(found[0])
    if counts["partially unannotated"]:
        raise BlockStaError(f"{counts['partially unannotated']} drivers are partially unannotated by the SPEF")
    listed = {}
    for line in lines_of(drivers):
        parts = line.split()
        if len(parts) != 2 or not parts[1].isdigit():
            raise BlockStaError(f"unparsed unannotated driver line: {line!r}")
        listed[parts[0]] = int(parts[1])
    if len(listed) != counts["unannotated"]:
        raise BlockStaError(f"the SPEF leaves {counts['unannotated']} drivers unannotated and the report lists "
                            f"{len(listed)}")
    loaded = sorted(name for name, loads in listed.items() if loads)
    if loaded:
        raise BlockStaError(f"{len(loaded)} drivers with loads are unannotated by the SPEF, so their nets are timed "
                            f"without wires ({', '.join(loaded)})")


def lines_of(lines):
    return [line.strip() for line in lines if line.strip()]


def check_linked(lines):
    blocks = [line.strip() for line in lines if line.strip()]
    if blocks:
        raise BlockStaError(f"{len(blocks)} instances have no Liberty cell and are not timed ({', '.join(blocks)})")


def worst_slack(lines, name):
    """Least slack over the paths of a setup or hold section."""
    if any(line.strip() == "No paths found." for line in lines):
        raise BlockStaError(f"the {name} section has no paths, so the block is not constrained")
    paths = sum(1 for line in lines if line.startswith("Startpoint:"))
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BlockStaError(f"unparsed slack line in the {name} section: {line.strip()!r}")
        value = number(match[1], f"{name} slack")
        if (match[2] == "VIOLATED") != (value < 0):
            raise BlockStaError(f"{name} slack {match[1]} is marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise BlockStaError(f"the {name} section gives no slack")
    if len(slacks) != paths:
        raise BlockStaError(f"the {name} section has {paths} paths and {len(slacks)} slack lines")
    return min(slacks)


def clock_pins(lines):
    pins = set()
    for line in lines:
        if not line.strip():
            continue
        if len(line.split()) != 1:
            raise BlockStaError(f"unparsed register clock pin line: {line.strip()!r}")
        pins.add(line.strip())
    return pins


def slew_violations(lines, register_pins):
    """Register clock pins among the max-slew violators."""
    count = 0
    for line in lines:
        text = line.strip()
        if not text or text == "max slew" or SLEW_HEADER.match(text) or re.fullmatch(r"-+", text):
            continue
        match = SLEW_ROW.match(text)
        if not match:
            raise BlockStaError(f"unparsed max slew line: {text!r}")
        for value, what in zip(match.groups()[1:4], ("limit", "slew", "slack")):
            number(value, f"max slew {what} of {match[1]}")
        if match[5] == "VIOLATED" and match[1] in register_pins:
            count += 1
    return count


def figures(text):
    """Corner, worst setup slack, worst hold slack and clock slew violations of one report."""
    found = sections(text)
    name = corner(text)
    check_annotation(found["parasitic annotation"], found["unannotated drivers"])
    check_linked(found["cells without liberty"])
    setup = worst_slack(found["setup"], "setup")
    hold = worst_slack(found["hold"], "hold")
    slew = slew_violations(found["max slew violators"], clock_pins(found["register clock pins"]))
    return name, setup, hold, slew


def combine(reports):
    """Worst setup and hold slack over the corners, and clock slew violations summed over them."""
    corners = {}
    for path in reports:
        path = Path(path)
        if not path.is_file():
            raise BlockStaError(f"{path} does not exist")
        try:
            name, setup, hold, slew = figures(path.read_text(errors="replace"))
        except BlockStaError as error:
            raise BlockStaError(f"{path}: {error}") from None
        if name in corners:
            raise BlockStaError(f"{path}: corner {name} is given twice")
        corners[name] = (setup, hold, slew)
    return (min(values[0] for values in corners.values()),
            min(values[1] for values in corners.values()),
            sum(values[2] for values in corners.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst slacks and clock slew violations from block/sta.tcl reports")
    parser.add_argument("reports", nargs="*", default=list(REPORTS), help="one report per corner")
    parser.add_argument("--limits", help="limits file whose block timing rows the figures must meet")
    args = parser.parse_args(argv)
    try:
        values = combine(args.reports)
        bounds = [spec_limits.bound(args.limits, row) for row, _, _ in ROWS] if args.limits else None
    except (BlockStaError, spec_limits.LimitError) as error:
        print(f"block_sta: {error}", file=sys.stderr)
        return 1

    print(f"block.worst_setup_slack_ns = {values[0]:.4f}")
    print(f"block.worst_hold_slack_ns = {values[1]:.4f}")
    print(f"block.clock_slew_violations = {values[2]}")
    if not bounds:
        return 0

    passed = True
    for (row, _, unit), value, limits in zip(ROWS, values, bounds):
        text, ok = spec_limits.verdict(value, *limits)
        print(f"{row}: {value} {unit} {text}")
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
