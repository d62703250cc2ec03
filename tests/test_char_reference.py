from pathlib import Path

import pytest

from benches.char_reference import reference
from brenka import tech
from brenka.char import run, setup

ROOT = Path(__file__).resolve().parents[1]
SLEW, LOAD = 4, 1            # a slow input into a light load, where the former steps were coarsest


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The characteriser's arc run and the fine single transient of the reference on the kit's sg13g2_inv_1."""
    folder = tmp_path_factory.mktemp("reference")
    corners, spice = setup.configuration(ROOT / "signoff/brenka.toml")
    corner = next(c for c in corners if c.name == "tt")
    netlist = str(tech.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    options = spice["options"]
    leakage = run.run_leakage(("sg13g2_inv_1", corner, netlist, options, str(folder / "leakage")))["leakage"]
    arc = run.run_arc(("sg13g2_inv_1", corner, "A", "Y", {}, "negative_unate", netlist, options, str(folder / "arc"),
                       leakage))
    fine = reference.point("sg13g2_inv_1", corner, "A", {}, "negative_unate", netlist, options, SLEW, LOAD,
                           str(folder / "fine"), leakage)
    return corner, arc, fine, leakage


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_and_slew_agree_with_the_fine_reference(both, edge):
    _, arc, fine, _ = both
    ours = arc["raw"][SLEW][LOAD][edge]
    for key in ("delay", "slew"):
        assert abs(ours[key] - fine[edge][key]) <= max(1e-12, 0.01 * fine[edge][key]), key


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_agrees_with_the_fine_reference(both, edge):
    corner, arc, fine, leakage = both
    ours = arc["raw"][SLEW][LOAD][edge]
    before = run.leakage_at(leakage, {"A": 0 if ours["input_rising"] else 1})
    after = run.leakage_at(leakage, {"A": 1 if ours["input_rising"] else 0})
    energy = ours["supply"] - (before + after) / 2 * ours["window"]
    if edge == "rise":
        energy -= ours["load_charge"] * corner.vdd
    assert abs(energy - fine[edge]["energy"]) <= max(0.02e-15, 0.02 * abs(fine[edge]["energy"]))


def test_point_outside_the_table_is_refused(both, tmp_path):
    corner, _, _, leakage = both
    netlist = str(tech.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    with pytest.raises(reference.ReferenceError, match="no table point"):
        reference.point("sg13g2_inv_1", corner, "A", {}, "negative_unate", netlist, "", 7, 0, str(tmp_path), leakage)


def test_port_outside_the_catalog_is_refused(both):
    corner, _, _, _ = both
    with pytest.raises(reference.ReferenceError, match="port SCE"):
        reference.deck("sg13g2_inv_1", corner, "A", {}, ["Y", "A", "SCE", "VDD", "VSS"], "none.spice", "", 0.1, 0.01)


def test_command_with_an_unknown_corner_fails(tmp_path):
    assert reference.main(["brenka_inv_1", "A", "nokit", "0", "0", "--config", str(ROOT / "signoff/brenka.toml"),
                           "--out", str(tmp_path)]) == 2
