import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brenka import catalog, tech
from brenka.char import setup
from brenka.study import flops, stopped

CASES = Path(__file__).parent / "cases" / "stopped"
REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "schematics" / "brenka_dfsp_1.cdl"
STAND_IN = Path(__file__).parent / "cases" / "falling" / "brenka_dfsp_1.cdl"
VDD = 1.2
NAMES = ("ld", "ldn", "fd", "fdn")
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]


@pytest.fixture
def times():
    return stopped.schedule(VDD)


def case(clock, stored, copy=1):
    return {"copy": copy, "clock": clock, "stored": stored}


def held(run):
    """Rail of each storage node once the clock has stopped: the leader follows D while CLK is low."""
    leader = run["stored"] if run["clock"] == "high" else 1 - run["stored"]
    return {"ld": leader, "ldn": 1 - leader, "fd": run["stored"], "fdn": 1 - run["stored"]}


def waves(times, run, ends=None, starts=None):
    """Each level sits at its rail, or its given start, until after the settling moment and ramps to its end."""
    ends, starts = dict(ends or {}), dict(starts or {})
    time = np.array([0.0, times["settled"], times["settled"] + 1.0, times["end"]])
    rails = {"Q": run["stored"], **held(run)}
    found = {}
    for name, rail in rails.items():
        start = starts.get(name, rail * VDD)
        found[name] = np.array([start, start, start, ends.get(name, start)])
    return time, found


def toward_other_rail(rail, share):
    return rail * VDD + (-share if rail else share) * VDD


def judge(times, run, **changes):
    time, levels = waves(times, run, **changes)
    return stopped.judge(time, levels, run, times, VDD, "Q", NAMES)


STATES = [("high", 0), ("high", 1), ("low", 0), ("low", 1)]


# Q AFTER THE HOLD
@pytest.mark.parametrize("clock, stored", STATES)
def test_q_ending_just_inside_ten_percent_is_held(times, clock, stored):
    verdict = judge(times, case(clock, stored), ends={"Q": toward_other_rail(stored, 0.099)})
    assert not verdict["lost"]
    assert verdict["worst"]["name"] == "Q"
    assert verdict["worst"]["moved"] == pytest.approx(0.099, abs=1e-9)


@pytest.mark.parametrize("clock, stored", STATES)
def test_q_ending_just_outside_ten_percent_is_lost(times, clock, stored):
    verdict = judge(times, case(clock, stored), ends={"Q": toward_other_rail(stored, 0.101)})
    assert verdict["lost"]
    assert verdict["worst"]["name"] == "Q"


@pytest.mark.parametrize("clock, stored", STATES)
def test_q_that_never_held_the_stored_value_is_lost(times, clock, stored):
    level = toward_other_rail(stored, 0.2)
    verdict = judge(times, case(clock, stored), starts={"Q": level}, ends={"Q": stored * VDD})
    assert verdict["lost"]
    assert not verdict["worst"]["railed"]


# STORAGE NODES AFTER THE HOLD
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("clock, stored", STATES)
def test_node_ending_just_inside_ten_percent_of_its_rail_is_held(times, clock, stored, name):
    run = case(clock, stored)
    verdict = judge(times, run, ends={name: toward_other_rail(held(run)[name], 0.099)})
    assert not verdict["lost"]
    assert verdict["worst"]["name"] == name


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("clock, stored", STATES)
def test_node_ending_just_outside_ten_percent_of_its_rail_is_lost(times, clock, stored, name):
    run = case(clock, stored)
    verdict = judge(times, run, ends={name: toward_other_rail(held(run)[name], 0.101)})
    assert verdict["lost"]
    assert verdict["worst"]["name"] == name
    assert verdict["worst"]["rail"] == held(run)[name] * VDD


@pytest.mark.parametrize("start", [0.5 * VDD, 0.85 * VDD, 0.15 * VDD, 0.89 * VDD, 0.11 * VDD])
def test_node_away_from_both_rails_after_the_clock_stops_is_lost(times, start):
    verdict = judge(times, case("high", 1), starts={"fd": start}, ends={"fd": VDD if start > VDD / 2 else 0.0})
    assert verdict["lost"]
    assert [row["name"] for row in verdict["rows"] if not row["railed"]] == ["fd"]


@pytest.mark.parametrize("start, rail", [(0.91 * VDD, VDD), (0.09 * VDD, 0.0), (1.09 * VDD, VDD), (1.25 * VDD, VDD),
                                         (-0.25 * VDD, 0.0)])
def test_node_just_inside_ten_percent_of_a_rail_after_the_clock_stops_takes_that_rail(times, start, rail):
    verdict = judge(times, case("low", 0), starts={"ldn": start}, ends={"ldn": rail})
    row = next(row for row in verdict["rows"] if row["name"] == "ldn")
    assert row["railed"] and row["rail"] == rail
    assert not verdict["lost"]


@pytest.mark.parametrize("moves", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_level_of_a_case_in_either_order(times, moves):
    run = case("low", 1)
    verdict = judge(times, run, ends={"ld": toward_other_rail(held(run)["ld"], moves[0]),
                                      "fdn": toward_other_rail(held(run)["fdn"], moves[1])})
    assert verdict["worst"]["name"] == ("fdn" if moves[1] > moves[0] else "ld")
    assert verdict["worst"]["moved"] == pytest.approx(0.08, abs=1e-9)


@pytest.mark.parametrize("order", [(True, False, True, False), (False, True, False, True), (False, False, True, True)])
def test_lost_levels_count_runs_in_any_order(times, order):
    verdicts = []
    for lost, (clock, stored) in zip(order, STATES):
        run = case(clock, stored)
        share = 0.3 if lost else 0.02
        verdicts.append(judge(times, run, ends={"fd": toward_other_rail(stored, share)}))
    lines = stopped.report(verdicts)
    assert lines[-1] == "lost_levels = 2"
    assert [line.endswith("level lost") for line in lines[:-1]] == list(order)


def test_report_gives_each_final_level(times):
    run = case("high", 1)
    lines = stopped.report([judge(times, run, ends={"ld": 1.1})])
    assert lines[0].startswith("CLK stopped high, stored 1, D 0: Q 1.2000 to 1.2000 V, ld 1.2000 to 1.1000 V")
    assert "worst ld ends 8.33% of vdd from 1.2 V, held" in lines[0]
    assert lines[1] == "lost_levels = 0"


def test_missing_wave_of_a_storage_node_fails(times):
    time, levels = waves(times, case("high", 0))
    del levels["fdn"]
    with pytest.raises(stopped.StoppedError, match="fdn"):
        stopped.judge(time, levels, case("high", 0), times, VDD, "Q", NAMES)


def test_waves_that_end_before_the_hold_is_over_fail(times):
    time, levels = waves(times, case("low", 0))
    time = time.copy()
    time[-1] = times["end"] - 10.0
    with pytest.raises(stopped.StoppedError, match="end"):
        stopped.judge(time, levels, case("low", 0), times, VDD, "Q", NAMES)


def test_last_point_a_few_ps_short_of_the_stop_stands_for_it(times):
    time, levels = waves(times, case("low", 0))
    time = time.copy()
    time[-1] = times["end"] - 0.003
    assert not stopped.judge(time, levels, case("low", 0), times, VDD, "Q", NAMES)["lost"]


# NGSPICE OUTPUT
def pins():
    return flops.pins("brenka_dfsp_1")


def test_waves_are_read_by_case(tmp_path):
    names = ["time"] + [column for run in stopped.cases() for column in stopped.probes(run, pins(), NAMES).values()]
    rows = [" ".join(f"{k * 1e-9 if index == 0 else 0.01 * index:.6e}" for index in range(len(names)))
            for k in range(12)]
    path = tmp_path / "stopped.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    time, found = stopped.read_waves(path, pins(), NAMES, stopped.cases())
    assert time[-1] == pytest.approx(11.0)
    assert found[2]["ld"][0] == pytest.approx(0.01 * names.index("v(x2.ld)"))
    assert found[4]["Q"][0] == pytest.approx(0.01 * names.index("v(q4)"))


@pytest.mark.parametrize("name", ["garbled.txt", "other_columns.txt", "short.txt", "missing.txt"])
def test_garbled_or_missing_waves_fail(name):
    with pytest.raises(stopped.StoppedError):
        stopped.read_waves(CASES / name, pins(), NAMES, stopped.cases())


def test_ngspice_log_with_an_aborted_transient_fails():
    with pytest.raises(flops.FlopError, match="Timestep too small"):
        flops.check_log((CASES / "ngspice_error.txt").read_text(), 0)


def test_ngspice_exit_code_fails_a_clean_log():
    flops.check_log("Initial Transient Solution\n", 0)
    with pytest.raises(flops.FlopError, match="exit code 1"):
        flops.check_log("Initial Transient Solution\n", 1)


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    def failing(folder, text):
        flops.check_log((CASES / "ngspice_error.txt").read_text(), 0)

    monkeypatch.setattr(stopped, "run_ngspice", failing)
    assert stopped.main(["--netlist", str(SCHEMATIC), "--corner", "tt", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "Timestep too small" in captured.err
    assert "lost_levels" not in captured.out


# STORAGE NODES FROM THE CATALOG
def test_catalog_names_the_storage_nodes_of_brenka_dfsp_1():
    assert stopped.storage_nodes("brenka_dfsp_1", flops.subckt(SCHEMATIC, "brenka_dfsp_1")["nets"]) == NAMES


def test_missing_storage_node_table_fails(monkeypatch):
    monkeypatch.delattr(catalog, "STORAGE_NODES", raising=False)
    with pytest.raises(stopped.StoppedError, match="STORAGE_NODES"):
        stopped.storage_nodes("brenka_dfsp_1")


@pytest.mark.parametrize("table", [{}, {"brenka_dfsp_1": ()}, {"brenka_dfsp_1": ["ld", "fd"]},
                                   {"brenka_dfsp_1": ("ld", "")}, {"brenka_dfsp_1": ("ld", "LD")}])
def test_missing_or_garbled_storage_nodes_fail(monkeypatch, table):
    monkeypatch.setattr(catalog, "STORAGE_NODES", table, raising=False)
    with pytest.raises(stopped.StoppedError):
        stopped.storage_nodes("brenka_dfsp_1")


def test_storage_node_the_netlist_lacks_fails():
    nets = flops.subckt(CASES / "missing_node.sp", "brenka_dfsp_1")["nets"]
    with pytest.raises(stopped.StoppedError, match="fdn"):
        stopped.storage_nodes("brenka_dfsp_1", nets)


def test_flip_flop_without_storage_nodes_fails_before_simulating(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(stopped, "run_ngspice", lambda *args: pytest.fail("ngspice was started"))
    kit = tech.kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    assert stopped.main(["--cell", "sg13g2_dfrbp_1", "--netlist", str(kit), "--corner", "tt",
                         "--out", str(tmp_path)]) == 1
    assert "no storage nodes of sg13g2_dfrbp_1" in capsys.readouterr().err


def test_cell_that_is_no_flip_flop_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(stopped, "run_ngspice", lambda *args: pytest.fail("ngspice was started"))
    assert stopped.main(["--cell", "brenka_inv_1", "--netlist", str(SCHEMATIC), "--corner", "tt",
                         "--out", str(tmp_path)]) == 1


def test_bench_outside_signoff_needs_a_corner_of_the_clocking_file(tmp_path):
    with pytest.raises(flops.FlopError, match="nokit"):
        flops.standalone("nokit", tmp_path)


def test_bench_under_signoff_without_its_variables_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert stopped.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# NETLIST
def test_cdl_devices_become_instances_of_the_kit_devices():
    found = flops.subckt(SCHEMATIC, "brenka_dfsp_1")
    assert found["ports"] == tuple(PORTS)
    assert found["converted"]
    assert "XMNP1 fd CLK ld VSS sg13_lv_nmos" in found["text"]
    assert {"ld", "ldn", "fd", "fdn", "dn", "pu1"} <= set(found["nets"])
    assert "q" not in found["nets"]


def test_netlist_of_instances_is_included_as_it_is(tmp_path):
    path, found = flops.spice_netlist(STAND_IN, "brenka_dfsp_1", tmp_path, "copy.spice")
    assert path == str(STAND_IN.resolve())
    assert not found["converted"]
    assert not (tmp_path / "copy.spice").exists()


@pytest.mark.parametrize("name, message", [("no_ends.sp", ".ends"), ("unknown_element.sp", "VX"),
                                           ("missing.sp", "does not exist")])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(flops.FlopError, match=re.escape(message)):
        flops.subckt(CASES / name, "brenka_dfsp_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(flops.FlopError, match="no .subckt brenka_dfsp_2"):
        flops.subckt(SCHEMATIC, "brenka_dfsp_2")


# DECK
def pwl(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = []
    for moment, level in zip(words[::2], words[1::2]):
        points.append((float(moment.rstrip("n")), {"0": 0, "'vdd'": 1}[level]))
    return points


def test_deck_holds_the_four_cases_with_d_opposite_and_the_clock_stopped_1_ms(times):
    run_list = stopped.cases()
    text = stopped.deck("header.spice", "cells.spice", PORTS, pins(), NAMES, run_list, times)
    stop = float(re.search(r"^tran \S+ (\S+)n 0 (\S+)n$", text, re.M).group(1))
    largest = float(re.search(r"^tran \S+ \S+n 0 (\S+)n$", text, re.M).group(1))
    assert largest >= 1000.0
    assert "set num_threads=1" in text
    assert sorted((run["clock"], run["stored"]) for run in run_list) == sorted(STATES)
    for run in run_list:
        k = run["copy"]
        clock, data = pwl(text, f"vclk{k}"), pwl(text, f"vd{k}")
        rising = next(moment for moment, level in clock if level == 1)
        assert clock[-1][1] == (1 if run["clock"] == "high" else 0)
        assert data[0][1] == run["stored"] and data[-1][1] == 1 - run["stored"]
        assert all(level == run["stored"] for moment, level in data if moment <= rising + times["settle"])
        last_edge = max(clock[-1][0], data[-1][0])
        assert stop - last_edge >= stopped.HOLD_NS
        assert stop - last_edge <= 1.001 * stopped.HOLD_NS
        assert f"x{k} clk{k} d{k} q{k} vdd{k} 0 brenka_dfsp_1" in text
    assert "wrdata stopped.txt v(q1) v(x1.ld) v(x1.ldn) v(x1.fd) v(x1.fdn) v(q2)" in text


def test_deck_ties_held_inputs_and_loads_every_output(monkeypatch, times):
    monkeypatch.setattr(catalog, "STORAGE_NODES", {"sg13g2_dfrbp_1": ("net6", "net5")}, raising=False)
    pin_set = flops.pins("sg13g2_dfrbp_1")
    text = stopped.deck("header.spice", "cells.spice", ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], pin_set,
                        stopped.storage_nodes("sg13g2_dfrbp_1"), stopped.cases(), times)
    assert "x3 q3 q_n3 clk3 d3 vdd3 vdd3 0 sg13g2_dfrbp_1" in text
    assert "cq_n3 q_n3 0 0.001p" in text
    assert "v(x3.net6) v(x3.net5)" in text


def test_deck_refuses_a_netlist_with_other_ports(times):
    with pytest.raises(stopped.StoppedError, match="ports"):
        stopped.deck("header.spice", "cells.spice", ["CLK", "D", "Q", "QN", "VDD", "VSS"], pins(), NAMES,
                     stopped.cases(), times)


def test_hold_is_longest_at_the_lowest_supply():
    assert stopped.schedule(0.7)["settled"] > stopped.schedule(1.2)["settled"]
    assert stopped.schedule(1.2)["end"] - stopped.schedule(1.2)["fall"] > stopped.HOLD_NS


# RUNS ON THE SCHEMATIC
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def test_bench_on_the_schematic(monkeypatch, tmp_path, capsys):
    need_ngspice()
    corner = setup.Corner("tt", "tt", VDD, 25.0)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(setup.model_lines(corner)) + f"\n.option method=gear reltol=1e-4 trtol=1\n"
                      f".temp 25\n.param vdd={VDD}\n")
    (tmp_path / ".spiceinit").write_text(setup.spiceinit())
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SCHEMATIC),
                        "SPICE_USERINIT_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    assert stopped.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if line.startswith("CLK stopped")]
    assert len(rows) == 4
    assert all(re.search(r": Q (0\.0000 to 0\.0000|1\.2000 to 1\.2000) V", row) for row in rows)
    # D moving while CLK is high lifts the leader's high node (ld or ldn) more than 10% above VDD through the
    # gates of its coupling devices; that node holds the 1 level, and every level ends within 10% at tt.
    assert "lost_levels = 0" in lines
    assert not any("not at a rail after the last edge" in row for row in rows)


def operating_point(folder, corner_name):
    """The hand-written .op deck of tests/cases/stopped at a corner of the clocking file."""
    corners, spice = setup.configuration(REPO / "signoff" / "clocking.toml")
    corner = next(corner for corner in corners if corner.name == corner_name)
    folder.mkdir()
    shutil.copy(CASES / "hold_op.sp", folder)
    (folder / "header.spice").write_text("\n".join(setup.model_lines(corner)) + f"\n.option {spice['options']}\n"
                                         f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    (folder / "cells.spice").write_text(re.sub(r"^M", "XM", SCHEMATIC.read_text(), flags=re.M))
    (folder / ".spiceinit").write_text(setup.spiceinit())
    result = subprocess.run(["ngspice", "-b", "hold_op.sp"], cwd=folder, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in (result.stdout + result.stderr).lower()
    found = dict(re.findall(r"^(v\(\S+\)) = (\S+)$", result.stdout, re.M))
    return corner.vdd, {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("corner, clock, name, probe", [("ss", "low", "Q", "v(q1)"),
                                                       ("ff_cold", "high", "ld", "v(x2.ld)")])
def test_final_level_agrees_with_an_operating_point(tmp_path, corner, clock, name, probe):
    need_ngspice()
    verdicts, _ = stopped.hold(SCHEMATIC, corner, tmp_path / "bench")
    verdict = next(verdict for verdict in verdicts if verdict["clock"] == clock and verdict["stored"] == 1)
    final = next(row["end"] for row in verdict["rows"] if row["name"] == name)
    vdd, levels = operating_point(tmp_path / "op", corner)
    assert abs(final - levels[probe]) <= 0.01 * vdd
