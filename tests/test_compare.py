import json

import pytest

from brenka.char import compare

TABLE = [[0.1 * (i + j + 1) for j in range(7)] for i in range(7)]


def results(cell, leakage):
    arc = {"related": "A", "output": "Y", "cell_rise": TABLE, "cell_fall": TABLE, "rise_transition": TABLE,
           "fall_transition": TABLE, "rise_power": TABLE, "fall_power": TABLE}
    return {"cell": cell, "slews_ns": [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
            "loads_pf": [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3], "arcs": [arc],
            "leakage": [{"when": "!A&Y", "value_pw": leakage[0]}, {"when": "A&!Y", "value_pw": leakage[1]}]}


def test_row_names_the_point_and_averages_leakage():
    row = compare.rows(results("brenka_inv_1", (30.0, 50.0)), "brenka_inv_1")[0]
    assert row[:4] == ["brenka_inv_1", "5.4432", "A to Y", "0.0966 ns, 23.4 fF"]
    assert row[4] == "300.0 / 300.0"
    assert row[7] == "40.0"


def test_missing_results_fail(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.table(tmp_path, "tt")


def test_garbled_results_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    for cell in ("brenka_inv_1", "sg13g2_inv_1", "brenka_nand2_1", "sg13g2_nand2_1"):
        (tmp_path / "tt" / f"{cell}.json").write_text(json.dumps({"cell": cell}))
    with pytest.raises(compare.CompareError, match="lack"):
        compare.table(tmp_path, "tt")


# FLIP-FLOPS
CONSTRAINT = [[0.01 * (i + j + 1) for j in range(4)] for i in range(4)]


def flop_results(cell, static, overwrite=5.0):
    edges = lambda value: {"rise": [value] * 7, "fall": [value] * 7}
    return {"cell": cell, "slews_ns": [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
            "loads_pf": [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
            "constraint_slews_ns": [0.0186, 0.51636, 1.263, 2.5074],
            "clock_to_q": {"cell_rise": TABLE, "cell_fall": TABLE},
            "setup": {"rise": CONSTRAINT, "fall": CONSTRAINT}, "hold": {"rise": CONSTRAINT, "fall": CONSTRAINT},
            "pins": {"CLK": {"rise_capacitance": 0.003, "fall_capacitance": 0.005}},
            "pin_power": {"CLK": {"!D&!Q": edges(static[0]), "D&Q": edges(static[1]), "D&!Q": edges(overwrite)}},
            "leakage": [{"when": "!CLK&!D&!Q", "value_pw": 100.0}, {"when": "CLK&D&Q", "value_pw": 300.0}]}


@pytest.mark.parametrize("static", [(0.001, 0.002), (0.002, 0.001)])
def test_flop_row_takes_the_larger_clock_energy_with_d_static_in_either_order(static):
    row = compare.flop_rows(flop_results("brenka_dfsp_1", static), "brenka_dfsp_1")[0]
    assert row[:5] == ["brenka_dfsp_1", "41.7312", "0.0966 ns, 23.4 fF", "300.0 / 300.0", "0.0186 ns"]
    assert row[5] == "10.0 / 10.0" and row[6] == "10.0 / 10.0"
    assert row[7] == "4.00" and row[8] == "4.000" and row[9] == "200.0"


def test_flop_without_both_static_states_fails(tmp_path):
    results = flop_results("brenka_dfsp_1", (0.001, 0.002))
    del results["pin_power"]["CLK"]["D&Q"]
    (tmp_path / "tt").mkdir()
    for cell in compare.FLOPS:
        (tmp_path / "tt" / f"{cell}.json").write_text(json.dumps({**results, "cell": cell}))
    with pytest.raises(compare.CompareError, match="both stored states"):
        compare.flop_table(tmp_path, "tt")


def test_garbled_flop_results_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    for cell in compare.FLOPS:
        (tmp_path / "tt" / f"{cell}.json").write_text(json.dumps({"cell": cell}))
    with pytest.raises(compare.CompareError, match="lack"):
        compare.flop_table(tmp_path, "tt")
