import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import brenka
from brenka import row, tech
from brenka.pcells.geometry import rules

SCRIPT = Path(__file__).resolve().parent / "cases" / "pcell_sweep.py"
REPO = Path(__file__).resolve().parents[1]

# GOOD CASES
GOOD = {}
for kind in ("nmos", "pmos"):
    for fingers in range(1, 5):
        for contact in (0, 1):
            GOOD[f"mos_{kind}_nf{fingers}_gc{contact}"] = (
                "MOS", {"type": kind, "w": "1.2u", "fingers": str(fingers), "gate_contact": str(contact)})
    for gates in range(1, 5):
        GOOD[f"stacked_{kind}_x{gates}"] = (
            "StackedMOS", {"type": kind, "w": "0.74u", "l": "0.13u", "gates": str(gates)})
GOOD.update({
    "mos_width_in_um_without_unit": ("MOS", {"type": "nmos", "w": "0.74", "l": "0.13"}),
    "mos_width_in_nm": ("MOS", {"type": "pmos", "w": "740n", "l": "130n"}),
    "mos_kit_minimum_width": ("MOS", {"type": "nmos", "w": "0.15u"}),
    "mos_four_fingers_of_kit_minimum": ("MOS", {"type": "nmos", "w": "0.6u", "fingers": "4"}),
    "mos_one_cut_per_column": ("MOS", {"type": "nmos", "w": "1.2u", "fingers": "2", "contacts": "1,1,1"}),
    "stacked_end_cuts": ("StackedMOS", {"type": "pmos", "w": "1.12u", "gates": "2", "contacts": "1,2"}),
    "inverter_pair_default": ("InverterPair", {}),
    "inverter_pair_row_maximum": ("InverterPair", {"wn": "0.85u", "wp": "1.135u", "l": "0.13u"}),
    "inverter_pair_narrow_both": ("InverterPair", {"wn": "0.15u", "wp": "0.2u", "l": "0.13u"}),
    "inverter_pair_both_row_maxima": ("InverterPair", {"wn": "0.885u", "wp": "1.135u"}),
    "pin_default": ("Pin", {}),
    "pin_minimum": ("Pin", {"net": "VDD", "length": "0.29u", "width": "0.21u"}),
})
for prefix, pcell in (("ac_element", "ACElement"), ("transmission_gate", "TransmissionGate")):
    GOOD.update({
        f"{prefix}_default": (pcell, {}),
        f"{prefix}_in_nm": (pcell, {"wn": "740n", "wp": "1120n", "l": "130n"}),
        f"{prefix}_in_um_without_unit": (pcell, {"wn": "0.74", "wp": "1.12", "l": "0.13"}),
        f"{prefix}_row_maximum": (pcell, {"wn": "0.885u", "wp": "1.135u"}),
        f"{prefix}_kit_minimum": (pcell, {"wn": "0.15u", "wp": "0.15u"}),
        f"{prefix}_long_gate": (pcell, {"l": "0.5u"}),
        f"{prefix}_one_cut_per_column": (pcell, {"n_contacts": "1,1", "p_contacts": "1,1"}),
        f"{prefix}_cuts_from_far_side": (pcell, {"n_contacts": "-1,2", "p_contacts": "2,-1"}),
    })

# REFUSED CASES AND THE MESSAGE KLAYOUT MUST SHOW
REFUSED = {
    "mos_nmos_width_below_minimum": ("MOS", {"type": "nmos", "w": "0.145u"},
        "w = 0.145u is below the minimum of 0.15 um"),
    "mos_pmos_width_below_minimum": ("MOS", {"type": "pmos", "w": "0.145u"},
        "w = 0.145u is below the minimum of 0.15 um"),
    "mos_length_below_minimum": ("MOS", {"type": "nmos", "l": "0.125u"},
        "l = 0.125u is below the minimum of 0.13 um"),
    "mos_width_above_maximum": ("MOS", {"type": "nmos", "w": "10.005u"}, "w = 10.005u is above the maximum of 10"),
    "mos_width_garbled": ("MOS", {"w": "abc"}, "w = 'abc' is not a length"),
    "mos_width_bad_unit": ("MOS", {"w": "0.74x"}, "w = '0.74x' is not a length"),
    "mos_width_empty": ("MOS", {"w": ""}, "w = '' is not a length"),
    "mos_width_off_grid": ("MOS", {"w": "0.742u"}, "w = 0.742u is off the 0.005 um grid"),
    "mos_fingers_zero": ("MOS", {"fingers": "0"}, "fingers = 0 is outside 1 to 4"),
    "mos_fingers_five": ("MOS", {"fingers": "5"}, "fingers = 5 is outside 1 to 4"),
    "mos_fingers_garbled": ("MOS", {"fingers": "two"}, "fingers = 'two' is not a whole number"),
    "mos_four_fingers_of_0_15": ("MOS", {"w": "0.15u", "fingers": "4"}, "w: 0.15 um / 4 fingers"),
    "mos_three_fingers_of_0_74": ("MOS", {"w": "0.74u", "fingers": "3"}, "w: 0.74 um / 3 fingers"),
    "mos_finger_below_act_a": ("MOS", {"w": "0.3u", "fingers": "4"},
        "w: 0.3 um / 4 fingers = 0.075 um is below Act.a = 0.15 um"),
    "mos_unknown_type": ("MOS", {"type": "nfet"}, "type = 'nfet' is not one of nmos, pmos"),
    "mos_gate_contact_two": ("MOS", {"gate_contact": "2"}, "gate_contact = 2 is outside 0 to 1"),
    "mos_contacts_too_few": ("MOS", {"fingers": "2", "contacts": "1"}, "contacts = '1' must give 3 whole numbers"),
    "stacked_gates_zero": ("StackedMOS", {"gates": "0"}, "gates = 0 is outside 1 to 4"),
    "stacked_gates_five": ("StackedMOS", {"gates": "5"}, "gates = 5 is outside 1 to 4"),
    "stacked_width_below_minimum": ("StackedMOS", {"w": "0.145u"}, "w = 0.145u is below the minimum of 0.15 um"),
    "stacked_contacts_too_many": ("StackedMOS", {"contacts": "1,2,3"},
        "contacts = '1,2,3' must give 2 whole numbers"),
    "inverter_pair_wn_above_row": ("InverterPair", {"wn": "0.9u"},
        "wn = 0.9u is above the 0.885 um that the row holds"),
    "inverter_pair_wp_above_row": ("InverterPair", {"wp": "1.14u"},
        "wp = 1.14u is above the 1.135 um that the row holds"),
    "inverter_pair_mixed_pitch": ("InverterPair", {"wn": "0.15u", "wp": "1.12u"},
        "wn = 0.15u and wp = 1.12u need different column pitches"),
    "inverter_pair_length_below_minimum": ("InverterPair", {"l": "0.125u"},
        "l = 0.125u is below the minimum of 0.13 um"),
    "pin_bad_net": ("Pin", {"net": "1A"}, "net = '1A' is not a net name"),
    "pin_width_below_via": ("Pin", {"width": "0.2u"}, "width = 0.2u is below the minimum of 0.21 um"),
    "pin_length_below_via": ("Pin", {"length": "0.28u"}, "length = 0.28u is below the minimum of 0.29 um"),
    "inverter_pair_wn_below_minimum": ("InverterPair", {"wn": "0.145u"}, "wn = 0.145u is below the minimum of 0.15 um"),
}
for prefix, pcell in (("ac_element", "ACElement"), ("transmission_gate", "TransmissionGate")):
    REFUSED.update({
        f"{prefix}_wn_below_minimum": (pcell, {"wn": "0.145u"}, "wn = 0.145u is below the minimum of 0.15 um"),
        f"{prefix}_wp_below_minimum": (pcell, {"wp": "145n"}, "wp = 145n is below the minimum of 0.15 um"),
        f"{prefix}_length_below_minimum": (pcell, {"l": "0.125u"}, "l = 0.125u is below the minimum of 0.13 um"),
        f"{prefix}_wn_above_row": (pcell, {"wn": "0.89u"}, "wn = 0.89u is above the 0.885 um that the row holds"),
        f"{prefix}_wp_above_row": (pcell, {"wp": "1.14"}, "wp = 1.14 is above the 1.135 um that the row holds"),
        f"{prefix}_wn_off_grid": (pcell, {"wn": "0.742u"}, "wn = 0.742u is off the 0.005 um grid"),
        f"{prefix}_wp_off_grid": (pcell, {"wp": "1122n"}, "wp = 1122n is off the 0.005 um grid"),
        f"{prefix}_wn_garbled": (pcell, {"wn": "abc"}, "wn = 'abc' is not a length"),
        f"{prefix}_wp_empty": (pcell, {"wp": ""}, "wp = '' is not a length"),
        f"{prefix}_n_contacts_too_few": (pcell, {"n_contacts": "1"},
            "n_contacts = '1' must give 2 whole numbers"),
        f"{prefix}_p_contacts_garbled": (pcell, {"p_contacts": "1,x"},
            "p_contacts = '1,x' must give 2 whole numbers"),
        f"{prefix}_p_contacts_too_many": (pcell, {"p_contacts": "1,1,1"},
            "p_contacts = '1,1,1' must give 2 whole numbers"),
        f"{prefix}_mixed_pitch": (pcell, {"wn": "0.15u", "wp": "1.12u"},
            "wn = 0.15u and wp = 1.12u need different column pitches"),
    })


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    listed = [{"name": name, "pcell": pcell, "params": values} for name, (pcell, values) in GOOD.items()]
    listed += [{"name": name, "pcell": pcell, "params": values} for name, (pcell, values, _) in REFUSED.items()]
    cases = folder / "cases.json"
    cases.write_text(json.dumps(listed))

    # KLayout's Python ignores PYTHONPATH and reads KLAYOUT_PYTHONPATH, so set both.
    environment = dict(os.environ, PYTHONPATH=str(REPO), KLAYOUT_PYTHONPATH=str(REPO))
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    run = subprocess.run([klayout, "-zz", "-rd", f"cases={cases}", "-r", str(SCRIPT)],
                         cwd=folder, env=environment, capture_output=True, text=True, timeout=120)

    shapes = {}
    for line in run.stdout.splitlines():
        if line.startswith("RESULT "):
            name, count = line.split()[1:]
            shapes[name] = int(count.split("=")[1])
    errors = {}
    current = None
    for line in run.stderr.splitlines():
        if line.startswith("CASE "):
            current = line.split()[1]
            errors[current] = []
        elif current is not None:
            errors[current].append(line)
    return run, shapes, {name: "\n".join(lines) for name, lines in errors.items()}


# KLAYOUT RUN
def test_klayout_python_imports_brenka(sweep):
    run, _, _ = sweep
    assert "IMPORTED brenka" in run.stdout, run.stderr


def test_klayout_reports_every_case(sweep):
    run, shapes, _ = sweep
    assert run.returncode == 0, run.stderr
    assert set(shapes) == set(GOOD) | set(REFUSED)


# GOOD CASES DRAW
@pytest.mark.parametrize("name", sorted(GOOD))
def test_good_case_draws_shapes(sweep, name):
    _, shapes, errors = sweep
    assert shapes.get(name, 0) > 0
    assert "ERROR" not in errors.get(name, "")


# REFUSED CASES DRAW NOTHING
@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_case_draws_nothing(sweep, name):
    _, shapes, _ = sweep
    assert shapes.get(name) == 0


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_case_shows_its_message(sweep, name):
    _, _, errors = sweep
    assert f"ERROR: ParameterError: {REFUSED[name][2]}" in errors.get(name, "")


# GEOMETRY OF THE PAIRS
def pair_layers(pcell, values):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(pcell, brenka.LIBRARY_NAME, values)
    assert cell is not None and not cell.bbox().empty()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(tech.layer_info(name)))).merged()

    activ = sorted(region("Activ.drawing").each(), key=lambda polygon: polygon.bbox().bottom)
    assert len(activ) == 2
    return region("GatPoly.drawing"), [db.Region(polygon) for polygon in activ], region("Cont.drawing")


PAIRS = {
    "default": ({}, 4, 6),
    "row_maximum": ({"wn": "0.885u", "wp": "1.135u"}, 4, 6),
    "kit_minimum": ({"wn": "0.15u", "wp": "0.15u"}, 2, 2),
    "narrow_nmos_and_pmos": ({"wn": "0.2u", "wp": "0.295u"}, 2, 2),
    "long_gate": ({"wn": "0.5u", "wp": "0.74u", "l": "0.5u"}, 2, 4),
    "cuts_from_either_side": ({"n_contacts": "1,-1", "p_contacts": "-2,1"}, 2, 3),
}


@pytest.mark.parametrize("case", sorted(PAIRS))
def test_ac_element_has_one_poly_across_both_strips(case):
    poly, (n_activ, p_activ), _ = pair_layers("ACElement", PAIRS[case][0])
    assert poly.count() == 1
    assert not (poly & n_activ).is_empty() and not (poly & p_activ).is_empty()
    assert poly.bbox().bottom < n_activ.bbox().bottom and poly.bbox().top > p_activ.bbox().top


@pytest.mark.parametrize("case", sorted(PAIRS))
def test_transmission_gate_has_two_gate_polys_apart(case):
    poly, (n_activ, p_activ), _ = pair_layers("TransmissionGate", PAIRS[case][0])
    lower, upper = sorted(poly.each(), key=lambda polygon: polygon.bbox().bottom)
    assert poly.count() == 2
    assert db.Region(lower).interacting(n_activ).count() == 1 and db.Region(upper).interacting(p_activ).count() == 1
    endcap = round(rules()["endcap"] / tech.DBU)
    assert lower.bbox().top == (db.Region(lower) & n_activ).bbox().top + endcap
    assert upper.bbox().bottom == (db.Region(upper) & p_activ).bbox().bottom - endcap
    assert (upper.bbox().bottom - lower.bbox().top) * tech.DBU >= tech.rule("Gat_b") - 1e-9


@pytest.mark.parametrize("pcell", ["ACElement", "TransmissionGate"])
@pytest.mark.parametrize("case", sorted(PAIRS))
def test_pair_contacts_lie_inside_their_own_activ(pcell, case):
    values, n_cuts, p_cuts = PAIRS[case]
    _, (n_activ, p_activ), contacts = pair_layers(pcell, values)
    assert contacts.inside(n_activ).count() == n_cuts
    assert contacts.inside(p_activ).count() == p_cuts
    assert contacts.count() == n_cuts + p_cuts


@pytest.mark.parametrize("pcell", ["ACElement", "TransmissionGate"])
def test_pair_strips_sit_at_the_row_positions(pcell):
    _, (n_activ, p_activ), _ = pair_layers(pcell, {"wn": "0.74u", "wp": "1.12u"})
    assert n_activ.bbox().bottom == 0
    assert p_activ.bbox().top * tech.DBU == pytest.approx(row.P_TOP - row.N_BOTTOM)
    assert n_activ.bbox().left == p_activ.bbox().left
