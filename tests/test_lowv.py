import re
from pathlib import Path

import numpy as np
import pytest

from benches.lowv import bench
from brenka import tech
from brenka.char import setup
from brenka.char.spice import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# VECTORS AND STEPS
def test_step_triples_for_every_tenth_of_a_volt_below_0p9():
    assert bench.step_ns(0.9) == pytest.approx(20.0)
    assert bench.step_ns(0.8) == pytest.approx(60.0)
    assert bench.step_ns(0.7) == pytest.approx(180.0)
    assert bench.step_ns(0.4) == pytest.approx(4860.0)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_gray_walk_takes_every_state_once_one_input_at_a_time(count):
    states = bench.gray(count)
    assert sorted(states[:-1]) == sorted(set(states[:-1])) and len(states) == 2 ** count + 1
    assert states[-1] == states[0]
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in zip(states, states[1:]))


def test_a21oi_vectors_follow_its_function():
    for inputs, outputs in bench.vectors("brenka_a21oi_1"):
        assert outputs["Y"] == int(not ((inputs["A1"] and inputs["A2"]) or inputs["B1"]))


def test_flop_vectors_capture_0_after_1_and_1_after_0():
    steps = bench.vectors("brenka_dfsp_1")
    captures = [outputs["Q"] for inputs, outputs in steps if inputs["CLK"] == 1]
    assert captures == [0, 1, 0, 1]
    assert [inputs["D"] for inputs, _ in steps if inputs["CLK"] == 1] == captures


def test_kit_flop_holds_its_reset_and_expects_q_n_opposite_q():
    for inputs, outputs in bench.vectors("sg13g2_dfrbp_1"):
        assert inputs["RESET_B"] == 1
        if outputs["Q"] is not None:
            assert outputs["Q_N"] == 1 - outputs["Q"]


def test_flop_clock_edges_take_the_clk_max_transition():
    assert bench.clock_ramp_ns("brenka_dfsp_1") == pytest.approx(2.5074 / 0.6)
    assert bench.clock_ramp_ns("sg13g2_dfrbp_1") == pytest.approx(2.5074 / 0.6)


# DECK
def test_committed_deck_is_the_generators_output():
    assert bench.DECK.read_text() == bench.deck()


def test_deck_without_a_cells_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.LowvError, match="does not exist"):
        bench.deck()


# JUDGE ON MADE-UP WAVES
def inverter_waves(vdd, delays=(1e-9, 1e-9), end_level=None):
    """brenka_inv_1 as the first cell: A steps 0, 1, 0 and Y follows after the given delays."""
    step = bench.step_ns(vdd) * 1e-9
    time = np.linspace(0, 3 * step, 3001)
    source = np.interp(time, [0, step, step + 1e-10, 2 * step, 2 * step + 1e-10, 3 * step], [0, 0, vdd, vdd, 0, 0])
    rise_back = 2 * step + 1e-10 / 2 + delays[1]
    fall = step + 1e-10 / 2 + delays[0]
    output = np.interp(time, [0, fall - 5e-11, fall + 5e-11, rise_back - 5e-11, rise_back + 5e-11, 3 * step],
                       [vdd, vdd, 0, 0, vdd, vdd])
    if end_level is not None:
        output[time > 2.5 * step] = end_level
    return time, source, output


def data_for(vdd, **changes):
    time, source, output = inverter_waves(vdd, **changes)
    data = {"time": time}
    for name in bench.columns()[1:]:
        data[name] = np.zeros_like(time)
    index = bench.cells().index("brenka_inv_1") + 1
    data[f"v(in{index}_a)"] = source
    data[f"v(out{index}_y)"] = output
    data[f"i(vdd{index})"] = np.full_like(time, -1e-9)
    return data, index


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_output_just_inside_and_just_outside_its_band(share, passes):
    data, index = data_for(VDD, end_level=VDD * (1 - share))
    failures, _, _ = bench.judge("brenka_inv_1", index, data, VDD)
    assert (not failures) == passes


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_settling_band_at_either_rail(share, passes):
    assert bench.settles(share * VDD, 0, VDD) == passes
    assert bench.settles(VDD * (1 - share), 1, VDD) == passes


@pytest.mark.parametrize("delays", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_worst_delay_is_the_larger_in_either_order(delays):
    data, index = data_for(VDD, delays=delays)
    _, delay, energy = bench.judge("brenka_inv_1", index, data, VDD)
    assert delay == pytest.approx(3e-9, abs=1e-10)
    step = bench.step_ns(VDD) * 1e-9
    assert energy == pytest.approx(VDD * 1e-9 * (1 + bench.SAMPLE) * step / 2, rel=1e-3)


@pytest.mark.parametrize("first_fails", [True, False])
def test_failing_brenka_cells_are_counted_apart_from_the_kit_in_either_order(first_fails):
    names = ["brenka_nand2_1", "brenka_nor2_1"] if first_fails else ["brenka_nor2_1", "brenka_nand2_1"]
    found = {names[0]: (["Y wrong", "Y wrong again"], 1e-9, 1e-15), names[1]: ([], 2e-9, 2e-15),
             "sg13g2_inv_1": (["Y wrong"], 1e-9, 1e-15), "sg13g2_dfrbp_1": ([], 1e-9, 1e-15)}
    lines = bench.report(found)
    assert "brenka_failures = 1" in lines
    assert "sg13g2_inv_1_failures = 1" in lines and "sg13g2_dfrbp_1_failures = 0" in lines
    assert f"# {names[0]}: Y wrong again" in lines


def test_missing_waves_fail(tmp_path, capsys):
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.7"]) == 1
    assert "lowv.txt does not exist" in capsys.readouterr().err


def test_garbled_waves_fail(tmp_path, capsys):
    names = bench.columns()
    rows = np.zeros((20, len(names)))
    rows[:, 0] = np.linspace(0, 2e-6, 20)
    rows[5, 3] = np.nan
    (tmp_path / bench.WAVES).write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:e}" for v in row)
                                                                                  for row in rows) + "\n")
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.7"]) == 1
    assert "not finite" in capsys.readouterr().err


def test_waves_that_end_before_the_last_sample_fail(tmp_path, capsys):
    names = bench.columns()
    rows = np.zeros((20, len(names)))
    rows[:, 0] = np.linspace(0, 1e-6, 20)
    (tmp_path / bench.WAVES).write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:e}" for v in row)
                                                                                  for row in rows) + "\n")
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.7"]) == 1
    assert "before the last sample" in capsys.readouterr().err


def test_judge_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["judge", "--folder", str(tmp_path)]) == 1
    assert "no supply" in capsys.readouterr().err


# AGAINST NGSPICE: THE KIT'S INVERTER AT 0.7 V
@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    """The bench's own deck cut to sg13g2_inv_1, run on the kit's netlist at 0.7 V, and a hand deck."""
    folder = tmp_path_factory.mktemp("lowv")
    corners, spice = setup.configuration(Path(__file__).resolve().parents[1] / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    netlist = tech.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    models = "\n".join(setup.model_lines(corner))
    original = bench.cells
    bench.cells = lambda: ["sg13g2_inv_1"]
    try:
        text = bench.deck()
        names = bench.columns()
    finally:
        bench.cells = original
    header = f"{models}\n.temp {corner.temp}\n.param vdd={VDD}\n.option {spice['options']}\n.include \"{netlist}\"\n"
    lines = text.splitlines()
    run_ngspice(folder / "bench", "\n".join(lines[:1] + header.splitlines() + lines[1:]) + "\n")
    hand = (CASES / "lowv_inverter.sp").read_text().format(models=models, temp=corner.temp, vdd=VDD,
                                                         options=spice["options"], netlist=netlist)
    log = run_ngspice(folder / "hand", hand)
    return folder / "bench", names, {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}


def test_delay_at_0p7_agrees_with_a_hand_deck(inverter_run, monkeypatch):
    folder, names, hand = inverter_run
    monkeypatch.setattr(bench, "cells", lambda: ["sg13g2_inv_1"])
    found = bench.results(folder, VDD)
    failures, delay, _ = found["sg13g2_inv_1"]
    assert not failures
    assert delay == pytest.approx(max(hand["fall_delay"], hand["rise_delay"]), rel=0.02)


def test_function_verdict_matches_the_wave_at_the_sampling_time(inverter_run, monkeypatch):
    folder, names, hand = inverter_run
    monkeypatch.setattr(bench, "cells", lambda: ["sg13g2_inv_1"])
    data = np.loadtxt(folder / bench.WAVES, skiprows=1)
    step = bench.step_ns(VDD) * 1e-9
    for index, (_, outputs) in enumerate(bench.vectors("sg13g2_inv_1")):
        moment = (index + bench.SAMPLE) * step
        level = np.interp(moment, data[:, 0], data[:, names.index("v(out1_y)")])
        rail = VDD if outputs["Y"] else 0.0
        assert abs(level - rail) < bench.BAND * VDD
    assert bench.results(folder, VDD)["sg13g2_inv_1"][0] == []
