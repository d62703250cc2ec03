import numpy as np
import pytest

from benches.energy import bench
from benches.lowv import bench as lowv

VDD = 0.9


def test_committed_deck_is_the_generators_output():
    assert bench.DECK.read_text() == bench.deck()


def test_deck_without_a_cells_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lowv, "ROOT", tmp_path)
    with pytest.raises(bench.EnergyError, match="does not exist"):
        bench.deck()


def test_toggling_d_changes_every_cycle_and_static_d_never():
    toggle = bench.data_levels("toggle")
    assert all(a != b for a, b in zip(toggle, toggle[1:]))
    assert set(bench.data_levels("static0")) == {0} and set(bench.data_levels("static1")) == {1}


# MADE-UP WAVES
def waves(tmp_path, q_levels=None, supplies=None):
    """A waves file: every copy's Q right at each sampling time unless q_levels says otherwise."""
    names = bench.columns()
    end = (bench.WARMUP + bench.COUNTED + 1) * bench.PERIOD_NS * 1e-9
    time = np.linspace(0, end, 4201)
    data = {name: np.zeros_like(time) for name in names}
    data["time"] = time
    for k, (flop, pattern) in enumerate(bench.copies(), 1):
        data[f"i(vdrv{k})"] = np.full_like(time, -(supplies or {}).get(("drivers", flop, pattern), 1e-6))
        if flop is None:
            continue
        data[f"i(vff{k})"] = np.full_like(time, -(supplies or {}).get((flop, pattern), 1e-6))
        levels = bench.data_levels(pattern)
        # Q takes the D of the cycle before, right after each rising edge
        cycle = np.clip(np.floor(time / (bench.PERIOD_NS * 1e-9)).astype(int), 1, len(levels)) - 1
        q = VDD * np.array([levels[c] for c in cycle], dtype=float)
        if q_levels and (flop, pattern) in q_levels:
            q = np.full_like(time, q_levels[(flop, pattern)])
        data[f"v(q{k})"] = q
    rows = np.column_stack([data[name] for name in names])
    (tmp_path / bench.WAVES).write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                                                 for row in rows) + "\n")


def test_energy_takes_the_drivers_own_energy_off(tmp_path):
    supplies = {("brenka_dfsp_1", "toggle"): 2e-6, ("drivers", "brenka_dfsp_1", "toggle"): 1.5e-6,
                ("drivers", None, "toggle"): 1.25e-6}
    waves(tmp_path, supplies=supplies)
    found = bench.energies(tmp_path, VDD)
    period = bench.PERIOD_NS * 1e-9
    assert found[("brenka_dfsp_1", "toggle")][0] == pytest.approx(VDD * (2e-6 + 1.5e-6 - 1.25e-6) * period, rel=1e-6)
    assert found[("sg13g2_dfrbp_1", "static0")] == (pytest.approx(VDD * 1e-6 * period, rel=1e-6), [])


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_q_just_inside_and_just_outside_its_band(tmp_path, capsys, share, passes):
    waves(tmp_path, q_levels={("brenka_dfsp_1", "static1"): VDD * (1 - share)})
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert ("dfsp_static_ratio = 1.0000" in lines) == passes
    assert (f"dfsp_static_ratio = {bench.WRONG_CAPTURE_RATIO:.4f}" in lines) != passes


def test_a_flop_that_never_stores_1_fails_its_figure(tmp_path, capsys):
    waves(tmp_path, q_levels={("brenka_dfsp_1", "toggle"): 0.0})
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"dfsp_toggle_ratio = {bench.WRONG_CAPTURE_RATIO:.4f}" in lines
    assert "dfsp_static_ratio = 1.0000" in lines
    assert any(line.startswith("# brenka_dfsp_1 with D toggle stores wrongly in cycle") and "not 1" in line
               for line in lines)


def test_a_reference_that_stores_wrongly_fails_the_run(tmp_path, capsys):
    waves(tmp_path, q_levels={("sg13g2_dfrbp_1", "static0"): VDD})
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "the reference sg13g2_dfrbp_1 with D static0 stores wrongly" in capsys.readouterr().err


@pytest.mark.parametrize("ours, kit", [(1e-15, 4e-15), (4e-15, 1e-15)])
def test_ratios_in_either_order_of_size(ours, kit):
    found = {(flop, pattern): (ours if flop == "brenka_dfsp_1" else kit, []) for flop in bench.FLOPS
             for pattern in bench.PATTERNS}
    lines = bench.report(found)
    assert f"dfsp_toggle_ratio = {ours / kit:.4f}" in lines
    assert f"dfsp_static_ratio = {ours / kit:.4f}" in lines
    assert f"dfsp_static0_fj = {ours * 1e15:.4f}" in lines and f"dfrbp_toggle_fj = {kit * 1e15:.4f}" in lines


@pytest.mark.parametrize("worse", ["static0", "static1"])
def test_static_ratio_is_the_worse_of_d_held_at_0_and_at_1(worse):
    found = {(flop, pattern): (2e-15, []) for flop in bench.FLOPS for pattern in bench.PATTERNS}
    found[("brenka_dfsp_1", worse)] = (3e-15, [])
    assert "dfsp_static_ratio = 1.5000" in bench.report(found)


def test_an_energy_that_is_not_positive_fails():
    found = {(flop, pattern): (2e-15, []) for flop in bench.FLOPS for pattern in bench.PATTERNS}
    found[("sg13g2_dfrbp_1", "static1")] = (-1e-18, [])
    with pytest.raises(bench.EnergyError, match="not a positive energy"):
        bench.report(found)


def test_missing_waves_fail(tmp_path, capsys):
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.9"]) == 1
    assert "energy.txt does not exist" in capsys.readouterr().err


def test_garbled_waves_fail(tmp_path, capsys):
    waves(tmp_path)
    lines = (tmp_path / bench.WAVES).read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / bench.WAVES).write_text("\n".join(lines) + "\n")
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.9"]) == 1
    assert "energy:" in capsys.readouterr().err


def test_waves_that_end_before_the_window_fail(tmp_path, capsys):
    waves(tmp_path)
    lines = (tmp_path / bench.WAVES).read_text().splitlines()
    (tmp_path / bench.WAVES).write_text("\n".join(lines[:2000]) + "\n")
    assert bench.main(["judge", "--folder", str(tmp_path), "--vdd", "0.9"]) == 1
    assert "before the counted window" in capsys.readouterr().err
