import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brenka import build
from brenka.char import setup
from brenka.study import upset

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "upset"
VDD = 1.2
LOW_VDD = 0.7
Q = "v(q)"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on the path")


def integral(values, time):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def signoff_extract(config, cell, folder):
    need("signoff")
    result = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(folder / "netlist"),
                             "--out", str(folder / "log")], cwd=REPO, capture_output=True, text=True)
    netlist = folder / "netlist" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract of {cell} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


# STRIKE SOURCE
def test_ngspice_strike_source_carries_the_charge_and_peaks_on_time(tmp_path):
    need("ngspice")
    start = 1.0
    lines = ["* strike sources alone", "vsupply vdd 0 1.2", "vhigh high 0 0", "vlow low 0 0",
             upset.source("ipull", "high", 100.0, start, held=1), upset.source("ipush", "low", 100.0, start, held=0),
             ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.1p 5n 0 0.5p",
             "wrdata source.txt i(vhigh) i(vlow)", "quit", ".endc", ".end"]
    (tmp_path / "source.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "source.txt", skiprows=1, ndmin=2)
    time_ns = table[:, 0] * 1e9
    assert time_ns[-1] == pytest.approx(5.0)

    # The pull on a node at 1 leaves it through its 0 V source, the push on a node at 0 enters it.
    for column, sign in ((1, -1.0), (2, 1.0)):
        current = sign * table[:, column]
        assert np.all(np.abs(current[time_ns < start]) < 1e-9)
        assert integral(current, time_ns) * 1e6 == pytest.approx(100.0, rel=0.005)
        peak = int(np.argmax(current))
        assert time_ns[peak] - start == pytest.approx(upset.peak_ns(), abs=0.002)
        assert current[peak] == pytest.approx(float(upset.current(100.0, upset.peak_ns())), rel=0.01)


@pytest.mark.parametrize("charge", [1.0, 100.0, 500.0])
def test_current_formula_integrates_to_the_charge_and_peaks_at_peak_ns(charge):
    time_ns = np.linspace(0.0, 5.0, 500001)
    current = upset.current(charge, time_ns)
    assert integral(current, time_ns) * 1e6 == pytest.approx(charge, rel=1e-4)
    assert time_ns[np.argmax(current)] == pytest.approx(upset.peak_ns(), abs=2e-5)
    assert float(upset.current(charge, -0.5)) == 0.0


# NETLIST
def test_diffusion_types_come_from_drains_and_sources_of_m_and_x_lines():
    cell = upset.read_cell(CASES / "reading.sp", "brenka_dfsp_1")
    assert cell.ports == ("CLK", "D", "Q", "VDD", "VSS")
    assert cell.nets == ("both", "gate", "nonly", "ponly")
    assert cell.diffusion == {"nonly": {"n"}, "ponly": {"p"}, "both": {"n", "p"}, "D": {"n"}, "Q": {"n", "p"},
                              "VDD": {"p"}, "VSS": {"n"}}


@pytest.mark.parametrize("name, cell, message", [
    ("missing.sp", "brenka_dfsp_1", "does not exist"),
    ("no_subckt.sp", "brenka_dfsp_1", "no .subckt brenka_dfsp_1"),
    ("reading.sp", "brenka_buf_1", "no .subckt brenka_buf_1"),
    ("no_ends.sp", "brenka_dfsp_1", "no .ends"),
    ("three_terminals.sp", "brenka_dfsp_1", "MP1 has 3 terminals"),
    ("unknown_element.sp", "brenka_dfsp_1", "holds D1"),
    ("unused_port.sp", "brenka_dfsp_1", "ports D of brenka_dfsp_1 reach no device"),
])
def test_unreadable_netlist_fails(name, cell, message):
    with pytest.raises(upset.UpsetError, match=re.escape(message)):
        upset.read_cell(CASES / name, cell)


# SENSITIVE NETS
@pytest.fixture
def reading():
    return upset.read_cell(CASES / "reading.sp", "brenka_dfsp_1")


def levels(default, **others):
    found = {net: default for net in ("Q", "both", "nonly", "ponly")}
    found.update(others)
    return found


def test_net_at_1_is_sensitive_with_nmos_diffusion_and_not_with_pmos_only(reading):
    found = upset.sensitive(levels(VDD), reading, upset.pins("brenka_dfsp_1"), VDD)
    assert found == {"Q": 1, "both": 1, "nonly": 1}


def test_net_at_0_is_sensitive_with_pmos_diffusion_and_not_with_nmos_only(reading):
    found = upset.sensitive(levels(0.0), reading, upset.pins("brenka_dfsp_1"), VDD)
    assert found == {"Q": 0, "both": 0, "ponly": 0}


@pytest.mark.parametrize("level, nonly, ponly", [(0.6001, True, False), (0.5999, False, True)])
def test_level_just_above_or_below_half_the_supply_decides_the_state(reading, level, nonly, ponly):
    found = upset.sensitive(levels(level), reading, upset.pins("brenka_dfsp_1"), VDD)
    assert ("nonly" in found) == nonly
    assert ("ponly" in found) == ponly
    assert found["both"] == (1 if level > VDD / 2 else 0)


def test_clock_data_supplies_and_held_reset_are_never_struck():
    cell = upset.read_cell(CASES / "held_pins.sp", "sg13g2_dfrbp_1")
    pin_set = upset.pins("sg13g2_dfrbp_1")
    assert {"CLK", "D", "RESET_B", "VDD", "VSS"} <= set(cell.diffusion)
    assert pin_set.held == (("RESET_B", 1),)
    assert upset.sensitive_nets(cell, pin_set) == ["Q", "Q_N", "inner"]
    for level in (0.0, VDD):
        found = upset.sensitive({net: level for net in cell.diffusion}, cell, pin_set, VDD)
        assert sorted(found) == ["Q", "Q_N", "inner"]


def test_data_pin_with_diffusion_is_not_struck_but_q_is(reading):
    assert upset.sensitive_nets(reading, upset.pins("brenka_dfsp_1")) == ["Q", "both", "nonly", "ponly"]


def test_net_without_a_level_fails(reading):
    partial = levels(VDD)
    del partial["both"]
    with pytest.raises(upset.UpsetError, match="no level of both"):
        upset.sensitive(partial, reading, upset.pins("brenka_dfsp_1"), VDD)


# VERDICTS
def q_waves(state, before, after, end=None):
    """Q at one level until the capturing edge and at another after it."""
    times = upset.timeline(VDD, state.stopped or None)
    stop = times["stop"] if end is None else end
    edge = times["capture"] + times["ramp"]
    time_ns = np.union1d(np.linspace(0.0, stop, 2001), [moment for moment in (edge - 1e-6, edge) if moment < stop])
    return {"time": time_ns, Q: np.where(time_ns < edge, before, after)}


def level(value, off):
    """A level off by the given share of the supply, toward the other rail."""
    return VDD * (1 - off) if value else VDD * off


STATES = [upset.State(1, 0), upset.State(0, 1), upset.State(1, 1, "low"), upset.State(0, 0, "high")]


@pytest.mark.parametrize("state", STATES, ids=lambda state: state.key)
def test_q_just_inside_the_band_is_no_flip(state):
    waves = q_waves(state, level(state.stored, 0.099), level(state.data, 0.099))
    for phase in upset.struck_phases(state):
        assert not upset.flipped(waves, Q, state, phase, VDD)


@pytest.mark.parametrize("state", STATES, ids=lambda state: state.key)
def test_q_just_outside_the_band_at_the_end_of_the_struck_phase_is_a_flip(state):
    waves = q_waves(state, level(state.stored, 0.101), level(state.data, 0.0))
    for phase in upset.struck_phases(state):
        assert upset.flipped(waves, Q, state, phase, VDD)


@pytest.mark.parametrize("state", STATES, ids=lambda state: state.key)
def test_q_just_outside_the_band_after_the_capturing_edge_is_a_flip(state):
    waves = q_waves(state, level(state.stored, 0.0), level(state.data, 0.101))
    for phase in upset.struck_phases(state):
        assert upset.flipped(waves, Q, state, phase, VDD)


def test_glitch_that_recovers_before_the_end_of_the_phase_is_no_flip():
    state = upset.State(1, 1)
    times = upset.timeline(VDD)
    waves = q_waves(state, VDD, VDD)
    waves[Q] = np.where(np.abs(waves["time"] - times["strike_low"]) < 0.5, 0.0, waves[Q])
    assert upset.right(upset.level_at(waves, Q, times["strike_low"]), 0, VDD)
    assert not upset.flipped(waves, Q, state, "low", VDD)


@pytest.mark.parametrize("check", ["end_high", "after"])
def test_waves_that_end_before_a_check_fail(check):
    state = upset.State(1, 0)
    waves = q_waves(state, VDD, 0.0, end=upset.timeline(VDD)[check] - 0.1)
    with pytest.raises(upset.UpsetError, match="waves end"):
        upset.flipped(waves, Q, state, "high", VDD)


def test_strike_free_run_with_q_wrong_is_reported():
    state = upset.State(1, 0)
    assert upset.reference_problems(q_waves(state, VDD, 0.0), Q, state, VDD) == []
    problems = upset.reference_problems(q_waves(state, VDD, level(0, 0.101)), Q, state, VDD)
    assert len(problems) == 1 and problems[0].endswith("not 0")
    problems = upset.reference_problems(q_waves(state, level(1, 0.101), 0.0), Q, state, VDD)
    assert len(problems) == 2 and all(problem.endswith("not 1") for problem in problems)


@pytest.mark.parametrize("name", ["missing.txt", "waves_garbled.txt", "waves_other_columns.txt", "waves_short.txt"])
def test_missing_or_garbled_waves_fail(name):
    with pytest.raises(upset.UpsetError):
        upset.read_waves(CASES / name, [Q])


def test_deck_that_ngspice_cannot_run_fails(tmp_path):
    need("ngspice")
    with pytest.raises(upset.UpsetError, match="ngspice failed"):
        upset.run_ngspice(tmp_path, "* no ground\nr1 a b 1k\n.control\ntran 1n 10n\n.endc\n.end\n", [Q])


def test_bench_on_a_cell_whose_q_follows_d_is_not_healthy(monkeypatch, tmp_path, capsys):
    need("ngspice")
    monkeypatch.chdir(REPO)
    header = upset.standalone_header(tmp_path, VDD)
    (tmp_path / "run").mkdir()
    for name, value in {"SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": str(CASES / "d_buffer.sp")}.items():
        monkeypatch.setenv(name, value)
    assert upset.main(["--signoff", "--cell", "brenka_dfsp_1", "-j", "4"]) == 1
    output = capsys.readouterr()
    lines = output.out.splitlines()

    # Q0 D1 and Q1 D0 are wrong at the end of both phases, plain, stopped and hot
    assert "reference_failures = 20" in lines, output.out + output.err
    assert sum(line.startswith("# strike-free run Q0 D1") for line in lines) == 10
    assert not any(line.startswith("single_flips") for line in lines)
    assert "no strike is counted" in output.err


# SETTLING AND LEAD
def settle_waves(moments):
    """Columns that sit away from their final level until their moment."""
    time_ns = np.round(np.arange(0.0, 10.0005, 0.001), 6)
    waves = {"time": time_ns}
    for name, moment in moments.items():
        waves[name] = np.where(time_ns < moment, 0.0, VDD)
    return waves


@pytest.mark.parametrize("moments", [{"a": 2.0, "b": 4.0}, {"a": 4.0, "b": 2.0}])
def test_settling_ends_when_the_last_node_enters_the_band(moments):
    waves = settle_waves(moments)
    assert upset.settle_ns(waves, ["a", "b"], 1.0, 9.0, VDD) == pytest.approx(3.0, abs=0.0011)


@pytest.mark.parametrize("share, settled", [(0.049, 1.0), (0.051, 5.0)])
def test_late_excursion_counts_only_outside_the_five_percent_band(share, settled):
    waves = settle_waves({"a": 2.0})
    waves["a"] = np.where(np.abs(waves["time"] - 6.0) < 1e-6, VDD * (1 - share), waves["a"])
    assert upset.settle_ns(waves, ["a"], 1.0, 9.0, VDD) == pytest.approx(settled, abs=0.0011)


def test_settling_outside_the_waves_fails():
    with pytest.raises(upset.UpsetError, match="do not cover"):
        upset.settle_ns(settle_waves({"a": 2.0}), ["a"], 1.0, 11.0, VDD)


@pytest.fixture
def lead():
    times = upset.timeline(VDD)
    found = times["capture"] + times["ramp"] / 2 - times["strike_low"]
    assert found == pytest.approx(4.0 + 0.0155, abs=1e-6)
    return found


def test_lead_just_inside_the_needed_lead_passes(lead):
    assert upset.check_lead(0.1, lead - upset.DECAY_NS - 0.001, VDD) == pytest.approx((lead, lead - 0.001))


def test_lead_just_past_the_needed_lead_fails(lead):
    with pytest.raises(upset.UpsetError, match="less than"):
        upset.check_lead(0.1, lead - upset.DECAY_NS + 0.001, VDD)


@pytest.mark.parametrize("beyond, fails", [(-0.001, False), (0.001, True)])
def test_settling_after_d_past_the_strike_moment_fails(beyond, fails):
    times = upset.timeline(VDD)
    quiet = times["strike_high"] - times["data"] - times["ramp"] / 2
    if fails:
        with pytest.raises(upset.UpsetError, match="later than the strike"):
            upset.check_lead(quiet + beyond, 0.1, VDD)
    else:
        upset.check_lead(quiet + beyond, 0.1, VDD)


# BISECTION AND LEAST CHARGE
@pytest.fixture
def bench(tmp_path):
    return upset.Bench(CASES / "reading.sp", "brenka_dfsp_1", tmp_path / "header.spice", tmp_path, VDD)


def fake_strike(thresholds, calls):
    """Flip exactly at and above each case's threshold charge."""
    def strike(cases, charges, lead=None):
        calls.append(list(charges))
        return [charge >= thresholds[case] for case, charge in zip(cases, charges)]
    return strike


def test_bisection_lands_on_the_flipping_end_within_seven_steps(bench, monkeypatch):
    thresholds = {"low": 37.3, "high": 271.9, "middle": 50.0}
    calls = []
    monkeypatch.setattr(bench, "strike", fake_strike(thresholds, calls))
    found = bench.critical(["low", "high", "middle"], [0.0, 100.0, 0.0], [100.0, 500.0, 100.0])
    assert len(calls) == upset.BISECTION_STEPS
    for value, case, width in zip(found, ["low", "high", "middle"], [100.0, 400.0, 100.0]):
        assert thresholds[case] <= value <= thresholds[case] + width / 2 ** upset.BISECTION_STEPS
    assert found[2] == 50.0


@pytest.mark.parametrize("values", [[30.0, None, 20.0], [20.0, None, 30.0]])
def test_least_charge_picks_the_least_in_either_order(values):
    assert upset.least_charge([{"qcrit": value} for value in values]) == 20.0


@pytest.mark.parametrize("values", [[None, None], []])
def test_least_charge_is_500_when_nothing_flips_at_500(values):
    assert upset.least_charge([{"qcrit": value} for value in values]) == upset.HIGH_CHARGE_FC == 500.0


def test_cases_that_flip_are_bisected_from_their_bracket(bench, monkeypatch):
    thresholds = {"early": 40.0, "late": 300.0, "never": 800.0}
    calls, brackets = [], []
    monkeypatch.setattr(bench, "strike", fake_strike(thresholds, calls))
    bisect = bench.critical

    def critical(cases, low, high):
        brackets.append((cases, low, high))
        return bisect(cases, low, high)

    monkeypatch.setattr(bench, "critical", critical)
    results = upset.critical_charges(bench, ["early", "late", "never"], True)
    assert calls[:2] == [[100.0] * 3, [500.0] * 3]
    assert brackets == [(["early", "late"], [0.0, 100.0], [100.0, 500.0])]
    assert [(result["test"], result["high"]) for result in results] == [(True, True), (False, True), (False, False)]
    assert 40.0 <= results[0]["qcrit"] <= 40.0 + 100.0 / 128
    assert 300.0 <= results[1]["qcrit"] <= 300.0 + 400.0 / 128
    assert results[2]["qcrit"] is None
    assert upset.least_charge(results) == results[0]["qcrit"]


def test_a_case_that_flips_at_100_but_not_at_500_is_bisected_below_100(bench, monkeypatch):
    calls = []

    def strike(cases, charges, lead=None):
        calls.append(list(charges))
        return [40.0 <= charge <= 200.0 for charge in charges]

    monkeypatch.setattr(bench, "strike", strike)
    results = upset.critical_charges(bench, ["window"], True)
    assert (results[0]["test"], results[0]["high"]) == (True, False)
    assert 40.0 <= results[0]["qcrit"] <= 40.0 + 100.0 / 2 ** upset.BISECTION_STEPS
    assert upset.least_charge(results) == results[0]["qcrit"]


def test_without_the_500_fc_pass_only_100_fc_is_struck(bench, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "strike", fake_strike({"early": 40.0, "late": 300.0}, calls))
    results = upset.critical_charges(bench, ["early", "late"], False)
    assert calls == [[100.0, 100.0]]
    assert results == [{"test": True, "qcrit": None, "high": None}, {"test": False, "qcrit": None, "high": None}]


# PAIRS
def test_pair_list_is_read_without_comments_and_blank_lines():
    assert upset.read_pairs(CASES / "pairs.txt") == [("ld", "ldn"), ("fd", "fdn"), ("Q", "fd")]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "does not exist"), ("pairs_empty.txt", "is empty"), ("pairs_comments.txt", "is empty"),
    ("pairs_one_name.txt", ":2:"), ("pairs_three_names.txt", ":1:"), ("pairs_same_name.txt", ":2:"),
])
def test_unusable_pair_list_fails(name, message):
    with pytest.raises(upset.UpsetError, match=message):
        upset.read_pairs(CASES / name)


@pytest.fixture
def references():
    """High phase: Q, both and nonly sensitive. Low phase: Q, both and ponly."""
    high = {"Q": VDD, "both": 0.0, "nonly": VDD, "ponly": VDD}
    low = {"Q": 0.0, "both": VDD, "nonly": 0.0, "ponly": 0.0}
    return {upset.State(0, 1): {"levels": {"high": high, "low": low}},
            upset.State(1, 1, "low"): {"levels": {"low": low}},
            upset.State(1, 1, "low", True): {"levels": {"low": low}}}


def test_every_pair_sensitive_in_the_same_state_and_phase_is_struck(bench, references):
    plain, stopped = upset.State(0, 1), upset.State(1, 1, "low")
    assert bench.cases(references, "all") == [
        (plain, "high", (("Q", 1), ("both", 0))), (plain, "high", (("Q", 1), ("nonly", 1))),
        (plain, "high", (("both", 0), ("nonly", 1))),
        (plain, "low", (("Q", 0), ("both", 1))), (plain, "low", (("Q", 0), ("ponly", 0))),
        (plain, "low", (("both", 1), ("ponly", 0))),
        (stopped, "low", (("Q", 0), ("both", 1))), (stopped, "low", (("Q", 0), ("ponly", 0))),
        (stopped, "low", (("both", 1), ("ponly", 0)))]


def test_listed_pair_is_struck_only_where_both_nets_are_sensitive(bench, references):
    plain, stopped = upset.State(0, 1), upset.State(1, 1, "low")
    pairs = [("nonly", "both"), ("ponly", "nonly"), ("Q", "ponly")]
    assert bench.cases(references, pairs) == [
        (plain, "high", (("nonly", 1), ("both", 0))), (plain, "low", (("Q", 0), ("ponly", 0))),
        (stopped, "low", (("Q", 0), ("ponly", 0)))]


def test_single_strikes_cover_every_sensitive_net_once_a_case(bench, references):
    cases = bench.cases(references)
    assert len(cases) == 9
    assert all(len(nets) == 1 for _, _, nets in cases)


@pytest.mark.parametrize("pair, name", [(("nonly", "nothere"), "nothere"), (("D", "both"), "D"),
                                        (("gate", "both"), "gate")])
def test_pair_with_a_net_no_strike_can_reach_fails(bench, references, pair, name):
    with pytest.raises(upset.UpsetError, match=f"names {name},"):
        bench.cases(references, [("Q", "both"), pair])


# SIGNOFF MODE
NAMES = ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


@pytest.mark.parametrize("missing", [NAMES, *[(name,) for name in NAMES]], ids=["all", *NAMES])
def test_signoff_mode_without_its_variables_fails_before_simulating(monkeypatch, tmp_path, capsys, missing):
    for name in NAMES:
        monkeypatch.setenv(name, str(tmp_path))
    for name in missing:
        monkeypatch.delenv(name)
    monkeypatch.setattr(upset, "run_ngspice", lambda *args: pytest.fail("ngspice was started"))
    assert upset.main(["--signoff", "--cell", "brenka_dfsp_1"]) == 1
    error = capsys.readouterr().err
    assert all(name in error for name in missing)


def test_standalone_mode_without_a_supply_fails(monkeypatch, capsys):
    monkeypatch.setattr(upset, "run_ngspice", lambda *args: pytest.fail("ngspice was started"))
    assert upset.main(["--cell", "brenka_dfsp_1", "--netlist", str(CASES / "reading.sp"), "--out", "x"]) == 1
    assert "--vdd" in capsys.readouterr().err


# EXTRACTED BRENKA_DFSP_1 AT 0.7 V
@pytest.fixture(scope="module")
def dfsp_extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dfsp")
    build.write_cell("brenka_dfsp_1", folder / "gds")
    config = folder / "signoff.toml"
    config.write_text(f'include = "{REPO / "signoff" / "brenka.limits.toml"}"\n\n[library]\n'
                      f'cells = ["brenka_dfsp_1"]\nlayout = "{folder / "gds"}/{{cell}}.gds"\n'
                      f'schematic = "{REPO / "schematics"}/{{cell}}.cdl"\n')
    return signoff_extract(config, "brenka_dfsp_1", folder)


@pytest.fixture(scope="module")
def dfsp_bench(dfsp_extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dfsp_runs")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        header = upset.standalone_header(folder, LOW_VDD)
    return upset.Bench(dfsp_extracted, "brenka_dfsp_1", header, folder, LOW_VDD, workers=4)


@pytest.fixture(scope="module")
def dfsp_references(dfsp_bench):
    need("ngspice")
    return dfsp_bench.references()


def test_extracted_cell_has_the_diffusion_types_of_its_schematic(dfsp_extracted):
    extracted = upset.read_cell(dfsp_extracted, "brenka_dfsp_1")
    schematic = upset.read_cell(REPO / "schematics" / "brenka_dfsp_1.cdl", "brenka_dfsp_1")
    assert extracted.diffusion == schematic.diffusion


def q_after_edge(bench, lead):
    text = upset.deck(bench.header, bench.netlist, bench.cell, bench.pins, upset.State(1, 1), LOW_VDD,
                      strikes=[("ld", 1, upset.TEST_CHARGE_FC, "low")], lead=lead)
    waves = upset.run_ngspice(bench.folder / f"lead_{lead:g}", text, [bench.column])
    return upset.level_at(waves, bench.column, upset.timeline(LOW_VDD)["after"])


def test_strike_on_ld_needs_3_ns_before_the_edge_to_recover_at_0v7(dfsp_bench, dfsp_references):
    assert dfsp_references[upset.State(1, 1)]["levels"]["low"]["ld"] > LOW_VDD / 2
    assert "n" in dfsp_bench.cell.diffusion["ld"]
    assert not upset.right(q_after_edge(dfsp_bench, 2.5), 1, LOW_VDD)
    assert upset.right(q_after_edge(dfsp_bench, 3.0), 1, LOW_VDD)


def test_bench_lead_covers_decay_and_settling_at_0v7(dfsp_references):
    assert all(not reference["problems"] for reference in dfsp_references.values())
    settled = [reference["settle"] for reference in dfsp_references.values() if reference["settle"]]
    assert len(settled) == 4
    settle_data, settle_fall = max(pair[0] for pair in settled), max(pair[1] for pair in settled)
    assert upset.DECAY_NS + settle_fall > 3.0
    lead, needed = upset.check_lead(settle_data, settle_fall, LOW_VDD)
    assert lead == pytest.approx(20.167, abs=1e-3)
    assert lead > needed


# HAND CHECK ON SG13G2_DFRBP_1
HALF_NS = 6.0                # half clock period at 1.2 V
EDGE_NS = 0.031              # 0.0186 ns between 20 and 80%
STRIKE_NS = 1.5 * HALF_NS    # half a phase before CLK falls
STEP = re.compile(r"^step (\S+) (\S+) (\S+)$")


@pytest.fixture(scope="module")
def dfrbp_extracted(tmp_path_factory):
    return signoff_extract(REPO / "signoff" / "brenka.toml", "sg13g2_dfrbp_1", tmp_path_factory.mktemp("dfrbp"))


def hand_step(netlist, folder):
    """Least charge in 5 fC steps that flips Q of the hand deck: Q1 D0, CLK high, net6 at 0."""
    corners, _ = setup.configuration(REPO / "signoff" / "brenka.toml")
    tt = next(corner for corner in corners if corner.name == "tt")
    fill = {"models": "\n".join(setup.model_lines(tt)), "netlist": str(netlist),
            "rise": HALF_NS, "rise_top": HALF_NS + EDGE_NS, "data": 1.25 * HALF_NS,
            "data_bottom": 1.25 * HALF_NS + EDGE_NS, "fall": 2 * HALF_NS, "fall_bottom": 2 * HALF_NS + EDGE_NS,
            "capture": 3 * HALF_NS, "capture_top": 3 * HALF_NS + EDGE_NS, "strike": STRIKE_NS,
            "strike_5": STRIKE_NS + 0.005, "strike_20": STRIKE_NS + 0.02, "strike_50": STRIKE_NS + 0.05,
            "strike_100": STRIKE_NS + 0.1, "strike_300": STRIKE_NS + 0.3, "end_check": 2 * HALF_NS - EDGE_NS / 2,
            "after_check": 3.5 * HALF_NS, "stop": 3.5 * HALF_NS + EDGE_NS}
    text = (CASES / "dfrbp_step.sp").read_text()
    for name, value in fill.items():
        assert "{" + name + "}" in text, name
        text = text.replace("{" + name + "}", f"{value:.6g}" if isinstance(value, float) else value)
    folder.mkdir(parents=True)
    (folder / "step.sp").write_text(text)
    (folder / ".spiceinit").write_text(setup.spiceinit())
    result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"\berror\b", log, re.I), log[-3000:]

    steps = [(float(match[1]), float(match[2]), float(match[3]))
             for match in map(STEP.match, result.stdout.splitlines()) if match]
    flips = [not (upset.right(end, 1, VDD) and upset.right(after, 0, VDD)) for _, end, after in steps]
    assert steps and flips[-1] and not any(flips[:-1]), steps
    assert [charge for charge, _, _ in steps] == [5.0 * k for k in range(1, len(steps) + 1)]
    return steps[-1][0]


def test_bench_and_hand_deck_agree_on_the_critical_charge_of_net6(dfrbp_extracted, tmp_path, monkeypatch):
    need("ngspice")
    monkeypatch.chdir(REPO)
    header = upset.standalone_header(tmp_path, VDD)
    bench = upset.Bench(dfrbp_extracted, "sg13g2_dfrbp_1", header, tmp_path / "bench", VDD)
    state = upset.State(1, 0)

    # net6 is the leader's node, at 0 with pMOS diffusion while CLK is high
    text = upset.deck(bench.header, bench.netlist, bench.cell, bench.pins, state, VDD, probes=["net6"])
    waves = upset.run_ngspice(tmp_path / "reference", text, [bench.column, "v(xdut.net6)"])
    assert upset.level_at(waves, "v(xdut.net6)", upset.timeline(VDD)["strike_high"]) < 0.1 * VDD
    assert "p" in bench.cell.diffusion["net6"]

    charge = bench.critical([(state, "high", (("net6", 0),))], [0.0], [upset.TEST_CHARGE_FC])[0]
    hand = hand_step(dfrbp_extracted, tmp_path / "hand")
    assert charge < upset.TEST_CHARGE_FC - 1.0
    assert abs(hand - charge) <= 5.0, (hand, charge)


# SCHEMATICS
def test_schematic_devices_become_instances_of_the_kit_subcircuits(tmp_path):
    copy = Path(upset.spice_copy(REPO / "schematics/brenka_dfsp_1.cdl", tmp_path))
    assert copy.parent == tmp_path.resolve()
    devices = [line for line in copy.read_text().splitlines() if "sg13_lv_" in line]
    assert len(devices) == 24 and all(line.startswith("XM") for line in devices)


def test_devices_continued_on_the_next_line_become_instances_too(tmp_path):
    text = Path(upset.spice_copy(CASES / "reading.sp", tmp_path)).read_text()
    assert "XMN1 nonly CLK" in text and "XMN3 both" in text and "XMN Y A" in text
    assert "\nX2 ponly" in text and "XX" not in text


def test_extracted_netlist_is_used_as_it_is(tmp_path):
    netlist = CASES / "extracted.spice"
    assert upset.spice_copy(netlist, tmp_path) == str(netlist.resolve())
    assert not (tmp_path / "netlist.spice").exists()
