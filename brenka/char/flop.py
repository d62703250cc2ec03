import itertools
from dataclasses import asdict
from pathlib import Path

import numpy as np

from brenka.catalog import entry as catalog_entry
from brenka.char import measure, netlist, session, setup
from brenka.char.spice import TEMPLATES, CharError, run_ngspice

CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
PUSHOUT = 1.10               # clock-to-Q may grow this far over its relaxed value at a constraint
MAX_STEPS = 12               # transients after the bracket before a search that has not resolved fails
RESOLUTION_SHARE = 0.013     # a search stops once its bracket is this share of its answer,
RESOLUTION_FLOOR = 0.0013    # or this many ns, whichever is larger
# A finer time step moves where a capture fails by up to about 0.5 ps at sharp edges, so each answer keeps this
# share of itself, or this many ns, beyond the last pass
GUARD_SHARE = 0.005
GUARD_FLOOR = 0.0005
WIDENINGS = 6                # times a bracket may grow, doubling, before the search fails
WIDEN_FLOOR = 0.05           # ns
WIDEN_SHARE = 0.1
CONSTRAINT_LOAD_INDEX = 1    # Q load of the constraint and pulse-width runs
FUNCTION = 0.10              # share of vdd that a stored level may lie from its rail
STOP_SHARE = 0.005           # a run may stop once Q lies this share of vdd from its new rail
HELD = 0.02                  # share of vdd that Q may lie from the old level's rail before the measured edge

# Timeline (ns). Each transient starts from an operating point that stores the old level, which the run checks.
START = 0.05                 # first edge after the operating point
CAPTURE_SETTLE = 2.0         # longest wait after the relaxed clock edge for Q to settle
POWER_SETTLE = 1.5           # quiet time after an edge of the pin energy runs
POWER_TAIL = 0.2             # the last part of that time, whose supply energy must be negligible
POWER_TAIL_SHARE = 0.01
POWER_TAIL_FLOOR = 2e-18     # J
EDGE_SETTLE = 20.0           # longest wait for Q after an edge of the clock-to-Q runs
INNER_SETTLE = 1.0           # least time after a clock edge for the inner nodes to settle
# A node held only through a weak coupling device settles within about 100 us at tt, so leakage is read at 1 ms
# and must hold within LEAKAGE_DRIFT of its value half a millisecond before
FAST_SLEW = 0.0186
PRIME_AT = 0.05
PRIME_HIGH = 0.6
HOLD_MARGIN = 0.4
# A priming run ends 2 ns after its last edge, by which every node must lie still within 1% of vdd over the
# last 0.5 ns: after 0.4 ns at ss the leader can still be moving, and a nodeset taken then finds the wrong state.
# A slower node (one of sg13g2_dfrbp_1's at ss) gets 2 ns more at a time, up to 10 ns.
PRIME_SETTLE = 2.0
PRIME_TRIES = 5
PRIME_QUIET = 0.5
PRIME_STILL = 0.01
LEAKAGE_STOP = 1e6
LEAKAGE_WINDOW = 1e5
LEAKAGE_STEP = 1e3
LEAKAGE_DRIFT = 0.01
CAPACITANCE_SLEW_INDEX = 1
RETRIES = 2                  # finer steps tried after ngspice stops on too small a timestep


def ramp(slew):
    """0 to 100% time of a straight ramp whose 20 to 80% time is slew."""
    return slew / (setup.SLEW_HIGH - setup.SLEW_LOW)


# WAVEFORMS
class Wave:
    """Piecewise-linear source: straight ramps between levels, each starting after the last one ended."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, start, duration, level):
        last_time, last_level = self.points[-1]
        if start < last_time - 1e-12 or duration <= 0:
            raise CharError(f"a ramp at {start:.4g} ns overlaps the wave's last point at {last_time:.4g} ns")
        if start > last_time + 1e-12:
            self.points.append((start, last_level))
        self.points.append((start + duration, level))
        return self

    def pulse(self, middle_rise, width, duration, level):
        """Out to level and back with 50% points width apart; a pulse shorter than its ramp stops short of level."""
        start = middle_rise - duration / 2
        back = start + width
        home = self.level
        if width >= duration:
            return self.to(start, duration, level).to(back, duration, home)
        if width <= 0:
            return self
        peak = home + (level - home) * (0.5 + width / (2 * duration))
        top = (start + back + duration) / 2
        return self.to(start, top - start, peak).to(top, back + duration - top, home)

    def text(self):
        return " ".join(f"{time:.6f}n {level:.6g}" for time, level in self.points)

    def seconds(self):
        return [(time * 1e-9, level) for time, level in self.points]

    def end(self):
        return self.points[-1][0]


def port_nodes(entry, ports):
    held = dict(entry.held)
    data = entry.next_state.strip()
    nodes = {}
    for port in ports:
        if port == entry.clock:
            nodes[port] = "clk#"
        elif port == data:
            nodes[port] = "d#"
        elif port == entry.stored:
            nodes[port] = "q#"
        elif port in held:
            nodes[port] = f"held#_{port}"
        elif port in entry.outputs:
            nodes[port] = f"open#_{port}"
        elif port == "VDD":
            nodes[port] = "vdd#"
        elif port == "VSS":
            nodes[port] = "0"
        else:
            raise CharError(f"{entry.name}: port {port} of the netlist is neither clock, data, output, supply "
                            "nor a held input of the catalog")
    missing = [pin.name for pin in entry.pins if pin.name not in nodes]
    if missing:
        raise CharError(f"{entry.name}: the netlist has no port {', '.join(missing)}")
    return nodes


def columns(count, held):
    names = ["time"]
    for k in range(1, count + 1):
        names += [f"v(clk{k})", f"v(d{k})", f"v(q{k})", f"i(vdd{k})", f"i(vclk{k})", f"i(vd{k})"]
        names += [f"i(vheld{k}_{name})" for name, _ in held]
    return names


def transient(job, copies, stop, tmax, title):
    """One ngspice run of several copies of the cell, each on its own supply; the waves of every copy."""
    entry = catalog_entry(job["cell"])
    ports = netlist.ports(job["netlist"], job["cell"])
    folder = Path(job["folder"])
    for attempt in range(RETRIES + 1):
        text = TEMPLATES.get_template("flop.sp.j2").render(
            cell=job["cell"], title=title, corner=job["corner"], models=setup.model_lines(job["corner"]),
            options=job["options"], netlist=job["netlist"], ports=ports, nodes=port_nodes(entry, ports),
            held=list(entry.held), copies=[{"label": c["label"], "clk": c["clk"].text(), "d": c["d"].text(),
                                            "load": c["load"]} for c in copies],
            stop=round(stop, 6), tmax=round(tmax, 6), file="waves.txt", nodeset={})
        try:
            run_ngspice(folder, text)
            break
        except CharError as error:
            # ngspice's step control sometimes stalls at a ramp's corner; a finer step passes it
            if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                raise
            tmax *= 0.6
    job["transients"] = job.get("transients", 0) + 1
    data = measure.read_table(folder / "waves.txt", columns(len(copies), entry.held))
    waves = []
    for k in range(1, len(copies) + 1):
        waves.append({"time": data["time"], "clk": data[f"v(clk{k})"], "d": data[f"v(d{k})"], "q": data[f"v(q{k})"],
                      "supply": data[f"i(vdd{k})"], "clk_current": data[f"i(vclk{k})"],
                      "d_current": data[f"i(vd{k})"],
                      "held_current": [data[f"i(vheld{k}_{name})"] for name, _ in entry.held]})
    return waves


def step_limit(load, drive, *slews):
    """Largest time step (ns) of a run with these input slews, and of the Q edge into a load (pF) where one is
    measured; a search's verdicts need only the input ramps resolved."""
    return setup.largest_step(min(ramp(s) for s in slews), load, drive)


# BENCH
class Bench:
    """Copies of the flop kept loaded in the process's ngspice; each transient starts from an operating point.

    stored gives each copy's old level (0 or 1). For every set of CLK and D levels that transients start from, a
    priming run first stores the old level with a fast CLK pulse and then moves CLK and D to those levels, and the
    circuit is loaded with a nodeset of every node at its end, so that the operating point starts from the stored
    state. Every transient checks that Q starts at the old level and still holds it when its first measured edge
    begins; a node held only dynamically fails that check.
    """

    def __init__(self, job, stored, loads, name, load_current=False):
        self.job, self.entry, self.vdd = job, catalog_entry(job["cell"]), job["corner"].vdd
        self.stored, self.loads, self.name = list(stored), list(loads), name
        self.load_current = load_current
        self.relaxed = {}
        self.circuits = {}

    def circuit(self, levels):
        """The circuit whose operating point has each copy's CLK and D at levels (0 or 1 each)."""
        if levels in self.circuits:
            return self.circuits[levels]
        folder = Path(self.job["folder"]) / self.name / f"op{len(self.circuits)}"
        fast = ramp(FAST_SLEW)
        clock_up = PRIME_AT + PRIME_HIGH + fast + HOLD_MARGIN
        data_moves = clock_up + fast + HOLD_MARGIN
        sources = {"vtimer": [(0.0, 0.0), (START * 1e-9, 1.0)]}
        for k, (level, (clock_level, data_level)) in enumerate(zip(self.stored, levels), 1):
            clock = prime(self.vdd)
            if clock_level:
                clock.to(clock_up, fast, self.vdd)
            data = Wave(self.vdd * level)
            if data_level != level:
                data.to(data_moves, fast, self.vdd * data_level)
            sources[f"vclk{k}"] = clock.seconds() + [(1.0, clock.level)]
            sources[f"vd{k}"] = data.seconds() + [(1.0, data.level)]
        priming = session.Circuit(folder / "prime", self.deck({}, f"{self.name} priming"))
        try:
            # The priming run's state only seeds the nodeset, so its steps may be coarse
            stops = [(data_moves + fast + PRIME_SETTLE * k) * 1e-9 for k in range(1, PRIME_TRIES + 1)]
            nodes = priming.settled_nodes(sources, setup.STEP_CEILING * 1e-9, stops, PRIME_QUIET * 1e-9,
                                          PRIME_STILL * self.vdd)
        finally:
            priming.close()
        self.job["transients"] = self.job.get("transients", 0) + 1
        copies = range(1, len(self.stored) + 1)
        driven = {f"{node}{k}" for k in copies for node in ("vdd", "clk", "d")} | {"timer"}
        driven |= {f"held{k}_{pin}" for k in copies for pin, _ in self.entry.held}
        nodeset = {node: value for node, value in nodes.items() if node not in driven}
        self.circuits[levels] = session.Circuit(folder, self.deck(nodeset, f"{self.name} from {levels}"))
        if self.load_current:
            self.circuits[levels].save(["@cload1[i]"])
        return self.circuits[levels]

    def deck(self, nodeset, title):
        ports = netlist.ports(self.job["netlist"], self.job["cell"])
        copies = [{"label": f"stores {level}", "clk": "0 0 1n 0",
                   "d": f"0 {self.vdd * level:g} 1n {self.vdd * level:g}", "load": load}
                  for level, load in zip(self.stored, self.loads)]
        return TEMPLATES.get_template("flop.sp.j2").render(
            cell=self.job["cell"], title=title, corner=self.job["corner"],
            models=setup.model_lines(self.job["corner"]), options=self.job["options"], netlist=self.job["netlist"],
            ports=ports, nodes=port_nodes(self.entry, ports), held=list(self.entry.held), copies=copies,
            nodeset=nodeset, file=None)

    def close(self):
        for circuit in self.circuits.values():
            circuit.close()
        self.circuits = {}

    def alter_load(self, load):
        """Every circuit's first copy gets the load (pF)."""
        self.loads[0] = load
        for circuit in self.circuits.values():
            circuit.alter("cload1", load * 1e-12)

    def run(self, waves, stop, tmax, until=(), earliest=None):
        """One transient of (clock, data) waves per copy; each copy's time, CLK, D, Q and currents. The run ends
        at stop, or once every condition of until holds and the time is past earliest (ns)."""
        # The timer passes 0.999 V exactly at earliest
        sources = {"vtimer": [(0.0, 0.0), ((earliest or START) / 0.999 * 1e-9, 1.0)]}
        if until:
            until = tuple(until) + (("v(timer)", "gt", 0.999),)
        for k, (clock, data) in enumerate(waves, 1):
            sources[f"vclk{k}"] = clock.seconds()
            sources[f"vd{k}"] = data.seconds()
        names = ["@cload1[i]"] if self.load_current else []
        for k in range(1, len(waves) + 1):
            names += [f"v(clk{k})", f"v(d{k})", f"v(q{k})", f"vdd{k}#branch", f"vclk{k}#branch", f"vd{k}#branch"]
        levels = tuple((int(clock.points[0][1] > self.vdd / 2), int(data.points[0][1] > self.vdd / 2))
                       for clock, data in waves)
        circuit = self.circuit(levels)
        for attempt in range(RETRIES + 1):
            try:
                found = circuit.transient(sources, tmax * 1e-9, stop * 1e-9, names, until)
                break
            except CharError as error:
                # ngspice's step control sometimes stalls at a ramp's corner; a finer step passes it
                if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                    raise
                tmax *= 0.6
        self.job["transients"] = self.job.get("transients", 0) + 1
        return [{"time": found["time"], "clk": found[f"v(clk{k})"], "d": found[f"v(d{k})"], "q": found[f"v(q{k})"],
                 "supply": found[f"vdd{k}#branch"], "clk_current": found[f"vclk{k}#branch"],
                 "d_current": found[f"vd{k}#branch"], "load_current": found.get("@cload1[i]") if k == 1 else None}
                for k in range(1, len(waves) + 1)]

    def check_stored(self, wave, level, until, what):
        """Q must lie within HELD of its old rail at the operating point and until the given time."""
        rail = self.vdd * level
        time, q = wave["time"], wave["q"]
        inside = time <= until * 1e-9
        worst = float(np.max(np.abs(q[inside] - rail))) if np.any(inside) else abs(q[0] - rail)
        if worst > HELD * self.vdd:
            raise CharError(f"{self.job['cell']} at {self.job['corner'].name}, {what}: the operating point does not "
                            f"hold Q at {rail:g} V; Q lies {worst:.4g} V from it before {until:.4g} ns")


def q_until(level, vdd, copies):
    """Stop conditions: every copy's Q within STOP_SHARE of vdd of the rail of level."""
    if level:
        return tuple((f"v(q{k})", "gt", vdd * (1 - STOP_SHARE)) for k in range(1, copies + 1))
    return tuple((f"v(q{k})", "lt", vdd * STOP_SHARE) for k in range(1, copies + 1))


# CAPTURE
class WindowError(CharError):
    pass


def clock_to_q(wave, vdd, edge_at, start, value, stop, deadline=None):
    """Clock-to-Q of a capture of value at the clock's 50% point edge_at, Q moving after start; None where Q is
    wrong at the end or crosses back. With a deadline (s), a Q that crossed by it without crossing back but has not
    reached FUNCTION of its rail by the end fails the run, because the window was too short to judge it."""
    time, q = wave["time"], wave["q"]
    rail = vdd if value else 0.0
    try:
        moment = measure.crossing(time, q, vdd / 2, bool(value), start, stop)
    except measure.MeasureError:
        return None
    try:
        measure.crossing(time, q, vdd / 2, not value, moment, stop)
        return None
    except measure.MeasureError:
        pass
    if abs(measure.value_at(time, q, stop) - rail) > FUNCTION * vdd:
        if deadline is not None and moment <= deadline:
            raise WindowError(f"Q crossed at {moment * 1e9:.4f} ns but lies "
                              f"{abs(measure.value_at(time, q, stop) - rail):.4g} V from its rail at the end of the "
                              f"run, {stop * 1e9:.4f} ns")
        return None
    return moment - edge_at


def prime(vdd):
    """A clock that stores the data pin's level with a fast pulse and then stays low."""
    fast = ramp(FAST_SLEW)
    return Wave(0.0).to(PRIME_AT, fast, vdd).to(PRIME_AT + PRIME_HIGH, fast, 0.0)


class Probe:
    """Waves of one constraint or pulse-width probe; x is the constrained time, None for the relaxed copy.

    Every probe starts from an operating point that stores the old level with CLK at its first level. The relaxed
    copy has D at the new level from the start and the clock rising at START: D settled for ever before the edge.
    A setup probe moves D x before the edge, and a hold probe holds D at the new level until x after it.
    """

    def __init__(self, kind, value, d_slew, clock_slew):
        self.kind, self.value = kind, value
        self.d_slew, self.clock_slew = d_slew, clock_slew
        self.d_ramp, self.clock_ramp = ramp(d_slew), ramp(clock_slew)

    def default_bracket(self, relaxed):
        """A bracket for a point with no answer near it, scaled by the relaxed clock-to-Q (ns)."""
        spread = self.d_ramp / 2 + self.clock_ramp / 2
        if self.kind in ("setup", "hold"):
            return -0.3 * relaxed - spread, 1.6 * relaxed + spread
        return 0.3 * relaxed, 1.6 * relaxed + self.clock_ramp

    def timeline(self, x, vdd):
        """Clock and data waves, the clock's measured 50% time and the last input event (ns)."""
        old, new = (0.0, vdd) if self.value else (vdd, 0.0)
        half = self.clock_ramp / 2
        if x is None:
            edge = START + half
            return Wave(0.0).to(START, self.clock_ramp, vdd), Wave(new), edge, edge + half
        if self.kind == "setup":
            edge = START + max(x + self.d_ramp / 2, half)
            data = Wave(old).to(edge - x - self.d_ramp / 2, self.d_ramp, new)
            return Wave(0.0).to(edge - half, self.clock_ramp, vdd), data, edge, max(edge + half,
                                                                                  edge - x + self.d_ramp / 2)
        if self.kind == "hold":
            edge = START + max(half, self.d_ramp / 2 - x)
            data = Wave(new).to(edge + x - self.d_ramp / 2, self.d_ramp, old)
            return Wave(0.0).to(edge - half, self.clock_ramp, vdd), data, edge, max(edge + half,
                                                                                  edge + x + self.d_ramp / 2)
        if self.kind == "mpw_high":
            edge = START + half
            clock = Wave(0.0).pulse(edge, x, self.clock_ramp, vdd)
            return clock, Wave(new), edge, clock.end()
        edge = START + half + x
        clock = Wave(vdd).pulse(edge - x, x, self.clock_ramp, 0.0)
        return clock, Wave(new), edge, clock.end()


def measure_relaxed(bench, probe, tmax):
    """Clock-to-Q of the relaxed copy and the time its Q takes from 50% to STOP_SHARE of its rail (ns)."""
    vdd = bench.vdd
    clock, data, edge, _ = probe.timeline(None, vdd)
    until = q_until(probe.value, vdd, 1) + (("v(clk1)", "gt", vdd * (1 - STOP_SHARE)),)
    wave = bench.run([(clock, data)], edge + probe.clock_ramp / 2 + CAPTURE_SETTLE, tmax, until)[0]
    bench.check_stored(wave, 1 - probe.value, edge - probe.clock_ramp / 2, f"{probe.kind} of {probe.value} relaxed")
    end = float(wave["time"][-1])
    rail = vdd * probe.value
    if abs(wave["q"][-1] - rail) > STOP_SHARE * vdd * 1.01:
        raise CharError(f"{bench.job['cell']} {probe.kind} of {probe.value} at {bench.job['corner'].name}, "
                        f"CLK slew {probe.clock_slew} ns: the relaxed copy does not capture within "
                        f"{CAPTURE_SETTLE} ns")
    c2q = clock_to_q(wave, vdd, edge * 1e-9, (edge - probe.clock_ramp / 2) * 1e-9, probe.value, end)
    if c2q is None:
        raise CharError(f"{bench.job['cell']} {probe.kind} of {probe.value} at {bench.job['corner'].name}, "
                        f"CLK slew {probe.clock_slew} ns: the relaxed copy does not capture")
    return c2q * 1e9, end * 1e9 - edge - c2q * 1e9


def evaluate(bench, probe, x, relaxed, settle, tmax):
    """Clock-to-Q (ns) of probe x in its own transient, None where the capture fails.

    The run lasts until the latest passing Q, PUSHOUT times the relaxed clock-to-Q after the edge, has had the
    relaxed copy's settling time, and as long again after the last input event. It ends at that deadline where Q
    has not yet crossed mid-supply.
    """
    vdd = bench.vdd
    clock, data, edge, last = probe.timeline(x, vdd)
    deadline = edge + PUSHOUT * relaxed
    stop = max(deadline + settle, last + relaxed + settle)
    # A Q still on the old side of mid-supply at the deadline has failed, so its run ends there
    unmoved = (("v(q1)", "lt" if probe.value else "gt", vdd / 2),)
    wave = bench.run([(clock, data)], stop, tmax, unmoved, deadline)[0]
    bench.check_stored(wave, 1 - probe.value, edge - probe.clock_ramp / 2,
                       f"{probe.kind} of {probe.value} at {x:.6f} ns")
    try:
        c2q = clock_to_q(wave, vdd, edge * 1e-9, (edge - probe.clock_ramp / 2) * 1e-9, probe.value,
                         float(wave["time"][-1]), deadline * 1e-9)
    except WindowError as error:
        raise CharError(f"{bench.job['cell']} {probe.kind} of {probe.value} at {bench.job['corner'].name}, "
                        f"{x:.6f} ns: {error}") from None
    return None if c2q is None else c2q * 1e9


# SEARCH
def tolerance(x):
    return max(RESOLUTION_FLOOR, RESOLUTION_SHARE * abs(x))


def search(measure_at, lo, hi, slope=None):
    """The least passing x inside [lo, hi], and the failing x below it.

    measure_at(x) gives the margin of one x: 1/PUSHOUT less the relaxed clock-to-Q over this one, so a capture
    that fails has the margin 1/PUSHOUT and a point passes at a margin of zero or less. Margins rise from passing
    to failing as x falls. Given the slope of growth() over x near the answer of a neighbouring point, the search
    first measures the middle of [lo, hi] and, where Q captured there, takes a Newton step to the answer and
    measures a tolerance around it, which often closes the search. Otherwise both ends are measured, and a bracket
    that does not hold the answer widens, doubling, WIDENINGS times at most. Inside it each step takes the Illinois
    secant point of growth(), which runs nearly straight in x near the pushout limit, pulled half a tolerance
    towards the middle so that an estimate close to the answer closes the bracket from the other side. A step
    bisects where the failing end does not capture or the bracket did not halve in two steps. The search fails
    after MAX_STEPS steps.
    """
    seen = {}

    def at(x):
        seen[x] = measure_at(x)
        return seen[x]

    if slope is not None and slope < 0:
        middle = (lo + hi) / 2
        margin = at(middle)
        if margin < 1 / PUSHOUT and growth(margin) > MEANINGFUL_GROWTH:
            aim = middle - growth(margin) / slope
            if lo - (hi - lo) <= aim <= hi + (hi - lo):
                half = 0.45 * tolerance(aim)
                at(aim + half)
                at(aim - half)
        passing = [x for x in seen if seen[x] <= 0]
        failing = [x for x in seen if seen[x] > 0]
        if passing and failing and min(passing) > max(failing):
            lo, hi = max(failing), min(passing)
        elif passing:
            hi = min(passing)
            lo = min(lo, hi - (hi - lo) / 2)
        else:
            lo = max(failing)
            hi = max(hi, lo + (hi - lo) / 2)

    if hi not in seen:
        at(hi)
    if lo not in seen:
        at(lo)
    # A narrow guess that misses widens from a step of at least WIDEN_FLOOR and WIDEN_SHARE of the answer
    width = max(hi - lo, WIDEN_FLOOR + WIDEN_SHARE * max(abs(lo), abs(hi)))
    for _ in range(WIDENINGS):
        if seen[lo] <= 0:
            lo -= width
            at(lo)
        elif seen[hi] > 0:
            hi += width
            at(hi)
        else:
            break
        width *= 2
    if seen[lo] <= 0 or seen[hi] > 0:
        raise CharError(f"the search is not bracketed: {lo:.4f} ns {describe(seen[lo])}, "
                        f"{hi:.4f} ns {describe(seen[hi])}")
    lo, hi = _bracket(seen)
    widths = [hi - lo]
    kept = None
    weight = {"lo": 1.0, "hi": 1.0}
    for _ in range(MAX_STEPS):
        if hi - lo <= tolerance(hi):
            return hi, lo
        span = hi - lo
        middle = (lo + hi) / 2
        stalled = len(widths) >= 3 and widths[-1] > widths[-3] / 2
        if seen[lo] >= 1 / PUSHOUT or stalled:
            x = middle
        else:
            y_lo, y_hi = growth(seen[lo]) * weight["lo"], growth(seen[hi]) * weight["hi"]
            x = hi - y_hi * span / (y_hi - y_lo)
            pull = min(tolerance(hi) / 2, abs(middle - x))
            x += pull if middle > x else -pull
            x = min(max(x, lo + 0.02 * span), hi - 0.02 * span)
        passed = at(x) <= 0
        lo, hi = _bracket(seen)
        side = "hi" if passed else "lo"
        if side == kept:
            weight["lo" if passed else "hi"] /= 2
        else:
            weight = {"lo": 1.0, "hi": 1.0}
        kept = side
        widths.append(hi - lo)
    if hi - lo <= tolerance(hi):
        return hi, lo
    raise CharError(f"the search has not resolved after {MAX_STEPS} steps: the answer lies between {lo:.4f} and "
                    f"{hi:.4f} ns")


MEANINGFUL_GROWTH = float(np.log(0.002) - np.log(PUSHOUT - 1))     # below 0.2% of growth the log says little


def slope_of(seen, lo, hi):
    """The slope of growth() between a bracket's ends where Q captured at both, else None."""
    if seen[lo] >= 1 / PUSHOUT or min(growth(seen[lo]), growth(seen[hi])) <= MEANINGFUL_GROWTH or hi <= lo:
        return None
    return (growth(seen[hi]) - growth(seen[lo])) / (hi - lo)


def growth(margin):
    """log of the clock-to-Q's growth over its relaxed value, less that of the pushout limit: zero at the limit,
    positive where a capture is too slow."""
    ratio = 1 / (1 / PUSHOUT - margin)
    return float(np.log(max(ratio - 1, 1e-6)) - np.log(PUSHOUT - 1))


def _bracket(seen):
    """The least passing x above which every x seen passes, and the x seen just below it."""
    xs = sorted(seen)
    hi = xs[-1]
    for x in reversed(xs):
        if seen[x] > 0:
            break
        hi = x
    below = [x for x in xs if x < hi]
    if not below:
        raise CharError(f"no failing point below {hi:.4f} ns")
    return below[-1], hi


def describe(margin):
    if margin >= 1 / PUSHOUT:
        return "does not capture"
    if margin <= 0:
        return "passes"
    return f"captures at {1 / (1 / PUSHOUT - margin):.3f} times the relaxed clock to Q"


def predict(known, point, ramps):
    """A guess at the answer of a grid point and how far it may lie off, from the answers known around it.

    known maps grid points to answers and ramps maps every point to its D and CLK ramps. A row or column of two
    known points next to the point is extended along the ramp; a neighbour with a known pair beside it gives its
    own answer shifted as much as that pair differs. Where neither exists the nearest answer stands, with a reach
    of a third of the change of ramp.
    """
    i, j = point
    guesses = []
    nearest = []
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        near, far = (i + di, j + dj), (i + 2 * di, j + 2 * dj)
        if near not in known:
            continue
        axis = 0 if di else 1
        step = ramps[point][axis] - ramps[near][axis]
        nearest.append((abs(step), known[near]))
        if far in known:
            slope = (known[near] - known[far]) / (ramps[near][axis] - ramps[far][axis])
            guesses.append((known[near] + slope * step, abs(step)))
        for si, sj in ((dj, di), (-dj, -di)):
            side, across = (near[0] + si, near[1] + sj), (i + si, j + sj)
            if side in known and across in known:
                guesses.append((known[near] + known[across] - known[side], abs(step)))
    if guesses:
        values = [guess for guess, _ in guesses]
        centre = (max(values) + min(values)) / 2
        step = max(step for _, step in guesses)
        return centre, 0.01 + 0.01 * abs(centre) + (max(values) - min(values)) / 2 + 0.03 * step
    if not nearest:
        return None
    step, value = min(nearest)
    return value, 0.01 + 0.02 * abs(value) + step / 3


def search_point(bench, kind, value, d_slew, clock_slew, guess, slope=None):
    """One constraint at one grid point; guess is an answer and its reach (ns), and slope that of growth() over x
    near a neighbouring answer, times its relaxed clock-to-Q, because growth() moves on the time scale of the
    clock-to-Q."""
    probe = Probe(kind, value, d_slew, clock_slew)
    job = bench.job
    where = f"{job['cell']} {kind} of {value} at {job['corner'].name}, D slew {d_slew} ns, CLK slew {clock_slew} ns"
    tmax = step_limit(None, bench.entry.drive, d_slew, clock_slew)
    before = job.get("transients", 0)
    # The relaxed copy has D static, so it depends on the stored level and the clock slew alone
    key = (value, clock_slew)
    if key not in bench.relaxed:
        bench.relaxed[key] = measure_relaxed(bench, probe, tmax)
    relaxed, settle = bench.relaxed[key]
    seen = {}

    def measure_at(x):
        c2q = evaluate(bench, probe, x, relaxed, settle, tmax)
        seen[x] = 1 / PUSHOUT - (0.0 if c2q is None else relaxed / c2q)
        return seen[x]

    lo, hi = probe.default_bracket(relaxed) if guess is None else (guess[0] - guess[1], guess[0] + guess[1])
    try:
        found, below = search(measure_at, lo, hi, None if slope is None else slope / relaxed)
    except CharError as error:
        raise CharError(f"{where}: {error}") from None
    slope = slope_of(seen, below, found)
    return {"value": found + max(GUARD_FLOOR, GUARD_SHARE * abs(found)), "passing": found, "failing": below,
            "relaxed": relaxed, "slope": None if slope is None else slope * relaxed,
            "transients": job.get("transients", 0) - before}


def snake(rows, cols):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for j in range(cols):
        column = [(i, j) for i in range(rows)]
        order += column if j % 2 == 0 else column[::-1]
    return order


def run_chain(job, kind, value):
    """Every grid point of one constraint or pulse width, each search bracketed from the answers before it."""
    slews = CONSTRAINT_SLEWS_NS
    points = snake(len(slews), len(slews)) if kind in ("setup", "hold") else [(0, j) for j in range(len(slews))]
    load = setup.loads(catalog_entry(job["cell"]).drive)[CONSTRAINT_LOAD_INDEX]
    ramps = {(i, j): (ramp(FAST_SLEW if kind.startswith("mpw") else slews[i]), ramp(slews[j])) for i, j in points}
    bench = Bench(job, [1 - value], [load], "bench")
    found = {}
    known = {}
    slope = None
    try:
        for i, j in points:
            d_slew = FAST_SLEW if kind.startswith("mpw") else slews[i]
            result = search_point(bench, kind, value, d_slew, slews[j], predict(known, (i, j), ramps), slope)
            found[(i, j)] = result
            known[(i, j)] = result["passing"]
            if result["slope"] is not None:
                slope = result["slope"]
    finally:
        bench.close()
    return found


# CLOCK-TO-Q, POWER AND LEAKAGE
def clock_to_q_run(job, slew_index):
    """Q rising and then falling at one CLK slew. Each load is a transient of its own from an operating point with
    D already at the new level, and stops once Q has settled, so a light load is not stepped as long as the
    heaviest."""
    entry = catalog_entry(job["cell"])
    vdd = job["corner"].vdd
    slew = setup.SLEWS_NS[slew_index]
    clock_ramp = ramp(slew)
    loads = setup.loads(entry.drive)
    found = [{} for _ in loads]
    for rising in (True, False):
        old = 0 if rising else 1
        bench = Bench(job, [old], [loads[0]], f"q_{'rise' if rising else 'fall'}", load_current=True)
        try:
            for k, load in enumerate(loads):
                bench.alter_load(load)
                waves = [(Wave(0.0).to(START, clock_ramp, vdd), Wave(vdd * (1 - old)))]
                until = q_until(1 - old, vdd, 1) + (("v(clk1)", "gt", vdd * (1 - STOP_SHARE)),)
                wave = bench.run(waves, START + clock_ramp + EDGE_SETTLE, step_limit(load, entry.drive, slew), until,
                                 START + clock_ramp + INNER_SETTLE)[0]
                what = f"clock to Q at {job['corner'].name}, CLK slew {slew} ns, load {load} pF"
                bench.check_stored(wave, old, START, what)
                start, end = START * 1e-9, float(wave["time"][-1])
                try:
                    delay, out_slew = measure.edge(wave["time"], wave["clk"], wave["q"], vdd, start, end, True,
                                                   rising)
                except measure.MeasureError as error:
                    raise CharError(f"{job['cell']} {what}: {error}") from None
                # The load's charge comes from its own current over the supply's time points, as for an arc
                supply = -vdd * measure.integral(wave["time"], wave["supply"], start, end)
                load_charge = measure.integral(wave["time"], wave["load_current"], start, end)
                found[k]["rise" if rising else "fall"] = {"delay": delay, "slew": out_slew, "supply": supply,
                                                          "window": end - start, "load_charge": load_charge}
        finally:
            bench.close()
    return found


# State, what moves and the level held: the clock with D at Q, the clock falling with D opposite Q (the leader is
# written), and D with the clock static
POWER_STATES = (("!D&!Q", "clock", 0), ("D&Q", "clock", 1), ("D&!Q", "overwrite", 0), ("!D&Q", "overwrite", 1),
                ("!CLK", "data", 0), ("CLK", "data", 1))


def power_waves(vdd, edge_ramp, edge, moving, level):
    """Clock and data of one state at one edge, each edge from its own operating point."""
    up = Wave(0.0).to(START, edge_ramp, vdd)
    down = Wave(vdd).to(START, edge_ramp, 0.0)
    if moving == "clock":
        return (up if edge == "rise" else down), Wave(vdd * level)
    if moving == "overwrite":
        # CLK high holds Q while D is opposite; its fall writes the leader, and a rising CLK here would switch Q,
        # so the state stands still at the rising edge
        return (Wave(vdd) if edge == "rise" else down), Wave(vdd * (1 - level))
    return Wave(vdd * level), (up if edge == "rise" else down)


def power_run(job, slew_index):
    """Energy and charge of CLK edges with D static at Q, and of D edges with CLK static, at one slew."""
    entry = catalog_entry(job["cell"])
    vdd = job["corner"].vdd
    slew = setup.SLEWS_NS[slew_index]
    edge_ramp = ramp(slew)
    load = setup.loads(entry.drive)[CONSTRAINT_LOAD_INDEX]
    stored = [0 if moving == "data" else level for _, moving, level in POWER_STATES]
    bench = Bench(job, stored, [load] * len(POWER_STATES), "power")
    found = {when: {} for when, _, _ in POWER_STATES}
    stop = START + edge_ramp + POWER_SETTLE
    try:
        for edge in ("rise", "fall"):
            waves = [power_waves(vdd, edge_ramp, edge, moving, level) for _, moving, level in POWER_STATES]
            runs = bench.run(waves, stop, step_limit(load, entry.drive, slew))
            for (when, moving, level), old, wave in zip(POWER_STATES, stored, runs):
                if moving == "overwrite" and edge == "rise":
                    continue
                what = f"pin energy of {when} at {job['corner'].name}, slew {slew} ns, {edge}"
                bench.check_stored(wave, old, START, what)
                end = float(wave["time"][-1])
                if abs(wave["q"][-1] - vdd * old) > FUNCTION * vdd:
                    raise CharError(f"{job['cell']} {what}: Q ends at {wave['q'][-1]:.4g} V, not at the level {old} "
                                    "that it holds")
                window = (START * 1e-9, end)
                supply = -vdd * measure.integral(wave["time"], wave["supply"], *window)
                tail = -vdd * measure.integral(wave["time"], wave["supply"], end - POWER_TAIL * 1e-9, end)
                if abs(tail) > max(POWER_TAIL_SHARE * abs(supply), POWER_TAIL_FLOOR):
                    raise CharError(f"{job['cell']} {what}: the supply still draws {tail * 1e15:.4g} fJ in the last "
                                    f"{POWER_TAIL} ns of the run, so the window is too short")
                current = wave["d_current"] if moving == "data" else wave["clk_current"]
                found[when][edge] = {"supply": supply, "charge": measure.pin_charge(wave["time"], current, *window),
                                     "window": end - window[0]}
    finally:
        bench.close()
    return found


LEAKAGE_STATES = tuple(itertools.product((0, 1), repeat=3))    # (CLK, D, Q)


def leakage_run(job):
    """Static power in every level of CLK and D with each stored value."""
    entry = catalog_entry(job["cell"])
    vdd = job["corner"].vdd
    fast = ramp(FAST_SLEW)
    copies = []
    for clock_level, data_level, stored in LEAKAGE_STATES:
        clock = prime(vdd)
        data = Wave(vdd * stored)
        # The clock rises before D moves, so that it stores nothing new
        settle = PRIME_AT + PRIME_HIGH + fast + HOLD_MARGIN
        if clock_level:
            clock.to(settle, fast, vdd)
        if data_level != stored:
            data.to(settle + HOLD_MARGIN, fast, vdd * data_level)
        copies.append({"label": state_name(entry, clock_level, data_level, stored), "clk": clock, "d": data,
                       "load": setup.loads(entry.drive)[0]})
    waves = transient(job, copies, LEAKAGE_STOP, LEAKAGE_STEP, "leakage")
    window = ((LEAKAGE_STOP - LEAKAGE_WINDOW) * 1e-9, LEAKAGE_STOP * 1e-9)
    earlier = ((LEAKAGE_STOP / 2 - LEAKAGE_WINDOW) * 1e-9, LEAKAGE_STOP / 2 * 1e-9)
    found = []
    for (clock_level, data_level, stored), wave in zip(LEAKAGE_STATES, waves):
        name = state_name(entry, clock_level, data_level, stored)
        level = measure.value_at(wave["time"], wave["q"], window[1])
        if abs(level - vdd * stored) > FUNCTION * vdd:
            raise CharError(f"{job['cell']} leakage at {job['corner'].name}, {name}: Q ends at {level:.4g} V")

        def mean(current, span=window):
            return measure.integral(wave["time"], current, *span) / LEAKAGE_WINDOW * 1e9

        supply = mean(wave["supply"])
        if abs(supply - mean(wave["supply"], earlier)) > LEAKAGE_DRIFT * abs(supply):
            raise CharError(f"{job['cell']} leakage at {job['corner'].name}, {name}: the supply current moves from "
                            f"{mean(wave['supply'], earlier):.4g} to {supply:.4g} A in the last half millisecond")
        if supply > 0:
            raise CharError(f"{job['cell']} leakage at {job['corner'].name}: the supply sinks {supply:g} A in {name}")
        total = -vdd * supply
        total -= vdd * clock_level * mean(wave["clk_current"]) + vdd * data_level * mean(wave["d_current"])
        for (_, level), current in zip(entry.held, wave["held_current"]):
            total -= vdd * level * mean(current)
        found.append({"when": name, "levels": (clock_level, data_level, stored), "watts": total,
                      "supply_watts": -vdd * supply})
    return found


def state_name(entry, clock_level, data_level, stored):
    parts = [(entry.clock, clock_level), (entry.next_state, data_level), (entry.stored, stored)]
    return "&".join(name if level else f"!{name}" for name, level in parts)


# JOBS AND TABLES
CHAINS = tuple((kind, value) for kind in ("setup", "hold", "mpw_high", "mpw_low") for value in (1, 0))


def jobs(cell, corner, netlist_path, options, base):
    """Jobs of one flop at one corner, each with its own run folder."""
    entry = catalog_entry(cell)
    if not entry.clock or entry.next_state not in entry.inputs:
        raise CharError(f"{cell}: a flop needs a clock and a data pin named by next_state")
    context = {"cell": cell, "corner": corner, "netlist": netlist_path, "options": options}
    found = [("flop_leakage", {**context, "folder": str(Path(base, "leakage"))}, None)]
    for index in range(len(setup.SLEWS_NS)):
        found.append(("flop_clock_to_q", {**context, "folder": str(Path(base, f"clock_to_q_{index}"))}, index))
        found.append(("flop_power", {**context, "folder": str(Path(base, f"power_{index}"))}, index))
    for kind, value in CHAINS:
        found.append(("flop_chain", {**context, "folder": str(Path(base, f"{kind}_{value}"))}, (kind, value)))
    return found


def run_job(kind, job, argument):
    if kind == "flop_leakage":
        result = leakage_run(job)
    elif kind == "flop_clock_to_q":
        result = clock_to_q_run(job, argument)
    elif kind == "flop_power":
        result = power_run(job, argument)
    elif kind == "flop_chain":
        result = {f"{i},{j}": point for (i, j), point in run_chain(job, *argument).items()}
    else:
        raise CharError(f"unknown flop job {kind}")
    return {"cell": job["cell"], "corner": job["corner"].name, "flop": kind, "argument": argument, "result": result,
            "transients": job.get("transients", 0)}


def _same(found, wanted):
    if isinstance(found, (list, tuple)) and isinstance(wanted, (list, tuple)):
        return tuple(found) == tuple(wanted)
    return found == wanted


def _leakage_of(leakage, levels):
    for state in leakage:
        if tuple(state["levels"]) == tuple(levels):
            return state["supply_watts"]
    raise CharError(f"no leakage figure for CLK, D and Q at {levels}")


def tables(cell, corner, results):
    """Liberty tables (ns, pF, pJ) of one flop at one corner from its job results."""
    entry = catalog_entry(cell)
    loads = setup.loads(entry.drive)
    vdd = corner.vdd

    def only(kind, argument=None):
        found = [r for r in results if r["flop"] == kind and (argument is None or _same(r["argument"], argument))]
        if len(found) != 1:
            raise CharError(f"{cell} at {corner.name}: {len(found)} results of {kind} {argument}")
        return found[0]["result"]

    leakage = only("flop_leakage")

    # Clock to Q; a Q edge's energy is its CLK rise less leakage and, rising, the load's charge
    c2q = {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                               "fall_power")}
    for i in range(len(setup.SLEWS_NS)):
        per_load = only("flop_clock_to_q", i)
        rows = {key: [] for key in c2q}
        for j, figures in enumerate(per_load):
            for edge, before, after in (("rise", (0, 1, 0), (1, 1, 1)), ("fall", (0, 0, 1), (1, 0, 0))):
                point = figures[edge]
                energy = point["supply"] - (_leakage_of(leakage, before) + _leakage_of(leakage, after)) / 2 * \
                    point["window"]
                if edge == "rise":
                    energy -= point["load_charge"] * vdd
                rows[f"cell_{edge}"].append(round(point["delay"] * 1e9, 9))
                rows[f"{edge}_transition"].append(round(point["slew"] * 1e9, 9))
                rows[f"{edge}_power"].append(round(energy * 1e12, 12))
        for key in c2q:
            c2q[key].append(rows[key])

    # Pin energies and capacitances, D static at Q for the clock and CLK static for the data
    pin_power = {}
    capacitance = {entry.clock: {}, entry.next_state: {}}
    for i in range(len(setup.SLEWS_NS)):
        per_state = only("flop_power", i)
        for when, moving, level in POWER_STATES:
            levels = {"rise": ((0, level, level), (1, level, level)), "fall": ((1, level, level), (0, level, level))}
            if moving == "overwrite":
                levels["fall"] = ((1, 1 - level, level), (0, 1 - level, level))
            if moving == "data":
                levels = {"rise": ((level, 0, 0), (level, 1, 0)), "fall": ((level, 1, 0), (level, 0, 0))}
            pin = entry.next_state if moving == "data" else entry.clock
            for edge in ("rise", "fall"):
                if moving == "overwrite" and edge == "rise":
                    # A rising CLK with D opposite Q switches Q, whose internal power holds that edge's energy
                    pin_power.setdefault(pin, {}).setdefault(when, {}).setdefault(edge, []).append(0.0)
                    continue
                point = per_state[when][edge]
                before, after = levels[edge]
                energy = point["supply"] - (_leakage_of(leakage, before) + _leakage_of(leakage, after)) / 2 * \
                    point["window"]
                pin_power.setdefault(pin, {}).setdefault(when, {}).setdefault(edge, []).append(
                    round(energy * 1e12, 12))
                if i == CAPACITANCE_SLEW_INDEX and moving != "overwrite":
                    key = f"{edge}_capacitance"
                    value = round(abs(point["charge"]) / vdd * 1e12, 9)
                    capacitance[pin][key] = max(capacitance[pin].get(key, 0.0), value)

    constraints = {}
    searches = transients = 0
    for kind, value in CHAINS:
        points = only("flop_chain", (kind, value))
        searches += len(points)
        if kind in ("setup", "hold"):
            n = len(CONSTRAINT_SLEWS_NS)
            # Liberty names a hold constraint by the late edge of D, the opposite of the level stored
            edge = ("rise" if value else "fall") if kind == "setup" else ("fall" if value else "rise")
            constraints.setdefault(kind, {})[edge] = [[round(points[f"{i},{j}"]["value"], 9) for j in range(n)]
                                                      for i in range(n)]
        else:
            # A pulse must be wide enough to store either level, so the wider of the two widths is kept
            level = "high" if kind == "mpw_high" else "low"
            widths = [round(points[f"0,{j}"]["value"], 9) for j in range(len(CONSTRAINT_SLEWS_NS))]
            kept = constraints.setdefault("min_pulse_width", {}).get(level)
            constraints["min_pulse_width"][level] = widths if kept is None else [max(a, b) for a, b in
                                                                                   zip(kept, widths)]
    for result in results:
        transients += result["transients"]

    states = [{"when": state["when"], "value_pw": round(state["watts"] * 1e12, 6)} for state in leakage]
    return {"cell": cell, "corner": asdict(corner), "kind": "flop", "slews_ns": list(setup.SLEWS_NS),
            "loads_pf": list(loads), "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS), "clock_to_q": c2q,
            "setup": constraints["setup"], "hold": constraints["hold"],
            "min_pulse_width": constraints["min_pulse_width"], "pin_power": pin_power, "pins": capacitance,
            "leakage": states, "searches": searches, "transients": transients}
