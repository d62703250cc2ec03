import json
import math
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from brenka import catalog
from brenka.char import run as char_run
from brenka.views import liberty
from brenka.views.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
CHAR = CASES / "char"


@pytest.fixture
def results():
    return {path.stem: json.loads(path.read_text()) for path in sorted((CHAR / "tt").glob("*.json"))}


def write(results):
    cells = list(results.values())
    return liberty.library(cells[0]["corner"], cells)


def rounded(rows):
    return [[float(f"{value:.6g}") for value in row] for row in rows]


def text_of(value):
    return str(getattr(value, "value", value))


def timing_group(pin, kind, arc):
    return [group for group in pin.get_groups(kind)
            if text_of(group["related_pin"]) == arc["related"] and text_of(group.get("when", "")) == arc["when"]]


# READ BACK
def test_parser_reads_back_every_table(results):
    parsed = parse_liberty(write(results))
    for name, result in results.items():
        cell = parsed.get_group("cell", name)
        for arc in result["arcs"]:
            pin = cell.get_group("pin", arc["output"])
            [timing] = timing_group(pin, "timing", arc)
            [power] = timing_group(pin, "internal_power", arc)
            for key in liberty.TIMING_TABLES:
                assert timing.get_group(key).get_array("values").tolist() == rounded(arc[key]), (name, key)
            for key in liberty.POWER_TABLES:
                assert power.get_group(key).get_array("values").tolist() == rounded(arc[key]), (name, key)


def test_parser_reads_back_capacitance_and_leakage(results):
    parsed = parse_liberty(write(results))
    for name, result in results.items():
        cell = parsed.get_group("cell", name)
        for pin_name, pin in result["pins"].items():
            group = cell.get_group("pin", pin_name)
            assert group["rise_capacitance"] == pin["rise_capacitance"]
            assert group["fall_capacitance"] == pin["fall_capacitance"]
            assert group["capacitance"] == float(f"{(pin['rise_capacitance'] + pin['fall_capacitance']) / 2:.6g}")
        states = {text_of(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
        assert states == {state["when"]: state["value_pw"] for state in result["leakage"]}


def test_inverter_area(results):
    assert parse_liberty(write(results)).get_group("cell", "brenka_inv_1")["area"] == 5.4432


def test_templates_come_from_the_results(results):
    parsed = parse_liberty(write(results))
    template = parsed.get_group("lu_table_template", "TIMING_DELAY_7x7")
    assert template.get_array("index_1").tolist() == [results["brenka_inv_1"]["slews_ns"]]
    assert template.get_array("index_2").tolist() == [results["brenka_inv_1"]["loads_pf"]]


def test_side_input_gives_when_and_sdf_cond(results):
    pin = parse_liberty(write(results)).get_group("cell", "brenka_nand2_1").get_group("pin", "Y")
    timing = pin.get_groups("timing")[0]
    assert text_of(timing["when"]) == "B"
    assert text_of(timing["sdf_cond"]) == "B == 1'b1"


def test_small_negative_energy_is_kept(results):
    results["brenka_inv_1"]["arcs"][0]["fall_power"][0][6] = -0.0002
    pin = parse_liberty(write(results)).get_group("cell", "brenka_inv_1").get_group("pin", "Y")
    power = pin.get_group("internal_power")
    assert power.get_group("fall_power").get_array("values")[0][6] == -0.0002


# NAMES
def test_library_names():
    assert liberty.library_name({"name": "tt", "vdd": 1.2, "temp": 25}) == "brenka_tt_1p20V_25C"
    assert liberty.library_name({"name": "ss", "vdd": 1.08, "temp": 125}) == "brenka_ss_1p08V_125C"


def test_first_line_names_the_generator(results):
    assert write(results).splitlines()[:2] == [liberty.HEADER, "library (brenka_tt_1p20V_25C) {"]


def test_drive_two_cell_has_the_double_load_index_and_max_capacitance(results):
    results["brenka_inv_1"]["cell"] = "brenka_inv_2"
    results["brenka_inv_1"]["loads_pf"] = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    parsed = parse_liberty(write(results))
    pin = parsed.get_group("cell", "brenka_inv_2").get_group("pin", "Y")
    assert pin["max_capacitance"] == 0.6
    [timing] = pin.get_groups("timing")
    assert timing.get_group("cell_rise").get_array("index_2").tolist() == [[0.001, 0.0468, 0.078, 0.1296, 0.216,
                                                                             0.36, 0.6]]
    assert parsed.get_group("cell", "brenka_nand2_1").get_group("pin", "Y")["max_capacitance"] == 0.3


# REFUSED INPUTS
def missing_key(results):
    del results["brenka_nand2_1"]["arcs"][1]["cell_fall"]


def six_rows(results):
    del results["brenka_nand2_1"]["arcs"][0]["rise_transition"][6]


def negative_delay(results):
    results["brenka_inv_1"]["arcs"][0]["cell_rise"][2][3] = -0.01


def not_a_number(results):
    results["brenka_inv_1"]["arcs"][0]["fall_power"][4][1] = math.nan


def unknown_cell(results):
    results["brenka_inv_1"]["cell"] = "brenka_inv_9"


def arc_from_absent_pin(results):
    results["brenka_nand2_1"]["arcs"][1]["related"] = "C"


def other_slews(results):
    results["brenka_nand2_1"]["slews_ns"][6] = 2.5


def flop_results(results):
    results["brenka_inv_1"]["cell"] = "brenka_dfsp_1"


def drive_two_on_the_single_index(results):
    results["brenka_inv_1"]["cell"] = "brenka_inv_2"


def drive_one_on_the_double_index(results):
    results["brenka_inv_1"]["loads_pf"] = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]


REFUSALS = [
    (missing_key, r"brenka_nand2_1 arcs\[1\]: missing key cell_fall"),
    (six_rows, r"brenka_nand2_1 arcs\[0\]: rise_transition is not a 7x7 table"),
    (negative_delay, r"brenka_inv_1 arcs\[0\]: cell_rise\[2\]\[3\] is -0.01, not above zero"),
    (not_a_number, r"brenka_inv_1 arcs\[0\]: fall_power\[4\]\[1\] is nan, not a finite number"),
    (unknown_cell, r"brenka_inv_9: not a characterised cell of the catalog"),
    (arc_from_absent_pin, r"brenka_nand2_1 arcs\[1\]: related 'C' is not an input"),
    (other_slews, r"brenka_nand2_1: slews_ns differ from those of brenka_inv_1"),
    (flop_results, r"brenka_dfsp_1: results of kind 'logic' for a flop cell"),
    (drive_two_on_the_single_index, r"brenka_inv_2: loads_pf .* are not the drive 2 index"),
    (drive_one_on_the_double_index, r"brenka_inv_1: loads_pf .* are not the drive 1 index"),
]


@pytest.mark.parametrize("change, message", REFUSALS, ids=[change.__name__ for change, _ in REFUSALS])
def test_bad_results_raise(results, change, message):
    change(results)
    with pytest.raises(LibertyError, match=message):
        write(results)


# FILES
FILLERS = sorted(name for name, entry in liberty.CELLS.items() if entry.kind == "fill")


@pytest.fixture
def fixture_catalog(monkeypatch):
    """The catalog cut down to the cells that tests/cases/char holds, and the fill cells."""
    kept = {path.stem for path in (CHAR / "tt").glob("*.json")} | set(FILLERS)
    monkeypatch.setattr(liberty, "CELLS", {name: entry for name, entry in liberty.CELLS.items() if name in kept})


def test_two_runs_are_byte_identical(tmp_path, fixture_catalog):
    for run in ("first", "second"):
        assert liberty.main(["--char", str(CHAR), "--out", str(tmp_path / run)]) == 0
    first = (tmp_path / "first" / "brenka_tt_1p20V_25C.lib").read_bytes()
    assert first == (tmp_path / "second" / "brenka_tt_1p20V_25C.lib").read_bytes()


def test_committed_libraries_hold_every_catalog_cell(repo):
    expected = sorted(catalog.CELLS)
    for path in sorted((repo / "lib").glob("*.lib")):
        cells = parse_liberty(path.read_text()).get_groups("cell")
        assert sorted(text_of(cell.args[0]) for cell in cells) == expected, path.name


def test_characteriser_takes_every_cell_but_the_fill(repo, monkeypatch):
    asked = []
    monkeypatch.setattr(char_run, "characterise", lambda cells, *rest: asked.extend(cells) or [])
    assert char_run.main(["--config", str(repo / "signoff" / "brenka.toml")]) == 0
    assert asked == sorted(name for name, entry in catalog.CELLS.items() if entry.kind != "fill")


def test_characteriser_gives_a_flop_its_clocked_jobs(tmp_path):
    corner = SimpleNamespace(name="tt")
    jobs = char_run.jobs_for(["brenka_dfsp_1"], [corner], tmp_path, tmp_path, "")
    kinds = sorted({arguments[0] for kind, arguments in jobs if kind == "flop"})
    assert kinds == ["flop_chain", "flop_clock_to_q", "flop_leakage", "flop_power"]
    assert all(kind == "flop" for kind, _ in jobs)


def test_corner_without_every_cell_fails(tmp_path):
    (tmp_path / "char" / "tt").mkdir(parents=True)
    (tmp_path / "char" / "tt" / "brenka_inv_1.json").write_text((CHAR / "tt" / "brenka_inv_1.json").read_text())
    assert liberty.main(["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib")]) == 1
    assert not (tmp_path / "lib").exists()


# OPENSTA
def test_opensta_reads_the_library_cleanly(results, tmp_path):
    path = tmp_path / "brenka_tt_1p20V_25C.lib"
    path.write_text(write(results))
    run = subprocess.run(["sta", "-no_init", "-no_splash", str(CASES / "read_liberty.tcl")],
                         env={**os.environ, "BRENKA_LIBERTY": str(path)}, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert sorted(line.split()[1] for line in output.splitlines() if line.startswith("cell ")) == sorted(
        list(results) + FILLERS)
