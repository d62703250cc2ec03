import pytest

from brenka import access, tech


@pytest.fixture(scope="module")
def cases(repo):
    return repo / "tests" / "cases" / "access"


def points(macro, pin):
    return access.count(macro)[pin].points


# PIN WIDTH
def test_pin_0_21_wide_gets_two_points(cases):
    assert points(access.read(cases / "widths.lef")["access_widths"], "A") == {(480, 1260), (480, 1680)}


def test_pin_0_20_wide_gets_none(cases):
    assert points(access.read(cases / "widths.lef")["access_widths"], "B") == set()


# METAL2 OBSTRUCTIONS
@pytest.mark.parametrize("macro, kept", [("access_near_x", False), ("access_far_x", True),
                                         ("access_near_y", False), ("access_far_y", True)])
def test_obstruction_0_20_away_takes_the_point_and_0_22_leaves_it(cases, macro, kept):
    found = points(access.read(cases / "obstructions.lef")[macro], "A")
    assert found == ({(480, 1680)} if kept else set())


def test_metal2_of_another_pin_obstructs(cases):
    assert points(access.read(cases / "obstructions.lef")["access_other_pin"], "A") == set()


# WORST PIN
@pytest.mark.parametrize("macro", ["access_low_first", "access_high_first"])
def test_least_is_the_smaller_pin_in_either_order(cases, macro):
    assert access.least(access.count(access.read(cases / "orders.lef")[macro]).values()) == (1, 1)


# REFUSED FILES
@pytest.mark.parametrize("name, where", [("absent.lef", "absent.lef: cannot read"),
                                         ("truncated.lef", "truncated.lef:14: the file ends"),
                                         ("rect_three.lef", "rect_three.lef:14: RECT takes four numbers")])
def test_unreadable_lef_fails_with_file_and_line(cases, name, where):
    with pytest.raises(access.AccessError, match=where):
        access.read(cases / name)


def test_main_fails_on_a_folder_without_lef(tmp_path):
    assert access.main(["--lef-dir", str(tmp_path)]) != 0


# KIT AND LIBRARY
def test_kit_inverter_pin_a_has_one_point():
    kit = access.read(tech.kit_file(tech.KIT_LEF))
    assert points(kit["sg13g2_inv_1"], "A") == {(480, 1680)}


def test_our_inverter_pin_a_has_two_points(repo):
    assert points(access.read(repo / "lef" / "brenka_inv_1.lef")["brenka_inv_1"], "A") == {(480, 1260), (480, 1680)}


def test_main_on_committed_lef_prints_two(repo, capsys):
    assert access.main(["--lef-dir", str(repo / "lef")]) == 0
    assert "least_access_points = 2" in capsys.readouterr().out.splitlines()
