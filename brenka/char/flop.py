import itertools
from dataclasses import asdict
from pathlib import Path

from brenka.catalog import entry as catalog_entry
from brenka.char import measure, netlist, setup
from brenka.char.spice import TEMPLATES, CharError, run_ngspice

CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
PUSHOUT = 1.10               # clock-to-Q may grow this far over its relaxed value at a constraint
MAX_STEPS = 7                # steps after the first transient before a search that has not resolved fails
RESOLUTION_SHARE = 0.1       # a search stops once its bracket is this share of its answer,
RESOLUTION_FLOOR = 0.01      # or of this many ns for an answer nearer zero
PROBES = 4                   # copies of the cell in each step of a search
# Clock-to-Q can jump from near its relaxed value to a failed capture within a picosecond, and where that
# cliff lies moves by about 2 ps with ngspice's time steps, so each answer keeps this much beyond the last pass.
GUARD_NS = 0.002
WIDENINGS = 2                # times a seeded bracket may grow before the search fails
CONSTRAINT_LOAD_INDEX = 1    # Q load of the constraint and pulse-width runs
FUNCTION = 0.10              # share of vdd that a stored level may lie from its rail

# Timeline (ns): a fast priming pulse stores the old level, then the measured edges follow
FAST_SLEW = 0.0186
PRIME_AT = 0.05
PRIME_HIGH = 0.6
HOLD_MARGIN = 0.4
LOW_MIN = 0.3
CAPTURE_SETTLE = 2.0
RELAXED_LEAD = 2.0
EDGE_SETTLE = 6.0            # quiet time after each edge of the clock-to-Q and power runs
# A node held only through a weak coupling device settles within about 100 us at tt, so leakage is read at 1 ms
# and must hold within LEAKAGE_DRIFT of its value half a millisecond before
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
            stop=round(stop, 6), tmax=round(tmax, 6), file="waves.txt")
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


def step_limit(*slews):
    return min(max(min(ramp(s) for s in slews) / 10, 0.002), 0.02)


# CAPTURE
def clock_to_q(wave, vdd, edge_at, start, value, stop):
    """Clock-to-Q of a capture of value at the clock's 50% point edge_at, Q moving after start; None where Q is
    wrong at the end or crosses back."""
    time, q = wave["time"], wave["q"]
    rail = vdd if value else 0.0
    if abs(measure.value_at(time, q, stop) - rail) > FUNCTION * vdd:
        return None
    try:
        moment = measure.crossing(time, q, vdd / 2, bool(value), start, stop)
    except measure.MeasureError:
        return None
    try:
        measure.crossing(time, q, vdd / 2, not value, moment, stop)
        return None
    except measure.MeasureError:
        return moment - edge_at


def prime(vdd):
    """A clock that stores the data pin's level with a fast pulse and then stays low."""
    fast = ramp(FAST_SLEW)
    return Wave(0.0).to(PRIME_AT, fast, vdd).to(PRIME_AT + PRIME_HIGH, fast, 0.0)


class Probe:
    """Waves of one constraint or pulse-width probe; x is the constrained time, None for the relaxed copy."""

    def __init__(self, kind, value, d_slew, clock_slew):
        self.kind, self.value = kind, value
        self.d_slew, self.clock_slew = d_slew, clock_slew
        self.d_ramp, self.clock_ramp = ramp(d_slew), ramp(clock_slew)
        self.relaxed_setup = self.d_ramp / 2 + self.clock_ramp / 2 + RELAXED_LEAD
        self.relaxed_width = self.clock_ramp + RELAXED_LEAD + CAPTURE_SETTLE

    def default_bracket(self):
        if self.kind == "setup":
            return -self.clock_ramp / 2 - 0.3, self.d_ramp / 2 + self.clock_ramp / 2 + 1.5
        if self.kind == "hold":
            return -(self.d_ramp / 2 + self.clock_ramp / 2) - 0.3, self.d_ramp / 2 + self.clock_ramp / 2 + 1.5
        return 0.01, self.clock_ramp + 1.5

    def earliest_edge(self, x):
        after_prime = PRIME_AT + ramp(FAST_SLEW) + HOLD_MARGIN
        clock_low = PRIME_AT + PRIME_HIGH + ramp(FAST_SLEW) + LOW_MIN + self.clock_ramp / 2
        if self.kind == "setup":
            lead = self.relaxed_setup if x is None else x
            return max(after_prime + lead + self.d_ramp / 2, clock_low)
        if self.kind in ("hold", "mpw_high"):
            return max(after_prime + self.relaxed_setup + self.d_ramp / 2, clock_low)
        width = self.relaxed_width if x is None else x
        return after_prime + self.d_ramp + LOW_MIN + width + self.clock_ramp / 2

    def waves(self, edge_at, x, vdd):
        old, new = (0.0, vdd) if self.value else (vdd, 0.0)
        data = Wave(old)
        if self.kind == "mpw_low":
            clock = Wave(0.0).to(PRIME_AT, ramp(FAST_SLEW), vdd)
            data.to(PRIME_AT + ramp(FAST_SLEW) + HOLD_MARGIN, self.d_ramp, new)
            width = self.relaxed_width if x is None else x
            clock.pulse(edge_at - width, width, self.clock_ramp, 0.0)
            return clock, data
        clock = prime(vdd)
        if self.kind == "setup":
            lead = self.relaxed_setup if x is None else x
            data.to(edge_at - lead - self.d_ramp / 2, self.d_ramp, new)
            clock.to(edge_at - self.clock_ramp / 2, self.clock_ramp, vdd)
        elif self.kind == "hold":
            if x is None:
                data.to(edge_at - self.relaxed_setup - self.d_ramp / 2, self.d_ramp, new)
            else:
                data.pulse(edge_at - self.relaxed_setup, self.relaxed_setup + x, self.d_ramp, new)
            clock.to(edge_at - self.clock_ramp / 2, self.clock_ramp, vdd)
        else:
            data.to(edge_at - self.relaxed_setup - self.d_ramp / 2, self.d_ramp, new)
            width = self.relaxed_width if x is None else x
            clock.pulse(edge_at, width, self.clock_ramp, vdd)
        return clock, data

    def last_event(self, edge_at, x):
        if self.kind == "hold" and x is not None:
            return edge_at + x + self.d_ramp / 2
        if self.kind == "mpw_high":
            return edge_at + (self.relaxed_width if x is None else x) + self.clock_ramp / 2
        if self.kind == "setup" and x is not None:
            return max(edge_at + self.clock_ramp / 2, edge_at - x + self.d_ramp / 2)
        return edge_at + self.clock_ramp / 2


def evaluate(job, probe, xs, load):
    """Clock-to-Q of each probe x (None: the relaxed copy) in one transient; None where the capture fails."""
    vdd = job["corner"].vdd
    edge_at = max(probe.earliest_edge(x) for x in xs)
    stop = max(max(probe.last_event(edge_at, x) for x in xs) + 0.5,
               edge_at + probe.clock_ramp / 2 + CAPTURE_SETTLE)
    copies = []
    for x in xs:
        clock, data = probe.waves(edge_at, x, vdd)
        copies.append({"label": f"{probe.kind} {'relaxed' if x is None else f'{x:.6f} ns'}", "clk": clock, "d": data,
                       "load": load})
    tmax = step_limit(probe.d_slew, probe.clock_slew)
    waves = transient(job, copies, stop, tmax, f"{probe.kind} of {'1' if probe.value else '0'}")
    return [clock_to_q(wave, vdd, edge_at * 1e-9, (edge_at - probe.clock_ramp / 2) * 1e-9, probe.value, stop * 1e-9)
            for wave in waves]


# SEARCH
def search(measure_at, lo, hi):
    """The least passing x inside [lo, hi], and the failing x below it.

    measure_at(xs) gives the margin of each x in one transient: 1/PUSHOUT less the relaxed clock-to-Q over this
    one, so a capture that fails has the margin 1/PUSHOUT, and a point passes at a margin of zero or less.
    Margins rise from passing to failing as x falls. The first transient takes the bracket's ends and PROBES - 1
    points between them. Each step then takes the secant point between the bracket's ends with PROBES - 1 points
    that split the bracket evenly, so the bracket shrinks at least PROBES times a step even where the margin
    jumps from a pass to a failed capture. Steps go on until the bracket is RESOLUTION_SHARE of the answer (or
    of RESOLUTION_FLOOR) and fail after MAX_STEPS. A bracket that does not hold the answer widens, doubling, a
    fixed number of times, and then fails.
    """
    xs = [lo] + [lo + (hi - lo) * k / PROBES for k in range(1, PROBES)] + [hi]
    seen = dict(zip(xs, measure_at(xs)))
    width = hi - lo
    for _ in range(WIDENINGS):
        if seen[lo] <= 0:
            lo -= width
            seen[lo] = measure_at([lo])[0]
        elif seen[hi] > 0:
            hi += width
            seen[hi] = measure_at([hi])[0]
        else:
            break
        width *= 2
    if seen[lo] <= 0 or seen[hi] > 0:
        raise CharError(f"the search is not bracketed: {lo:.4f} ns {describe(seen[lo])}, "
                        f"{hi:.4f} ns {describe(seen[hi])}")
    lo, hi = _bracket(seen)
    for _ in range(MAX_STEPS):
        if hi - lo <= RESOLUTION_SHARE * max(abs(hi), RESOLUTION_FLOOR):
            return hi, lo
        secant = hi - seen[hi] * (hi - lo) / (seen[hi] - seen[lo])
        edge = 0.02 * (hi - lo)
        secant = min(max(secant, lo + edge), hi - edge)
        even = [lo + (hi - lo) * k / PROBES for k in range(1, PROBES)]
        xs = sorted(set([secant] + even))
        seen.update(zip(xs, measure_at(xs)))
        lo, hi = _bracket(seen)
    if hi - lo <= RESOLUTION_SHARE * max(abs(hi), RESOLUTION_FLOOR):
        return hi, lo
    raise CharError(f"the search has not resolved after {MAX_STEPS} steps: the answer lies between {lo:.4f} and "
                    f"{hi:.4f} ns")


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


def search_point(job, kind, value, d_slew, clock_slew, seed):
    probe = Probe(kind, value, d_slew, clock_slew)
    load = setup.loads(catalog_entry(job["cell"]).drive)[CONSTRAINT_LOAD_INDEX]
    relaxed = []

    def measure_at(xs):
        found = evaluate(job, probe, ([None] if not relaxed else []) + list(xs), load)
        if not relaxed:
            if found[0] is None:
                raise CharError(f"{job['cell']} {kind} of {value} at {job['corner'].name}, D slew {d_slew} ns, "
                                f"CLK slew {clock_slew} ns: the relaxed copy does not capture")
            relaxed.append(found.pop(0))
        return [1 / PUSHOUT - (0.0 if c2q is None else relaxed[0] / c2q) for c2q in found]

    if seed is None:
        lo, hi = probe.default_bracket()
    else:
        # The answer moves at most by about the change of the ramps from the neighbouring point
        value_there, d_there, clock_there = seed
        reach = 0.05 + 0.1 * abs(value_there) + abs(ramp(d_slew) - ramp(d_there)) + \
            abs(ramp(clock_slew) - ramp(clock_there))
        lo, hi = value_there - reach / 2, value_there + reach
    try:
        found, below = search(measure_at, lo, hi)
    except CharError as error:
        raise CharError(f"{job['cell']} {kind} of {value} at {job['corner'].name}, D slew {d_slew} ns, "
                        f"CLK slew {clock_slew} ns: {error}") from None
    return {"value": found + GUARD_NS, "passing": found, "failing": below,
            "relaxed": relaxed[0]}


def snake(rows, cols):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for j in range(cols):
        column = [(i, j) for i in range(rows)]
        order += column if j % 2 == 0 else column[::-1]
    return order


def run_chain(job, kind, value):
    """Every grid point of one constraint or pulse width, each search seeded from the point before it."""
    slews = CONSTRAINT_SLEWS_NS
    points = snake(len(slews), len(slews)) if kind in ("setup", "hold") else [(0, j) for j in range(len(slews))]
    found = {}
    seed = None
    for i, j in points:
        d_slew = FAST_SLEW if kind.startswith("mpw") else slews[i]
        result = search_point(job, kind, value, d_slew, slews[j], seed)
        found[(i, j)] = result
        seed = (result["passing"], d_slew, slews[j])
    return found


# CLOCK-TO-Q, POWER AND LEAKAGE
def clock_to_q_run(job, slew_index):
    """Q rising then falling at one CLK slew, one copy per load."""
    entry = catalog_entry(job["cell"])
    vdd = job["corner"].vdd
    slew = setup.SLEWS_NS[slew_index]
    clock_ramp, fast = ramp(slew), ramp(FAST_SLEW)
    phase = clock_ramp + EDGE_SETTLE
    # Q settles from the priming pulse into the largest load before the first measured edge
    first = PRIME_AT + PRIME_HIGH + fast + EDGE_SETTLE + clock_ramp / 2
    edges = [first, first + 2 * phase]
    loads = setup.loads(entry.drive)
    copies = []
    for load in loads:
        clock = prime(vdd)
        data = Wave(0.0).to(PRIME_AT + fast + HOLD_MARGIN, fast, vdd)
        for k, edge_at in enumerate(edges):
            clock.to(edge_at - clock_ramp / 2, clock_ramp, vdd).to(edge_at + phase - clock_ramp / 2, clock_ramp, 0.0)
            if k == 0:
                data.to(edge_at + phase + clock_ramp / 2 + LOW_MIN, fast, 0.0)
        copies.append({"label": f"{load} pF", "clk": clock, "d": data, "load": load})
    stop = edges[-1] + 2 * phase - clock_ramp / 2
    waves = transient(job, copies, stop, step_limit(slew), f"clock to Q at CLK slew {slew} ns")
    found = []
    for load, wave in zip(loads, waves):
        per_edge = {}
        for edge_at, rising in zip(edges, (True, False)):
            start, end = (edge_at - clock_ramp / 2) * 1e-9, (edge_at + phase - clock_ramp / 2) * 1e-9
            try:
                delay, out_slew = measure.edge(wave["time"], wave["clk"], wave["q"], vdd, start, end, True, rising)
            except measure.MeasureError as error:
                raise CharError(f"{job['cell']} clock to Q at {job['corner'].name}, CLK slew {slew} ns, "
                                f"load {load} pF: {error}") from None
            supply = -vdd * measure.integral(wave["time"], wave["supply"], start, end)
            per_edge["rise" if rising else "fall"] = {"delay": delay, "slew": out_slew, "supply": supply,
                                                     "window": end - start}
        found.append(per_edge)
    return found


# State, what moves and the level held: the clock with D at Q, the clock falling with D opposite Q (the leader is
# written), and D with the clock static
POWER_STATES = (("!D&!Q", "clock", 0), ("D&Q", "clock", 1), ("D&!Q", "overwrite", 0), ("!D&Q", "overwrite", 1),
                ("!CLK", "data", 0), ("CLK", "data", 1))


def power_run(job, slew_index):
    """Energy and charge of CLK edges with D static at Q, and of D edges with CLK static, at one slew."""
    entry = catalog_entry(job["cell"])
    vdd = job["corner"].vdd
    slew = setup.SLEWS_NS[slew_index]
    edge_ramp, fast = ramp(slew), ramp(FAST_SLEW)
    phase = edge_ramp + EDGE_SETTLE
    rise_at = PRIME_AT + PRIME_HIGH + fast + LOW_MIN + HOLD_MARGIN + edge_ramp / 2
    load = setup.loads(entry.drive)[CONSTRAINT_LOAD_INDEX]
    copies = []
    for when, moving, level in POWER_STATES:
        if moving == "clock":
            clock = prime(vdd)
            clock.to(rise_at - edge_ramp / 2, edge_ramp, vdd).to(rise_at + phase - edge_ramp / 2, edge_ramp, 0.0)
            data = Wave(vdd * level)
        elif moving == "overwrite":
            # A fast rise stores the level; D turns while CLK is high, and only the falling edge is measured
            clock = prime(vdd)
            clock.to(rise_at - edge_ramp / 2, fast, vdd).to(rise_at + phase - edge_ramp / 2, edge_ramp, 0.0)
            data = Wave(vdd * level).to(rise_at - edge_ramp / 2 + fast + HOLD_MARGIN, fast, vdd * (1 - level))
        else:
            clock = Wave(0.0).to(PRIME_AT, fast, vdd)
            if not level:
                clock.to(PRIME_AT + PRIME_HIGH, fast, 0.0)
            data = Wave(0.0).to(rise_at - edge_ramp / 2, edge_ramp, vdd).to(rise_at + phase - edge_ramp / 2,
                                                                             edge_ramp, 0.0)
        copies.append({"label": when, "clk": clock, "d": data, "load": load})
    stop = rise_at + 2 * phase - edge_ramp / 2
    waves = transient(job, copies, stop, step_limit(slew), f"pin energy at slew {slew} ns")
    found = {}
    for (when, moving, level), wave in zip(POWER_STATES, waves):
        current = wave["d_current"] if moving == "data" else wave["clk_current"]
        stored = measure.value_at(wave["time"], wave["q"], stop * 1e-9)
        expected = 0 if moving == "data" else level
        if abs(stored - vdd * expected) > FUNCTION * vdd:
            raise CharError(f"{job['cell']} at {job['corner'].name}, {when}: Q ends at {stored:.4g} V, not at "
                            f"the level {expected} that it holds")
        per_edge = {}
        for edge, start in (("rise", rise_at - edge_ramp / 2), ("fall", rise_at + phase - edge_ramp / 2)):
            window = (start * 1e-9, (start + phase) * 1e-9)
            per_edge[edge] = {"supply": -vdd * measure.integral(wave["time"], wave["supply"], *window),
                              "charge": measure.pin_charge(wave["time"], current, *window),
                              "window": window[1] - window[0]}
        found[when] = per_edge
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
                    energy -= loads[j] * 1e-12 * vdd ** 2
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
