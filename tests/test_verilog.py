import copy
import dataclasses
import json
import subprocess
from pathlib import Path

import pytest

from brenka.catalog import CELLS
from brenka.views import liberty, verilog
from brenka.views.verilog import VerilogError

CASES = Path(__file__).resolve().parent / "cases"
CHAR = CASES / "char" / "tt"
FLOP_LIBERTY = CASES / "verilog" / "flop_tt.lib"
FLOP_BENCH = CASES / "verilog" / "flop_bench.v"
FLOP = CELLS["brenka_dfsp_1"]


@pytest.fixture
def results():
    return {path.stem: json.loads(path.read_text()) for path in sorted(CHAR.glob("*.json"))}


def library_file(results, folder):
    cells = list(results.values())
    path = folder / "brenka_tt_1p20V_25C.lib"
    path.write_text(liberty.library(cells[0]["corner"], cells))
    return path


def second_point(arc):
    return arc["cell_rise"][1][1], arc["cell_fall"][1][1]


# SPECIFY DELAYS
def test_delays_come_from_second_slew_and_load(results, tmp_path):
    found = verilog.delays(library_file(results, tmp_path))
    for name, result in results.items():
        for arc in result["arcs"]:
            assert found[name][(arc["related"], arc["output"])] == second_point(arc)


def test_module_writes_one_path_per_input(results, tmp_path):
    arcs = verilog.delays(library_file(results, tmp_path))["brenka_nand2_1"]
    text = verilog.module(CELLS["brenka_nand2_1"], arcs)
    for arc in results["brenka_nand2_1"]["arcs"]:
        rise, fall = second_point(arc)
        assert f"    ({arc['related']} => Y) = ({rise:.3f}, {fall:.3f});\n" in text
    assert text.splitlines()[:2] == [verilog.HEADER, "`timescale 1ns/1ps"]


@pytest.mark.parametrize("slower_first", [True, False])
def test_larger_of_two_conditions_wins(results, tmp_path, slower_first):
    arcs = results["brenka_nand2_1"]["arcs"]
    slower = arcs[0]
    faster = copy.deepcopy(slower)
    faster["when"] = "!B"
    for key in ("cell_rise", "cell_fall"):
        faster[key] = [[value * 0.5 for value in row] for row in faster[key]]
    arcs.insert(1 if slower_first else 0, faster)
    found = verilog.delays(library_file(results, tmp_path))["brenka_nand2_1"]
    assert found[("A", "Y")] == second_point(slower)


# FLOPS
def flop_model(tmp_path, *options):
    assert verilog.main([*options, "--out", str(tmp_path / "v"), "brenka_dfsp_1"]) == 0
    return (tmp_path / "v" / "brenka_dfsp_1.v").read_text()


def test_flop_missing_from_the_liberty_fails(results, tmp_path):
    assert verilog.main(["--lib", str(library_file(results, tmp_path)), "--out", str(tmp_path / "v"),
                         "brenka_dfsp_1"]) == 1
    assert not (tmp_path / "v").exists()


def test_flop_specify_takes_the_clock_to_q_delay_setup_and_hold(tmp_path):
    text = flop_model(tmp_path, "--lib", str(FLOP_LIBERTY))
    assert text.splitlines()[0] == verilog.HEADER
    assert ("  specify\n    (posedge CLK => (Q +: D)) = (0.312, 0.287);\n"
            "    $setuphold(posedge CLK, D, 0.072, -0.012);\n  endspecify\n") in text


def test_setup_and_hold_are_the_larger_of_rise_and_fall_at_the_first_point():
    assert verilog.delays(FLOP_LIBERTY) == {"brenka_dfsp_1": {("CLK", "Q"): (0.312, 0.287), ("setup", "D"): 0.072,
                                                              ("hold", "D"): -0.012}}


@pytest.mark.parametrize("later_first", [True, False])
def test_larger_constraint_wins_whichever_edge_is_later(tmp_path, later_first):
    text = FLOP_LIBERTY.read_text()
    rise, fall = '"0.051, 0.047, 0.040"', '"0.072, 0.068, 0.061"'
    if later_first:
        text = text.replace(rise, '"0.099, 0.047, 0.040"')
        expected = 0.099
    else:
        text = text.replace(fall, '"0.098, 0.068, 0.061"')
        expected = 0.098
    path = tmp_path / "flop.lib"
    path.write_text(text)
    assert verilog.delays(path)["brenka_dfsp_1"][("setup", "D")] == expected


def test_flop_without_hold_fails(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(FLOP_LIBERTY.read_text().replace("timing_type : hold_rising;", "timing_type : recovery_rising;"))
    with pytest.raises(VerilogError, match="brenka_dfsp_1: the Liberty has no setup or no hold of D"):
        verilog.module(FLOP, verilog.delays(path)["brenka_dfsp_1"])


def simulate(model, tmp_path):
    (tmp_path / "model.v").write_text(model)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench"), str(tmp_path / "model.v"), str(FLOP_BENCH)],
                   check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True, timeout=60)
    return run.stdout + run.stderr


def test_flop_captures_d_on_the_rising_edge_only(tmp_path):
    output = simulate(flop_model(tmp_path, "--lib", str(FLOP_LIBERTY)), tmp_path)
    assert "PASS" in output.splitlines() and "FAIL" not in output, output


@pytest.mark.parametrize("wrong", ["negedge CLK", "CLK"])
def test_bench_fails_a_flop_on_other_edges(tmp_path, wrong):
    model = flop_model(tmp_path, "--lib", str(FLOP_LIBERTY)).replace("@(posedge CLK)", f"@({wrong})")
    output = simulate(model, tmp_path)
    assert "FAIL" in output and "PASS" not in output.splitlines(), output


# REFUSED INPUTS
def test_flop_in_the_liberty_without_clock_arc_fails(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(FLOP_LIBERTY.read_text().replace("timing_type : rising_edge;", "timing_type : falling_edge;")
                    .replace('related_pin : "CLK";\n        timing_sense', 'related_pin : "D";\n        timing_sense'))
    with pytest.raises(VerilogError, match="brenka_dfsp_1: the Liberty has no arc from CLK to Q"):
        verilog.module(FLOP, verilog.delays(path)["brenka_dfsp_1"])
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "v"), "brenka_dfsp_1"]) == 1


def test_clock_arc_without_cell_fall_fails(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(FLOP_LIBERTY.read_text().replace("cell_fall (", "fall_power ("))
    with pytest.raises(VerilogError, match="brenka_dfsp_1: the arc from CLK to Q has no cell_fall"):
        verilog.delays(path)


def test_flop_with_two_states_fails():
    flop = dataclasses.replace(FLOP, function={"Q": "IQ&IQN"})
    with pytest.raises(VerilogError, match=r"name \['IQ', 'IQN'\], not one stored state"):
        verilog.module(flop, verilog.delays(FLOP_LIBERTY)["brenka_dfsp_1"])


def test_cell_outside_the_catalog_fails(tmp_path):
    assert verilog.main(["--lib", str(FLOP_LIBERTY), "--out", str(tmp_path / "v"), "brenka_dfsp_9"]) == 1


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="does not exist"):
        verilog.delays(tmp_path / "brenka_tt_1p20V_25C.lib")
    assert verilog.main(["--lib", str(tmp_path / "brenka_tt_1p20V_25C.lib"), "--out", str(tmp_path / "v")]) == 1
    assert not (tmp_path / "v").exists()


def test_cell_missing_from_liberty_fails(results, tmp_path):
    del results["brenka_nand2_1"]
    path = library_file(results, tmp_path)
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "v"), "brenka_nand2_1"]) == 1
    assert not (tmp_path / "v").exists()
