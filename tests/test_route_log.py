from pathlib import Path

import pytest

from brenka import route_log

CASES = Path(__file__).resolve().parent / "cases" / "route_log"


def text(name):
    return (CASES / name).read_text()


def test_clean_log_has_no_failures():
    assert route_log.pin_access_failures(text("clean.txt")) == 0


def test_log_with_one_pin_without_access():
    assert route_log.pin_access_failures(text("one_failure.txt")) == 1


def test_macro_and_cell_failures_add_up():
    log = text("one_failure.txt").replace("#macroNoAp             = 0", "#macroNoAp             = 2")
    assert route_log.pin_access_failures(log) == 3


@pytest.mark.parametrize("log", [
    "",
    text("truncated.txt"),
    text("clean.txt").replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = none"),
    text("clean.txt") + "#macroNoAp             = 0\n",
    text("clean.txt").replace("#stdCellPinCnt         = 506", "#stdCellPinCnt         = 0"),
])
def test_garbled_truncated_or_doubled_log_fails(log):
    with pytest.raises(route_log.RouteLogError):
        route_log.pin_access_failures(log)


def test_missing_log_fails(tmp_path, capsys):
    assert route_log.main([str(tmp_path / "none.log")]) != 0
    assert "does not exist" in capsys.readouterr().err


def test_main_prints_the_figure(capsys):
    assert route_log.main([str(CASES / "one_failure.txt")]) == 0
    assert capsys.readouterr().out.strip() == "pin_access_failures = 1"
