import dataclasses

import pytest

from brenka import router
from brenka.recipes import RECIPES
from brenka.route import assign
from brenka.route.assign import Net
from brenka.router import RouteError

from test_router import PINS, TRACKS

# brenka_dfsp_1 before its leader keepers (commit 34454f7), whose tracks a search outside the project had found
BEFORE_KEEPERS = {
    "pmos": ["|", "|", "MPB", "MPC2", "|", "MPA", "MPC1", "|", "MPI", "|", "MPP1", "|", "MPP2", "|",
             "MPE", "MPK1", "MPK2", "MPF", "|", "MPQ"],
    "nmos": ["|", "|", "MNB", "MNC2", "|", "MNA", "MNC1", "|", "MNI", "|", "MNP1", "|", "MNP2", "|",
             "MNE", "|", "|", "MNF", "|", "MNQ"],
}


def dfsp(**changes):
    return dataclasses.replace(RECIPES["brenka_dfsp_1"], **changes)


def before_keepers():
    devices = [d for d in RECIPES["brenka_dfsp_1"].devices if not d.name.startswith("MPKL")]
    return dfsp(devices=devices, order=BEFORE_KEEPERS)


@pytest.fixture(scope="module")
def found():
    return assign.search(RECIPES["brenka_dfsp_1"], router.Router)


# BRENKA_DFSP_1
def test_search_finds_the_shipped_assignment(found):
    assert found.tracks == TRACKS and found.pins == PINS
    assert found.screened <= assign.CANDIDATES and 1 <= found.routed <= assign.ROUTED
    assert set(found.tracks) == set(RECIPES["brenka_dfsp_1"].trunks)
    assert set(found.tracks.values()) <= set(assign.HEIGHTS)


def test_found_assignment_routes_as_given_tracks(found):
    given = router.Router(dfsp(tracks=found.tracks, pins=found.pins))
    given.route()
    assert set(given.metal) == set(found.router.metal)


def test_search_routes_the_recipe_before_its_keepers():
    result = assign.search(before_keepers(), router.Router)
    # the assignment that the search outside the project had found
    assert result.tracks == {"CLK": 2.655, "D": 2.27, "dn": 1.89, "ld": 1.51, "fd": 1.51, "ldn": 1.13, "fdn": 1.13}
    assert result.pins == {"D": (0.3, 1.6, 2.10), "CLK": (0.3, 1.12, 2.52)}


# LIMITS
def test_routing_limit_one_short_of_the_winner_fails(found):
    with pytest.raises(RouteError, match=f"none of {found.routed - 1} track assignments routes"):
        assign.search(RECIPES["brenka_dfsp_1"], router.Router, routed=found.routed - 1)
    again = assign.search(RECIPES["brenka_dfsp_1"], router.Router, routed=found.routed)
    assert again.tracks == found.tracks


def test_screen_stops_at_its_count():
    nets = {name: Net(name, [1.0, 3.0], []) for name in ("a", "b", "c")}
    _, count = assign.screen(nets, limit=7)
    assert count == 7
    everything, count = assign.screen(nets, limit=10 ** 6)
    assert count == 5 + 5 * 5 + 5 * 4 * 5                  # a branch ends where two trunks meet
    assert len(everything) == 5 * 4 * 3


def test_search_with_no_candidates_fails():
    with pytest.raises(RouteError, match="no track assignment clears the screen in 0 candidates"):
        assign.search(RECIPES["brenka_dfsp_1"], router.Router, candidates=0)


def test_more_entering_pins_than_pin_ends_fail():
    recipe = dfsp(inputs=["CLK", "D", "dn"])
    with pytest.raises(RouteError, match="3 pins enter at the left end"):
        assign.search(recipe, router.Router)


# RANKING
@pytest.mark.parametrize("first, second", [("near", "far"), ("far", "near")])
def test_cheaper_assignment_comes_first_in_either_order(first, second):
    # near's gate takes a contact at 1.51 or 1.89 without a jog; far's only at 2.27
    gates = {"near": [(2.0, 1.40, 1.95)], "far": [(2.0, 2.20, 2.30)]}
    nets = {name: Net(name, [1.0, 3.0], gates[name]) for name in (first, second)}
    ranked, _ = assign.screen(nets)
    assert ranked[0].cost == 0.0
    assert ranked[0].tracks["far"] == 2.27 and ranked[0].tracks["near"] in (1.51, 1.89)
    assert [a.cost for a in ranked] == sorted(a.cost for a in ranked)


@pytest.mark.parametrize("a, b", [((0, 0, 1, 1), (1.1, 1.2, 2, 2)), ((1.1, 1.2, 2, 2), (0, 0, 1, 1))])
def test_gap_is_the_same_in_either_order(a, b):
    assert assign.gap(a, b) == pytest.approx(0.1 * 5 ** 0.5)


def test_shapes_span_every_terminal_in_either_order():
    for columns in ([1.0, 4.0], [4.0, 1.0]):
        trunk = assign.shapes(Net("a", columns, []), 1.51)[-1]
        assert trunk == pytest.approx((0.855, 1.43, 4.145, 1.59))


def test_nets_one_space_apart_may_share_a_height_and_just_closer_may_not():
    # trunk ends 0.145 um beyond a column, so columns 0.47 um apart leave 0.18 um between the trunks
    apart = {"a": Net("a", [0.5, 1.0], []), "b": Net("b", [1.47, 2.0], [])}
    ranked, _ = assign.screen(apart)
    assert any(a.tracks["a"] == a.tracks["b"] for a in ranked)
    closer = {"a": Net("a", [0.5, 1.0], []), "b": Net("b", [1.465, 2.0], [])}
    ranked, _ = assign.screen(closer)
    assert not any(a.tracks["a"] == a.tracks["b"] for a in ranked)


# REFUSED RECIPES
def test_recipe_without_strips_is_refused():
    with pytest.raises(RouteError, match="needs strips given in the recipe"):
        assign.search(dfsp(order=None), router.Router)


def test_recipe_without_trunks_is_refused():
    with pytest.raises(RouteError, match="names no nets for trunks"):
        assign.search(dfsp(trunks=[]), router.Router)


def test_trunk_for_a_rail_is_refused():
    with pytest.raises(RouteError, match="a rail takes no trunk"):
        assign.search(dfsp(trunks=["CLK", "VDD"]), router.Router)


def test_trunk_for_a_net_of_no_device_is_refused():
    with pytest.raises(RouteError, match="no terminal"):
        assign.search(dfsp(trunks=["CLK", "nowhere"]), router.Router)


def test_search_that_may_route_nothing_fails():
    with pytest.raises(RouteError, match="tries none of the"):
        assign.search(RECIPES["brenka_dfsp_1"], router.Router, routed=0)
