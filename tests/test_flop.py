from pathlib import Path

import numpy as np
import pytest

from brenka import tech
from brenka.catalog import entry as catalog_entry
from brenka.char import flop, measure, netlist, setup
from brenka.char.spice import CharError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CORNER = setup.Corner("tt", "tt", VDD, 25)
FAIL = 1 / flop.PUSHOUT
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# SEARCH
class Cliff:
    """Margin of a flop whose capture fails below x0 and slows gently towards it from above."""

    def __init__(self, x0, slope=0.2):
        self.x0, self.slope = x0, slope
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        return FAIL if x < self.x0 else -self.slope * (x - self.x0)


class Pushout:
    """Margin of a flop whose clock-to-Q grows smoothly as x falls and passes the pushout limit at x0."""

    def __init__(self, x0):
        self.x0 = x0
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        c2q = 1.0 + 0.1 * np.exp(-(x - self.x0) / 0.05)
        return FAIL if c2q > 3 else 1 / flop.PUSHOUT - 1 / c2q


def resolved(passing, failing):
    return passing - failing <= flop.tolerance(passing)


def test_tolerance_is_the_larger_of_its_share_and_its_floor():
    assert flop.tolerance(0.01) == flop.RESOLUTION_FLOOR
    assert flop.tolerance(-1.0) == pytest.approx(flop.RESOLUTION_SHARE)
    assert flop.tolerance(1.0) == pytest.approx(flop.RESOLUTION_SHARE)


@pytest.mark.parametrize("x0", [0.01, 0.37, 0.99])
def test_search_inside_the_bracket_converges_to_its_resolution(x0):
    margin = Cliff(x0)
    passing, failing = flop.search(margin, 0.0, 1.0)
    assert failing < x0 <= passing
    assert resolved(passing, failing)
    assert margin(passing) <= 0 < margin(failing)


@pytest.mark.parametrize("x0", [-0.2, 0.12, 0.55])
def test_search_of_a_smooth_pushout_lands_within_its_resolution(x0):
    margin = Pushout(x0)
    passing, failing = flop.search(margin, x0 - 0.3, x0 + 0.4)
    assert failing < x0 <= passing
    assert resolved(passing, failing)
    assert len(margin.calls) <= 8


def test_search_calls_are_bounded_by_the_step_count():
    margin = Cliff(0.37)
    flop.search(margin, 0.0, 1.0)
    assert 2 < len(margin.calls) <= 2 + flop.MAX_STEPS


# A step of 2.07 ns in ramp between neighbours, from a guess 10 ps below the answer
@pytest.mark.parametrize("x0", [0.0, 0.03])
def test_search_resolves_an_answer_near_zero_after_a_large_ramp_step(x0):
    margin = Cliff(x0)
    reach = 0.05 + 0.1 * abs(x0 - 0.01) + 2.07
    passing, failing = flop.search(margin, x0 - 0.01 - reach, x0 - 0.01 + reach)
    assert failing < x0 <= passing
    assert resolved(passing, failing)
    assert len(margin.calls) <= 2 + flop.MAX_STEPS


def test_search_that_does_not_resolve_within_its_steps_fails():
    margin = Cliff(0.3, slope=0.0)
    with pytest.raises(CharError, match=f"not resolved after {flop.MAX_STEPS} steps"):
        flop.search(margin, -1e5, 1e5)
    assert len(margin.calls) == 2 + flop.MAX_STEPS


# Six doublings from [0, 1] reach down to -63 and up to 64
@pytest.mark.parametrize("x0", [-62.99, 63.99])
def test_search_just_inside_the_widened_bracket_converges(x0):
    margin = Cliff(x0)
    passing, failing = flop.search(margin, 0.0, 1.0)
    assert failing < x0 <= passing
    assert resolved(passing, failing)


@pytest.mark.parametrize("x0", [-63.01, 64.01])
def test_search_just_outside_the_widened_bracket_fails(x0):
    margin = Cliff(x0)
    with pytest.raises(CharError, match="not bracketed"):
        flop.search(margin, 0.0, 1.0)
    assert len(margin.calls) == 2 + flop.WIDENINGS


# A guess of 1.0 to 1.01 ns, 0.8 ns above the answer, widens from 0.151 ns rather than its own 0.01 ns
def test_narrow_guess_far_from_the_answer_widens_from_its_floor():
    margin = Cliff(0.2)
    passing, failing = flop.search(margin, 1.0, 1.01)
    assert failing < 0.2 <= passing
    assert resolved(passing, failing)


def test_search_of_a_flop_that_never_captures_fails():
    calls = []

    def never(x):
        calls.append(x)
        return FAIL

    with pytest.raises(CharError, match="not bracketed.*does not capture"):
        flop.search(never, 0.0, 1.0)
    assert len(calls) == 2 + flop.WIDENINGS


def test_bracket_ignores_the_order_of_insertion():
    seen = {0.0: FAIL, 0.5: 0.02, 1.0: -0.01, 2.0: -0.08}
    forward = flop._bracket(dict(seen))
    backward = flop._bracket(dict(reversed(list(seen.items()))))
    assert forward == backward == (0.5, 1.0)


def test_bracket_takes_the_pass_above_which_every_point_passes():
    seen = {0.0: FAIL, 0.25: -0.05, 0.5: FAIL, 0.75: -0.01, 1.0: -0.03}
    assert flop._bracket(seen) == (0.5, 0.75)


def test_bracket_counts_a_margin_of_zero_as_a_pass():
    assert flop._bracket({0.0: 1e-9, 0.5: 0.0, 1.0: -0.1}) == (0.0, 0.5)


def test_bracket_without_a_failing_point_fails():
    with pytest.raises(CharError, match="no failing point"):
        flop._bracket({0.0: -0.1, 1.0: -0.2})


# GUESSES
RAMPS = {(i, j): (flop.ramp(flop.CONSTRAINT_SLEWS_NS[i]), flop.ramp(flop.CONSTRAINT_SLEWS_NS[j]))
         for i in range(4) for j in range(4)}


def test_guess_with_nothing_known_is_none():
    assert flop.predict({}, (0, 0), RAMPS) is None


def test_guess_from_one_neighbour_keeps_its_answer_and_reaches_a_third_of_the_ramp_step():
    value, reach = flop.predict({(0, 0): 0.3}, (1, 0), RAMPS)
    assert value == 0.3
    assert reach == pytest.approx(0.01 + 0.02 * 0.3 + (RAMPS[(1, 0)][0] - RAMPS[(0, 0)][0]) / 3)


def test_guess_extends_a_line_of_two_answers_along_the_ramp():
    slope = 0.3
    known = {(0, 0): 0.2, (1, 0): 0.2 + slope * (RAMPS[(1, 0)][0] - RAMPS[(0, 0)][0])}
    value, reach = flop.predict(known, (2, 0), RAMPS)
    assert value == pytest.approx(0.2 + slope * (RAMPS[(2, 0)][0] - RAMPS[(0, 0)][0]))
    assert reach < 0.1


@pytest.mark.parametrize("low, high", [(0.5, 0.9), (0.9, 0.5)])
def test_guess_between_unequal_estimates_spans_both_in_either_order(low, high):
    known = {(0, 0): 0.0, (0, 1): low, (1, 0): 0.1}
    value, reach = flop.predict(known, (1, 1), RAMPS)
    assert value == pytest.approx(0.1 + low)
    known = {(0, 0): 0.0, (0, 1): high, (1, 0): 0.1, (2, 1): 0.0, (3, 1): -(0.1 + low)}
    value, reach = flop.predict(known, (1, 1), RAMPS)
    estimates = [0.1 + high, 0.0 + (0.0 - -(0.1 + low)) / (RAMPS[(2, 1)][0] - RAMPS[(3, 1)][0]) *
                 (RAMPS[(1, 1)][0] - RAMPS[(2, 1)][0])]
    assert value - reach <= min(estimates) and max(estimates) <= value + reach


# SEARCH POINT
@pytest.fixture
def job(tmp_path):
    return {"cell": "sg13g2_dfrbpq_1", "corner": CORNER, "netlist": str(tmp_path / "none.spice"), "options": "",
            "folder": str(tmp_path / "run")}


class FakeBench:
    def __init__(self, job):
        self.job, self.vdd, self.relaxed = job, VDD, {}
        self.entry = catalog_entry(job["cell"])


@pytest.fixture
def bench(job):
    return FakeBench(job)


def fake_evaluate(x0, calls):
    def evaluate(bench, probe, x, relaxed, settle, tmax):
        calls.append(x)
        bench.job["transients"] = bench.job.get("transients", 0) + 1
        return None if x < x0 else relaxed * (1 + 0.01 * np.exp(-(x - x0)))
    return evaluate


def fake_relaxed(relaxed, calls):
    def measure_relaxed(bench, probe, tmax):
        calls.append((probe.value, probe.clock_slew))
        bench.job["transients"] = bench.job.get("transients", 0) + 1
        return relaxed, 0.1
    return measure_relaxed


@pytest.mark.parametrize("x0", [0.12, -0.3])
def test_search_point_reports_the_least_pass_with_its_guard(monkeypatch, bench, x0):
    calls, relaxed = [], []
    monkeypatch.setattr(flop, "evaluate", fake_evaluate(x0, calls))
    monkeypatch.setattr(flop, "measure_relaxed", fake_relaxed(0.3, relaxed))
    found = flop.search_point(bench, "hold", 1, 0.0186, 0.0186, None)
    assert found["failing"] < x0 <= found["passing"]
    assert resolved(found["passing"], found["failing"])
    guard = max(flop.GUARD_FLOOR, flop.GUARD_SHARE * abs(found["passing"]))
    assert found["value"] == pytest.approx(found["passing"] + guard)
    assert found["relaxed"] == 0.3
    assert found["transients"] == len(calls) + 1
    assert len(calls) <= 2 + flop.WIDENINGS + flop.MAX_STEPS


def test_resolution_and_guard_keep_an_answer_within_two_percent_or_two_ps_of_the_least_pass():
    for least in (-1.0, -0.05, 0.0, 0.02, 0.1, 1.0, 2.5):
        # the widest last bracket: the passing end lies its own tolerance above the least passing offset
        passing = least
        for _ in range(50):
            passing = least + flop.tolerance(passing)
        worst = passing + max(flop.GUARD_FLOOR, flop.GUARD_SHARE * abs(passing)) - least
        assert worst <= max(0.002, 0.02 * abs(least)) + 1e-12, least


def test_search_point_measures_the_relaxed_copy_once_for_each_level_and_clock_slew(monkeypatch, bench):
    relaxed = []
    monkeypatch.setattr(flop, "evaluate", fake_evaluate(0.2, []))
    monkeypatch.setattr(flop, "measure_relaxed", fake_relaxed(0.3, relaxed))
    for d_slew in (0.0186, 0.51636):
        flop.search_point(bench, "setup", 1, d_slew, 0.0186, None)
    flop.search_point(bench, "setup", 1, 0.0186, 0.51636, None)
    assert relaxed == [(1, 0.0186), (1, 0.51636)]


def test_guessed_search_point_brackets_around_its_guess(monkeypatch, bench):
    calls = []
    monkeypatch.setattr(flop, "evaluate", fake_evaluate(0.2, calls))
    monkeypatch.setattr(flop, "measure_relaxed", fake_relaxed(0.3, []))
    found = flop.search_point(bench, "setup", 1, 0.0186, 0.0186, (0.19, 0.03))
    assert found["failing"] < 0.2 <= found["passing"]
    assert calls[:2] == [pytest.approx(0.22), pytest.approx(0.16)]


def test_search_point_whose_relaxed_copy_does_not_capture_fails(monkeypatch, bench):
    def broken(bench, probe, tmax):
        raise CharError("the relaxed copy does not capture")

    monkeypatch.setattr(flop, "measure_relaxed", broken)
    with pytest.raises(CharError, match="relaxed copy does not capture"):
        flop.search_point(bench, "setup", 1, 0.0186, 0.0186, None)


def test_search_point_of_a_flop_that_never_captures_a_probe_fails(monkeypatch, bench):
    monkeypatch.setattr(flop, "evaluate", fake_evaluate(np.inf, []))
    monkeypatch.setattr(flop, "measure_relaxed", fake_relaxed(0.3, []))
    with pytest.raises(CharError, match="sg13g2_dfrbpq_1 setup of 1 .*not bracketed"):
        flop.search_point(bench, "setup", 1, 0.0186, 0.0186, None)


# WAVES
def test_ramp_that_overlaps_the_last_point_is_refused():
    wave = flop.Wave(0.0).to(1.0, 0.5, VDD)
    with pytest.raises(CharError, match="overlaps"):
        wave.to(1.5 - 2e-12, 0.1, 0.0)


def test_ramp_that_starts_at_the_last_point_adds_no_flat_point():
    wave = flop.Wave(0.0).to(1.0, 0.5, VDD).to(1.5 - 0.5e-12, 0.1, 0.0)
    assert len(wave.points) == 4


def test_ramp_of_no_duration_is_refused():
    with pytest.raises(CharError):
        flop.Wave(0.0).to(1.0, 0.0, VDD)


def test_pulse_wider_than_its_ramp_has_four_corners():
    wave = flop.Wave(0.0).pulse(2.0, 3.0, 1.0, VDD)
    assert wave.points == [(0.0, 0.0), (1.5, 0.0), (2.5, VDD), (4.5, VDD), (5.5, 0.0)]


def test_pulse_as_wide_as_its_ramp_just_reaches_its_level():
    wave = flop.Wave(0.0).pulse(2.0, 1.0, 1.0, VDD)
    assert wave.points == [(0.0, 0.0), (1.5, 0.0), (2.5, VDD), (3.5, 0.0)]


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) < level < max(v0, v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("home, level", [(0.0, VDD), (VDD, 0.0)])
@pytest.mark.parametrize("width", [0.2, 1.0 - 1e-6])
def test_pulse_narrower_than_its_ramp_peaks_short_of_its_level(home, level, width):
    wave = flop.Wave(home).pulse(2.0, width, 1.0, level)
    share = 0.5 + width / 2.0
    top = (1.5 + 1.5 + width + 1.0) / 2
    assert [t for t, _ in wave.points] == pytest.approx([0.0, 1.5, top, 2.5 + width])
    assert wave.points[2][1] == pytest.approx(home + (level - home) * share)
    assert crossings(wave.points, VDD / 2) == pytest.approx([2.0, 2.0 + width])


@pytest.mark.parametrize("width", [0.0, -0.1])
def test_pulse_of_no_width_adds_nothing(width):
    assert flop.Wave(0.0).pulse(2.0, width, 1.0, VDD).points == [(0.0, 0.0)]


# CLOCK TO Q
TIME = np.linspace(0, 10e-9, 2001)
EDGE, START, STOP = 3.0e-9, 2.9e-9, 9.0e-9


def q_wave(times, levels):
    return {"time": TIME, "q": np.interp(TIME, times, levels)}


def test_clean_capture_of_a_one_gives_its_delay():
    wave = q_wave([3.0e-9, 3.4e-9], [0.0, VDD])
    assert flop.clock_to_q(wave, VDD, EDGE, START, 1, STOP) == pytest.approx(0.2e-9)


def test_clean_capture_of_a_zero_gives_its_delay():
    wave = q_wave([3.1e-9, 3.3e-9], [VDD, 0.0])
    assert flop.clock_to_q(wave, VDD, EDGE, START, 0, STOP) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("times, levels, value", [
    ([3.0e-9, 3.4e-9], [0.0, VDD], 0),                                  # Q ends on the other rail
    ([3.0e-9, 3.2e-9, 3.4e-9, 3.6e-9], [0.0, VDD, 0.0, VDD], 1),        # Q crosses back and returns
    ([0.0, 1.0], [VDD, VDD], 1),                                        # Q already there, never crosses
    ([2.0e-9, 2.4e-9], [0.0, VDD], 1),                                  # Q moves before the clock
])
def test_capture_that_is_wrong_gives_none(times, levels, value):
    assert flop.clock_to_q(q_wave(times, levels), VDD, EDGE, START, value, STOP) is None


@pytest.mark.parametrize("value, rail, away", [(1, VDD, -1), (0, 0.0, 1)])
def test_q_just_inside_the_function_limit_at_the_end_passes(value, rail, away):
    end = rail + away * (flop.FUNCTION - 0.001) * VDD
    wave = q_wave([3.0e-9, 3.4e-9], [VDD - rail, end])
    assert flop.clock_to_q(wave, VDD, EDGE, START, value, STOP) is not None


@pytest.mark.parametrize("value, rail, away", [(1, VDD, -1), (0, 0.0, 1)])
def test_q_just_outside_the_function_limit_at_the_end_gives_none(value, rail, away):
    end = rail + away * (flop.FUNCTION + 0.001) * VDD
    wave = q_wave([3.0e-9, 3.4e-9], [VDD - rail, end])
    assert flop.clock_to_q(wave, VDD, EDGE, START, value, STOP) is None


# PORTS
def test_port_that_is_no_pin_of_the_catalog_fails():
    entry = catalog_entry("sg13g2_dfrbpq_1")
    with pytest.raises(CharError, match="port SCE"):
        flop.port_nodes(entry, ["Q", "CLK", "D", "SCE", "RESET_B", "VDD", "VSS"])


def test_kit_dfrbp_ports_hold_reset_and_leave_q_n_open():
    ports = netlist.ports(tech.kit_file(KIT_NETLIST), "sg13g2_dfrbp_1")
    nodes = flop.port_nodes(catalog_entry("sg13g2_dfrbp_1"), ports)
    assert nodes == {"Q": "q#", "Q_N": "open#_Q_N", "CLK": "clk#", "D": "d#", "RESET_B": "held#_RESET_B",
                     "VDD": "vdd#", "VSS": "0"}


@pytest.mark.parametrize("missing", ["CLK", "D", "Q", "RESET_B"])
def test_netlist_without_a_catalog_pin_fails(missing):
    ports = [port for port in ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"] if port != missing]
    with pytest.raises(CharError, match=f"the netlist has no port {missing}"):
        flop.port_nodes(catalog_entry("sg13g2_dfrbpq_1"), ports)


# TRANSIENT
def fake_ngspice(runs):
    """Writes the waves file the way ngspice 45 does: a header of the wrdata names exactly as written in the deck."""
    def run(folder, text):
        runs.append(text)
        line = next(line for line in text.splitlines() if line.startswith("wrdata "))
        names = ["time"] + line.split()[2:]
        rows = [[k * 1e-10] + [0.0] * (len(names) - 1) for k in range(20)]
        body = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
        (folder / "waves.txt").write_text(" " + " ".join(names) + "\n" + body + "\n")
        return ""
    return run


def one_copy():
    return [{"label": "probe", "clk": flop.Wave(0.0).to(1.0, 0.1, VDD), "d": flop.Wave(0.0), "load": 0.001}]


@pytest.fixture
def folder_job(tmp_path):
    def make(cell, ports):
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} {' '.join(ports)}\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        return {"cell": cell, "corner": CORNER, "netlist": str(path), "options": "", "folder": str(folder)}
    return make


def test_transient_reads_the_waves_of_a_flop_without_held_pins(monkeypatch, folder_job):
    runs = []
    monkeypatch.setattr(flop, "run_ngspice", fake_ngspice(runs))
    job = folder_job("brenka_dfsp_1", ["CLK", "D", "Q", "VDD", "VSS"])
    waves = flop.transient(job, one_copy() * 2, 2.0, 0.01, "test")
    assert len(waves) == 2 and len(runs) == 1 and job["transients"] == 1
    assert waves[1]["held_current"] == []


def test_transient_reads_the_waves_of_a_flop_with_a_held_reset(monkeypatch, folder_job):
    monkeypatch.setattr(flop, "run_ngspice", fake_ngspice([]))
    job = folder_job("sg13g2_dfrbpq_1", ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
    waves = flop.transient(job, one_copy(), 2.0, 0.01, "test")
    assert len(waves[0]["held_current"]) == 1


def test_transient_that_stops_on_too_small_a_timestep_retries_a_fixed_count(monkeypatch, folder_job):
    runs = []

    def stalls(folder, text):
        runs.append(text)
        raise CharError("ngspice failed: Error: timestep too small")

    monkeypatch.setattr(flop, "run_ngspice", stalls)
    job = folder_job("brenka_dfsp_1", ["CLK", "D", "Q", "VDD", "VSS"])
    with pytest.raises(CharError, match="timestep too small"):
        flop.transient(job, one_copy(), 2.0, 0.01, "test")
    assert len(runs) == flop.RETRIES + 1
    assert "tran 0.006n" in runs[1]


def test_transient_does_not_retry_other_ngspice_errors(monkeypatch, folder_job):
    runs = []

    def broken(folder, text):
        runs.append(text)
        raise CharError("ngspice failed: singular matrix")

    monkeypatch.setattr(flop, "run_ngspice", broken)
    job = folder_job("brenka_dfsp_1", ["CLK", "D", "Q", "VDD", "VSS"])
    with pytest.raises(CharError, match="singular"):
        flop.transient(job, one_copy(), 2.0, 0.01, "test")
    assert len(runs) == 1


# TABLES
CELL = "sg13g2_dfrbpq_1"
LOADS = setup.loads(1)
SLEW_COUNT = len(setup.SLEWS_NS)
GRID = len(flop.CONSTRAINT_SLEWS_NS)


def supply_leakage(levels):
    clock, data, stored = levels
    return (1 + clock + 2 * data + 4 * stored) * 1e-7


def chain_value(kind, value, i, j):
    # The high pulse of a stored 0 falls with slew where that of a stored 1 rises, so either is the wider somewhere
    if (kind, value) == ("mpw_high", 0):
        return round(0.5015 - 0.001 * j, 6)
    base = {("setup", 1): 0.1, ("setup", 0): 0.2, ("hold", 1): 0.3, ("hold", 0): 0.4, ("mpw_high", 1): 0.5,
            ("mpw_low", 1): 0.6, ("mpw_low", 0): 0.65}[(kind, value)]
    return round(base + 0.01 * i + 0.001 * j, 6)


REACHED = 0.995              # share of vdd that a rising Q has reached where its run stops


def clock_to_q_result(i, j):
    return {edge: {"delay": (2e-10 if edge == "rise" else 1.8e-10) + 1e-11 * i + 1e-12 * j,
                   "slew": 1e-10 + 1e-12 * j, "supply": (5e-14 if edge == "rise" else 2e-14) + 1e-15 * j,
                   "window": 6e-9, "load_charge": LOADS[j] * 1e-12 * VDD * (REACHED if edge == "rise" else -1)}
            for edge in ("rise", "fall")}


def job_results():
    entry = catalog_entry(CELL)
    results = [{"flop": "flop_leakage", "argument": None, "transients": 1, "result": [
        {"when": flop.state_name(entry, *levels), "levels": levels, "watts": supply_leakage(levels) * VDD * 0.9,
         "supply_watts": supply_leakage(levels) * VDD} for levels in flop.LEAKAGE_STATES]}]
    for i in range(SLEW_COUNT):
        results.append({"flop": "flop_clock_to_q", "argument": i, "transients": 1,
                        "result": [clock_to_q_result(i, j) for j in range(len(LOADS))]})
        power = {when: {edge: {"supply": 3e-14 + 1e-15 * i, "charge": -2e-15 * (1 + (edge == "fall")), "window": 6e-9}
                        for edge in ("rise", "fall")} for when, _, _ in flop.POWER_STATES}
        results.append({"flop": "flop_power", "argument": i, "transients": 1, "result": power})
    for kind, value in flop.CHAINS:
        points = [(i, j) for i in range(GRID) for j in range(GRID)] if kind in ("setup", "hold") else \
            [(0, j) for j in range(GRID)]
        results.append({"flop": "flop_chain", "argument": [kind, value], "transients": 20, "result": {
            f"{i},{j}": {"value": chain_value(kind, value, i, j), "passing": 0.0, "failing": 0.0, "relaxed": 3e-10}
            for i, j in points}})
    return [{"cell": CELL, "corner": "tt", **result} for result in results]


@pytest.fixture(scope="module")
def table():
    return flop.tables(CELL, CORNER, job_results())


@pytest.mark.parametrize("kind, value, edge", [("setup", 1, "rise"), ("setup", 0, "fall"), ("hold", 1, "fall"),
                                               ("hold", 0, "rise")])
def test_constraints_are_named_by_the_late_edge_of_d(table, kind, value, edge):
    expected = [[chain_value(kind, value, i, j) for j in range(GRID)] for i in range(GRID)]
    assert table[kind][edge] == expected


def test_pulse_widths_go_under_high_and_low_as_the_wider_of_both_levels(table):
    assert table["min_pulse_width"]["high"] == [0.5015, 0.501, 0.502, 0.503]
    assert table["min_pulse_width"]["low"] == [chain_value("mpw_low", 0, 0, j) for j in range(GRID)]


@pytest.mark.parametrize("edge, before, after", [("rise", (0, 1, 0), (1, 1, 1)), ("fall", (0, 0, 1), (1, 0, 0))])
def test_clock_to_q_energy_takes_off_leakage_and_the_charge_of_a_rising_load(table, edge, before, after):
    i, j = 2, 5
    point = clock_to_q_result(i, j)[edge]
    energy = point["supply"] - (supply_leakage(before) + supply_leakage(after)) * VDD / 2 * point["window"]
    if edge == "rise":
        energy -= LOADS[j] * 1e-12 * REACHED * VDD ** 2
    assert table["clock_to_q"][f"{edge}_power"][i][j] == pytest.approx(energy * 1e12, abs=1e-11)
    assert table["clock_to_q"][f"cell_{edge}"][i][j] == pytest.approx(point["delay"] * 1e9)


def test_leakage_states_keep_their_names_and_total_power(table):
    entry = catalog_entry(CELL)
    found = {state["when"]: state["value_pw"] for state in table["leakage"]}
    assert found["CLK&D&Q"] == pytest.approx(supply_leakage((1, 1, 1)) * VDD * 0.9 * 1e12)
    assert found["!CLK&!D&!Q"] == pytest.approx(supply_leakage((0, 0, 0)) * VDD * 0.9 * 1e12)
    assert len(found) == len(flop.LEAKAGE_STATES) and flop.state_name(entry, 1, 0, 1) == "CLK&!D&Q"


def test_search_and_transient_counts_add_up(table):
    assert table["searches"] == 4 * GRID * GRID + 4 * GRID
    assert table["transients"] == 1 + 2 * SLEW_COUNT + 20 * len(flop.CHAINS)


@pytest.mark.parametrize("kind, argument", [("flop_leakage", None), ("flop_clock_to_q", 3), ("flop_power", 0),
                                            ("flop_chain", ["hold", 1])])
def test_missing_job_result_fails(kind, argument):
    results = [r for r in job_results() if not (r["flop"] == kind and flop._same(r["argument"], argument))]
    with pytest.raises(CharError, match="0 results"):
        flop.tables(CELL, CORNER, results)


@pytest.mark.parametrize("kind, argument", [("flop_leakage", None), ("flop_clock_to_q", 3), ("flop_chain",
                                                                                             ["setup", 0])])
def test_doubled_job_result_fails(kind, argument):
    results = job_results()
    results += [r for r in results if r["flop"] == kind and flop._same(r["argument"], argument)]
    with pytest.raises(CharError, match="2 results"):
        flop.tables(CELL, CORNER, results)


def test_leakage_without_a_state_fails():
    results = job_results()
    results[0]["result"] = [s for s in results[0]["result"] if tuple(s["levels"]) != (0, 1, 0)]
    with pytest.raises(CharError, match="no leakage figure"):
        flop.tables(CELL, CORNER, results)


# LEAKAGE
LEAKAGE_TIME = np.linspace(0, flop.LEAKAGE_STOP * 1e-9, 301)


def fake_leakage(supply, q_levels=None):
    def transient(job, copies, stop, tmax, title):
        assert len(copies) == len(flop.LEAKAGE_STATES)
        waves = []
        for k, (clock, data, stored) in enumerate(flop.LEAKAGE_STATES):
            q = VDD * stored if q_levels is None else q_levels[k]
            flat = np.ones_like(LEAKAGE_TIME)
            waves.append({"time": LEAKAGE_TIME, "q": q * flat, "supply": supply[k] * flat,
                          "clk_current": -1e-12 * clock * flat, "d_current": -2e-12 * data * flat,
                          "held_current": [-3e-12 * flat]})
        return waves
    return transient


LEAKY = [-(1 + k) * 1e-11 for k in range(len(flop.LEAKAGE_STATES))]


def test_leakage_of_unequal_states_goes_under_each_name(monkeypatch, job):
    monkeypatch.setattr(flop, "transient", fake_leakage(LEAKY))
    found = {state["when"]: state for state in flop.leakage_run(job)}
    entry = catalog_entry(CELL)
    for k, levels in enumerate(flop.LEAKAGE_STATES):
        state = found[flop.state_name(entry, *levels)]
        clock, data, _ = levels
        assert tuple(state["levels"]) == levels
        assert state["supply_watts"] == pytest.approx((1 + k) * 1e-11 * VDD)
        assert state["watts"] == pytest.approx(((1 + k) * 1e-11 + clock * 1e-12 + data * 2e-12 + 3e-12) * VDD)
    assert found["!CLK&!D&!Q"]["supply_watts"] != found["CLK&D&Q"]["supply_watts"]


def test_leakage_with_q_at_the_wrong_level_fails(monkeypatch, job):
    levels = [VDD * stored for _, _, stored in flop.LEAKAGE_STATES]
    wrong = flop.LEAKAGE_STATES.index((1, 0, 1))
    levels[wrong] = VDD * (1 - flop.FUNCTION - 0.01)
    monkeypatch.setattr(flop, "transient", fake_leakage(LEAKY, levels))
    with pytest.raises(CharError, match="CLK&!D&Q: Q ends at"):
        flop.leakage_run(job)


def test_leakage_with_q_just_inside_its_level_passes(monkeypatch, job):
    levels = [VDD * stored for _, _, stored in flop.LEAKAGE_STATES]
    levels[flop.LEAKAGE_STATES.index((1, 0, 1))] = VDD * (1 - flop.FUNCTION + 0.01)
    monkeypatch.setattr(flop, "transient", fake_leakage(LEAKY, levels))
    assert len(flop.leakage_run(job)) == len(flop.LEAKAGE_STATES)


def test_leakage_with_a_supply_that_sinks_current_fails(monkeypatch, job):
    supply = list(LEAKY)
    supply[flop.LEAKAGE_STATES.index((0, 1, 0))] = 1e-12
    monkeypatch.setattr(flop, "transient", fake_leakage(supply))
    with pytest.raises(CharError, match="sinks .* in !CLK&D&!Q"):
        flop.leakage_run(job)


# STORED LEVEL
class StoredBench:
    job = {"cell": "brenka_dfsp_1", "corner": CORNER}
    vdd = VDD
    check_stored = flop.Bench.check_stored


STORED_TIME = np.linspace(0, 1e-9, 101)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("away, holds", [(flop.HELD - 0.001, True), (flop.HELD + 0.001, False)])
def test_stored_level_just_inside_or_past_its_limit_before_the_edge(level, away, holds):
    rail = VDD * level
    q = np.full_like(STORED_TIME, rail)
    q[50] = rail + (away if level == 0 else -away) * VDD
    wave = {"time": STORED_TIME, "q": q}
    if holds:
        StoredBench().check_stored(wave, level, 0.6, "test")
    else:
        with pytest.raises(CharError, match="operating point does not hold Q"):
            StoredBench().check_stored(wave, level, 0.6, "test")


def test_stored_level_that_moves_only_after_the_edge_holds():
    q = np.where(STORED_TIME > 0.7e-9, VDD, 0.0)
    StoredBench().check_stored({"time": STORED_TIME, "q": q}, 0, 0.6, "test")


# A node held only on gates follows D through its pass device's leakage at the operating point
def test_operating_point_of_a_dynamic_latch_does_not_hold_its_level(tmp_path):
    corners, spice = setup.configuration(ROOT / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    job = {"cell": "brenka_dfsp_1", "corner": corner, "netlist": str(ROOT / "tests/cases/dynamic_flop.spice"),
           "options": spice["options"], "folder": str(tmp_path)}
    bench = flop.Bench(job, [1], [setup.loads(1)[flop.CONSTRAINT_LOAD_INDEX]], "bench")
    try:
        with pytest.raises(CharError, match="operating point does not hold Q at 1.2 V"):
            flop.measure_relaxed(bench, flop.Probe("setup", 0, 0.0186, 0.0186), 0.003)
    finally:
        bench.close()


# WINDOW
def test_q_that_crossed_in_time_but_has_not_settled_when_the_run_ends_fails_the_run():
    wave = q_wave([3.0e-9, 3.4e-9, 9.0e-9], [0.0, VDD * 0.6, VDD * 0.85])
    with pytest.raises(flop.WindowError, match="crossed at"):
        flop.clock_to_q(wave, VDD, EDGE, START, 1, STOP, deadline=3.5e-9)


def test_q_that_crossed_after_its_deadline_and_has_not_settled_is_a_failed_capture():
    wave = q_wave([3.0e-9, 3.4e-9, 9.0e-9], [0.0, VDD * 0.4, VDD * 0.85])
    assert flop.clock_to_q(wave, VDD, EDGE, START, 1, STOP, deadline=3.5e-9) is None
