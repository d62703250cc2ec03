import re
import subprocess
from pathlib import Path

import pytest

from brenka import tech
from brenka.char import flop, setup
from brenka.char.spice import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sg13g2_dfrbpq_1"
SLEW_INDEX, LOAD_INDEX = 1, 1
D_SLEW = CLOCK_SLEW = 0.51636
PUSHOUT = 1.10
RIGHT = 0.9                  # share of vdd that a captured 1 must reach at the end of the hand run

# Offsets (ns) of the hand setup deck: a relaxed lead, a coarse run up, then 2 ps steps around the answer
RELAXED_OFFSET = 3.0
STEP = 0.002
OFFSETS = (RELAXED_OFFSET, 0.0, 0.1, 0.15, 0.17) + tuple(round(0.18 + STEP * k, 3) for k in range(16)) + (0.25, 0.4)

def ramp(slew):
    return slew / (setup.SLEW_HIGH - setup.SLEW_LOW)


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    corners, spice = setup.configuration(Path(__file__).resolve().parents[1] / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    netlist = str(tech.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    folder = tmp_path_factory.mktemp("flop_crosscheck")
    return {"corner": corner, "options": spice["options"], "netlist": netlist, "folder": folder,
            "models": "\n".join(setup.model_lines(corner))}


def job(kit, name):
    return {"cell": CELL, "corner": kit["corner"], "netlist": kit["netlist"], "options": kit["options"],
            "folder": str(kit["folder"] / name)}


def run_stepped(folder, text):
    """ngspice on a deck whose Q measures may fail at some offsets; any other error still fails the run."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(setup.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.I)
                and not re.search(r"measure\s+(q_rise|q_back)\s", line)]
    assert result.returncode == 0 and not problems, f"ngspice failed in {folder}: {problems[:1]}"
    return log


def measured(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}


# CLOCK TO Q
@pytest.fixture(scope="module")
def hand_clock_to_q(kit):
    corner = kit["corner"]
    deck = (CASES / "flop_point.sp").read_text().format(
        models=kit["models"], temp=corner.temp, vdd=corner.vdd, options=kit["options"], netlist=kit["netlist"],
        rise_1=3.0, clock_fall=6.0, data_fall=7.0, rise_2=9.0, ramp=round(ramp(setup.SLEWS_NS[SLEW_INDEX]), 6),
        load=setup.loads(1)[LOAD_INDEX], tmax=0.005, stop=13.0, end=12.9)
    values = measured(run_ngspice(kit["folder"] / "hand_clock_to_q", deck))
    return {"rise": {"delay": values["q_rise"] - values["clock_rise_1"], "slew": values["q_rise_80"] -
                     values["q_rise_20"], "settled": values["q_high"] / corner.vdd},
            "fall": {"delay": values["q_fall"] - values["clock_rise_2"], "slew": values["q_fall_20"] -
                     values["q_fall_80"], "settled": 1 - values["q_low"] / corner.vdd}}


@pytest.fixture(scope="module")
def our_clock_to_q(kit):
    return flop.clock_to_q_run(job(kit, "clock_to_q"), SLEW_INDEX)[LOAD_INDEX]


def test_hand_clock_to_q_deck_stores_both_levels(hand_clock_to_q):
    for edge in ("rise", "fall"):
        assert hand_clock_to_q[edge]["settled"] > 0.99
        assert 50e-12 < hand_clock_to_q[edge]["delay"] < 1e-9


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_agrees_with_the_hand_deck(our_clock_to_q, hand_clock_to_q, edge):
    assert our_clock_to_q[edge]["delay"] == pytest.approx(hand_clock_to_q[edge]["delay"], rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_q_slew_agrees_with_the_hand_deck(our_clock_to_q, hand_clock_to_q, edge):
    assert our_clock_to_q[edge]["slew"] == pytest.approx(hand_clock_to_q[edge]["slew"], rel=0.02)


# SETUP
@pytest.fixture(scope="module")
def hand_setup(kit):
    """Clock to Q of every offset of the hand deck (None where Q is wrong) and the relaxed one."""
    corner = kit["corner"]
    data_ramp, clock_ramp = ramp(D_SLEW), ramp(CLOCK_SLEW)
    edge = 4.5
    stop = edge + clock_ramp / 2 + 1.5
    deck = (CASES / "flop_setup.sp").read_text().format(
        models=kit["models"], temp=corner.temp, vdd=corner.vdd, options=kit["options"], netlist=kit["netlist"],
        clock_start=round(edge - clock_ramp / 2, 6), clock_end=round(edge + clock_ramp / 2, 6),
        data_latest=round(edge - data_ramp / 2, 6), data_ramp=round(data_ramp, 6), half=corner.vdd / 2,
        load=setup.loads(1)[flop.CONSTRAINT_LOAD_INDEX], tmax=0.005, stop=round(stop, 6),
        end=round(stop - 0.1, 6), offsets=" ".join(str(offset) for offset in OFFSETS))
    log = run_stepped(kit["folder"] / "hand_setup", deck)
    found = {}
    for block in log.split("OFFSET ")[1:]:
        offset = float(block.split()[0])
        values = measured(block)
        right = "q_rise" in values and "q_back" not in values and values["q_end"] >= RIGHT * corner.vdd
        found[offset] = values["q_rise"] - values["clock_rise"] if right else None
    assert sorted(found) == sorted(OFFSETS), "the hand deck did not report every offset"
    relaxed = found.pop(RELAXED_OFFSET)
    assert relaxed is not None, "the relaxed copy of the hand deck does not capture"
    passes = {offset: c2q is not None and c2q <= PUSHOUT * relaxed for offset, c2q in found.items()}
    return relaxed, passes


@pytest.fixture(scope="module")
def our_setup(kit):
    bench = flop.Bench(job(kit, "setup"), [0], [setup.loads(1)[flop.CONSTRAINT_LOAD_INDEX]], "bench")
    try:
        return flop.search_point(bench, "setup", 1, D_SLEW, CLOCK_SLEW, None)
    finally:
        bench.close()


def least_pass(passes):
    offsets = sorted(passes)
    verdicts = [passes[offset] for offset in offsets]
    first = verdicts.index(True)
    assert all(verdicts[first:]) and not any(verdicts[:first]), f"hand deck passes are not monotonic: {passes}"
    assert first > 0, "the hand deck's least offset already passes"
    return offsets[first], offsets[first - 1]


def test_hand_setup_deck_brackets_its_answer_in_the_fine_steps(hand_setup):
    _, passes = hand_setup
    passing, failing = least_pass(passes)
    assert passing - failing == pytest.approx(STEP)


# The hand answer lies within one of its 2 ps steps, ours within its last bracket, and the two runs use different
# time steps (5 ps here, flop.py's step_limit there) and timelines, which move the pushout point by up to 2 ps.
TIME_STEP_SHIFT = 0.002


def test_setup_agrees_with_the_hand_deck(our_setup, hand_setup):
    passing, _ = least_pass(hand_setup[1])
    tolerance = STEP + TIME_STEP_SHIFT + (our_setup["passing"] - our_setup["failing"])
    assert our_setup["passing"] == pytest.approx(passing, abs=tolerance)


def test_setup_is_not_below_a_failing_hand_offset(our_setup, hand_setup):
    _, failing = least_pass(hand_setup[1])
    assert our_setup["value"] > failing


def test_relaxed_clock_to_q_agrees_with_the_hand_deck(our_setup, hand_setup):
    assert our_setup["relaxed"] * 1e-9 == pytest.approx(hand_setup[0], rel=0.02)
