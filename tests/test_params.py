import klayout.db as db
import pytest

import brenka
from brenka import tech
from brenka.pcells import params
from brenka.pcells.library import device_sizes, pair_strips
from brenka.pcells.params import ParameterError


def refusal(call, *arguments):
    with pytest.raises(ParameterError) as caught:
        call(*arguments)
    return str(caught.value)


def produce(pcell, values):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(pcell, brenka.LIBRARY_NAME, values)
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


# ACCEPTED FORMS
@pytest.mark.parametrize("value", ["0.74u", "740n", "0.74", 0.74, "0.74um", "740nm", " 0.74u "])
def test_length_forms_give_the_same_number(value):
    assert params.length("w", value, 0.15) == 0.74


@pytest.mark.parametrize("value", ["0.74u", "740n", "0.74", 0.74])
def test_length_in_um_before_the_grid(value):
    assert params.length_um("w", value) == pytest.approx(0.74, abs=1e-12)


# GARBLED
@pytest.mark.parametrize("value", ["abc", "0.74x", "", "   ", None, "None", "0.74 u m", "u", "0,74u"])
def test_garbled_length_names_parameter_value_and_accepted_forms(value):
    message = refusal(params.length, "w", value, 0.15)
    assert message.startswith("w = ")
    assert repr(value) in message
    assert "0.74u" in message and "740n" in message


def test_boolean_is_not_a_length():
    assert refusal(params.length, "w", True, 0.15) == "w = True is not a length"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1e400u"])
def test_infinite_length_is_refused(value):
    message = refusal(params.length, "l", value, 0.13)
    assert message.startswith("l = ")
    assert "finite" in message


# OFF GRID
@pytest.mark.parametrize("value", ["0.742u", "742n", 0.742])
def test_off_grid_width_names_value_and_grid(value):
    message = refusal(device_sizes, "nmos", value, "0.13u")
    assert message == f"w = {value} is off the 0.005 um grid"


# MINIMUM AND MAXIMUM
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_below_kit_minimum_names_value_and_limit(kind):
    assert refusal(device_sizes, kind, "0.145u", "0.13u") == "w = 0.145u is below the minimum of 0.15 um"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_below_kit_minimum_names_value_and_limit(kind):
    assert refusal(device_sizes, kind, "0.74u", "0.125u") == "l = 0.125u is below the minimum of 0.13 um"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_at_kit_minimum_passes(kind):
    assert device_sizes(kind, "0.15u", "0.13u") == (kind, 0.15, 0.13, 0.15)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_at_kit_minimum_passes(kind):
    assert device_sizes(kind, "0.74u", "130n")[2] == 0.13


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_at_kit_maximum_passes(kind):
    assert device_sizes(kind, "10u", "0.13u")[1] == 10.0


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_one_step_above_kit_maximum_names_value_and_limit(kind):
    message = refusal(device_sizes, kind, "10.005u", "0.13u")
    assert message.startswith("w = 10.005u is above the maximum of 10")
    assert message.endswith(" um")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_one_step_above_kit_maximum_is_refused(kind):
    assert "l = 10.005u is above the maximum of 10" in refusal(device_sizes, kind, "0.74u", "10.005u")


def test_unknown_device_type_names_the_choices():
    assert refusal(device_sizes, "nfet", "0.74u", "0.13u") == "type = 'nfet' is not one of nmos, pmos"


# FINGERS
def test_fingers_of_minimum_width_off_grid_names_width_fingers_and_grid():
    message = refusal(device_sizes, "nmos", "0.15u", "0.13u", 4)
    assert message.startswith("w: 0.15 um / 4 fingers")
    assert "0.005 um grid" in message


def test_fingers_below_kit_minimum_names_width_fingers_and_limit():
    message = refusal(device_sizes, "nmos", "0.3u", "0.13u", 4)
    assert message == "w: 0.3 um / 4 fingers = 0.075 um is below Act.a = 0.15 um"


def test_three_fingers_of_0_74_off_grid_names_width_and_grid():
    message = refusal(device_sizes, "pmos", "0.74u", "0.13u", 3)
    assert message.startswith("w: 0.74 um / 3 fingers")
    assert message.endswith("is off the 0.005 um grid")


def test_fingers_at_kit_minimum_width_pass():
    assert device_sizes("nmos", "0.6u", "0.13u", 4)[3] == 0.15


@pytest.mark.parametrize("fingers", ["1", "2", "3", "4"])
def test_mos_fingers_in_range_draw(fingers):
    assert produce("MOS", {"type": "nmos", "w": "1.2u", "fingers": fingers}) > 0


@pytest.mark.parametrize("fingers", ["0", "5"])
def test_mos_fingers_out_of_range_draw_nothing_and_name_the_range(fingers, capfd):
    assert produce("MOS", {"type": "nmos", "w": "1.2u", "fingers": fingers}) == 0
    assert f"fingers = {fingers} is outside 1 to 4" in capfd.readouterr().err


@pytest.mark.parametrize("value", ["two", "1.5", "-1", ""])
def test_garbled_count_names_parameter_and_value(value):
    assert refusal(params.count, "fingers", value, 1, 4) == f"fingers = {value!r} is not a whole number"


# CONTACT LISTS AND NET NAMES
def test_contact_list_of_wrong_length_names_the_count():
    assert "must give 3 whole numbers" in refusal(params.contact_list, "contacts", "1,2", 3)


@pytest.mark.parametrize("value", ["", None, " "])
def test_empty_contact_list_means_as_many_as_fit(value):
    assert params.contact_list("contacts", value, 2) == [0, 0]


@pytest.mark.parametrize("value", ["1A", "", "A B", "A-1"])
def test_bad_net_name_is_refused(value):
    assert refusal(params.net_name, "net", value) == f"net = {value!r} is not a net name"


# COLUMN PAIRS
@pytest.mark.parametrize("name, values", [
    ("wn", ("0.145u", "1.12u")), ("wp", ("0.74u", "0.145u")),
])
def test_pair_width_below_kit_minimum_names_its_own_parameter(name, values):
    assert refusal(pair_strips, *values, "0.13u") == f"{name} = 0.145u is below the minimum of 0.15 um"


@pytest.mark.parametrize("name, values, shown", [
    ("wn", ("0.742u", "1.12u"), "0.742u"), ("wp", ("0.74u", "1122n"), "1122n"),
])
def test_pair_width_off_grid_names_its_own_parameter(name, values, shown):
    assert refusal(pair_strips, *values, "0.13u") == f"{name} = {shown} is off the 0.005 um grid"


def test_pair_at_row_maxima_passes():
    n_strip, p_strip = pair_strips("0.885u", "1.135u", "0.13u")
    assert (n_strip.w, p_strip.w) == (0.885, 1.135)


@pytest.mark.parametrize("values, message", [
    (("0.89u", "1.12u"), "wn = 0.89u is above the 0.885 um that the row holds"),
    (("0.74u", "1.14u"), "wp = 1.14u is above the 1.135 um that the row holds"),
])
def test_pair_one_step_above_row_maximum_is_refused(values, message):
    assert refusal(pair_strips, *values, "0.13u") == message


def test_pair_of_narrow_and_wide_strips_is_refused():
    message = refusal(pair_strips, "0.15u", "1.12u", "0.13u")
    assert message == "wn = 0.15u and wp = 1.12u need different column pitches"


def test_pair_contact_lists_reach_each_strip():
    n_strip, p_strip = pair_strips("0.74u", "1.12u", "0.13u", "1,-1", " 2 , 1 ")
    assert (n_strip.cuts, p_strip.cuts) == ([1, -1], [2, 1])


def test_pair_without_contact_lists_takes_every_cut():
    n_strip, p_strip = pair_strips("0.74u", "1.12u", "0.13u")
    assert (n_strip.cuts, p_strip.cuts) == ([0, 0], [0, 0])


@pytest.mark.parametrize("name, value", [
    ("n_contacts", "1"), ("n_contacts", "1,2,3"), ("p_contacts", "a,1"), ("p_contacts", "1.5,1"),
])
def test_pair_malformed_contact_list_names_its_parameter(name, value):
    cuts = {"n_contacts": "", "p_contacts": "", name: value}
    message = refusal(pair_strips, "0.74u", "1.12u", "0.13u", cuts["n_contacts"], cuts["p_contacts"])
    assert message == f"{name} = {value!r} must give 2 whole numbers separated by commas"


@pytest.mark.parametrize("pcell", ["ACElement", "TransmissionGate"])
def test_pair_pcells_draw_with_contact_lists(pcell):
    assert produce(pcell, {"n_contacts": "1,1", "p_contacts": "-1,2"}) > 0


@pytest.mark.parametrize("pcell", ["ACElement", "TransmissionGate"])
def test_pair_pcells_with_malformed_contacts_draw_nothing(pcell, capfd):
    assert produce(pcell, {"n_contacts": "1;1"}) == 0
    assert "n_contacts = '1;1' must give 2 whole numbers" in capfd.readouterr().err


def test_inverter_pair_keeps_its_three_parameters():
    declaration = brenka.library.layout().pcell_declaration("InverterPair")
    assert [parameter.name for parameter in declaration.get_parameters()] == ["wn", "wp", "l"]
