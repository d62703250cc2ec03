import numpy as np
import pytest

from benches.dfdnu_study import energy
from benches.energy import bench

VDD = 1.2
FLOP = "brenka_dfdnu_1"


def waves(folder, stuck=None):
    """Made-up waves of one flip-flop's run, Q right at every sample unless stuck gives a pattern's level."""
    names = bench.columns((FLOP,))
    end = (bench.WARMUP + bench.COUNTED + 1) * bench.PERIOD_NS * 1e-9
    time = np.linspace(0, end, 4201)
    data = {"time": time}
    for k, (flop, pattern) in enumerate(bench.copies((FLOP,)), 1):
        data[f"i(vdrv{k})"] = np.full_like(time, -1e-6)
        if flop is None:
            continue
        data[f"i(vff{k})"] = np.full_like(time, -1e-6)
        levels = bench.data_levels(pattern)
        cycle = np.clip(np.floor(time / (bench.PERIOD_NS * 1e-9)).astype(int), 1, len(levels)) - 1
        data[f"v(q{k})"] = VDD * np.array([levels[c] for c in cycle], dtype=float)
        if stuck and pattern in stuck:
            data[f"v(q{k})"] = np.full_like(time, stuck[pattern])
    rows = np.column_stack([data[name] for name in names])
    (folder / bench.WAVES).write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                                             for row in rows) + "\n")


def results(dfdnu_toggle, dfsp_toggle, wrong=()):
    found = {}
    for name, toggle in ((FLOP, dfdnu_toggle), (energy.REFERENCE, dfsp_toggle)):
        found[(name, VDD)] = {"static0": (2e-15, []), "static1": (2e-15, []), "toggle": (toggle, list(wrong))}
    return found


# WAVES
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_waves_fail(tmp_path, damage):
    if damage == "garbled":
        waves(tmp_path)
        lines = (tmp_path / bench.WAVES).read_text().splitlines()
        lines[9] = lines[9].replace("e", "x", 1)
        (tmp_path / bench.WAVES).write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.EnergyError):
        energy.judge(tmp_path, FLOP, VDD)


def test_a_wrong_capture_refuses_the_figure(tmp_path, monkeypatch, capsys):
    waves(tmp_path, stuck={"toggle": 0.0})
    found = energy.judge(tmp_path, FLOP, VDD)
    assert found["toggle"][1] and not found["static0"][1] and not found["static1"][1]

    monkeypatch.setattr(energy, "runs", lambda netlists, supplies, out: {
        (FLOP, VDD): found, (energy.REFERENCE, VDD): {pattern: (2e-15, []) for pattern in bench.PATTERNS}})
    netlist = tmp_path / "flop.cdl"
    netlist.write_text("")
    assert energy.main(["--netlist", f"{FLOP}={netlist}", "--netlist", f"{energy.REFERENCE}={netlist}",
                        "--vdd", str(VDD)]) == 1
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith(FLOP))
    assert row.split()[-2:] == ["refused", "refused"]


# TABLE
@pytest.mark.parametrize("reference_first", [False, True])
def test_ratio_is_taken_to_brenka_dfsp_1_in_either_order(tmp_path, monkeypatch, capsys, reference_first):
    monkeypatch.setattr(energy, "runs", lambda netlists, supplies, out: results(6e-15, 2e-15))
    netlist = tmp_path / "flop.cdl"
    netlist.write_text("")
    names = [FLOP, energy.REFERENCE][::-1 if reference_first else 1]
    argv = [word for name in names for word in ("--netlist", f"{name}={netlist}")]
    assert energy.main(argv + ["--vdd", str(VDD)]) == 0
    rows = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()[1:]}
    assert rows[FLOP][-1] == "3.000" and rows[energy.REFERENCE][-1] == "1.000"
    assert rows[FLOP][-2] == "6.00"


def test_missing_netlist_fails_with_a_clear_message(tmp_path, capsys):
    missing = tmp_path / "missing.cdl"
    assert energy.main(["--netlist", f"{FLOP}={missing}", "--vdd", str(VDD), "--out", str(tmp_path)]) == 1
    assert f"netlist of {FLOP}: {missing} does not exist" in capsys.readouterr().err


# AGAINST NGSPICE: ONE SHORT RUN
def test_short_run_of_brenka_dfsp_1_captures_every_cycle(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "WARMUP", 1)
    monkeypatch.setattr(bench, "COUNTED", 2)
    found = energy.run(energy.REFERENCE, energy.NETLISTS[energy.REFERENCE], VDD, tmp_path)
    assert all(not wrong for _, wrong in found.values())
    assert found["toggle"][0] > found["static0"][0] > 0
