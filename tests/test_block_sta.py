from pathlib import Path

import pytest

from brenka import block_sta

CASES = Path(__file__).resolve().parent / "cases" / "block_sta"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "brenka.limits.toml"


def case(name):
    return str(CASES / name)


def text(name):
    return (CASES / name).read_text()


def written(tmp_path, content, name="edited.rpt"):
    path = tmp_path / name
    path.write_text(content)
    return str(path)


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


# WORST OVER CORNERS
@pytest.mark.parametrize("reports", [["tt.rpt", "ss_setup_violated.rpt"], ["ss_setup_violated.rpt", "tt.rpt"]])
def test_worst_setup_slack_comes_from_either_corner(reports):
    assert block_sta.combine([case(name) for name in reports])[0] == -0.2422


@pytest.mark.parametrize("reports", [["tt.rpt", "ss_hold_violated.rpt"], ["ss_hold_violated.rpt", "tt.rpt"]])
def test_worst_hold_slack_comes_from_either_corner(reports):
    assert block_sta.combine([case(name) for name in reports])[1] == -0.0417


@pytest.mark.parametrize("reports", [["tt.rpt", "ss.rpt"], ["ss.rpt", "tt.rpt"]])
def test_setup_and_hold_take_their_worst_from_different_corners(reports):
    setup, hold, slew = block_sta.combine([case(name) for name in reports])
    assert (setup, hold, slew) == (1.5039, 1.6238, 0)


def test_main_prints_the_figures(capsys):
    assert block_sta.main([case("tt.rpt"), case("ss_setup_violated.rpt")]) == 0
    assert printed(capsys) == {"block.worst_setup_slack_ns": "-0.2422", "block.worst_hold_slack_ns": "1.6238",
                               "block.clock_slew_violations": "0"}


# CLOCK SLEW
def test_slew_violation_at_a_register_clock_pin_counts():
    assert block_sta.combine([case("tt_slew_clock.rpt")])[2] == 1


def test_slew_violation_only_at_other_pins_does_not_count():
    assert block_sta.combine([case("tt_slew_data.rpt")])[2] == 0


def test_slew_violations_add_up_over_corners(tmp_path):
    marker = "==== BEGIN max slew violators ===="
    ss = text("ss.rpt").split(marker)[0] + marker + text("tt_slew_clock.rpt").split(marker)[1]
    assert block_sta.combine([case("tt_slew_clock.rpt"), written(tmp_path, ss)])[2] == 2


# BOUNDS OF THE SPEC ROWS
@pytest.mark.parametrize("slack, status, passes", [("-0.0010", "VIOLATED", False), ("0.0000", "MET", True)])
@pytest.mark.parametrize("section, line", [("setup", "             1.8500   slack (MET)"),
                                           ("hold", "             1.6238   slack (MET)")])
def test_slack_just_below_and_at_the_bound(tmp_path, capsys, section, line, slack, status, passes):
    report = text("tt.rpt")
    assert report.count(line) == 1
    edited = report.replace(line, f"{slack:>19}   slack ({status})")
    assert (block_sta.main([written(tmp_path, edited), "--limits", str(LIMITS)]) == 0) == passes
    assert printed(capsys)[f"block.worst_{section}_slack_ns"] == slack


@pytest.mark.parametrize("name, passes", [("tt_slew_clock.rpt", False), ("tt_slew_data.rpt", True)])
def test_clock_slew_against_its_bound(capsys, name, passes):
    assert (block_sta.main([case(name), "--limits", str(LIMITS)]) == 0) == passes
    assert "block_clock_slew:" in capsys.readouterr().out


# REPORTS THAT MUST FAIL
def test_report_without_paths_fails(capsys):
    assert block_sta.main([case("no_paths.rpt")]) == 1
    captured = capsys.readouterr()
    assert "no paths" in captured.err
    assert captured.out == ""


def test_truncated_report_fails(capsys):
    assert block_sta.main([case("tt.rpt"), case("truncated.rpt")]) == 1
    assert "section hold is missing or incomplete" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("1.8500   slack (MET)", "1.85O0   slack (MET)", "setup slack '1.85O0' is not a number"),
    ("1.6238   slack (MET)", "1.6238   slack MET", "unparsed slack line in the hold section"),
    ("1.8500   slack (MET)", "1.8500   slack (VIOLATED)", "setup slack 1.8500 is marked VIOLATED"),
    ("1.8500   slack (MET)", "-0.0000   slack (VIOLATED)", "setup slack -0.0000 is marked VIOLATED"),
    ("Startpoint: crc_in[6]", "Startpoint: crc_in[6]\nStartpoint: crc_in[5]", "2 paths and 1 slack lines"),
    ("Found 0 unannotated drivers.", "Found O unannotated drivers.", "'O' is not a count"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers.", "leaves 3 drivers unannotated and the report lists 0"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.", "1 drivers are partially"),
    ("==== END unannotated drivers ====", "clkload0/Y none\n==== END unannotated drivers ====",
     "unparsed unannotated driver line"),
    ("# corner tt\n", "", "names its corner 0 times"),
    ("==== END cells without liberty ====", "keep_dfsp_1 brenka_dfsp_1\n==== END cells without liberty ====",
     "1 instances have no Liberty cell"),
])
def test_garbled_or_inconsistent_report_fails(tmp_path, capsys, old, new, message):
    report = text("tt.rpt")
    assert report.count(old) == 1
    assert block_sta.main([written(tmp_path, report.replace(old, new))]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("loads, passes", [(0, True), (1, False)])
def test_unannotated_driver_passes_only_without_loads(tmp_path, capsys, loads, passes):
    report = text("tt.rpt").replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.").replace(
        "==== END unannotated drivers ====", f"clkload0/Y {loads}\n==== END unannotated drivers ====")
    assert block_sta.main([written(tmp_path, report)]) == (0 if passes else 1)
    if not passes:
        assert "1 drivers with loads are unannotated by the SPEF" in capsys.readouterr().err


def test_garbled_slew_number_fails(tmp_path, capsys):
    report = text("tt_slew_data.rpt").replace("2.5756", "2.57S6")
    assert block_sta.main([written(tmp_path, report)]) == 1
    assert "max slew slew of keep_dfsp_1/D" in capsys.readouterr().err


def test_same_corner_twice_fails(capsys):
    assert block_sta.main([case("tt.rpt"), case("tt_slew_data.rpt")]) == 1
    assert "corner tt is given twice" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert block_sta.main([case("tt.rpt"), str(tmp_path / "ss.rpt")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_without_arguments_the_two_corners_of_the_build_are_read(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert block_sta.main([]) == 1
    assert "build/block/sta/tt.rpt does not exist" in capsys.readouterr().err
