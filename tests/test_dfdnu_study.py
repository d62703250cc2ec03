from pathlib import Path

import pytest

from benches.dfdnu_study import study

REPO = Path(__file__).resolve().parents[1]


def cell(tmp_path, lines):
    path = tmp_path / "cell.cdl"
    path.write_text("\n".join([".SUBCKT brenka_dfdnu_1 CLK D Q VDD VSS", *lines, ".ENDS", ""]))
    return path


def row(state, phase, nets, flip, charge):
    return {"cell": study.CELL, "vdd": "1.2", "state": state, "phase": f"CLK {phase}", "nets": nets,
            "flip at 100 fC": flip, "critical charge": charge}


# SIZES
def test_schematic_fits_the_row_and_takes_the_table_substitutes():
    rows = study.devices()
    assert len(rows) == 68
    found = dict((paper, name) for paper, _, name in study.substitutions(rows))
    assert found["T4"] == "MT4" and found["T5"] == "MT5"


@pytest.mark.parametrize("width, fits", [(0.885, True), (0.886, False)])
def test_nmos_wider_than_the_row_fails(tmp_path, width, fits):
    path = cell(tmp_path, [f"MN1 Q D VSS VSS sg13_lv_nmos m=1 w={width}u l=0.13u ng=1"])
    if fits:
        assert study.devices(path)[0][2] == width
    else:
        with pytest.raises(study.StudyError, match="outside"):
            study.devices(path)


@pytest.mark.parametrize("width, fits", [(0.30, True), (0.29, False)])
def test_device_narrower_than_the_row_fails(tmp_path, width, fits):
    path = cell(tmp_path, [f"MP1 Q D VDD VDD sg13_lv_pmos m=1 w={width}u l=0.13u ng=1"])
    if fits:
        study.devices(path)
    else:
        with pytest.raises(study.StudyError, match="outside"):
            study.devices(path)


def test_device_of_another_model_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not one of"):
        study.devices(cell(tmp_path, ["MN1 Q D VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1"]))


def test_device_without_a_width_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no width"):
        study.devices(cell(tmp_path, ["MN1 Q D VSS VSS sg13_lv_nmos m=1 l=0.13u ng=1"]))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(study.StudyError, match="does not exist"):
        study.devices(tmp_path / "none.cdl")


def test_substitute_of_another_length_fails(tmp_path):
    rows = study.devices(cell(tmp_path, ["MT4 m2 CLK n12b VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1"]))
    with pytest.raises(study.StudyError, match="the table gives"):
        study.substitutions(rows)


# CLAIMS
def test_claim_takes_its_nets_in_either_order_and_only_its_state_and_phase():
    rows = [row("Q1 D0", "low", "m2 at 1 + m3 at 0", "no", "above 500 fC"),
            row("Q1 D1", "low", "m3 at 0 + m2 at 1", "no", "above 500 fC"),
            row("Q0 D0", "low", "m2 at 0 + m3 at 1", "yes", "20.0 fC"),
            row("Q1 D0", "high", "m2 at 1 + m3 at 0", "yes", "20.0 fC"),
            row("Q1 D0", "low", "m1 at 1 + m3 at 0", "yes", "20.0 fC")]
    assert study.claim_rows(rows, ("m3", "m2"), 1, "low") == rows[:2]


@pytest.mark.parametrize("charges", [("31.2 fC", "12.5 fC"), ("12.5 fC", "31.2 fC")])
def test_verdict_takes_the_least_critical_charge(charges):
    rows = [row("Q1 D0", "low", "m1 at 1", "yes", charges[0]), row("Q1 D1", "low", "m1 at 1", "no", charges[1])]
    assert study.verdict(rows) == ("1 of 2", "12.5 fC")


def test_verdict_without_a_flip_is_above_500_fc():
    rows = [row("Q1 D0", "low", "m1 at 1", "no", "above 500 fC")]
    assert study.verdict(rows) == ("0 of 1", "above 500 fC")


def test_claim_on_a_node_the_netlist_lacks_says_so():
    tables = {(vdd, size): [] for vdd in study.SUPPLIES for size in (1, 2)}
    lines = study.claims(tables, {"n11", "n12", "m1", "m2", "m3", "m4", "q"})
    assert ("n10", 1, "high", "III.A", "no node n10") in lines
    assert ("m1", 1, "low", "III.B", "1.2 V: not sensitive; 0.7 V: not sensitive") in lines


@pytest.mark.parametrize("nets", ["m1 at 1 + m2 at 1", "m2 at 1 + m1 at 1"])
def test_protected_pair_is_left_out_in_either_order(nets):
    rows = [row("Q1 D0", "low", nets, "yes", "10.9 fC"), row("Q1 D0", "low", "m2 at 1 + m3 at 0", "yes", "20.0 fC"),
            row("Q1 D0", "low", "m1 at 1", "yes", "30.0 fC")]
    assert study.unguarded(rows) == rows[1:]


def test_cell_without_protected_pairs_keeps_every_row():
    rows = [row("Q1 D0", "low", "m1 at 1 + m2 at 1", "yes", "10.9 fC")]
    assert study.unguarded(rows, "nokit_cell") == rows


# FAULTS
def test_fault_patches_say_they_are_test_bugs_and_apply(tmp_path):
    for name in study.FAULTS:
        copy = study.patched(name, study.SCHEMATIC, tmp_path)
        assert copy.read_text() != study.SCHEMATIC.read_text()


def test_patch_without_its_header_fails(tmp_path, monkeypatch):
    faults = tmp_path / "tests" / "faults"
    faults.mkdir(parents=True)
    (faults / "plain.patch").write_text((REPO / "tests" / "faults" / "dnu_cutoff_removed.patch").read_text()
                                        .split("\n", 1)[1])
    monkeypatch.setattr(study, "REPO", tmp_path)
    with pytest.raises(study.StudyError, match="does not begin"):
        study.patched("plain", study.SCHEMATIC, tmp_path / "out")


def test_patch_that_does_not_apply_fails(tmp_path):
    other = cell(tmp_path, ["MN1 Q D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1"])
    with pytest.raises(study.StudyError, match="does not apply"):
        study.patched(study.FAULTS[0], other, tmp_path / "out")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(study.StudyError, match="does not exist"):
        study.patched("nokit_fault", study.SCHEMATIC, tmp_path)


# TABLES OF AN EARLIER RUN
def write_tables(folder, flips):
    header = "cell,vdd,state,phase,nets,flip at 100 fC,critical charge\n"
    for vdd in study.SUPPLIES:
        (folder / f"single_{vdd:g}V.csv").write_text(header + f"{study.CELL},{vdd:g},Q1 D0,CLK low,m1 at 1,no,above 500 fC\n")
        lines = [f"{study.CELL},{vdd:g},Q1 D0,CLK low,{nets},yes,20.0 fC\n" for nets in flips]
        (folder / f"pairs_{vdd:g}V.csv").write_text(header + "".join(lines))


def test_reused_tables_count_only_unprotected_pair_flips(tmp_path):
    write_tables(tmp_path, ["m1 at 1 + m2 at 1", "m2 at 1 + m3 at 0"])
    lines, failed = study.run_upsets(study.SCHEMATIC, tmp_path, 1, reuse=True)
    assert failed == len(study.SUPPLIES)
    assert "1.2 V, pairs: 1 cases, 1 flip at 100 fC, 1 of them unprotected" not in lines
    assert "1.2 V, pairs: 2 cases, 2 flip at 100 fC, 1 of them unprotected" in lines


def test_reuse_without_tables_fails(tmp_path):
    with pytest.raises(study.upset.UpsetError, match="does not exist"):
        study.run_upsets(study.SCHEMATIC, tmp_path, 1, reuse=True)
