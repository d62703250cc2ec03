import re
from pathlib import Path

import pytest

from brenka import tech

REPO = Path(__file__).resolve().parents[1]
LEF_CELLS = tuple(sorted(path.stem for path in (REPO / "lef").glob("brenka_*.lef") if path.stem != "brenka_site"))


# ACCESS POINTS FROM LEF
def nm(value):
    return int(round(float(value) / tech.DBU))


def macro_text(text, cell):
    return re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", text, re.M | re.S).group(1)


def pins(macro):
    """Use and Metal1 rectangles of every pin, in nm."""
    found = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro, re.M | re.S):
        use = re.search(r"^\s*USE (\S+)\s*;", body, re.M).group(1)
        layer = None
        rects = []
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                rects.append(tuple(nm(word) for word in words[1:5]))
        found[name] = (use, rects)
    return found


def access_points(rects):
    """Points of a pin with no Metal2 around it, by the project's count."""
    from brenka.access import pin_access

    return set(pin_access(rects, []).points)


def signal_pins():
    found = []
    for cell in LEF_CELLS:
        text = (REPO / "lef" / f"{cell}.lef").read_text()
        for name, (use, rects) in pins(macro_text(text, cell)).items():
            if use == "SIGNAL":
                found.append((cell, name, rects))
    return found


SIGNAL_PINS = signal_pins()


@pytest.fixture(scope="module")
def kit_inverter():
    return pins(macro_text(tech.kit_file(tech.KIT_LEF).read_text(), "sg13g2_inv_1"))


# BRENKA PINS
def test_every_cell_but_fill_has_signal_pins():
    from brenka.catalog import CELLS

    assert {cell for cell, _, _ in SIGNAL_PINS} == {cell for cell in LEF_CELLS if CELLS[cell].kind != "fill"}


@pytest.mark.parametrize("cell, name, rects", SIGNAL_PINS, ids=[f"{cell}-{name}" for cell, name, _ in SIGNAL_PINS])
def test_signal_pin_has_two_points_inside_the_pin(cell, name, rects):
    assert len(access_points(rects)) >= 2


def test_inverter_points_inside_the_pin():
    found = {name: access_points(rects) for cell, name, rects in SIGNAL_PINS if cell == "brenka_inv_1"}
    assert found["A"] == {(480, 1260), (480, 1680)}
    assert found["Y"] == {(960, 2520), (960, 2940)}


# KIT REFERENCE
def test_kit_inverter_pin_a_rectangle(kit_inverter):
    assert kit_inverter["A"] == ("SIGNAL", [(310, 1520, 625, 1850)])


def test_kit_inverter_pin_a_has_one_point_inside_the_pin(kit_inverter):
    assert access_points(kit_inverter["A"][1]) == {(480, 1680)}


# PIN WIDTH LIMIT
def test_pin_0_21_wide_gets_points():
    assert access_points([(375, 1115, 585, 1825)]) == {(480, 1260), (480, 1680)}


def test_pin_0_20_wide_gets_none():
    assert access_points([(380, 1115, 580, 1825)]) == set()


def test_horizontal_pin_0_21_high_gets_points():
    assert access_points([(290, 1575, 1150, 1785)]) == {(480, 1680), (960, 1680)}
