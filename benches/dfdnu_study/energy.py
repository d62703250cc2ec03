import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches.energy import bench
from brenka import tech
from brenka.char import netlist, setup
from brenka.study import flops

REPO = Path(__file__).resolve().parents[2]
REFERENCE = "brenka_dfsp_1"
NETLISTS = {"brenka_dfdnu_1": REPO / "schematics" / "brenka_dfdnu_1.cdl",
            REFERENCE: REPO / "schematics" / "brenka_dfsp_1.cdl"}
SUPPLIES = (1.2, 0.7)
PROCESS = "tt"
TEMP = 25.0
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WORKERS = 2


# SETTINGS
def chosen(pairs):
    """Netlist of each flip-flop: the given ones in their order, then the defaults not given."""
    given = {}
    for pair in pairs:
        name, equals, path = pair.partition("=")
        if not equals or not name or not path:
            raise bench.EnergyError(f"--netlist {pair!r} is not CELL=PATH")
        given[name] = Path(path)
    netlists = {**given, **{name: path for name, path in NETLISTS.items() if name not in given}}
    for name, path in netlists.items():
        if not path.is_file():
            hint = "" if name in given else f" (give --netlist {name}=PATH)"
            raise bench.EnergyError(f"netlist of {name}: {path} does not exist{hint}")
    return netlists


def corner_at(vdd):
    """Name of the clocking sign-off corner at this supply, typical process and 25 C."""
    try:
        corners, _ = setup.configuration(flops.CLOCKING)
    except setup.SetupError as error:
        raise bench.EnergyError(str(error)) from None
    for corner in corners:
        if corner.process == PROCESS and corner.temp == TEMP and abs(corner.vdd - vdd) < 1e-6:
            return corner.name
    raise bench.EnergyError(f"{flops.CLOCKING} has no {PROCESS} corner at {vdd:g} V and {TEMP:g} C")


def kit_ports(path, cell):
    try:
        return netlist.ports(path, cell)
    except netlist.NetlistError as error:
        raise bench.EnergyError(str(error)) from None


# RUN
def run(flop, path, vdd, folder):
    """One flip-flop at one supply, with its three D patterns and the drivers alone, in a folder of its own."""
    folder = Path(folder).resolve()
    try:
        setting = flops.standalone(corner_at(vdd), folder)
        copy, found = flops.spice_netlist(path, flop, folder, "cells.spice")
        kit = tech.kit_file(KIT_SPICE)
    except (flops.FlopError, tech.TechError) as error:
        raise bench.EnergyError(str(error)) from None
    ports = {flop: list(found["ports"])}
    head = (f"* {flop} energy per cycle at {vdd:g} V on its schematic, by the energy bench's method",
            f'.include "{setting["header"]}"', f'.include "{kit}"', f'.include "{copy}"')
    text = bench.deck((flop,), head, lambda cell: ports[cell] if cell in ports else kit_ports(kit, cell))

    # The .spiceinit of flops.standalone holds ngspice to one thread
    try:
        flops.run_deck(folder, Path(bench.WAVES).stem, text)
    except flops.FlopError as error:
        raise bench.EnergyError(f"{flop} at {vdd:g} V: {error} (see {folder})") from None
    return judge(folder, flop, vdd)


def judge(folder, flop, vdd):
    """Energy (J) and wrong captures of each D pattern."""
    found = bench.energies(folder, vdd, (flop,))
    bench.positive(found)
    return {pattern: found[(flop, pattern)] for pattern in bench.PATTERNS}


def runs(netlists, supplies, out):
    """Every flip-flop at every supply, at most WORKERS at a time."""
    jobs = {(name, vdd): (name, str(path), vdd, str(Path(out) / name / corner_at(vdd)))
            for name, path in netlists.items() for vdd in supplies}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
        try:
            return {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


# TABLE
def table(results, names, supplies):
    """Table lines in fJ a cycle, and the wrong captures of every refused figure."""
    lines = [f"{'flip-flop':<16} {'supply':>7} {'D static 0':>11} {'D static 1':>11} {'D toggling':>11} "
             f"{'toggling ratio':>15}"]
    wrong_lines = []
    for name in names:
        for vdd in supplies:
            figures = []
            for pattern in bench.PATTERNS:
                energy, wrong = results[(name, vdd)][pattern]
                figures.append("refused" if wrong else f"{energy * 1e15:.2f}")
                wrong_lines += [f"{name} at {vdd:g} V with D {pattern} stores wrongly in {line}" for line in wrong]
            energy, wrong = results[(name, vdd)]["toggle"]
            reference, reference_wrong = results[(REFERENCE, vdd)]["toggle"]
            ratio = "refused" if wrong or reference_wrong else f"{energy / reference:.3f}"
            lines.append(f"{name:<16} {vdd:>5g} V {figures[0]:>11} {figures[1]:>11} {figures[2]:>11} {ratio:>15}")
    return lines, wrong_lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per cycle of flip-flop schematics by the energy bench's "
                                                 f"method, against {REFERENCE}")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    parser.add_argument("--vdd", action="append", type=float, default=None)
    parser.add_argument("--out", default="build/dfdnu_study/energy")
    args = parser.parse_args(argv)
    try:
        netlists = chosen(args.netlist)
        supplies = args.vdd or list(SUPPLIES)
        lines, wrong_lines = table(runs(netlists, supplies, args.out), list(netlists), supplies)
    except bench.EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for line in wrong_lines:
        print(f"# {line}")
    return 1 if wrong_lines else 0


if __name__ == "__main__":
    sys.exit(main())
