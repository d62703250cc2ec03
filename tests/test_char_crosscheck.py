import re
import subprocess
from pathlib import Path

import pytest

from brenka import tech
from brenka.char import run, setup

CASES = Path(__file__).resolve().parent / "cases"
SLEW, LOAD = 3, 3
# The hand deck keeps the characteriser's former timeline: both edges in one run, 20 ns apart after each ramp
RISE_AT_NS, SETTLE_NS = 0.2, 20.0
HAND_STEP = 0.001           # ns, finer than any step of the characteriser


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """Our characteriser and a hand-written .meas deck on the kit's sg13g2_inv_1 at tt."""
    folder = tmp_path_factory.mktemp("crosscheck")
    corners, spice = setup.configuration(Path(__file__).resolve().parents[1] / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    netlist = str(tech.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    options = spice["options"]

    leakage = run.run_leakage(("sg13g2_inv_1", corner, netlist, options, str(folder / "leakage")))["leakage"]
    job = ("sg13g2_inv_1", corner, "A", "Y", {}, "negative_unate", netlist, options, str(folder / "arc"), leakage)
    arc = run.run_arc(job)
    tables = run.tables("sg13g2_inv_1", corner, [arc], leakage)

    step = run.steps(corner.name)[SLEW]
    longest = max(s["ramp"] for s in run.steps(corner.name))
    fall_at = round(RISE_AT_NS + longest + SETTLE_NS, 6)
    stop = round(fall_at + longest + SETTLE_NS, 6)
    deck = (CASES / "inv_point.sp").read_text().format(
        models="\n".join(setup.model_lines(corner)), temp=corner.temp, vdd=corner.vdd, options=options,
        netlist=netlist, rise_at=RISE_AT_NS, fall_at=fall_at, ramp=step["ramp"], load=setup.LOADS_PF[LOAD],
        tmax=HAND_STEP, stop=stop)
    log = run.run_ngspice(folder / "hand", deck)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}
    window = (fall_at - RISE_AT_NS) * 1e-9
    return corner, tables, values, window, leakage


def point(tables, key):
    return tables["arcs"][0][key][SLEW][LOAD]


def test_delays_agree_with_the_hand_deck(both):
    _, tables, hand, _, _ = both
    assert point(tables, "cell_fall") == pytest.approx((hand["out_fall"] - hand["in_rise"]) * 1e9, rel=0.01)
    assert point(tables, "cell_rise") == pytest.approx((hand["out_rise"] - hand["in_fall"]) * 1e9, rel=0.01)


def test_slews_agree_with_the_hand_deck(both):
    _, tables, hand, _, _ = both
    assert point(tables, "fall_transition") == pytest.approx((hand["fall_20"] - hand["fall_80"]) * 1e9, rel=0.02)
    assert point(tables, "rise_transition") == pytest.approx((hand["rise_80"] - hand["rise_20"]) * 1e9, rel=0.02)


def test_energies_agree_with_the_hand_deck(both):
    corner, tables, hand, window, leakage = both
    leak = sum(state["supply_watts"] for state in leakage.values()) / 2 * window
    load_energy = setup.LOADS_PF[LOAD] * 1e-12 * corner.vdd ** 2
    fall = (-corner.vdd * hand["charge_first"] - leak) * 1e12
    rise = (-corner.vdd * hand["charge_second"] - leak - load_energy) * 1e12
    assert point(tables, "fall_power") == pytest.approx(fall, rel=0.05, abs=2e-5)
    assert point(tables, "rise_power") == pytest.approx(rise, rel=0.05, abs=2e-5)
    assert abs(rise) < 0.2 * load_energy * 1e12


def test_pin_capacitance_is_near_the_small_signal_one(both):
    _, tables, hand, _, _ = both
    small_signal = hand["cin"] * 1e12
    for key in ("rise_capacitance", "fall_capacitance"):
        assert 0.7 < tables["pins"]["A"][key] / small_signal < 1.43
