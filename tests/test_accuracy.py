import json

import pytest

from brenka.char import accuracy

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
TABLE = [[0.1 * (i + j + 1) for j in range(7)] for i in range(7)]
ENERGY = [[0.001 * (i + j + 1) for j in range(7)] for i in range(7)]


def fresh(results):
    # A round trip, unlike deepcopy, gives the tables named by several keys a list each
    return json.loads(json.dumps(results))


def gate(cell="brenka_nand2_1"):
    arc = lambda related: {"related": related, "output": "Y", "sense": "negative_unate", "when": "",
                           "cell_rise": TABLE, "cell_fall": TABLE, "rise_transition": TABLE,
                           "fall_transition": TABLE, "rise_power": ENERGY, "fall_power": ENERGY}
    return fresh({
        "cell": cell, "slews_ns": SLEWS, "loads_pf": LOADS, "arcs": [arc("A"), arc("B")],
        "pins": {"A": {"rise_capacitance": 0.003, "fall_capacitance": 0.003},
                 "B": {"rise_capacitance": 0.003, "fall_capacitance": 0.003}},
        "leakage": [{"when": "!A&!B&Y", "value_pw": 40.0}, {"when": "A&B&!Y", "value_pw": 60.0}]})


def flop(cell="brenka_dfsp_1"):
    edges = {"rise": [-0.003] * 7, "fall": [0.003] * 7}
    return fresh({
        "cell": cell, "kind": "flop", "slews_ns": SLEWS, "loads_pf": LOADS,
        "clock_to_q": {"cell_rise": TABLE, "cell_fall": TABLE, "rise_transition": TABLE,
                       "fall_transition": TABLE, "rise_power": ENERGY, "fall_power": ENERGY},
        "setup": {"rise": [[0.3] * 4] * 4}, "hold": {"rise": [[0.1] * 4] * 4},
        "pin_power": {"CLK": {"!D&!Q": edges, "D&Q": edges}, "D": {"!CLK": edges}},
        "pins": {"CLK": {"rise_capacitance": 0.004, "fall_capacitance": 0.004}},
        "leakage": [{"when": "!CLK&!D&!Q", "value_pw": 220.0}]})


def write(folder, cells, corner="tt"):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    for results in cells:
        (folder / corner / f"{results['cell']}.json").write_text(json.dumps(results))
    return folder


def pair(tmp_path, old_cells, new_cells):
    return write(tmp_path / "old", old_cells), write(tmp_path / "new", new_cells)


def row(rows, figure):
    return next(found for found in rows if found["figure"] == figure)


def test_identical_folders_pass(tmp_path, capsys):
    old, new = pair(tmp_path, [gate(), flop()], [gate(), flop()])
    assert accuracy.main(["--old", str(old), "--new", str(new)]) == 0
    rows = accuracy.compare(old, new)
    assert [found["figure"] for found in rows] == list(accuracy.FIGURES)
    assert all(found["difference"] == 0 and found["within"] for found in rows)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| figure | largest difference | where | old | new | limit | within | past the limit |"
    assert "| leakage (informational) |" in lines[-1]


# LIMITS
@pytest.mark.parametrize("table, figure, old_value, step, within", [
    ("cell_rise", "delay", 0.05, 0.0009, True),         # 1 ps absolute
    ("cell_rise", "delay", 0.05, 0.0011, False),
    ("cell_fall", "delay", 0.5, -0.0049, True),         # 1% of 500 ps
    ("cell_fall", "delay", 0.5, -0.0051, False),
    ("rise_transition", "slew", 0.05, -0.0009, True),
    ("rise_transition", "slew", 0.05, -0.0011, False),
    ("fall_transition", "slew", 0.5, 0.0049, True),
    ("fall_transition", "slew", 0.5, 0.0051, False),
    ("rise_power", "energy", 0.0005, 1.9e-5, True),     # 0.02 fJ absolute
    ("rise_power", "energy", 0.0005, 2.1e-5, False),
    ("fall_power", "energy", 0.01, -1.9e-4, True),      # 2% of 10 fJ
    ("fall_power", "energy", 0.01, -2.1e-4, False),
])
@pytest.mark.parametrize("make", [gate, flop])
def test_table_limits(tmp_path, make, table, figure, old_value, step, within):
    old, new = make(), make()
    tables = lambda results: results["clock_to_q"] if make is flop else results["arcs"][1]
    old_tables, new_tables = tables(old), tables(new)
    old_tables[table][2][3] = old_value
    new_tables[table][2][3] = old_value + step
    old_dir, new_dir = pair(tmp_path, [old], [new])

    found = row(accuracy.compare(old_dir, new_dir), figure)
    assert found["within"] is within
    assert found["where"].endswith(f"{table}, slew 0.174 ns, load 64.8 fF")
    assert found["difference"] == pytest.approx(step * 1e3)
    assert accuracy.main(["--old", str(old_dir), "--new", str(new_dir)]) == (0 if within else 1)


@pytest.mark.parametrize("old_value, step, within", [
    (-0.0005, 1.9e-5, True), (-0.0005, 2.1e-5, False),  # 0.02 fJ absolute
    (-0.01, 1.9e-4, True), (-0.01, 2.1e-4, False),      # 2% of a negative 10 fJ
])
def test_pin_energy_limits(tmp_path, old_value, step, within):
    old, new = flop(), flop()
    old["pin_power"]["D"]["!CLK"]["rise"][4] = old_value
    new["pin_power"]["D"]["!CLK"]["rise"][4] = old_value + step
    old_dir, new_dir = pair(tmp_path, [old], [new])

    found = row(accuracy.compare(old_dir, new_dir), "energy")
    assert found["within"] is within
    assert found["where"] == "tt/brenka_dfsp_1 D when !CLK rise_power, slew 0.6408 ns"
    assert accuracy.main(["--old", str(old_dir), "--new", str(new_dir)]) == (0 if within else 1)


# LARGEST DIFFERENCE
@pytest.mark.parametrize("steps", [(0.0005, 0.0008), (0.0008, 0.0005)])
def test_largest_difference_in_either_table_position(tmp_path, steps):
    old, new = gate(), gate()
    for (i, j), step in zip(((1, 1), (4, 5)), steps):
        old["arcs"][0]["cell_rise"][i][j] = 0.05
        new["arcs"][0]["cell_rise"][i][j] = 0.05 + step
    found = row(accuracy.compare(*pair(tmp_path, [old], [new])), "delay")
    assert found["difference"] == pytest.approx(0.8)
    expected = "slew 0.0966 ns, load 23.4 fF" if steps[0] > steps[1] else "slew 0.6408 ns, load 180 fF"
    assert found["where"] == f"tt/brenka_nand2_1 A to Y cell_rise, {expected}"


@pytest.mark.parametrize("steps", [(0.0005, 0.0008), (0.0008, 0.0005)])
def test_largest_difference_in_either_cell_order(tmp_path, steps):
    old = [gate("brenka_nand2_1"), gate("brenka_nand2_2")]
    new = [gate("brenka_nand2_1"), gate("brenka_nand2_2")]
    for results, step in zip(new, steps):
        results["arcs"][1]["fall_transition"][0][0] += step
    found = row(accuracy.compare(*pair(tmp_path, old, new)), "slew")
    assert found["difference"] == pytest.approx(0.8)
    assert found["where"].startswith("tt/brenka_nand2_1 " if steps[0] > steps[1] else "tt/brenka_nand2_2 ")


def test_largest_difference_is_the_greatest_share_of_its_limit(tmp_path):
    old, new = gate(), gate()
    old["arcs"][0]["cell_rise"][0][0] = old["arcs"][0]["cell_rise"][6][6] = 0.05
    new["arcs"][0]["cell_rise"][0][0] = 0.0508    # 0.8 ps of 1 ps
    new["arcs"][0]["cell_rise"][6][6] = 0.05 + 0.003    # 3 ps of 1 ps
    new["arcs"][0]["cell_fall"][6][6] += 0.004    # 4 ps of 13 ps
    found = row(accuracy.compare(*pair(tmp_path, [old], [new])), "delay")
    assert found["difference"] == pytest.approx(3.0) and not found["within"]


# INFORMATIONAL ROWS
def test_informational_rows_never_change_the_exit_code(tmp_path):
    old, new = gate(), gate()
    new["pins"]["B"]["rise_capacitance"] *= 1.5
    new["leakage"][1]["value_pw"] *= 2
    old_dir, new_dir = pair(tmp_path, [old], [new])
    rows = accuracy.compare(old_dir, new_dir)
    assert not row(rows, "pin capacitance")["within"] and not row(rows, "leakage")["within"]
    assert row(rows, "leakage")["where"] == "tt/brenka_nand2_1 when A&B&!Y"
    assert accuracy.main(["--old", str(old_dir), "--new", str(new_dir)]) == 0

    new["arcs"][0]["cell_rise"][0][0] += 0.01
    write(new_dir, [new])
    assert accuracy.main(["--old", str(old_dir), "--new", str(new_dir)]) == 1


# MISSING OR GARBLED INPUT
def fails(old_dir, new_dir, match=None):
    with pytest.raises(accuracy.AccuracyError, match=match):
        accuracy.compare(old_dir, new_dir)
    assert accuracy.main(["--old", str(old_dir), "--new", str(new_dir)]) == 2


@pytest.mark.parametrize("side", ["old", "new"])
def test_missing_folder_fails(tmp_path, side):
    folders = {"old": write(tmp_path / "old", [gate()]), "new": write(tmp_path / "new", [gate()])}
    folders[side] = tmp_path / "absent"
    fails(folders["old"], folders["new"], "is not a folder")


def test_folder_without_results_fails(tmp_path):
    (tmp_path / "empty" / "tt").mkdir(parents=True)
    fails(write(tmp_path / "old", [gate()]), tmp_path / "empty", "no <corner>/<cell>.json")


@pytest.mark.parametrize("side", [0, 1])
def test_cell_on_one_side_only_fails(tmp_path, side):
    cells = [[gate()], [gate()]]
    cells[side].append(flop())
    fails(*pair(tmp_path, *cells), "brenka_dfsp_1.*one side only")


def test_corner_on_one_side_only_fails(tmp_path):
    old_dir, new_dir = pair(tmp_path, [gate()], [gate()])
    write(old_dir, [gate()], corner="ss")
    fails(old_dir, new_dir, "ss/brenka_nand2_1.*one side only")


def test_garbled_json_fails(tmp_path):
    old_dir, new_dir = pair(tmp_path, [gate()], [gate()])
    (new_dir / "tt" / "brenka_nand2_1.json").write_text('{"cell": "brenka_nand2_1", "arcs": [')
    fails(old_dir, new_dir, "brenka_nand2_1.json")


def test_table_of_wrong_shape_fails(tmp_path):
    old, new = gate(), gate()
    new["arcs"][0]["rise_power"] = [row[:6] for row in new["arcs"][0]["rise_power"]]
    fails(*pair(tmp_path, [old], [new]), "rise_power.*not a list of 7")


def test_short_table_fails(tmp_path):
    old, new = flop(), flop()
    old["clock_to_q"]["cell_fall"] = old["clock_to_q"]["cell_fall"][:6]
    fails(*pair(tmp_path, [old], [new]), "cell_fall.*not a list of 7")


def test_short_pin_energy_fails(tmp_path):
    old, new = flop(), flop()
    new["pin_power"]["CLK"]["D&Q"]["fall"] = [0.003] * 6
    fails(*pair(tmp_path, [old], [new]), "not a list of 7")


@pytest.mark.parametrize("value", ["0.1", None, True, float("nan")])
def test_non_numeric_value_fails(tmp_path, value):
    old, new = gate(), gate()
    new["arcs"][1]["cell_fall"][3][3] = value
    fails(*pair(tmp_path, [old], [new]), "is not a number")


@pytest.mark.parametrize("remove", [
    lambda results: results.pop("leakage"),
    lambda results: results["arcs"][0].pop("fall_transition"),
    lambda results: results["pins"]["A"].pop("rise_capacitance"),
    lambda results: results["leakage"][0].pop("value_pw"),
])
def test_missing_key_fails(tmp_path, remove):
    old, new = gate(), gate()
    remove(new)
    fails(*pair(tmp_path, [old], [new]))


def test_arc_on_one_side_only_fails(tmp_path):
    old, new = gate(), gate()
    new["arcs"].pop()
    fails(*pair(tmp_path, [old], [new]), "arcs.*one side only")


def test_differing_load_axis_fails(tmp_path):
    old, new = gate(), gate()
    new["loads_pf"][6] = 0.4
    fails(*pair(tmp_path, [old], [new]), "loads_pf")


def test_nothing_to_compare_fails(tmp_path):
    tie = {"cell": "brenka_tiehi", "slews_ns": SLEWS, "loads_pf": LOADS, "arcs": [], "pins": {},
           "leakage": [{"when": "L_HI", "value_pw": 11.0}]}
    fails(*pair(tmp_path, [tie], [tie]), "no delay, slew, energy values")


def test_points_past_the_limit_are_counted_in_either_order(tmp_path):
    for order, (first, second) in enumerate(((0.3, 0.0005), (0.0005, 0.3))):
        changed = gate()
        changed["arcs"][0]["cell_rise"][0][0] += first
        changed["arcs"][1]["cell_rise"][1][1] += second
        old, new = write(tmp_path / f"old{order}", [gate()]), write(tmp_path / f"new{order}", [changed])
        delay = row(accuracy.compare(old, new), "delay")
        assert (delay["past"], delay["count"]) == (1, 2 * 2 * 49)
        assert delay["difference"] == pytest.approx(300.0)
