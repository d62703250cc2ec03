import re
from pathlib import Path

import klayout.db as db
import pytest
from conftest import QUICK

from brenka import access, tech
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


CASES = Path(__file__).resolve().parent / "cases" / "lef"
SMALL_METAL1 = {"VSS": (0, -0.22, 1.44, 0.22), "VDD": (0, 3.56, 1.44, 4.0),
                "A": (0.375, 1.115, 0.585, 1.825), "Y": (0.855, 2.375, 1.065, 3.085)}
SMALL_INNER = (0.31, 2.4, 0.65, 2.7)


def small_layout(path, metal2=(), via1=(), inner=True):
    """A three-site brenka_inv_1 of rails, two pin strips and one inner Metal1 piece, with the given extras."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("brenka_inv_1")

    def shapes(name):
        return cell.shapes(layout.layer(tech.layer_info(name)))

    def box(left, bottom, right, top):
        return db.Box(tech.nm(left), tech.nm(bottom), tech.nm(right), tech.nm(top))

    shapes("prBoundary.boundary").insert(box(0, 0, 1.44, 3.78))
    for net, (left, bottom, right, top) in SMALL_METAL1.items():
        shapes("Metal1.drawing").insert(box(left, bottom, right, top))
        shapes("Metal1.text").insert(db.Text(net, db.Trans(tech.nm((left + right) / 2), tech.nm((bottom + top) / 2))))
    if inner:
        shapes("Metal1.drawing").insert(box(*SMALL_INNER))
    for name, pieces in (("Metal2.drawing", metal2), ("Via1.drawing", via1)):
        for piece in pieces:
            shapes(name).insert(piece if isinstance(piece, db.Polygon) else box(*piece))
    layout.write(str(path))
    return path


def obstruction(text):
    return re.search(r"^  OBS\n(.*?)^  END\n", text, re.M | re.S).group(1).splitlines()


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


# METAL2 AND VIA1
def test_small_layout_without_metal2_is_unchanged(tmp_path):
    text = lef.cell_lef(small_layout(tmp_path / "small.gds"), "brenka_inv_1")
    assert text == (CASES / "small_inv_1.lef").read_text()


def test_metal2_follows_the_metal1_obstruction(tmp_path):
    text = lef.cell_lef(small_layout(tmp_path / "small.gds", metal2=[(1.1, 0.5, 1.3, 3.0)]), "brenka_inv_1")
    assert obstruction(text) == ["    LAYER Metal1 ;", "      RECT 0.31 2.4 0.65 2.7 ;",
                                 "    LAYER Metal2 ;", "      RECT 1.1 0.5 1.3 3 ;"]


def test_metal2_obstruction_leaves_the_pins_alone(tmp_path):
    plain = lef.cell_lef(small_layout(tmp_path / "plain.gds"), "brenka_inv_1")
    text = lef.cell_lef(small_layout(tmp_path / "small.gds", metal2=[(0.3, 1.2, 0.66, 1.5)]), "brenka_inv_1")
    assert text.split("  OBS")[0] == plain.split("  OBS")[0]
    assert obstruction(text)[2:] == ["    LAYER Metal2 ;", "      RECT 0.3 1.2 0.66 1.5 ;"]


def test_touching_metal2_is_merged(tmp_path):
    pieces = [(1.1, 0.5, 1.3, 3.0), (1.1, 3.0, 1.3, 3.4), (1.2, 1.0, 1.4, 1.5)]
    text = lef.cell_lef(small_layout(tmp_path / "small.gds", metal2=pieces), "brenka_inv_1")
    assert obstruction(text)[2:] == ["    LAYER Metal2 ;", "      RECT 1.1 0.5 1.3 3.4 ;", "      RECT 1.3 1 1.4 1.5 ;"]


def test_metal2_alone_opens_an_obstruction(tmp_path):
    text = lef.cell_lef(small_layout(tmp_path / "small.gds", metal2=[(1.1, 0.5, 1.3, 3.0)], inner=False),
                        "brenka_inv_1")
    assert obstruction(text) == ["    LAYER Metal2 ;", "      RECT 1.1 0.5 1.3 3 ;"]


def test_via1_lies_between_metal1_and_metal2(tmp_path):
    path = small_layout(tmp_path / "small.gds", metal2=[(0.36, 2.405, 0.6, 2.695)], via1=[(0.385, 2.455, 0.575, 2.645)])
    assert obstruction(lef.cell_lef(path, "brenka_inv_1")) == [
        "    LAYER Metal1 ;", "      RECT 0.31 2.4 0.65 2.7 ;",
        "    LAYER Via1 ;", "      RECT 0.385 2.455 0.575 2.645 ;",
        "    LAYER Metal2 ;", "      RECT 0.36 2.405 0.6 2.695 ;"]


@pytest.mark.parametrize("left, points", [(0.79, 2), (0.785, 0)])
def test_access_count_keeps_clear_of_metal2(tmp_path, left, points):
    path = small_layout(tmp_path / "small.gds", metal2=[(left, 1.0, left + 0.2, 2.0)])
    (tmp_path / "brenka_inv_1.lef").write_text(lef.cell_lef(path, "brenka_inv_1"))
    macro = access.read(tmp_path / "brenka_inv_1.lef")["brenka_inv_1"]
    assert len(access.count(macro)["A"].points) == points


# REFUSED INPUTS
def test_slanted_metal2_raises(tmp_path):
    slant = db.Polygon([db.Point(1100, 500), db.Point(1300, 500), db.Point(1400, 1500), db.Point(1200, 1500)])
    with pytest.raises(LefError, match="non-rectangular Metal2 piece"):
        lef.cell_lef(small_layout(tmp_path / "small.gds", metal2=[slant]), "brenka_inv_1")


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
