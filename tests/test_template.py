import re

import klayout.db as db
import pytest

from brenka import measure_template as measure
from brenka import tech
from brenka.measure_template import MeasureError


@pytest.fixture(scope="module")
def kit_lef():
    return tech.kit_file(tech.KIT_LEF).read_text()


@pytest.fixture(scope="module")
def kit_tech_lef():
    return tech.kit_file(tech.KIT_TECH_LEF).read_text()


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(tech.kit_file(tech.KIT_GDS)))
    return layout


def replace_in_macro(text, cell, old, new):
    start = text.index(f"MACRO {cell}\n")
    end = text.index(f"END {cell}\n", start)
    macro = text[start:end]
    assert old in macro
    return text[:start] + macro.replace(old, new) + text[end:]


def replace_in_layer(text, name, pattern, new):
    start = re.search(rf"^LAYER {name}\s*$", text, re.M).start()
    end = text.index(f"END {name}", start)
    body, count = re.subn(pattern, new, text[start:end], flags=re.M)
    assert count == 1
    return text[:start] + body + text[end:]


# KIT AGREES WITH BRENKA
def test_measured_template_equals_ours():
    assert measure.differences(measure.measure(), measure.ours()) == []


# GARBLED KIT TEXT
def test_cell_lef_without_core_site_raises(kit_lef, kit_tech_lef):
    garbled = re.sub(r"^SITE\s+CoreSite\s*$.*?^END\s+CoreSite\s*$", "", kit_lef, count=1, flags=re.M | re.S)
    assert garbled != kit_lef
    with pytest.raises(MeasureError, match="CoreSite"):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_core_site_without_size_raises(kit_lef, kit_tech_lef):
    garbled = re.sub(r"^(SITE\s+CoreSite\s*$.*?)^\s*SIZE[^;]*;\s*$", r"\1", kit_lef, count=1, flags=re.M | re.S)
    assert garbled != kit_lef
    with pytest.raises(MeasureError, match="SITE CoreSite has no SIZE"):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_cell_lef_without_full_width_rail_raises(kit_lef, kit_tech_lef):
    garbled = replace_in_macro(kit_lef, "sg13g2_inv_1", "RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.2 0.22 ;")
    with pytest.raises(MeasureError, match="VSS"):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_cell_lef_with_two_full_width_rails_raises(kit_lef, kit_tech_lef):
    garbled = replace_in_macro(kit_lef, "sg13g2_inv_1", "RECT 0 3.56 1.44 4 ;",
                               "RECT 0 3.56 1.44 4 ;\n        RECT 0 3.5 1.44 3.9 ;")
    with pytest.raises(MeasureError, match="VDD"):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_cell_lef_without_macro_size_raises(kit_lef, kit_tech_lef):
    garbled = replace_in_macro(kit_lef, "sg13g2_inv_1", "  SIZE 1.44 BY 3.78 ;\n", "")
    with pytest.raises(MeasureError):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_cell_lef_without_reference_macro_raises(kit_lef, kit_tech_lef):
    garbled = kit_lef.replace("sg13g2_inv_1", "sg13g2_inv_one")
    with pytest.raises(MeasureError, match="sg13g2_inv_1"):
        measure.lef_numbers(garbled, kit_tech_lef)


def test_tech_lef_without_metal2_pitch_raises(kit_lef, kit_tech_lef):
    garbled = replace_in_layer(kit_tech_lef, "Metal2", r"^\s*PITCH\s+[\d.]+\s*;\s*\n", "")
    with pytest.raises(MeasureError, match="Metal2"):
        measure.lef_numbers(kit_lef, garbled)


def test_tech_lef_without_via1_enclosure_raises(kit_lef, kit_tech_lef):
    garbled = replace_in_layer(kit_tech_lef, "Via1", r"^\s*ENCLOSURE BELOW.*\n", "")
    with pytest.raises(MeasureError, match="Via1"):
        measure.lef_numbers(kit_lef, garbled)


def test_gds_without_reference_cell_raises():
    layout = db.Layout()
    layout.create_cell("sg13g2_inv_2")
    with pytest.raises(MeasureError, match="sg13g2_inv_1"):
        measure.gds_numbers(layout)


def test_gds_without_nwell_raises(kit_layout):
    layout = db.Layout()
    layout.assign(kit_layout)
    layout.clear_layer(layout.find_layer(tech.layer_info("NWell.drawing")))
    with pytest.raises(MeasureError, match="wells"):
        measure.gds_numbers(layout)


# A CHANGED NUMBER IS REPORTED
def test_rail_moved_by_one_grid_step_is_reported(kit_lef, kit_tech_lef, kit_layout):
    moved = replace_in_macro(kit_lef, "sg13g2_inv_1", "RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.215 1.44 0.225 ;")
    measured = measure.lef_numbers(moved, kit_tech_lef)
    measured.update(measure.gds_numbers(kit_layout))
    found = measure.differences(measured, measure.ours())
    assert len(found) == 1
    assert found[0].startswith("VSS:")
    assert "-0.215" in found[0]


def test_changed_track_pitch_is_reported(kit_lef, kit_tech_lef, kit_layout):
    changed = replace_in_layer(kit_tech_lef, "Metal3", r"PITCH(\s+)0\.42", r"PITCH\g<1>0.48")
    measured = measure.lef_numbers(kit_lef, changed)
    measured.update(measure.gds_numbers(kit_layout))
    assert [line.split(":")[0] for line in measure.differences(measured, measure.ours())] == ["tracks"]
