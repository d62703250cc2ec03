import argparse
import sys
from pathlib import Path

import numpy as np

from brenka.char import measure
from brenka.study import flops

HERE = Path(__file__).resolve().parent
CELL = "brenka_dfdnu_1"
PORTS = ("CLK", "D", "Q", "VDD", "VSS")
DATA = (0, 1, 1, 0, 0, 1, 1)  # D at each rising CLK edge, the first one stores 0
EDGE_NS = 0.03
LOAD_FF = 10.0
BAND = 0.10                   # share of vdd that Q may lie from D's rail


def half_ns(vdd):
    return round(10.0 * (1.2 / vdd) ** 2, 3)


def deck(header, netlist, vdd):
    """CLK rises at the start of every period; D moves half way through CLK high, after the hold time."""
    half = half_ns(vdd)
    clock = f"pulse(0 'vdd' {half}n {EDGE_NS}n {EDGE_NS}n {half}n {2 * half}n)"
    points = ["0", "0"]
    for k in range(1, len(DATA)):
        moment = (2 * k - 1) * half + half / 2
        points += [f"{moment:.4f}n", f"{DATA[k - 1] * vdd:g}", f"{moment + EDGE_NS:.4f}n", f"{DATA[k] * vdd:g}"]
    stop = (2 * len(DATA)) * half
    return "\n".join([f"* {CELL} capture sequence", f'.include "{header}"', f'.include "{netlist}"',
                      "vdd vdd 0 'vdd'", f"vclk clk 0 {clock}", f"vd d 0 pwl({' '.join(points)})",
                      f"x1 clk d q vdd 0 {CELL}", f"cq q 0 {LOAD_FF}f", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", f"tran 0.01n {stop:.4f}n 0 {half / 50:.4f}n",
                      "wrdata sequence.txt v(q)", "quit", ".endc", ".end", ""])


def samples(vdd):
    """Moments just before each falling CLK edge, with the value Q must show there."""
    half = half_ns(vdd)
    return [((2 * k + 2) * half - 0.05, DATA[k]) for k in range(len(DATA))]


def run(netlist, corner, folder):
    setting = flops.standalone(corner, folder)
    copy, found = flops.spice_netlist(netlist, CELL, folder, "cells.spice")
    if found["ports"] != PORTS:
        raise flops.FlopError(f"{CELL} has ports {' '.join(found['ports'])}, not {' '.join(PORTS)}")
    vdd = setting["vdd"]
    output = flops.run_deck(folder, "sequence", deck(setting["header"], copy, vdd))
    try:
        waves = measure.read_table(output, ["time", "v(q)"])
    except measure.MeasureError as error:
        raise flops.FlopError(str(error)) from None
    time_ns = waves["time"] * 1e9
    found = []
    for moment, expected in samples(vdd):
        if moment > time_ns[-1]:
            raise flops.FlopError(f"the waves end before {moment:.2f} ns")
        level = float(np.interp(moment, time_ns, waves["v(q)"]))
        found.append((moment, expected, level, abs(level - expected * vdd) <= BAND * vdd))
    return vdd, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Capture sequence of a {CELL} schematic")
    parser.add_argument("--netlist", default=str(HERE.parents[1] / "schematics" / "brenka_dfdnu_1.cdl"))
    parser.add_argument("--corner", action="append", default=None)
    parser.add_argument("--out", default="build/dfdnu_study/sequence")
    args = parser.parse_args(argv)
    wrong = 0
    try:
        for corner in args.corner or ["tt", "ss", "tt_0p70"]:
            vdd, found = run(args.netlist, corner, Path(args.out) / corner)
            text = ", ".join(f"{expected} -> {level:.3f} V{'' if good else ' WRONG'}"
                             for _, expected, level, good in found)
            print(f"{corner} at {vdd:g} V: {text}")
            wrong += sum(not good for *_, good in found)
    except flops.FlopError as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    print(f"wrong_captures = {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
