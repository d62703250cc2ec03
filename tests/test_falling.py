import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from brenka import catalog, tech
from brenka.char import setup
from brenka.study import falling, flops

CASES = Path(__file__).parent / "cases" / "falling"
VDD = 1.2
SLEWS = [0.0966, 1.263]


@pytest.fixture
def times():
    return falling.schedule(SLEWS, VDD)


def trace(times, held, moves=(), after=None):
    """Q of one copy: held until the second rising edge, then D, with excursions (time, share of vdd) between."""
    time = np.union1d(np.linspace(0, times["stop"], 4001), [moment for moment, _ in moves])
    rail = VDD if held else 0.0
    final = (0.0 if held else VDD) if after is None else after
    q = np.where(time < times["second_rise"] + 0.1, rail, final)
    sign = -1 if held else 1
    for moment, share in moves:
        q = q + sign * share * VDD * np.maximum(0, 1 - np.abs(time - moment) / 0.05)
    return time, q


def run(held, slew=SLEWS[0]):
    return {"copy": 1, "slew": slew, "held": held}


# HOLD WHILE CLK FALLS
@pytest.mark.parametrize("held", [0, 1])
def test_q_moving_nine_percent_is_held(times, held):
    time, q = trace(times, held, [(times["fall"] + 0.5, 0.09)])
    verdict = falling.judge(time, q, run(held), times, VDD)
    assert verdict["moved"] == pytest.approx(0.09, abs=1e-6)
    assert not verdict["disturbed"]


@pytest.mark.parametrize("held", [0, 1])
def test_q_moving_eleven_percent_is_disturbed(times, held):
    time, q = trace(times, held, [(times["fall"] + 0.5, 0.11)])
    verdict = falling.judge(time, q, run(held), times, VDD)
    assert verdict["moved"] == pytest.approx(0.11, abs=1e-6)
    assert verdict["disturbed"]
    assert not verdict["failed"]


@pytest.mark.parametrize("moves", [[(1.0, 0.05), (2.0, 0.11)], [(1.0, 0.11), (2.0, 0.05)]])
def test_largest_of_two_moves_counts_in_either_order(times, moves):
    time, q = trace(times, 1, [(times["fall"] + offset, share) for offset, share in moves])
    assert falling.judge(time, q, run(1), times, VDD)["moved"] == pytest.approx(0.11, abs=1e-6)


def test_move_before_the_falling_edge_or_after_the_next_rising_edge_is_not_counted(times):
    moves = [(times["fall"] - 0.2, 0.3), (times["second_rise"] + 0.06, 0.3)]
    time, q = trace(times, 0, moves)
    assert not falling.judge(time, q, run(0), times, VDD)["disturbed"]


def test_move_across_the_start_of_the_window_is_measured_from_the_level_at_the_start(times):
    time, q = trace(times, 1, [(times["fall"], 0.15)])
    verdict = falling.judge(time, q, run(1), times, VDD)
    assert verdict["moved"] == pytest.approx(0.15, abs=1e-6)
    assert not verdict["prepared"] and verdict["disturbed"] and verdict["failed"]


# CAPTURE ON THE RISING EDGE
@pytest.mark.parametrize("held, after", [(1, 0.099 * VDD), (0, 0.901 * VDD)])
def test_q_just_inside_ten_percent_of_d_is_captured(times, held, after):
    time, q = trace(times, held, after=after)
    assert not falling.judge(time, q, run(held), times, VDD)["failed"]


@pytest.mark.parametrize("held, after", [(1, 0.101 * VDD), (0, 0.899 * VDD)])
def test_q_just_outside_ten_percent_of_d_is_a_capture_failure(times, held, after):
    time, q = trace(times, held, after=after)
    verdict = falling.judge(time, q, run(held), times, VDD)
    assert verdict["failed"]
    assert not verdict["disturbed"]


def test_q_that_never_held_its_value_counts_in_both_rows(times):
    time, q = trace(times, 1)
    q = np.where(time < times["second_rise"], 0.85 * VDD, q)
    verdict = falling.judge(time, q, run(1), times, VDD)
    assert verdict["disturbed"] and verdict["failed"]


def test_waveform_that_ends_before_the_capture_check_fails(times):
    time, q = trace(times, 1)
    keep = time < times["check"] - 0.1
    with pytest.raises(falling.FallingError, match="ends"):
        falling.judge(time[keep], q[keep], run(1), times, VDD)


def test_settling_time_grows_as_the_supply_falls():
    assert falling.settle_ns(0.7) > falling.settle_ns(1.08) > falling.settle_ns(1.2) > falling.settle_ns(1.32)
    assert falling.schedule(SLEWS, 0.7)["stop"] > falling.schedule(SLEWS, 1.2)["stop"]


# NGSPICE OUTPUT
def test_waveform_is_read_by_copy(tmp_path):
    path = tmp_path / "falling.txt"
    rows = [f"{k * 1e-9:.6e} {1.2:.6e} {k * 1e-3:.6e}" for k in range(20)]
    path.write_text("time v(q1) v(q2)\n" + "\n".join(rows) + "\n")
    time, traces = falling.read_traces(path, falling.runs([0.0966]))
    assert time[-1] == pytest.approx(19.0)
    assert traces[2][-1] == pytest.approx(0.019)


@pytest.mark.parametrize("name", ["garbled.txt", "other_columns.txt", "missing.txt"])
def test_garbled_or_missing_waveform_fails(name):
    with pytest.raises(falling.FallingError):
        falling.read_traces(CASES / name, falling.runs([0.0966]))


# SLEWS FROM THE CATALOG
def test_missing_max_transition_table_fails(monkeypatch):
    monkeypatch.delattr(catalog, "CLK_MAX_TRANSITION", raising=False)
    with pytest.raises(falling.FallingError, match="CLK_MAX_TRANSITION"):
        falling.slews()


@pytest.mark.parametrize("table", [{}, {"brenka_dfsp_1": None}, {"brenka_dfsp_1": 0.0}, {"brenka_dfsp_1": 0.01}])
def test_missing_or_unusable_max_transition_fails(monkeypatch, table):
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", table, raising=False)
    with pytest.raises(falling.FallingError):
        falling.slews()


def test_slews_stop_at_the_max_transition(monkeypatch):
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", {"brenka_dfsp_1": 0.3294}, raising=False)
    assert falling.slews() == [0.0186, 0.0966, 0.174, 0.3294]


def test_max_transition_between_table_slews_is_run_as_well(monkeypatch):
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", {"brenka_dfsp_1": 1.0}, raising=False)
    assert falling.slews() == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.0]


def test_every_slew_needs_no_catalog_value(monkeypatch):
    monkeypatch.delattr(catalog, "CLK_MAX_TRANSITION", raising=False)
    assert falling.slews(every=True) == list(setup.SLEWS_NS)


def test_bench_without_max_transition_exits_before_simulating(monkeypatch, capsys):
    monkeypatch.delattr(catalog, "CLK_MAX_TRANSITION", raising=False)
    monkeypatch.setattr(falling, "run_ngspice", lambda *args: pytest.fail("ngspice was started"))
    assert falling.main([]) == 1
    assert "q_disturbed_runs" not in capsys.readouterr().out


# DECK
def test_deck_holds_one_copy_per_slew_and_value(times):
    run_list = falling.runs(SLEWS)
    text = falling.deck("header.spice", "cells.spice", ["CLK", "D", "Q", "VDD", "VSS"], run_list, times)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == ["x1", "x2", "x3", "x4"]
    assert "x4 clk4 d4 q4 vdd4 0 brenka_dfsp_1" in text
    assert "wrdata falling.txt v(q1) v(q2) v(q3) v(q4)" in text


def test_deck_refuses_a_cell_with_other_ports(times):
    with pytest.raises(falling.FallingError, match="ports"):
        falling.deck("header.spice", "cells.spice", ["CLK", "D", "Q", "QN", "VDD", "VSS"], falling.runs(SLEWS), times)


def test_bench_on_the_stand_in_netlist(monkeypatch, tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    corner = setup.Corner("tt", "tt", VDD, 25.0)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(setup.model_lines(corner)) + f"\n.option method=gear reltol=1e-4 trtol=1\n"
                      f".temp 25\n.param vdd={VDD}\n")
    (tmp_path / ".spiceinit").write_text(setup.spiceinit())
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", {"brenka_dfsp_1": 0.0966}, raising=False)
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "brenka_dfsp_1.cdl"),
                        "SPICE_USERINIT_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    assert falling.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "q_disturbed_runs = 0" in lines
    assert "capture_failures = 0" in lines
    assert sum(line.startswith("slew ") for line in lines) == 4


# OTHER FLIP-FLOPS
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DFRBP_PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_deck_ties_the_reset_and_loads_q_n_of_another_flip_flop(times):
    text = falling.deck("header.spice", "cells.spice", DFRBP_PORTS, falling.runs(SLEWS), times, "sg13g2_dfrbp_1")
    assert "x2 q2 q_n2 clk2 d2 vdd2 vdd2 0 sg13g2_dfrbp_1" in text
    assert "cq2 q2 0 0.001p" in text and "cq_n2 q_n2 0 0.001p" in text
    assert "wrdata falling.txt v(q1) v(q2) v(q3) v(q4)" in text


def test_deck_refuses_a_netlist_without_the_held_input(times):
    with pytest.raises(falling.FallingError, match="ports"):
        falling.deck("header.spice", "cells.spice", ["Q", "Q_N", "CLK", "D", "VDD", "VSS"], falling.runs(SLEWS),
                     times, "sg13g2_dfrbp_1")


def test_flip_flop_with_an_input_that_has_no_level_fails(monkeypatch, times):
    entry = catalog.KIT_CELLS["sg13g2_dfrbp_1"]
    monkeypatch.setitem(catalog.KIT_CELLS, "sg13g2_dfrbp_1", dataclasses.replace(entry, held=()))
    with pytest.raises(flops.FlopError, match="RESET_B"):
        falling.deck("header.spice", "cells.spice", DFRBP_PORTS, falling.runs(SLEWS), times, "sg13g2_dfrbp_1")


@pytest.mark.parametrize("cell", ["brenka_inv_1", "brenka_dfsp_2"])
def test_cell_that_is_no_flip_flop_of_the_catalog_fails(times, cell):
    with pytest.raises(flops.FlopError):
        falling.deck("header.spice", "cells.spice", ["A", "Y", "VDD", "VSS"], falling.runs(SLEWS), times, cell)


def test_slews_stop_at_the_max_transition_of_the_cell(monkeypatch):
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", {"brenka_dfsp_1": 2.5074, "sg13g2_dfrbp_1": 0.174},
                        raising=False)
    assert falling.slews(cell="sg13g2_dfrbp_1") == [0.0186, 0.0966, 0.174]
    with pytest.raises(falling.FallingError, match="sg13g2_dfrbpq_1"):
        falling.slews(cell="sg13g2_dfrbpq_1")


def test_bench_on_the_kit_schematic_of_another_flip_flop(monkeypatch, tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    monkeypatch.setattr(catalog, "CLK_MAX_TRANSITION", {"sg13g2_dfrbp_1": 0.0186}, raising=False)
    netlist_path = tech.kit_root() / KIT_CDL
    assert falling.main(["--cell", "sg13g2_dfrbp_1", "--netlist", str(netlist_path), "--corner", "tt",
                         "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "q_disturbed_runs = 0" in lines and "capture_failures = 0" in lines
    assert sum(line.startswith("slew 0.0186 ns, Q held ") for line in lines) == 2
    assert "x1 q1 q_n1 clk1 d1 vdd1 vdd1 0 sg13g2_dfrbp_1" in (tmp_path / "falling.sp").read_text()
    assert "XMN13 net11 RESET_B VSS VSS" in (tmp_path / "falling_cells.spice").read_text()
