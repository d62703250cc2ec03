import argparse
from pathlib import Path

import pytest

from brenka.char import flop, scan, setup
from brenka.study.flops import spice_netlist

ROOT = Path(__file__).resolve().parents[1]


# LEAST PASS
def test_least_pass_is_the_lowest_offset_above_which_all_pass():
    verdicts = {0.100: False, 0.102: True, 0.104: False, 0.106: True, 0.108: True}
    assert scan.least_pass(verdicts) == (0.106, 0.104)


def test_least_pass_ignores_the_order_of_the_verdicts():
    verdicts = {0.108: True, 0.100: False, 0.106: True, 0.104: False}
    assert scan.least_pass(verdicts) == scan.least_pass(dict(sorted(verdicts.items()))) == (0.106, 0.104)


def test_scan_whose_highest_offset_fails_is_refused():
    with pytest.raises(scan.ScanError, match="highest offset"):
        scan.least_pass({0.1: False, 0.102: True, 0.104: False})


def test_scan_whose_lowest_offset_passes_is_refused():
    with pytest.raises(scan.ScanError, match="lowest offset"):
        scan.least_pass({0.1: True, 0.102: True})


# JUDGEMENT
@pytest.mark.parametrize("least, above, within", [
    (0.050, 0.002 - 1e-6, True), (0.050, 0.002 + 1e-6, False),      # 2 ps rules below 100 ps
    (0.500, 0.010 - 1e-6, True), (0.500, 0.010 + 1e-6, False),      # 2% rules above it
    (-0.300, 0.006 - 1e-6, True), (-0.300, 0.006 + 1e-6, False),    # the share of a negative offset
])
def test_characterised_value_just_inside_or_past_its_allowance(least, above, within):
    assert scan.judge(least + above, least, least - 0.002)[0] is within


def test_characterised_value_at_or_below_a_failing_offset_is_refused():
    assert not scan.judge(0.098, 0.100, 0.098)[0]
    assert scan.judge(0.0981, 0.100, 0.098)[0]


# POINTS
def test_point_of_a_pulse_width_may_name_both_levels():
    assert scan.point("ss:mpw_high:both:0:1") == ("ss", "mpw_high", (0, 1), 0, 1)
    assert scan.point("tt:setup:0:0:0") == ("tt", "setup", (0,), 0, 0)


@pytest.mark.parametrize("text", ["tt:setup:0:0", "tt:recovery:0:0:0", "tt:setup:2:0:0", "tt:setup:both:0:0",
                                  "tt:hold:1:4:0", "tt:hold:x:0:0"])
def test_garbled_point_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        scan.point(text)


def test_characterised_value_missing_from_its_table_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "brenka_dfsp_1.json").write_text('{"setup": {"rise": [[0.1]]}}')
    with pytest.raises(scan.ScanError, match="no setup of 0"):
        scan.characterised(tmp_path, "tt", "brenka_dfsp_1", "setup", 0, 0, 0)
    with pytest.raises(scan.ScanError, match="no setup of 1"):
        scan.characterised(tmp_path, "tt", "brenka_dfsp_1", "setup", 1, 0, 1)
    with pytest.raises(scan.ScanError, match="no hold"):
        scan.characterised(tmp_path, "ss", "brenka_dfsp_1", "hold", 1, 0, 0)


# ONE POINT ON THE SCHEMATIC
# The setup of a stored 0 at the sharpest slews, one of the README's scanned points, run on the schematic of
# brenka_dfsp_1 because the tests run before extraction
@pytest.fixture(scope="module")
def searched_and_scanned(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan")
    corners, spice = setup.configuration(ROOT / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    netlist, _ = spice_netlist(ROOT / "schematics/brenka_dfsp_1.cdl", "brenka_dfsp_1", folder, "dfsp.spice")
    job = {"cell": "brenka_dfsp_1", "corner": corner, "netlist": netlist, "options": spice["options"],
           "folder": str(folder / "search")}
    slew = flop.CONSTRAINT_SLEWS_NS[0]
    bench = flop.Bench(job, [1], [setup.loads(1)[flop.CONSTRAINT_LOAD_INDEX]], "bench")
    try:
        found = flop.search_point(bench, "setup", 0, slew, slew, None)
    finally:
        bench.close()
    low = round((found["value"] - 0.02) / scan.STEP) * scan.STEP
    least, failing, relaxed, verdicts = scan.scan({**job, "folder": str(folder / "scan")}, "setup", 0, slew, slew,
                                                  low, low + 0.03)
    return found, least, failing, relaxed


def test_searched_setup_lies_within_its_allowance_of_the_scan(searched_and_scanned):
    found, least, failing, _ = searched_and_scanned
    assert scan.judge(found["value"], least, failing)[0], (found, least, failing)


def test_search_and_scan_share_their_relaxed_clock_to_q(searched_and_scanned):
    found, _, _, relaxed = searched_and_scanned
    assert found["relaxed"] == pytest.approx(relaxed, rel=1e-9)


# PULSE WIDTHS OF BOTH LEVELS
@pytest.fixture
def char_folder(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "brenka_dfsp_1.json").write_text('{"min_pulse_width": {"low": [0.3, 0.6, 1.0, 1.5]}}')
    return tmp_path


def narrower_level_below(low_passes):
    def fake(job, kind, value, d_slew, clock_slew, low, high, step=scan.STEP):
        if value in low_passes:
            raise scan.ScanError(f"the lowest offset scanned, {low:.4f} ns, passes")
        return 0.298, 0.296, 0.25, {}
    return fake


def test_pulse_width_whose_narrower_level_passes_all_through_the_range_is_judged_by_the_wider(
        monkeypatch, char_folder, capsys):
    monkeypatch.setattr(scan, "scan", narrower_level_below({0}))
    assert scan.main(["tt:mpw_low:both:0:0", "--char", str(char_folder), "--netlist", "none.spice",
                      "--config", str(ROOT / "signoff/brenka.toml"), "--out", str(char_folder / "out")]) == 0
    assert "| 298.0 | 296.0 |" in capsys.readouterr().out


def test_pulse_width_that_passes_all_through_the_range_at_both_levels_fails(monkeypatch, char_folder):
    monkeypatch.setattr(scan, "scan", narrower_level_below({0, 1}))
    assert scan.main(["tt:mpw_low:both:0:0", "--char", str(char_folder), "--netlist", "none.spice",
                      "--config", str(ROOT / "signoff/brenka.toml"), "--out", str(char_folder / "out")]) == 2


def test_single_level_that_passes_all_through_the_range_fails(monkeypatch, char_folder):
    monkeypatch.setattr(scan, "scan", narrower_level_below({1}))
    (char_folder / "tt" / "brenka_dfsp_1.json").write_text('{"setup": {"rise": [[0.3]]}}')
    assert scan.main(["tt:setup:1:0:0", "--char", str(char_folder), "--netlist", "none.spice",
                      "--config", str(ROOT / "signoff/brenka.toml"), "--out", str(char_folder / "out")]) == 2
