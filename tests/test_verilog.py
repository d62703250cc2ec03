import copy
import json
from pathlib import Path

import pytest

from brenka.catalog import CELLS
from brenka.views import liberty, verilog
from brenka.views.verilog import VerilogError

CHAR = Path(__file__).resolve().parent / "cases" / "char" / "tt"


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


# REFUSED INPUTS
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
