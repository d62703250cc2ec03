import numpy as np
import pytest

from brenka.char.run import CharError
from brenka.study import lowv_dc


# VERDICT
def test_output_just_inside_the_margin_counts():
    assert lowv_dc.verdict(0.7 - 0.0699, True, 0.7)
    assert lowv_dc.verdict(0.0699, False, 0.7)


def test_output_just_outside_the_margin_fails():
    assert not lowv_dc.verdict(0.7 - 0.0701, True, 0.7)
    assert not lowv_dc.verdict(0.0701, False, 0.7)


# SWITCHING POINT
def test_switching_point_of_an_inverting_curve():
    vin = np.linspace(0, 0.7, 701)
    vout = np.where(vin < 0.36, 0.7, 0.0)
    assert lowv_dc.switching_point(vin, vout, 0.7) == pytest.approx(0.3595, abs=0.001)


def test_switching_point_of_a_buffering_curve():
    vin = np.linspace(0, 0.7, 701)
    vout = np.where(vin < 0.33, 0.0, 0.7)
    assert lowv_dc.switching_point(vin, vout, 0.7) == pytest.approx(0.3295, abs=0.001)


@pytest.mark.parametrize("vout", [np.zeros(701), np.where(np.abs(np.linspace(0, 0.7, 701) - 0.35) < 0.1, 0.7, 0.0)])
def test_curve_that_never_or_twice_passes_mid_supply_fails(vout):
    with pytest.raises(CharError):
        lowv_dc.switching_point(np.linspace(0, 0.7, 701), vout, 0.7)


# NGSPICE OUTPUT
STATES = [{"when": "!A", "levels": {"A": 0}}, {"when": "A", "levels": {"A": 1}}]


def test_levels_are_read_by_state():
    log = "v(out1_y) = 6.99e-01\nv(out2_y) = 1.2e-06\n"
    levels = lowv_dc.parse_levels(log, STATES, ["Y"])
    assert [level for _, _, level in levels] == [pytest.approx(0.699), pytest.approx(1.2e-6)]


@pytest.mark.parametrize("log", ["v(out1_y) = 0.7\n", "v(out1_y) = 0.7\nv(out2_y) = high\n"])
def test_missing_or_garbled_level_fails(log):
    with pytest.raises(CharError):
        lowv_dc.parse_levels(log, STATES, ["Y"])
