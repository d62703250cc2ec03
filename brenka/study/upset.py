import argparse
import csv
import itertools
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brenka.char import measure, setup
from brenka.char.setup import SLEW_HIGH, SLEW_LOW
from brenka.study import flops

RISE_NS = 0.010               # strike current time constants
FALL_NS = 0.200
DECAY_NS = 1.5                # more than seven fall time constants
MARGIN = 0.10                 # share of vdd that Q may lie from its level
SETTLE_BAND = 0.05            # share of vdd within which a node has settled
EDGE_SLEW_NS = 0.0186         # CLK and D edges, the kit's sharpest table slew
PHASE_NS_AT_1V2 = 8.0         # half clock period at 1.2 V
STOPPED_NS = 1.0e6            # stopped-clock hold before the strike, 1 ms
STOPPED_LARGEST_STEP_NS = 1.0e3
HOT_C = 125.0
LOAD_PF = 0.001               # smallest load of the kit's table on every output
TEST_CHARGE_FC = 100.0
HIGH_CHARGE_FC = 500.0
HIGH_CHARGE_VDD = 1.2         # the 500 fC pass and the bisections run at this supply only
BISECTION_STEPS = 7
MARKS_NS = (0.0, 0.005, 0.015, 0.03, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5)  # breakpoints after each strike moment
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PHASES = ("high", "low")


class UpsetError(RuntimeError):
    pass


# STRIKE SOURCE
def amplitude(charge_fc):
    """Peak factor I0 of I(t) = I0 (exp(-t/tf) - exp(-t/tr)), whose integral is the charge."""
    return charge_fc * 1e-15 / ((FALL_NS - RISE_NS) * 1e-9)


def current(charge_fc, t_ns):
    t = np.maximum(np.asarray(t_ns, dtype=float), 0.0)
    return amplitude(charge_fc) * (np.exp(-t / FALL_NS) - np.exp(-t / RISE_NS))


def peak_ns():
    return RISE_NS * FALL_NS / (FALL_NS - RISE_NS) * math.log(FALL_NS / RISE_NS)


def source(name, node, charge_fc, start_ns, supply="vdd", held=1):
    """A node held at 1 is pulled to VSS (nMOS diffusion), a node held at 0 is pushed from VDD (pMOS diffusion)."""
    # ngspice's EXP with both delays equal is V2 (exp(-t/tau2) - exp(-t/tau1)) from that delay on
    wave = (f"exp(0 {amplitude(charge_fc):.9g} {start_ns:.6f}n {RISE_NS * 1e3:g}p {start_ns:.6f}n "
            f"{FALL_NS * 1e3:g}p)")
    return f"{name} {node} 0 {wave}" if held else f"{name} {supply} {node} {wave}"


# NETLIST
@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    diffusion: dict              # net -> set of "n" and "p"
    nets: tuple                  # every net of the subcircuit but its ports


def read_cell(path, cell):
    """Ports and the diffusion types on each net of cell, from its MOS devices' drains and sources."""
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{path} does not exist")
    inside, ports, body, closed = False, None, [], False
    for line in flops.logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, tuple(word for word in words[2:] if "=" not in word)
            continue
        if inside and head == ".ends":
            closed = True
            break
        if inside:
            body.append(words)
    if ports is None:
        raise UpsetError(f"{path} has no .subckt {cell}")
    if not closed:
        raise UpsetError(f"{path}: .subckt {cell} has no .ends")
    diffusion, nets = {}, set()
    for words in body:
        kind = words[0][0].upper()
        if kind in "CR":
            if len(words) < 4:
                raise UpsetError(f"{path}: cannot read {' '.join(words)}")
            nets.update(words[1:3])
            continue
        if kind not in "XM":
            raise UpsetError(f"{path}: {cell} holds {words[0]}, which is neither a MOS device, a capacitor nor a "
                             "resistor")
        found = [k for k, word in enumerate(words[1:], 1) if word in MODELS]
        if not found:
            raise UpsetError(f"{path}: {words[0]} is no MOS device of the kit ({' '.join(words[:7])})")
        terminals = words[1:found[0]]
        if len(terminals) != 4:
            raise UpsetError(f"{path}: {words[0]} has {len(terminals)} terminals, not drain, gate, source and bulk")
        drain, gate, source_net, bulk = terminals
        nets.update(terminals)
        for net in (drain, source_net):
            diffusion.setdefault(net, set()).add(MODELS[words[found[0]]])
    if not diffusion:
        raise UpsetError(f"{path}: {cell} has no MOS device")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise UpsetError(f"{path}: ports {' '.join(missing)} of {cell} reach no device")
    inner = tuple(sorted(net for net in nets if net not in ports and net != "0"))
    return Cell(cell, ports, diffusion, inner)


def spice_copy(path, folder):
    """The netlist as ngspice reads it: a CDL schematic's M devices become instances of the kit's subcircuits."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if not line.startswith("+")]
    changed = False
    for start, end in zip(starts, starts[1:] + [len(lines)]):
        words = " ".join(line.lstrip("+") for line in lines[start:end]).split()
        if words and words[0][0] in "Mm" and any(word in MODELS for word in words[1:]):
            lines[start], changed = "X" + lines[start].lstrip(), True
    if not changed:
        return str(Path(path).resolve())
    copy = Path(folder) / "netlist.spice"
    copy.write_text("\n".join(lines) + "\n")
    return str(copy.resolve())


# PINS
def pins(cell):
    try:
        return flops.pins(cell)
    except flops.FlopError as error:
        raise UpsetError(str(error)) from None


def sensitive_nets(cell, pin_set):
    """Nets that a strike may reach: every net with diffusion but the supplies and the driven inputs."""
    driven = {pin_set.clock, pin_set.data, pin_set.supply, pin_set.ground, *(pin for pin, _ in pin_set.held), "0"}
    candidates = [net for net in cell.diffusion if net not in driven]
    for net in candidates:
        if net not in cell.ports and net not in cell.nets:
            raise UpsetError(f"{cell.name}: net {net} is neither a port nor an inner net")
    return sorted(candidates)


def probe(net, pin_set):
    return f"v({net.lower()})" if net in pin_set.outputs else f"v(xdut.{net.lower()})"


def sensitive(levels, cell, pin_set, vdd):
    """Nets at 1 with nMOS diffusion and nets at 0 with pMOS diffusion, with the level each holds."""
    found = {}
    for net in sensitive_nets(cell, pin_set):
        if net not in levels:
            raise UpsetError(f"no level of {net} in the strike-free run")
        held = 1 if levels[net] >= vdd / 2 else 0
        if ("n" if held else "p") in cell.diffusion[net]:
            found[net] = held
    return found


# TIMELINE
def ramp_ns(slew=EDGE_SLEW_NS):
    return round(slew / (SLEW_HIGH - SLEW_LOW), 6)


def phase_ns(vdd):
    """Half clock period, longer at a low supply where the cell is slower."""
    if not vdd > 0:
        raise UpsetError(f"supply {vdd} V")
    return round(PHASE_NS_AT_1V2 * (1.2 / vdd) ** 3, 3)


def timeline(vdd, stopped=None, lead=None):
    """Edge and check times in ns. A strike lands half a phase, or lead ns, before the middle of the edge that
    ends its phase."""
    if stopped not in (None, *PHASES):
        raise UpsetError(f"stopped phase {stopped!r}")
    half, ramp = phase_ns(vdd), ramp_ns()
    if lead is None:
        lead = half / 2 + ramp / 2
    if not 0 < lead < half:
        raise UpsetError(f"a strike {lead} ns before its edge lies outside a {half} ns phase")
    rise = half
    data = rise + half / 4
    fall = rise + half + (STOPPED_NS if stopped == "high" else 0.0)
    capture = fall + half + (STOPPED_NS if stopped == "low" else 0.0)
    times = {"half": half, "ramp": ramp, "rise": rise, "data": data, "fall": fall, "capture": capture,
             "strike_high": fall + ramp / 2 - lead, "strike_low": capture + ramp / 2 - lead, "end_high": fall,
             "end_low": capture, "after": capture + half / 2, "stop": capture + half / 2 + ramp}
    return {name: round(value, 6) for name, value in times.items()}


# STATES
@dataclass(frozen=True)
class State:
    stored: int
    data: int
    stopped: str = ""            # empty, or the phase that the clock stops in before the strike
    hot: bool = False

    @property
    def name(self):
        text = f"Q{self.stored} D{self.data}"
        if self.stopped:
            text += f" stopped {self.stopped}"
        return text + (" 125C" if self.hot else "")

    @property
    def key(self):
        return f"q{self.stored}d{self.data}" + (f"_{self.stopped}" if self.stopped else "") + \
            ("_hot" if self.hot else "")


def states():
    """Strike-free runs: each (stored, D) run serves both phases; a stopped run serves the phase it stops in."""
    plain = [State(stored, data) for stored, data in itertools.product((0, 1), (0, 1))]
    stopped = [State(stored, data, phase) for phase in PHASES for stored, data in itertools.product((0, 1), (0, 1))]
    return plain + stopped + [State(s.stored, s.data, s.stopped, True) for s in stopped]


def struck_phases(state):
    return (state.stopped,) if state.stopped else PHASES


# DECK
def pwl(points):
    return " ".join(f"{time_ns:.6f}n {level}" for time_ns, level in points)


def deck(header, netlist_path, cell, pin_set, state, vdd, strikes=(), probes=(), lead=None):
    """One transient of one copy; strikes are (net, held level, charge fC, phase)."""
    times = timeline(vdd, state.stopped or None, lead)
    ramp = times["ramp"]
    level = {0: "0", 1: "'vdd'"}
    clock = pwl([(0, level[0]), (times["rise"], level[0]), (times["rise"] + ramp, level[1]),
                 (times["fall"], level[1]), (times["fall"] + ramp, level[0]), (times["capture"], level[0]),
                 (times["capture"] + ramp, level[1])])
    data = pwl([(0, level[state.stored]), (times["data"], level[state.stored]),
                (times["data"] + ramp, level[state.data])])
    nodes = {pin_set.clock: "clk", pin_set.data: "d", pin_set.supply: "vdd", pin_set.ground: "0"}
    nodes.update({pin: "vdd" if held else "0" for pin, held in pin_set.held})
    nodes.update({pin: pin.lower() for pin in pin_set.outputs})
    missing = [port for port in cell.ports if port not in nodes]
    if missing:
        raise UpsetError(f"{cell.name}: no node for ports {' '.join(missing)}")
    # ngspice sets no breakpoint at an EXP source's delay, so a long step of a stopped-clock run could pass over
    # the strike; the corners of this idle source force short steps there, in strike-free runs as well.
    marks = sorted(times[f"strike_{phase}"] + offset for phase in PHASES for offset in MARKS_NS)
    lines = [f"* {cell.name} upset run, {state.name}", f'.include "{header}"', f'.include "{netlist_path}"', "",
             "vdd vdd 0 'vdd'", f"vclk clk 0 pwl({clock})", f"vd d 0 pwl({data})",
             f"vmark mark 0 pwl(0 0 {pwl([(moment, 0) for moment in marks])})",
             "xdut " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD_PF}p" for pin in pin_set.outputs]
    for k, (net, held, charge, phase) in enumerate(strikes, 1):
        node = net.lower() if net in pin_set.outputs else f"xdut.{net.lower()}"
        lines.append(source(f"istrike{k}", node, charge, times[f"strike_{phase}"], held=held))
    saved = [probe(pin_set.stored, pin_set)] + [probe(net, pin_set) for net in probes
                                               if net != pin_set.stored]
    step = 0.01 if not state.stopped else 1.0
    # Steps of 10 us over the hold ended one brenka_dfdnu_1 run at 0.7 V in a time step too small at the edge after
    # its strike, so the hold takes 1 us steps.
    largest = times["half"] / 20 if not state.stopped else STOPPED_LARGEST_STEP_NS
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran {step}n {times['stop']:.6f}n 0 {largest:g}n",
              "wrdata upset.txt " + " ".join(saved), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hot_header(header, folder):
    """The run's header with its temperature raised to 125 C."""
    text = Path(header).read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise UpsetError(f"{header} sets no .temp")
    path = Path(folder) / "header_hot.spice"
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {HOT_C:g}", text, flags=re.M))
    return str(path.resolve())


# RUNS
def run_ngspice(folder, text, columns):
    try:
        output = flops.run_deck(folder, "upset", text, spiceinit=True)
    except flops.FlopError as error:
        raise UpsetError(f"{error} in {folder}") from None
    return read_waves(output, columns)


def read_waves(path, columns):
    if not Path(path).is_file():
        raise UpsetError(f"{path}: ngspice wrote no waves")
    try:
        table = measure.read_table(path, ["time"] + list(columns))
    except measure.MeasureError as error:
        raise UpsetError(str(error)) from None
    table["time"] = table["time"] * 1e9
    return table


def level_at(waves, column, moment):
    time_ns = waves["time"]
    if not time_ns[0] <= moment <= time_ns[-1]:
        raise UpsetError(f"the waves end at {time_ns[-1]:.3f} ns, before {moment:.3f} ns")
    return float(np.interp(moment, time_ns, waves[column]))


def right(level, expected, vdd):
    return abs(level - (vdd if expected else 0.0)) <= MARGIN * vdd


def checks(state, phase, vdd):
    """(moment, expected Q) pairs: the end of the struck phase and after the capturing edge."""
    times = timeline(vdd, state.stopped or None)
    before = 0.5 * times["ramp"]
    return [(times[f"end_{phase}"] - before, state.stored), (times["after"], state.data)]


def flipped(waves, column, state, phase, vdd):
    return any(not right(level_at(waves, column, moment), expected, vdd)
               for moment, expected in checks(state, phase, vdd))


def reference_problems(waves, column, state, vdd):
    """Moments of a strike-free run at which Q is wrong."""
    wrong = []
    for phase in PHASES:
        for moment, expected in checks(state, phase, vdd):
            level = level_at(waves, column, moment)
            if not right(level, expected, vdd):
                wrong.append(f"Q = {level:.3f} V at {moment:.3f} ns, not {expected}")
    return sorted(set(wrong))


def settle_ns(waves, columns, start, end, vdd):
    """Time from start until every column stays within SETTLE_BAND of its level at end."""
    time_ns = waves["time"]
    if not time_ns[0] <= start < end <= time_ns[-1]:
        raise UpsetError(f"the waves do not cover {start:.3f} to {end:.3f} ns")
    inside = (time_ns >= start) & (time_ns <= end)
    latest = start
    for column in columns:
        final = level_at(waves, column, end)
        away = np.nonzero(np.abs(waves[column][inside] - final) > SETTLE_BAND * vdd)[0]
        if away.size:
            # the sample after the last one outside the band, so a long time step lengthens the settling
            back = min(away[-1] + 1, np.count_nonzero(inside) - 1)
            latest = max(latest, float(time_ns[inside][back]))
    return latest - start


def reference_settle(waves, columns, state, vdd):
    """Settling after the data edge (until CLK falls) and after CLK falls (until the capturing edge)."""
    times = timeline(vdd, state.stopped or None)
    ramp = times["ramp"]
    after_data = settle_ns(waves, columns, times["data"] + ramp / 2, times["fall"], vdd)
    after_fall = settle_ns(waves, columns, times["fall"] + ramp / 2, times["capture"], vdd)
    return after_data, after_fall


def check_lead(settle_data, settle_fall, vdd):
    """A strike must land after the cell has settled and early enough for it to settle again before the edge."""
    times = timeline(vdd)
    lead = times["capture"] + times["ramp"] / 2 - times["strike_low"]
    needed = DECAY_NS + settle_fall
    if lead < needed:
        raise UpsetError(f"at {vdd} V a strike lands {lead:.3f} ns before its edge, less than the source's "
                         f"{DECAY_NS} ns decay and the cell's {settle_fall:.3f} ns settling time")
    quiet = times["strike_high"] - times["data"] - times["ramp"] / 2
    if quiet < settle_data:
        raise UpsetError(f"at {vdd} V the cell settles {settle_data:.3f} ns after D moves, later than the strike "
                         f"{quiet:.3f} ns after it")
    return lead, needed


# JOBS
def _strike_job(job):
    waves = run_ngspice(job["folder"], job["deck"], [job["column"]])
    return flipped(waves, job["column"], job["state"], job["phase"], job["vdd"])


def _reference_job(job):
    return run_ngspice(job["folder"], job["deck"], job["columns"])


class Bench:
    def __init__(self, netlist_path, cell, header, folder, vdd, workers=1):
        self.cell = read_cell(netlist_path, cell)
        self.pins = pins(cell)
        self.header = str(Path(header).resolve())
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist = spice_copy(netlist_path, self.folder)
        self.vdd = float(vdd)
        self.workers = max(1, int(workers))
        self.count = 0
        self.column = probe(self.pins.stored, self.pins)
        self.candidates = sensitive_nets(self.cell, self.pins)
        if not self.candidates:
            raise UpsetError(f"{cell} has no net that a strike can reach")

    def _map(self, function, jobs):
        if self.workers == 1 or len(jobs) < 2:
            return [function(job) for job in jobs]
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, jobs))

    def _folder(self, label):
        self.count += 1
        return str(self.folder / f"{self.count:05d}_{label}")

    # STRIKE-FREE RUNS
    def references(self):
        """Per state: Q's problems, the levels at each strike moment, and the settling times."""
        hot = hot_header(self.header, self.folder) if any(state.hot for state in states()) else None
        columns = [probe(net, self.pins) for net in self.candidates]
        if self.column not in columns:
            columns.insert(0, self.column)
        jobs = []
        for state in states():
            text = deck(hot if state.hot else self.header, self.netlist, self.cell, self.pins, state, self.vdd,
                        probes=self.candidates)
            jobs.append({"folder": self._folder(f"reference_{state.key}"), "deck": text, "columns": columns})
        found = {}
        for state, waves in zip(states(), self._map(_reference_job, jobs)):
            times = timeline(self.vdd, state.stopped or None)
            levels = {phase: {net: level_at(waves, probe(net, self.pins), times[f"strike_{phase}"])
                              for net in self.candidates} for phase in struck_phases(state)}
            settle = None if state.stopped else reference_settle(waves, columns, state, self.vdd)
            found[state] = {"problems": reference_problems(waves, self.column, state, self.vdd), "levels": levels,
                            "settle": settle}
        return found

    def cases(self, references, pairs=None):
        """(state, phase, ((net, held), ...)) for every sensitive net, or every sensitive pair."""
        if pairs not in (None, "all"):
            unknown = sorted({net for pair in pairs for net in pair} - set(self.candidates))
            if unknown:
                raise UpsetError(f"the pair list names {', '.join(unknown)}, which no strike on {self.cell.name} "
                                 "can reach")
        found = []
        for state, reference in references.items():
            if state.hot:
                continue
            for phase, levels in reference["levels"].items():
                nets = sensitive(levels, self.cell, self.pins, self.vdd)
                if pairs is None:
                    found += [(state, phase, ((net, held),)) for net, held in nets.items()]
                    continue
                chosen = itertools.combinations(sorted(nets), 2) if pairs == "all" else \
                    [pair for pair in pairs if pair[0] in nets and pair[1] in nets]
                found += [(state, phase, tuple((net, nets[net]) for net in pair)) for pair in chosen]
        return found

    # STRIKES
    def strike(self, cases, charges, lead=None):
        """Flip verdict of each case at its charge: cases and charges in the same order."""
        jobs = []
        for (state, phase, nets), charge in zip(cases, charges):
            label = f"{state.key}_{phase}_{'_'.join(net for net, _ in nets)}_{charge:g}fC"
            text = deck(self.header, self.netlist, self.cell, self.pins, state, self.vdd,
                        strikes=[(net, held, charge, phase) for net, held in nets], lead=lead)
            jobs.append({"folder": self._folder(label), "deck": text, "column": self.column, "state": state,
                         "phase": phase, "vdd": self.vdd})
        return self._map(_strike_job, jobs)

    def critical(self, cases, low, high):
        """Least flipping charge of each case by bisection between a charge that holds and one that flips."""
        brackets = [[float(a), float(b)] for a, b in zip(low, high)]
        for _ in range(BISECTION_STEPS):
            middles = [(a + b) / 2 for a, b in brackets]
            for bracket, middle, flip in zip(brackets, middles, self.strike(cases, middles)):
                bracket[1 if flip else 0] = middle
        return [bracket[1] for bracket in brackets]


def critical_charges(bench, cases, with_high):
    """Per case: flip at the test charge, and the critical charge (None above 500 fC) where with_high."""
    at_test = bench.strike(cases, [TEST_CHARGE_FC] * len(cases))
    if not with_high:
        return [{"test": flip, "qcrit": None, "high": None} for flip in at_test]
    at_high = bench.strike(cases, [HIGH_CHARGE_FC] * len(cases))
    # A case that flips at 100 fC but not at 500 fC is bisected below 100 fC all the same
    chosen = [k for k, (low, high) in enumerate(zip(at_test, at_high)) if low or high]
    low = [TEST_CHARGE_FC if not at_test[k] else 0.0 for k in chosen]
    high = [TEST_CHARGE_FC if at_test[k] else HIGH_CHARGE_FC for k in chosen]
    found = dict(zip(chosen, bench.critical([cases[k] for k in chosen], low, high)))
    return [{"test": at_test[k], "high": at_high[k], "qcrit": found.get(k)} for k in range(len(cases))]


def least_charge(results):
    """Least critical charge over the cases, HIGH_CHARGE_FC where none flips at it."""
    values = [result["qcrit"] for result in results if result["qcrit"] is not None]
    return min(values) if values else HIGH_CHARGE_FC


# REPORT
def qcrit_text(result):
    if result["high"] is None:
        return "not struck"
    return "above 500 fC" if result["qcrit"] is None else f"{result['qcrit']:.1f} fC"


def table_rows(cell, vdd, cases, results):
    rows = []
    for (state, phase, nets), result in zip(cases, results):
        rows.append({"cell": cell, "vdd": f"{vdd:g}", "state": state.name, "phase": f"CLK {phase}",
                     "nets": " + ".join(f"{net} at {held}" for net, held in nets),
                     "flip at 100 fC": "yes" if result["test"] else "no", "critical charge": qcrit_text(result)})
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]) if rows else ["cell"])
        writer.writeheader()
        writer.writerows(rows)


def read_pairs(path):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"pair list {path} does not exist")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] == words[1]:
            raise UpsetError(f"{path}:{number}: a pair is two different net names, not {line.strip()!r}")
        pairs.append(tuple(words))
    if not pairs:
        raise UpsetError(f"pair list {path} is empty")
    return pairs


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    fields = ("cell", "vdd", "state", "phase", "nets", "flip at 100 fC", "critical charge")
    if not rows or any(field not in rows[0] or rows[0][field] is None for field in fields):
        raise UpsetError(f"{path} is not a table of the upset bench")
    for row in rows:
        if any(not row.get(field) for field in fields):
            raise UpsetError(f"{path}: a row misses a field: {row}")
        if not re.fullmatch(r"above 500 fC|\d+(\.\d+)? fC|not struck", row["critical charge"]):
            raise UpsetError(f"{path}: critical charge {row['critical charge']!r}")
    return rows


def short_charge(text):
    return {"above 500 fC": "> 500", "not struck": "?"}.get(text, text.replace(" fC", ""))


def report(paths):
    """Markdown tables, one a cell: critical charge (fC) per net and state, after a stopped-clock hold where it
    differs."""
    columns = [(stored, data, phase) for phase in PHASES for stored in (0, 1) for data in (0, 1)]
    lines = []
    for path in paths:
        rows = read_table(path)
        cell = rows[0]["cell"]
        found = {}
        for row in rows:
            words = row["state"].split()
            key = (int(words[0][1]), int(words[1][1]), row["phase"].split()[-1])
            found.setdefault(row["nets"].rsplit(" at ", 1)[0], {}).setdefault(key, {})[
                "stopped" if "stopped" in row["state"] else "plain"] = short_charge(row["critical charge"])
        lines += [f"{cell} at {rows[0]['vdd']} V, critical charge in fC:", "",
                  "| net | " + " | ".join(f"Q{s} D{d} CLK {p}" for s, d, p in columns) + " |",
                  "|---" * (len(columns) + 1) + "|"]
        for net in sorted(found, key=lambda name: (name.lower() != name, name.lower())):
            entries = []
            for column in columns:
                value = found[net].get(column, {})
                plain, stopped = value.get("plain", "-"), value.get("stopped", "-")
                entries.append(plain if plain == stopped else f"{plain} ({stopped})")
            lines.append(f"| {net} | " + " | ".join(entries) + " |")
        lines.append("")
    return lines


def signoff_environment():
    names = ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise UpsetError(f"{', '.join(missing)} not set; --signoff runs under signoff")
    return {"vdd": os.environ["SIGNOFF_VDD"], "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}


def standalone_header(folder, vdd, corner_name="tt"):
    corners, spice = setup.configuration("signoff/brenka.toml")
    matches = [corner for corner in corners if corner.name == corner_name]
    if not matches:
        raise UpsetError(f"signoff/brenka.toml has no corner {corner_name}")
    corner = matches[0]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = setup.model_lines(corner) + [f".option seed=1 {spice.get('options', '')}".rstrip(),
                                         f".temp {corner.temp:g}", f".param vdd={vdd}"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(netlist_path, cell, header, folder, vdd, workers, pairs=None, table=None, figure="seu"):
    started = time.monotonic()
    bench = Bench(netlist_path, cell, header, folder, vdd, workers)
    references = bench.references()
    failures = [(state, problem) for state, reference in references.items() for problem in reference["problems"]]
    settle_data = max(reference["settle"][0] for reference in references.values() if reference["settle"])
    settle_fall = max(reference["settle"][1] for reference in references.values() if reference["settle"])
    lines = [f"# {cell} at {vdd:g} V: {len(references)} strike-free runs, half period "
             f"{timeline(vdd)['half']:g} ns, settling {settle_data:.3f} ns after D and {settle_fall:.3f} ns after "
             "CLK falls"]
    lines += [f"# strike-free run {state.name}: {problem}" for state, problem in failures]
    if failures:
        lines.append(f"reference_failures = {len(failures)}")
        return lines, False
    lead, needed = check_lead(settle_data, settle_fall, vdd)
    lines.append(f"# strikes land {lead:.3f} ns before their edge, at least {needed:.3f} ns needed")
    cases = bench.cases(references, pairs)
    with_high = abs(vdd - HIGH_CHARGE_VDD) < 1e-9
    results = critical_charges(bench, cases, with_high)
    rows = table_rows(cell, vdd, cases, results)
    if table:
        write_table(table, rows)
    for row in rows:
        lines.append(f"# {row['state']}, {row['phase']}, {row['nets']}: flips at 100 fC {row['flip at 100 fC']}, "
                     f"critical charge {row['critical charge']}")
    flips = sum(result["test"] for result in results)
    lines.append(f"reference_failures = 0")
    if pairs is None:
        lines.append(f"single_flips = {flips}")
    else:
        lines.append(f"unprotected_pair_flips = {flips}")
        if with_high:
            lines.append(f"least_unprotected_pair_qcrit_fc = {least_charge(results):g}")
    if with_high and pairs is None:
        lines.append(f"least_qcrit_fc = {least_charge(results):g}")
    lines.append(f"# {len(cases)} cases, {bench.count} runs, {time.monotonic() - started:.1f} s")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strike the nets of a flip-flop with a double-exponential current")
    parser.add_argument("--cell")
    parser.add_argument("--report", nargs="+", metavar="CSV", help="print the tables of earlier runs")
    parser.add_argument("--netlist", help="a CDL schematic or a `signoff extract` netlist")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--signoff", action="store_true", help="read the netlist, header and supply from signoff")
    parser.add_argument("--pairs", help="strike pairs: 'all' sensitive in the same state, or a file of pairs")
    parser.add_argument("--table", help="CSV of every case")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.report:
            print("\n".join(report(args.report)))
            return 0
        if not args.cell:
            raise UpsetError("give --cell")
        pairs = None if args.pairs is None else ("all" if args.pairs == "all" else read_pairs(args.pairs))
        if args.signoff:
            setting = signoff_environment()
            vdd, folder, header, netlist_path = (float(setting["vdd"]), setting["folder"], setting["header"],
                                                 setting["netlist"])
        else:
            if args.netlist is None or args.vdd is None or args.out is None:
                raise UpsetError("give --netlist, --vdd and --out, or --signoff")
            vdd, folder, netlist_path = args.vdd, args.out, args.netlist
            header = standalone_header(folder, vdd)
        lines, healthy = run(netlist_path, args.cell, header, folder, vdd, args.jobs, pairs, args.table)
    except (UpsetError, setup.SetupError) as error:
        print(f"upset: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if not healthy:
        print("upset: a strike-free run keeps Q wrong, so no strike is counted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
