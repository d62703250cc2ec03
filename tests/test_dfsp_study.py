import numpy as np
import pytest

from benches.dfsp_study import study

CASES = "tests/cases/dfsp_study"


@pytest.fixture(scope="module")
def schematic(repo):
    return (repo / "schematics/brenka_dfsp_1.cdl").read_text()


# NETLIST
def test_schematic_becomes_kit_instances(schematic):
    text = study.spice_netlist(schematic)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 24
    assert sum("sg13_lv_nmos" in line for line in devices) == 10
    assert all(line.startswith("XM") for line in devices)


@pytest.mark.parametrize("case", ["missing_ends.cdl", "hv_device.cdl"])
def test_broken_netlist_fails(repo, case):
    with pytest.raises(study.StudyError):
        study.spice_netlist((repo / CASES / case).read_text())


def test_missing_device_fails(schematic):
    text = "\n".join(line for line in schematic.splitlines() if not line.startswith("MPK2 "))
    with pytest.raises(study.StudyError, match="23 devices"):
        study.spice_netlist(text)


def test_port_order_fails(schematic):
    with pytest.raises(study.StudyError, match="ports"):
        study.spice_netlist(schematic.replace("brenka_dfsp_1 CLK D Q", "brenka_dfsp_1 D CLK Q"))


def test_garbled_line_fails(schematic):
    with pytest.raises(study.StudyError, match="unexpected"):
        study.spice_netlist(schematic.replace(".ENDS", "R1 Q VSS 1k\n.ENDS"))


# WHAT-IF PATCHES
def test_patch_changes_width_and_gate(schematic):
    text = study.patch(schematic, {"MNQ": 0.885}, {"MPK1": "CLK"})
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("M")}
    assert "w=0.885u" in lines["MNQ"]
    assert lines["MPK1"][2] == "CLK"
    assert lines["MPK2"][2] == "VSS"


@pytest.mark.parametrize("sizes", [{"MNQ": 0.89}, {"MNQ": 0.295}, {"MPQ": 1.14}, {"MNQ": 0.4425}])
def test_patch_refuses_width_outside_row(schematic, sizes):
    with pytest.raises(study.StudyError, match="width"):
        study.patch(schematic, sizes)


def test_patch_takes_row_limits(schematic):
    text = study.patch(schematic, {"MNQ": 0.885, "MPQ": 1.135, "MNI": 0.30})
    assert "w=1.135u" in text and "w=0.3u" in text


def test_patch_refuses_unknown_names(schematic):
    with pytest.raises(study.StudyError, match="no device"):
        study.patch(schematic, {"MNX": 0.3})
    with pytest.raises(study.StudyError, match="no net"):
        study.patch(schematic, None, {"MPK1": "nokit"})


# LEVELS
@pytest.mark.parametrize("vdd", [1.2, 0.7])
def test_q_just_past_band_fails_both_ways(vdd):
    step = 0.001 * vdd
    assert study.settled(0.9 * vdd + step, True, vdd)
    assert not study.settled(0.9 * vdd - step, True, vdd)
    assert study.settled(0.1 * vdd - step, False, vdd)
    assert not study.settled(0.1 * vdd + step, False, vdd)


def test_slowest_takes_largest_in_either_order():
    assert study.slowest([0.2, 0.3]) == 0.3
    assert study.slowest([0.3, 0.2]) == 0.3
    assert study.slowest([0.3, None]) is None
    with pytest.raises(study.StudyError):
        study.slowest([])


# SETUP SEARCH
def test_boundary_brackets_the_setup_point():
    assert study.boundary([(0.1, False), (0.3, True), (0.2, False), (0.4, True)]) == (0.2, 0.3)
    assert study.boundary([(0.4, True), (0.2, False), (0.3, True), (0.1, False)]) == (0.2, 0.3)


def test_boundary_takes_largest_failure_when_not_monotonic():
    assert study.boundary([(0.1, False), (0.2, True), (0.3, False), (0.4, True)]) == (0.3, 0.4)


@pytest.mark.parametrize("results", [[(0.1, True), (0.2, True)], [(0.1, False), (0.2, False)],
                                     [(0.1, True), (0.2, False)]])
def test_boundary_not_bracketed_fails(results):
    with pytest.raises(study.StudyError, match="not bracketed"):
        study.boundary(results)


# NGSPICE OUTPUT
def test_waves_are_read(repo):
    waves = study.read_waves(repo / CASES / "waves.txt", 1)
    assert waves["time"][-1] == pytest.approx(4.0)
    delay = study.clk_to_q(waves["time"], waves["v(clk1)"], waves["v(q1)"], 1.2, 1.1, True, 2.0)
    assert delay == pytest.approx(0.3)


@pytest.mark.parametrize("case", ["garbled_waves.txt", "truncated_waves.txt", "absent_waves.txt"])
def test_bad_waves_fail(repo, case):
    with pytest.raises(study.StudyError):
        study.read_waves(repo / CASES / case, 1)


def test_waves_of_other_copies_fail(repo):
    with pytest.raises(study.StudyError):
        study.read_waves(repo / CASES / "waves.txt", 2)


# JUDGEMENT
def trace(points, end=10.0):
    time = np.linspace(0.0, end, 1001)
    return time, np.interp(time, [p[0] for p in points], [p[1] for p in points])


@pytest.mark.parametrize("stored", [True, False])
@pytest.mark.parametrize("share, disturbed", [(0.09, False), (0.11, True)])
def test_falling_excursion_either_stored_value(stored, share, disturbed):
    vdd = 1.2
    rail = vdd if stored else 0.0
    bump = -share * vdd if stored else share * vdd
    time, q = trace([(0, rail), (3, rail), (3.5, rail + bump), (4, rail), (6, rail), (6.5, vdd - rail), (10, vdd - rail)])
    row = study.judge_falling(time, q, {"fall": 2.0, "rise": 6.0, "judge": 9.0}, stored, vdd)
    assert row["held_before"] and row["captured"]
    assert row["disturbed"] is disturbed
    assert row["excursion"] == pytest.approx(share, abs=0.002)


def test_falling_capture_just_outside_band():
    vdd = 0.7
    time, q = trace([(0, vdd), (6, vdd), (6.5, 0.101 * vdd), (10, 0.101 * vdd)])
    row = study.judge_falling(time, q, {"fall": 2.0, "rise": 6.0, "judge": 9.0}, True, vdd)
    assert not row["captured"]


def test_sequence_flags_a_capture_that_does_not_move():
    vdd = 1.2
    time, clk = trace([(0, 0), (1, 0), (1.2, vdd), (4, vdd), (4.2, 0), (7, 0), (7.2, vdd), (10, vdd)])
    _, q = trace([(0, 0), (10, 0)])
    checks = [study.Check("capture of 1 after 0", True, 4.0, 1.1), study.Check("hold of 0", False, 6.0),
              study.Check("capture of 0 after 1", False, 9.5, 7.1)]
    result = study.judge_sequence(time, clk, q, checks, vdd, 2.0)
    assert not result["passed"]
    assert [row["ok"] for row in result["checks"]] == [False, True, False]
    assert result["clk_to_q_rise_ns"] is None and result["clk_to_q_fall_ns"] is None


def test_sequence_reports_slowest_capture_each_way():
    vdd = 1.2
    time, clk = trace([(0, 0), (1, 0), (1.2, vdd), (4, vdd), (4.2, 0), (7, 0), (7.2, vdd), (10, vdd)])
    _, q = trace([(0, 0), (1.3, 0), (1.5, vdd), (7.4, vdd), (7.6, 0), (10, 0)])
    checks = [study.Check("capture of 1 after 0", True, 4.0, 1.1), study.Check("capture of 0 after 1", False, 9.5, 7.1)]
    result = study.judge_sequence(time, clk, q, checks, vdd, 2.0)
    assert result["passed"]
    assert result["clk_to_q_rise_ns"] == pytest.approx(0.3, abs=0.01)
    assert result["clk_to_q_fall_ns"] == pytest.approx(0.4, abs=0.01)


# PLANS
def test_sequence_holds_d_opposite_to_q():
    vdd, ramp = 1.2, study.ramp_ns(study.MAIN_SLEW_NS)
    clk, data, checks, stop = study.sequence_plan(vdd, 2.0, ramp)
    times, levels = zip(*data.points)
    holds = [check for check in checks if check.label.startswith("hold")]
    assert len(holds) == 4
    for check in holds:
        assert np.interp(check.at, times, levels) == (0.0 if check.high else vdd)
    captures = [check for check in checks if check.edge is not None]
    assert [check.high for check in captures] == [True, False, True, False]
    assert stop > checks[-1].at


def test_wave_refuses_overlapping_edges():
    wave = study.Wave(0.0, 0.2)
    wave.to(1.2, 1.0)
    with pytest.raises(study.StudyError):
        wave.to(0.0, 1.1)


# COMMAND LINE
@pytest.fixture
def at_repo(repo, monkeypatch):
    monkeypatch.chdir(repo)


def test_missing_netlist_fails(tmp_path, at_repo):
    assert study.main(["sequence", "--netlist", str(tmp_path / "absent.cdl"), "--out", str(tmp_path)]) == 1


def test_unknown_corner_fails(tmp_path, at_repo):
    assert study.main(["sequence", "--corner", "nokit", "--out", str(tmp_path)]) == 1


def test_bad_size_option_fails(tmp_path, at_repo):
    assert study.main(["sequence", "--size", "MNQ=wide", "--out", str(tmp_path)]) == 1


def test_added_corner_is_read():
    corner = study.extra_corner("sf_hot=sf,1.08,125")
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("sf_hot", "sf", 1.08, 125.0)


@pytest.mark.parametrize("item", ["sf_hot", "sf_hot=sf,1.08", "sf_hot=nokit,1.08,125", "sf_hot=sf,2.0,125",
                                  "=sf,1.08,125", "sf_hot=sf,low,125"])
def test_bad_added_corner_fails(item):
    with pytest.raises(study.StudyError):
        study.extra_corner(item)


def test_part_that_cannot_finish_counts_as_failure(monkeypatch, tmp_path):
    def broken(corner, options, netlist, folder):
        raise study.StudyError("ngspice wrote no waveforms")

    monkeypatch.setitem(study.RUNNERS, "falling", broken)
    corner = study.extra_corner("sf_hot=sf,1.08,125")
    result = study.run_job(("falling", corner, "", "", str(tmp_path)))
    assert result == ("falling", "sf_hot", {"error": "ngspice wrote no waveforms"})
    assert study.failures([result]) == 1
    assert "ERROR" in study.report([result], tmp_path)


def test_a_changed_netlist_states_its_device_count(schematic):
    text = "\n".join(line for line in schematic.splitlines() if not line.startswith("MPKL"))
    with pytest.raises(study.StudyError, match="22 devices"):
        study.spice_netlist(text)
    assert "XMPKL" not in study.spice_netlist(text, 22)
    assert study.spice_netlist(schematic).count("XMPKL") == 2
