import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches.dfdnu_study import energy, sequence
from brenka import catalog
from brenka.study import falling, flops, stopped, upset

REPO = Path(__file__).resolve().parents[2]
CELL = "brenka_dfdnu_1"
SCHEMATIC = REPO / "schematics" / "brenka_dfdnu_1.cdl"
SEQUENCE_CORNERS = ("tt", "ss", "tt_0p70")
CLOCKING_CORNERS = ("tt", "ss", "ff_hot", "ff_cold", "fs_hot", "tt_0p70")
SUPPLIES = (1.2, 0.7)
FAULTS = ("dnu_cutoff_removed", "dnu_cutoff_held_on")
FAULT_PAIR = ("m2", "m3")
FAULT_HEADER = "deliberate test bug"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIN_WIDTH = 0.30
MAX_WIDTH = {"sg13_lv_nmos": 0.885, "sg13_lv_pmos": 1.135}   # the router's row, as for brenka_dfsp_1
PARTS = ("sizes", "sequence", "stopped", "falling", "upsets", "faults", "energy")

# TRIGON'S CLAIMS
# (nets, stored value, phase in which the latch holds, section). The leader holds while CLK is high and the
# follower while CLK is low.
CLAIMS = [((net,), 1, "high", "III.A") for net in ("n12", "n10", "n7", "n11")] + \
         [((net,), 0, "high", "III.A") for net in ("n9", "n12", "n11", "n8")] + \
         [(pair, 1, "high", "III.A") for pair in (("n10", "n12"), ("n7", "n11"))] + \
         [(pair, 0, "high", "III.A") for pair in (("n9", "n12"), ("n8", "n11"))] + \
         [((net,), 1, "low", "III.B") for net in ("m1", "m2", "m3", "m5", "Q")] + \
         [((net,), 0, "low", "III.B") for net in ("m4", "m5", "Q")] + \
         [(pair, 1, "low", "III.B") for pair in (("m1", "m3"), ("m2", "m3"), ("m3", "m5"), ("m5", "Q"))] + \
         [(pair, 1, "low", "IV.A") for pair in (("m1", "Q"), ("m2", "Q"))] + \
         [(pair, 0, "low", "III.B") for pair in (("m4", "m5"), ("m5", "Q"))]
PAPER_CHARGE_FC = 75.0


class StudyError(RuntimeError):
    pass


# SIZES
def devices(path=SCHEMATIC):
    """(name, model, width, length) of every device, each checked against the row."""
    try:
        found = flops.subckt(path, CELL)
    except flops.FlopError as error:
        raise StudyError(str(error)) from None
    rows = []
    for line in flops.logical_lines(found["text"]):
        words = line.split()
        if not words or not words[0].upper().startswith(("M", "XM")):
            continue
        fields = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        name, model = words[0][1:] if words[0].upper().startswith("XM") else words[0], words[5]
        if model not in MODELS:
            raise StudyError(f"{name} is a {model}, not one of {', '.join(MODELS)}")
        try:
            width, length = (float(fields[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise StudyError(f"{name} has no width and length in um: {line.strip()}") from None
        if not MIN_WIDTH - 1e-9 <= width <= MAX_WIDTH[model] + 1e-9:
            raise StudyError(f"{name} is {width:g} um wide, outside {MIN_WIDTH:g} to {MAX_WIDTH[model]:g} um")
        rows.append((name, model, width, length))
    if not rows:
        raise StudyError(f"{path} holds no device of {CELL}")
    return rows


def substitutions(rows):
    """Devices named after a paper device that the substitution table lists, each with the table's device."""
    found = []
    names = {name: (model, width, length) for name, model, width, length in rows}
    for substitute in catalog.THRESHOLD_SUBSTITUTES:
        for paper in substitute.paper_devices:
            name = f"M{paper}"
            if name not in names:
                found.append((paper, substitute.flavour, "no device of this part"))
                continue
            if not substitute.model:
                raise StudyError(f"{name} has no {substitute.flavour}-threshold {substitute.type} in SG13G2")
            model, width, length = names[name]
            if (model, round(width, 3), round(length, 3)) != \
                    (substitute.model, round(substitute.width, 3), round(substitute.length, 3)):
                raise StudyError(f"{name} is {model} {width:g}/{length:g} um, the table gives "
                                 f"{substitute.model} {substitute.width:g}/{substitute.length:g} um")
            found.append((paper, substitute.flavour, name))
    return found


# CLAIMS
def struck(row):
    """Sorted names of the nets that a row of the upset table strikes."""
    return tuple(sorted(part.rsplit(" at ", 1)[0] for part in row["nets"].split(" + ")))


def unguarded(rows, cell=CELL):
    """Rows that strike one net or a pair that the catalog does not protect by distance."""
    protected = {tuple(sorted(pair)) for pair in catalog.PROTECTED_PAIRS.get(cell, ())}
    return [row for row in rows if len(struck(row)) == 1 or struck(row) not in protected]


def claim_rows(rows, nets, stored, phase):
    """Upset-table rows of one claim: its nets struck together, with the cell holding stored, in phase."""
    return [row for row in rows if struck(row) == tuple(sorted(nets)) and row["state"].startswith(f"Q{stored} ")
            and row["phase"] == f"CLK {phase}"]


def charge_of(row):
    text = row["critical charge"]
    return float(text.split()[0]) if re.fullmatch(r"\d+(\.\d+)? fC", text) else None


def verdict(rows):
    """Flips at the test charge and least critical charge over the rows of one claim."""
    flips = [row for row in rows if row["flip at 100 fC"] == "yes"]
    charges = [charge for charge in (charge_of(row) for row in rows) if charge is not None]
    least = f"{min(charges):.1f} fC" if charges else "above 500 fC" if any(
        row["critical charge"] == "above 500 fC" for row in rows) else "not struck"
    return f"{len(flips)} of {len(rows)}", least


def claims(tables, nets_of_cell):
    """One line a claim: its verdict at each supply, from the bench's tables of single nets and of pairs."""
    lines = []
    for nets, stored, phase, section in CLAIMS:
        label = " + ".join(nets)
        missing = [net for net in nets if net.lower() not in nets_of_cell]
        if missing:
            lines.append((label, stored, phase, section, f"no node {', '.join(missing)}"))
            continue
        found = []
        for vdd in SUPPLIES:
            rows = claim_rows(tables[(vdd, len(nets))], nets, stored, phase)
            if not rows:
                found.append(f"{vdd:g} V: not sensitive")
                continue
            flips, least = verdict(rows)
            found.append(f"{vdd:g} V: {flips} flip" + (f", least {least}" if vdd == upset.HIGH_CHARGE_VDD else ""))
        lines.append((label, stored, phase, section, "; ".join(found)))
    return lines


# PARTS
def run_sizes(netlist, out):
    rows = devices(netlist)
    lines = [f"{len(rows)} devices, {sum(model.endswith('nmos') for _, model, _, _ in rows)} nMOS"]
    lines += [f"{name} {model} {width:g}/{length:g} um" for name, model, width, length in rows]
    lines += [f"{paper} ({flavour} threshold): {name}" for paper, flavour, name in substitutions(rows)]
    return lines, 0


def run_sequence(netlist, out):
    lines, wrong = [], 0
    for corner in SEQUENCE_CORNERS:
        vdd, found = sequence.run(netlist, corner, Path(out) / corner)
        bad = [f"{expected} -> {level:.3f} V" for _, expected, level, good in found if not good]
        wrong += len(bad)
        lines.append(f"{corner} at {vdd:g} V: {len(found)} captures, {len(bad)} wrong {' '.join(bad)}".rstrip())
    return lines, wrong


def run_stopped(netlist, out):
    lines, lost = [], 0
    for corner in CLOCKING_CORNERS:
        verdicts, _ = stopped.hold(netlist, corner, Path(out) / corner, CELL)
        lines.append(f"{corner}:")
        lines += stopped.report(verdicts)
        lost += sum(verdict["lost"] for verdict in verdicts)
    return lines, lost


def run_falling(netlist, out):
    lines, bad = [], 0
    for corner in CLOCKING_CORNERS:
        verdicts, _ = falling.edges(netlist, corner, Path(out) / corner, CELL, every=True)
        disturbed = sum(verdict["disturbed"] for verdict in verdicts)
        failed = sum(verdict["failed"] for verdict in verdicts)
        moved = max(verdicts, key=lambda verdict: verdict["moved"])
        bad += disturbed + failed
        lines.append(f"{corner}: {len(verdicts)} runs up to {max(verdict['slew'] for verdict in verdicts)} ns, "
                     f"{disturbed} with Q disturbed, {failed} failed captures, Q moved at most "
                     f"{100 * moved['moved']:.2f}% of vdd (slew {moved['slew']} ns, Q held {moved['held']})")
    return lines, bad


def run_upsets(netlist, out, workers, reuse=False):
    lines, failed, tables = [], 0, {}
    for vdd in SUPPLIES:
        for pairs, kind in ((None, "single"), ("all", "pairs")):
            table = Path(out) / f"{kind}_{vdd:g}V.csv"
            if reuse:
                tables[(vdd, 1 if pairs is None else 2)] = upset.read_table(table)
                lines.append(f"# {table} of an earlier run, judged again")
                continue
            header = upset.standalone_header(Path(out) / f"{vdd:g}V", vdd)
            found, ran = upset.run(netlist, CELL, header, Path(out) / f"{vdd:g}V" / kind, vdd, workers, pairs, table)
            if not ran:
                raise StudyError(f"strike-free runs failed at {vdd:g} V: " + " ".join(found[1:]))
            lines += [line for line in found if not line.startswith("# Q")]
            lines += [line for line in found if line.startswith("# Q") and "flips at 100 fC yes" in line]
            tables[(vdd, 1 if pairs is None else 2)] = upset.read_table(table)
    nets_of_cell = {net.lower() for net in upset.read_cell(netlist, CELL).diffusion}
    lines.append(f"TRIGON's claims (the paper struck {PAPER_CHARGE_FC:g} fC):")
    for label, stored, phase, section, text in claims(tables, nets_of_cell):
        lines.append(f"{label}, holding {stored}, CLK {phase} (section {section}): {text}")
    for (vdd, size), rows in sorted(tables.items()):
        flips = [row for row in rows if row["flip at 100 fC"] == "yes"]
        unprotected = unguarded(flips)
        failed += len(unprotected)
        kind = "single nets" if size == 1 else "pairs"
        lines.append(f"{vdd:g} V, {kind}: {len(rows)} cases, {len(flips)} flip at 100 fC, "
                     f"{len(unprotected)} of them {'unprotected' if size == 2 else 'single'}")
    return lines, failed


def patched(name, netlist, out):
    """A copy of the schematic with the fault's patch applied."""
    patch = REPO / "tests" / "faults" / f"{name}.patch"
    if not patch.is_file():
        raise StudyError(f"{patch} does not exist")
    if not patch.read_text().startswith(FAULT_HEADER):
        raise StudyError(f"{patch} does not begin with '{FAULT_HEADER}'")
    tree = Path(out) / name / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    (tree / "schematics").mkdir(parents=True)
    shutil.copy(netlist, tree / "schematics" / SCHEMATIC.name)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{patch.name} does not apply: {(result.stdout + result.stderr).strip()}")
    return tree / "schematics" / SCHEMATIC.name


def run_faults(netlist, out, workers):
    """Each fault must keep every capture right and let the pair strike flip Q; the intact cell must not flip."""
    lines, bad = [], 0
    header = upset.standalone_header(Path(out) / "1.2V", 1.2)
    for name, path in [("intact", Path(netlist))] + [(fault, None) for fault in FAULTS]:
        path = path or patched(name, netlist, out)
        captures, wrong = run_sequence(path, Path(out) / name / "sequence")
        found, ran = upset.run(path, CELL, header, Path(out) / name / "pair", 1.2, workers, [FAULT_PAIR])
        if not ran:
            raise StudyError(f"{name}: strike-free runs failed: " + " ".join(found[1:]))
        flips = int(next(line for line in found if line.startswith("unprotected_pair_flips")).split("=")[-1])
        expected = flips == 0 if name == "intact" else flips > 0
        bad += wrong + (not expected)
        lines.append(f"{name}: {wrong} wrong captures, {' + '.join(FAULT_PAIR)} struck at 100 fC flips Q in {flips} "
                     f"cases{'' if expected else ', not as required'}")
    return lines, bad


def run_energy(netlist, out):
    netlists = energy.chosen([f"{CELL}={netlist}"])
    results = energy.runs(netlists, list(energy.SUPPLIES), str(out))
    lines, wrong = energy.table(results, list(netlists), list(energy.SUPPLIES))
    return lines + [f"# {line}" for line in wrong], len(wrong)


def run_part(job):
    part, netlist, out, workers, reuse = job
    started = time.monotonic()
    try:
        if part == "upsets":
            lines, bad = run_upsets(netlist, out, workers, reuse)
        elif part == "faults":
            lines, bad = run_faults(netlist, out, workers)
        else:
            lines, bad = globals()[f"run_{part}"](netlist, out)
    except (StudyError, flops.FlopError, upset.UpsetError, energy.bench.EnergyError) as error:
        return part, [f"{part}: {error}"], 1, time.monotonic() - started
    return part, lines, bad, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Circuit study of the {CELL} schematic")
    parser.add_argument("parts", nargs="*", help=f"any of {', '.join(PARTS)}; default: all")
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--out", default="build/dfdnu_study")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="worker processes")
    parser.add_argument("--reuse", action="store_true", help="judge the upset tables of an earlier run in --out again")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.parts) - set(PARTS))
    if unknown:
        parser.error(f"unknown parts {', '.join(unknown)}")
    if not Path(args.netlist).is_file():
        print(f"study: {args.netlist} does not exist", file=sys.stderr)
        return 1
    parts = args.parts or list(PARTS)
    heavy = [part for part in parts if part in ("upsets", "faults")]
    light = [part for part in parts if part not in heavy]
    jobs = [(part, args.netlist, Path(args.out) / part, max(1, args.jobs), args.reuse) for part in heavy]
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run_part, [(part, args.netlist, Path(args.out) / part, 1, False) for part in light]))
    results += [run_part(job) for job in jobs]
    failed = 0
    for part, lines, bad, seconds in sorted(results, key=lambda result: PARTS.index(result[0])):
        print(f"## {part} ({seconds:.0f} s)")
        print("\n".join(lines))
        print(f"{part}_failures = {bad}")
        failed += bad
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
