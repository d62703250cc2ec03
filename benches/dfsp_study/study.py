import argparse
import json
import sys
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import jinja2
import numpy as np

from brenka.char import measure, setup
from brenka.char.run import CharError, run_ngspice

HERE = Path(__file__).resolve().parent
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)
CELL = "brenka_dfsp_1"
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
DEVICES = 24
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIN_WIDTH = 0.30
MAX_WIDTH = {"sg13_lv_nmos": 0.885, "sg13_lv_pmos": 1.135}   # the router's row

MAIN_SLEW_NS = 0.0966
LOAD_PF = 0.0234
HOLD_NS = 50.0
BAND = 0.10                  # share of vdd that a settled Q may lie from its rail
STEP_NS = 0.01
SEQUENCE_CORNERS = ("tt", "ss", "tt_0p70")
FALLING_CORNERS = ("tt", "ss", "ff_hot", "ff_cold", "fs_hot", "tt_0p70")
SETUP_COPIES = 8
SETUP_ROUNDS = 3
SETUP_SLOWDOWN = 1.10        # CLK-to-Q may exceed its relaxed value by this factor at the setup point
PARTS = ("sequence", "setup", "falling")


class StudyError(RuntimeError):
    pass


# CORNERS AND NETLIST
def corners(limits="signoff/clocking.limits.toml", config="signoff/brenka.toml"):
    """The clock-edge corners by name, and the [spice] options of the cells' sign-off file."""
    found, _ = setup.configuration(limits)
    _, spice = setup.configuration(config)
    return {corner.name: corner for corner in found}, spice.get("options", "")


def settle_ns(corner):
    """Time allowed for Q to settle after a clock edge, and the length of an unhurried clock phase."""
    # CLK-to-Q comes near 2 ns at 0.7 V, so supplies below 1 V get five times the time
    return 2.0 if corner.vdd >= 1.0 else 10.0


def spice_netlist(text, count=DEVICES):
    """The CDL subcircuit with each device written as an instance of the kit's MOS subcircuit."""
    lines = []
    ports = None
    ended = False
    devices = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            lines.append(line)
            continue
        key = words[0].upper()
        if key == ".SUBCKT" and ports is None and len(words) > 1 and words[1] == CELL:
            ports = words[2:]
        elif key == ".ENDS" and ports is not None and not ended:
            ended = True
        elif key.startswith("M") and ports is not None and not ended:
            if len(words) < 6 or words[5] not in MODELS:
                raise StudyError(f"line {number}: {words[0]} is not a {' or '.join(MODELS)} device")
            line = "X" + line.lstrip()
            devices += 1
        else:
            raise StudyError(f"line {number}: unexpected '{words[0]}' in the {CELL} netlist")
        lines.append(line)
    if ports is None or not ended:
        raise StudyError(f"the netlist holds no complete .SUBCKT {CELL}")
    if ports != PORTS:
        raise StudyError(f"ports {' '.join(ports)} are not {' '.join(PORTS)}")
    if devices != count:
        raise StudyError(f"{devices} devices, where {CELL} has {count}")
    return "\n".join(lines) + "\n"


def patch(text, sizes=None, gates=None):
    """The CDL text with some widths (um) or gate nets replaced, for what-if runs of the study."""
    sizes = dict(sizes or {})
    gates = dict(gates or {})
    wanted = set(gates.values())
    nets = set(PORTS)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M") and len(words) >= 6:
            nets.update(words[1:5])
            name = words[0]
            if name in sizes:
                width = sizes.pop(name)
                limit = MAX_WIDTH[words[5]] if words[5] in MAX_WIDTH else None
                if limit is None or not MIN_WIDTH <= width <= limit or abs(width * 200 - round(width * 200)) > 1e-6:
                    raise StudyError(f"{name}: width {width} um is off the 5 nm grid or outside "
                                     f"{MIN_WIDTH} to {limit} um")
                words = [f"w={width:g}u" if word.startswith("w=") else word for word in words]
            if name in gates:
                words[2] = gates.pop(name)
            line = " ".join(words)
        lines.append(line)
    unknown = list(sizes) + list(gates)
    if unknown:
        raise StudyError(f"no device {unknown[0]} in the netlist")
    if wanted - nets:
        raise StudyError(f"no net {sorted(wanted - nets)[0]} in the netlist")
    return "\n".join(lines) + "\n"


# WAVEFORMS
def ramp_ns(slew_ns):
    return slew_ns / (setup.SLEW_HIGH - setup.SLEW_LOW)


class Wave:
    """A piecewise-linear source whose level changes are straight full-swing ramps."""

    def __init__(self, level, ramp):
        self.points = [(0.0, level)]
        self.level = level
        self.ramp = ramp

    def to(self, level, start):
        """Ramp to level from start (ns); returns the time of the 50% point."""
        if start <= self.points[-1][0]:
            raise StudyError(f"edge at {start:.4g} ns does not follow the one before it")
        self.points += [(start, self.level), (start + self.ramp, level)]
        self.level = level
        return start + self.ramp / 2

    def pwl(self):
        return " ".join(f"{time:.6g}n {level:.6g}" for time, level in self.points)


def toggle_to(wave, high, low, final, start, span):
    """Toggle D three or four times in the first 40% of span, so that it ends at final."""
    count = 4 if (wave.level == final) else 3
    for index in range(1, count + 1):
        wave.to(low if wave.level == high else high, start + span * index / 10)


@dataclass
class Check:
    label: str
    high: bool               # expected Q
    at: float                # ns, when Q is judged
    edge: float = None       # ns, 50% time of the capturing CLK edge where Q changes


def sequence_plan(vdd, settle, ramp):
    """Captures of 1 after 0 and 0 after 1, each value held with CLK stopped high and then low while D toggles."""
    clk = Wave(0.0, ramp)
    data = Wave(0.0, ramp)
    checks = []
    level = {True: vdd, False: 0.0}

    def capture(value, start, label):
        edge = clk.to(vdd, start)
        checks.append(Check(label, value, start + ramp + settle, edge))
        return start + ramp + settle

    # KNOWN START
    t = settle
    clk.to(vdd, t)
    t += ramp + settle
    checks.append(Check("first capture of 0", False, t))
    clk.to(0.0, t)
    data.to(vdd, t + ramp + settle / 2)
    t += ramp + settle

    # CAPTURE AND HOLD EACH VALUE
    # D ends each hold opposite to Q, where the coupling elements are weakest, and is captured next.
    for value in (True, False):
        t = capture(value, t, f"capture of {int(value)} after {int(not value)}")
        toggle_to(data, vdd, 0.0, level[not value], t, HOLD_NS)
        t += HOLD_NS
        checks.append(Check(f"hold of {int(value)}, CLK high", value, t))
        clk.to(0.0, t)
        t += ramp
        toggle_to(data, vdd, 0.0, level[not value], t, HOLD_NS)
        t += HOLD_NS
        checks.append(Check(f"hold of {int(value)}, CLK low", value, t))
    t = capture(True, t, "capture of 1 after a held 0")

    # ONE SHORT CYCLE
    clk.to(0.0, t)
    data.to(0.0, t + ramp + settle / 2)
    t = capture(False, t + ramp + settle, "capture of 0 after 1, short cycle")
    return clk, data, checks, t + settle / 2


def falling_plan(vdd, settle, slew, stored):
    """Q captures stored after its opposite, D turns opposite while CLK is high, then CLK falls and rises again.

    Every CLK edge has the given slew; D edges have the main slew.
    """
    ramp = ramp_ns(slew)
    longest = ramp_ns(max(setup.SLEWS_NS))
    phase = longest + 2 * settle
    high, low = (vdd, 0.0) if stored else (0.0, vdd)
    clk = Wave(0.0, ramp)
    data = Wave(low, ramp_ns(MAIN_SLEW_NS))
    clk.to(vdd, settle)
    clk.to(0.0, settle + phase)
    data.to(high, settle + phase + longest + settle)
    clk.to(vdd, settle + 2 * phase)
    data.to(low, settle + 2 * phase + longest + settle)
    fall = settle + 3 * phase
    clk.to(0.0, fall)
    rise = fall + phase
    edge = clk.to(vdd, rise)
    return clk, data, {"fall": fall, "rise": rise, "edge": edge, "judge": rise + ramp + settle,
                       "stop": rise + longest + 1.5 * settle}


def setup_plan(vdd, settle, offset, rising):
    """One capture of the other value, whose D edge leads the CLK edge by offset (50% to 50%)."""
    ramp = ramp_ns(MAIN_SLEW_NS)
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    clk = Wave(0.0, ramp)
    data = Wave(old, ramp)
    clk.to(vdd, settle)
    clk.to(0.0, settle + ramp + settle)
    start = settle + 2 * ramp + 2 * settle + settle
    edge = clk.to(vdd, start)
    data.to(new, edge - offset - ramp / 2)
    return clk, data, {"edge": edge, "judge": start + ramp + settle, "stop": start + ramp + 1.5 * settle}


def setup_range(settle):
    """Offsets searched for the setup point, from D well after CLK to D well ahead of it."""
    return -0.25 * settle, 0.75 * settle


# DECKS
def simulate(folder, title, corner, options, netlist, copies, stop):
    """One transient of several copies, each on its own supply and sources; returns their waveforms."""
    text = TEMPLATES.get_template("copies.sp.j2").render(
        title=title, corner=corner, models=setup.model_lines(corner), options=options, netlist=netlist.rstrip(),
        copies=copies, load=LOAD_PF, step=STEP_NS, stop=round(stop, 4), file="waves.txt")
    try:
        run_ngspice(folder, text)
    except CharError as error:
        raise StudyError(str(error)) from None
    return read_waves(Path(folder) / "waves.txt", len(copies))


def read_waves(path, count):
    names = ["time"]
    for k in range(1, count + 1):
        names += [f"v(clk{k})", f"v(d{k})", f"v(q{k})"]
    if not Path(path).is_file():
        raise StudyError(f"{path}: ngspice wrote no waveforms")
    try:
        data = measure.read_table(path, names)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    data["time"] = data["time"] * 1e9
    return data


# JUDGEMENT
def off_rail(value, high, vdd):
    """Distance of a level from the rail of the expected value, as a share of vdd."""
    return float(abs(value - (vdd if high else 0.0)) / vdd)


def settled(value, high, vdd):
    return bool(off_rail(value, high, vdd) <= BAND)


def slowest(delays):
    """The largest CLK-to-Q of a list in which a failed capture stands as None."""
    if not delays:
        raise StudyError("no CLK-to-Q to compare")
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def clk_to_q(time, clk, q, vdd, edge, high, settle):
    """CLK 50% to Q 50% of the capture whose CLK edge passes 50% near edge (ns); None if Q does not follow."""
    try:
        clock = measure.crossing(time, clk, vdd / 2, True, edge - settle / 4, edge + settle / 4)
        return measure.crossing(time, q, vdd / 2, high, clock - settle / 4, clock + settle) - clock
    except measure.MeasureError:
        return None


def judge_sequence(time, clk, q, checks, vdd, settle):
    rows = []
    for check in checks:
        level = measure.value_at(time, q, check.at)
        row = {"label": check.label, "expect": int(check.high), "at_ns": check.at, "q": float(level),
               "off_rail": off_rail(level, check.high, vdd), "ok": settled(level, check.high, vdd)}
        if check.edge is not None:
            row["clk_to_q_ns"] = clk_to_q(time, clk, q, vdd, check.edge, check.high, settle)
            row["ok"] = row["ok"] and row["clk_to_q_ns"] is not None
        rows.append(row)
    captures = [row for row in rows if "clk_to_q_ns" in row]
    return {"checks": rows, "passed": all(row["ok"] for row in rows),
            "clk_to_q_rise_ns": slowest([row["clk_to_q_ns"] for row in captures if row["expect"]]),
            "clk_to_q_fall_ns": slowest([row["clk_to_q_ns"] for row in captures if not row["expect"]])}


def judge_falling(time, q, plan, stored, vdd):
    """Largest excursion of Q from its stored rail between the falling and the next rising CLK edge."""
    start = measure.value_at(time, q, plan["fall"])
    inside = (time >= plan["fall"]) & (time <= plan["rise"])
    if np.count_nonzero(inside) < 2:
        raise StudyError(f"fewer than two samples between {plan['fall']:.4g} and {plan['rise']:.4g} ns")
    excursion = max(off_rail(value, stored, vdd) for value in q[inside])
    after = measure.value_at(time, q, plan["judge"])
    return {"held_before": settled(start, stored, vdd), "excursion": excursion, "disturbed": excursion > BAND,
            "q_after": float(after), "captured": settled(after, not stored, vdd)}


def boundary(results):
    """Largest failing offset and the passing offset just above it, from (offset, passed) pairs."""
    ordered = sorted(results)
    failing = [offset for offset, passed in ordered if not passed]
    if not failing or ordered[-1][0] in failing:
        raise StudyError("the setup search is not bracketed: "
                         + ("every offset captures" if not failing else "the largest offset does not capture"))
    last = failing[-1]
    return last, min(offset for offset, passed in ordered if offset > last)


# JOBS
def run_sequence(corner, options, netlist, folder):
    settle = settle_ns(corner)
    clk, data, checks, stop = sequence_plan(corner.vdd, settle, ramp_ns(MAIN_SLEW_NS))
    copy = {"about": "captures, and holds with CLK stopped while D toggles", "clk": clk.pwl(), "d": data.pwl()}
    waves = simulate(folder, "capture and hold sequence", corner, options, netlist, [copy], stop)
    return judge_sequence(waves["time"], waves["v(clk1)"], waves["v(q1)"], checks, corner.vdd, settle)


def run_setup(corner, options, netlist, folder):
    settle = settle_ns(corner)
    bounds = {rising: setup_range(settle) for rising in (True, False)}
    relaxed = {}
    for step in range(SETUP_ROUNDS):
        tried = []
        for rising in (True, False):
            low, high = bounds[rising]
            points = np.linspace(low, high, SETUP_COPIES) if step == 0 else \
                np.linspace(low, high, SETUP_COPIES + 2)[1:-1]
            tried += [(rising, round(float(offset), 6)) for offset in points]
        copies, plans = [], []
        for rising, offset in tried:
            clk, data, plan = setup_plan(corner.vdd, settle, offset, rising)
            copies.append({"about": f"D {'rises' if rising else 'falls'} {offset:g} ns ahead of CLK",
                           "clk": clk.pwl(), "d": data.pwl()})
            plans.append(plan)
        waves = simulate(Path(folder) / f"round{step + 1}", f"setup search, round {step + 1}", corner, options,
                         netlist, copies, max(plan["stop"] for plan in plans))
        found = {True: [], False: []}
        for k, ((rising, offset), plan) in enumerate(zip(tried, plans), 1):
            level = measure.value_at(waves["time"], waves[f"v(q{k})"], plan["judge"])
            delay = clk_to_q(waves["time"], waves[f"v(clk{k})"], waves[f"v(q{k})"], corner.vdd, plan["edge"],
                             rising, settle)
            found[rising].append((offset, settled(level, rising, corner.vdd) and delay is not None, delay))
        for rising in (True, False):
            if step == 0:
                offset, passed, delay = max(found[rising])
                if not passed:
                    raise StudyError(f"{corner.name}: no capture with D {offset:g} ns ahead of CLK")
                relaxed[rising] = delay
            results = [(offset, passed and delay <= SETUP_SLOWDOWN * relaxed[rising])
                       for offset, passed, delay in found[rising]]
            if step:
                results += [(bounds[rising][0], False), (bounds[rising][1], True)]
            try:
                bounds[rising] = boundary(results)
            except StudyError as error:
                raise StudyError(f"{corner.name}, D {'rising' if rising else 'falling'}: {error}") from None
    rise, fall = bounds[True][1], bounds[False][1]
    return {"setup_rise_ns": rise, "setup_fall_ns": fall, "setup_ns": max(rise, fall),
            "resolution_ns": max(bounds[True][1] - bounds[True][0], bounds[False][1] - bounds[False][0]),
            "relaxed_clk_to_q_rise_ns": relaxed[True], "relaxed_clk_to_q_fall_ns": relaxed[False]}


def run_falling(corner, options, netlist, folder):
    settle = settle_ns(corner)
    copies, plans = [], []
    for slew in setup.SLEWS_NS:
        for stored in (True, False):
            clk, data, plan = falling_plan(corner.vdd, settle, slew, stored)
            copies.append({"about": f"CLK slew {slew} ns, Q held at {int(stored)}", "clk": clk.pwl(), "d": data.pwl()})
            plans.append((slew, stored, plan))
    waves = simulate(folder, "falling CLK with D opposite to Q", corner, options, netlist, copies,
                     max(plan["stop"] for _, _, plan in plans))
    rows = []
    for k, (slew, stored, plan) in enumerate(plans, 1):
        row = judge_falling(waves["time"], waves[f"v(q{k})"], plan, stored, corner.vdd)
        rows.append({"slew_ns": slew, "stored": int(stored), **row})
    return {"runs": rows, "valid": all(row["held_before"] for row in rows)}


RUNNERS = {"sequence": run_sequence, "setup": run_setup, "falling": run_falling}


def run_job(job):
    """One part at one corner; a part that cannot finish is reported as an error, so the others still print."""
    part, corner, options, netlist, folder = job
    try:
        return part, corner.name, RUNNERS[part](corner, options, netlist, folder)
    except StudyError as error:
        return part, corner.name, {"error": str(error)}


# REPORT
def ps(value):
    return "none" if value is None else f"{value * 1000:.1f}"


def report(results, out):
    lines = []
    for part, name, result in results:
        if "error" in result:
            lines.append(f"{part} at {name}: ERROR, {result['error']}")
        elif part == "sequence":
            lines.append(f"sequence at {name}: {'pass' if result['passed'] else 'FAIL'}, CLK-to-Q rise "
                         f"{ps(result['clk_to_q_rise_ns'])} ps, fall {ps(result['clk_to_q_fall_ns'])} ps")
            for row in result["checks"]:
                delay = f", CLK-to-Q {ps(row['clk_to_q_ns'])} ps" if "clk_to_q_ns" in row else ""
                lines.append(f"  {row['label']:<36} Q {row['q']:7.4f} V, {row['off_rail']:6.1%} off its rail"
                             f"{delay}{'' if row['ok'] else '  FAIL'}")
        elif part == "setup":
            lines.append(f"setup at {name}: D rising {ps(result['setup_rise_ns'])} ps, D falling "
                         f"{ps(result['setup_fall_ns'])} ps, largest {ps(result['setup_ns'])} ps "
                         f"(resolution {ps(result['resolution_ns'])} ps)")
        else:
            runs = result["runs"]
            worst = max(runs, key=lambda row: row["excursion"])
            lines.append(f"falling CLK at {name}: {sum(row['disturbed'] for row in runs)} disturbed, "
                         f"{sum(not row['captured'] for row in runs)} not captured, largest excursion "
                         f"{worst['excursion']:.1%} (slew {worst['slew_ns']} ns, Q {worst['stored']})"
                         f"{'' if result['valid'] else ', INVALID: Q was not held before CLK fell'}")
            lines.append(f"  {'slew (ns)':>10} {'Q':>2} {'excursion':>10} {'disturbed':>10} {'Q after':>9} {'captured':>9}")
            for row in result["runs"]:
                lines.append(f"  {row['slew_ns']:>10} {row['stored']:>2} {row['excursion']:>10.1%} "
                             f"{'yes' if row['disturbed'] else 'no':>10} {row['q_after']:>9.4f} "
                             f"{'yes' if row['captured'] else 'NO':>9}")
    text = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    (out / "results.json").write_text(json.dumps(
        [{"part": part, "corner": name, **result} for part, name, result in results], indent=1))
    return text


def failures(results):
    count = 0
    for part, _, result in results:
        if "error" in result:
            count += 1
        elif part == "sequence":
            count += not result["passed"]
        elif part == "falling":
            count += not result["valid"]
    return count


def pairs(items, option):
    found = []
    for item in items:
        name, _, value = item.partition("=")
        if not name or not value:
            raise StudyError(f"{option} {item} is not DEVICE=VALUE")
        if option == "--size":
            try:
                float(value)
            except ValueError:
                raise StudyError(f"{option} {item}: {value} is not a number") from None
        found.append((name, value))
    return found


def extra_corner(item):
    name, _, values = item.partition("=")
    fields = values.split(",")
    try:
        if not name or len(fields) != 3:
            raise ValueError
        corner = setup.Corner(name, fields[0], float(fields[1]), float(fields[2]))
    except ValueError:
        raise StudyError(f"--add-corner {item} is not NAME=PROCESS,VDD,TEMP") from None
    if corner.process not in ("tt", "ss", "ff", "sf", "fs") or not 0.3 <= corner.vdd <= 1.5:
        raise StudyError(f"--add-corner {item}: unknown process or supply outside 0.3 to 1.5 V")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Circuit study of {CELL} on its schematic")
    parser.add_argument("parts", nargs="*", help=f"any of {', '.join(PARTS)}; default: all")
    parser.add_argument("--netlist", default=f"schematics/{CELL}.cdl")
    parser.add_argument("--out", default="build/dfsp_study")
    parser.add_argument("--devices", type=int, default=DEVICES, help="device count of a changed netlist")
    parser.add_argument("--corner", action="append", help="default: the corners of each part")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--size", action="append", default=[], metavar="DEVICE=WIDTH",
                        help="what-if width in um, for example MNQ=0.885")
    parser.add_argument("--gate", action="append", default=[], metavar="DEVICE=NET",
                        help="what-if gate net, for example MPK1=VSS")
    parser.add_argument("--add-corner", action="append", default=[], metavar="NAME=PROCESS,VDD,TEMP",
                        help="a corner outside the clock-edge limits, run in every part, for example sf_hot=sf,1.08,125")
    args = parser.parse_args(argv)
    parts = args.parts or list(PARTS)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        parser.error(f"unknown part {unknown[0]}")
    out = Path(args.out)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise StudyError(f"{path} does not exist")
        sizes = {name: float(value) for name, value in pairs(args.size, "--size")}
        gates = dict(pairs(args.gate, "--gate"))
        netlist = spice_netlist(patch(path.read_text(), sizes, gates), args.devices)
        known, options = corners()
        added = [extra_corner(item) for item in args.add_corner]
        clash = [corner.name for corner in added if corner.name in known]
        if clash:
            raise StudyError(f"added corner {clash[0]} is already a clock-edge corner")
        known.update({corner.name: corner for corner in added})
        missing = [name for name in (args.corner or []) if name not in known]
        if missing:
            raise StudyError(f"corner {missing[0]} is not one of {', '.join(known)}")
        jobs = []
        for part in parts:
            for name in (SEQUENCE_CORNERS if part != "falling" else FALLING_CORNERS) + tuple(c.name for c in added):
                if args.corner and name not in args.corner:
                    continue
                if name not in known:
                    raise StudyError(f"corner {name} is missing from the clock-edge limits")
                jobs.append((part, known[name], options, netlist, str(out / part / name)))
        if not jobs:
            raise StudyError("no corner left to run")
        with Pool(args.jobs) as pool:
            results = pool.map(run_job, jobs, chunksize=1)
    except (StudyError, setup.SetupError) as error:
        print(f"dfsp study: {error}", file=sys.stderr)
        return 1
    print(report(results, out), end="")
    count = failures(results)
    if count:
        print(f"dfsp study: {count} part(s) failed", file=sys.stderr)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
