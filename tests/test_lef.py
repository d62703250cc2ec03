import re

import klayout.db as db
import pytest
from conftest import QUICK

from brenka import tech
from brenka.catalog import CELLS
from brenka.views import lef
from brenka.views.lef import LefError


def macro_size(text):
    return re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M).groups()


def pin_names(text):
    return re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M)


def copy_with(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    layout.write(str(target))
    return target


def pin_label(layout, cell_name, net):
    cell = layout.cell(cell_name)
    for shape in cell.shapes(layout.layer(tech.layer_info("Metal1.text"))).each():
        if shape.is_text() and shape.text.string == net:
            return shape
    raise AssertionError(f"{cell_name} has no label {net}")


# FRESH BUILD
def test_inverter_is_three_sites_by_one_row(built):
    assert macro_size(lef.cell_lef(built["brenka_inv_1"], "brenka_inv_1")) == ("1.44", "3.78")


def test_inverter_has_pins_a_y_vdd_vss(built):
    assert pin_names(lef.cell_lef(built["brenka_inv_1"], "brenka_inv_1")) == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("name", QUICK)
def test_footprint_matches_catalog(built, name):
    width, height = macro_size(lef.cell_lef(built[name], name))
    assert float(width) == pytest.approx(CELLS[name].sites * tech.SITE_WIDTH)
    assert float(height) == tech.ROW_HEIGHT


@pytest.mark.parametrize("name", QUICK)
def test_every_pin_has_metal1(built, name):
    text = lef.cell_lef(built[name], name)
    for pin in CELLS[name].pins:
        body = re.search(rf"^\s*PIN {pin.name}\s*$(.*?)^\s*END {pin.name}\s*$", text, re.M | re.S).group(1)
        assert re.search(r"LAYER Metal1 ;\s*RECT", body), pin.name


# REFUSED INPUTS
def test_missing_gds_raises(tmp_path):
    with pytest.raises(LefError, match="does not exist"):
        lef.cell_lef(tmp_path / "brenka_inv_1.gds", "brenka_inv_1")


def test_gds_without_the_cell_raises(built):
    with pytest.raises(LefError, match="has no cell brenka_inv_1"):
        lef.cell_lef(built["brenka_nand2_1"], "brenka_inv_1")


def test_cell_outside_the_catalog_raises(built):
    with pytest.raises(LefError, match="not in the catalog"):
        lef.cell_lef(built["brenka_inv_1"], "brenka_inv_9")


def test_deleted_pin_label_raises(built, tmp_path):
    def delete(layout):
        pin_label(layout, "brenka_inv_1", "A").delete()

    damaged = copy_with(built["brenka_inv_1"], tmp_path / "brenka_inv_1.gds", delete)
    with pytest.raises(LefError, match="no label for pin A"):
        lef.cell_lef(damaged, "brenka_inv_1")


def test_pin_label_off_metal_raises(built, tmp_path):
    def move(layout):
        label = pin_label(layout, "brenka_inv_1", "A")
        label.text = db.Text("A", db.Trans(tech.nm(0.05), tech.nm(1.5)))

    damaged = copy_with(built["brenka_inv_1"], tmp_path / "brenka_inv_1.gds", move)
    with pytest.raises(LefError, match="label A is not on Metal1"):
        lef.cell_lef(damaged, "brenka_inv_1")


# COMMITTED VIEWS
@pytest.mark.parametrize("name", QUICK)
def test_committed_lef_equals_writer(repo, built, name):
    assert (repo / "lef" / f"{name}.lef").read_text() == lef.cell_lef(built[name], name)


def test_site_only_writes_one_file(tmp_path):
    assert lef.main(["--site-only", "--gds", str(tmp_path / "none"), "--out", str(tmp_path / "lef")]) == 0
    assert [path.name for path in (tmp_path / "lef").iterdir()] == ["brenka_site.lef"]


def test_committed_site_lef_equals_writer(repo):
    assert (repo / "lef" / "brenka_site.lef").read_text() == lef.site()
