import dataclasses
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import QUICK

from brenka import build, router, tech
from brenka.recipes import RECIPES
from brenka.router import Device, Recipe, RouteError


def layer_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(tech.layer_info(name)))).merged()


def route_error(recipe):
    with pytest.raises(RouteError) as caught:
        router.build(recipe, router.empty_layout())
    return caught.value


# FAILING RECIPES
IDLE_INPUT = Recipe("idle_input", ["A", "B"], ["Y"], [
    Device("MN0", "nmos", drain="Y", gate="A", source="VSS", w="0.74u"),
    Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
])

NO_COMMON_ORDER = Recipe("no_common_order", ["A", "B", "C"], ["Y"], [
    Device("MN0", "nmos", drain="Y", gate="A", source="n1", w="0.74u"),
    Device("MN1", "nmos", drain="n1", gate="B", source="n2", w="0.74u"),
    Device("MN2", "nmos", drain="n2", gate="C", source="VSS", w="0.74u"),
    Device("MP0", "pmos", drain="Y", gate="B", source="p1", w="1.12u"),
    Device("MP1", "pmos", drain="p1", gate="A", source="p2", w="1.12u"),
    Device("MP2", "pmos", drain="p2", gate="C", source="VDD", w="1.12u"),
])

THREE_PMOS_ISLANDS = Recipe("three_pmos_islands", ["A", "B", "C"], ["Y"], [
    Device("MN0", "nmos", drain="Y", gate="A", source="n1", w="0.74u"),
    Device("MN1", "nmos", drain="n1", gate="B", source="n2", w="0.74u"),
    Device("MN2", "nmos", drain="n2", gate="C", source="VSS", w="0.74u"),
    Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
    Device("MP1", "pmos", drain="p1", gate="B", source="p2", w="1.12u"),
    Device("MP2", "pmos", drain="p3", gate="C", source="p4", w="1.12u"),
])

FLOATING_OUTPUT = Recipe("floating_output", ["A"], ["Z"], [
    Device("MN0", "nmos", drain="Y", gate="A", source="VSS", w="0.74u"),
    Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
])

TOO_WIDE = Recipe("too_wide", ["A"], ["Y"], [
    Device("MN0", "nmos", drain="Y", gate="A", source="VSS", w="2u"),
    Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
])


# RECIPES BUILD
@pytest.mark.parametrize("name", QUICK)
def test_recipe_builds(name):
    layout = router.empty_layout()
    cell = router.build(RECIPES[name], layout)
    assert cell.name == name
    assert not layer_region(layout, cell, "Metal1.drawing").is_empty()


@pytest.mark.parametrize("name", QUICK)
def test_recipe_fills_whole_sites_of_row_height(name):
    layout = router.empty_layout()
    cell = router.build(RECIPES[name], layout)
    box = layer_region(layout, cell, "prBoundary.boundary").bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, tech.nm(tech.ROW_HEIGHT))
    assert box.width() % tech.nm(tech.SITE_WIDTH) == 0


@pytest.mark.parametrize("name", QUICK)
def test_recipe_labels_every_pin_on_metal1(name):
    layout = router.empty_layout()
    cell = router.build(RECIPES[name], layout)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(tech.layer_info("Metal1.text"))).each()}
    recipe = RECIPES[name]
    assert labels >= set(recipe.inputs + recipe.outputs + ["VDD", "VSS"])


def test_build_into_a_fresh_layout_returns_a_live_cell():
    layout = router.empty_layout()
    cell = router.build(RECIPES["brenka_inv_1"], layout)
    assert cell.name == "brenka_inv_1"


# UNROUTABLE NETS
def test_input_that_drives_no_gate_names_the_input():
    error = route_error(IDLE_INPUT)
    assert (error.cell, error.net) == ("idle_input", "B")
    assert "cannot route net B" in str(error)


def test_output_that_reaches_no_diffusion_names_the_output():
    error = route_error(FLOATING_OUTPUT)
    assert (error.cell, error.net) == ("floating_output", "Z")


def test_rows_without_a_common_unbroken_order_break_once_at_one_place():
    n_nets, n_order, p_nets, p_order = router.euler_orders(NO_COMMON_ORDER)[0]
    assert [router._gate(d) for d in n_order] == [router._gate(d) for d in p_order]
    assert [d is None for d in n_order].count(True) == 1
    layout = router.empty_layout()
    cell = router.build(NO_COMMON_ORDER, layout)
    activ = layer_region(layout, cell, "Activ.drawing")
    inside = activ & db.Region(db.Box(0, 300, cell.bbox().right, 3400))
    assert inside.count() == 4


def test_pmos_row_of_three_islands_is_refused():
    error = route_error(THREE_PMOS_ISLANDS)
    assert error.cell == "three_pmos_islands"
    assert "even with one break" in str(error)


def test_device_wider_than_its_row_is_refused():
    error = route_error(TOO_WIDE)
    assert "MN0 w = 2 um is above the 0.885 um of its row" in str(error)


def test_inner_label_on_net_without_metal1_is_refused():
    recipe = dataclasses.replace(RECIPES["brenka_nand2_1"], name="nand2_labelled", inner_labels=["n1"])
    error = route_error(recipe)
    assert (error.cell, error.net) == ("nand2_labelled", "n1")
    assert "needs Metal1" in str(error)


# NOTHING WRITTEN ON FAILURE
def test_build_of_unknown_cell_fails_and_writes_nothing(repo, tmp_path):
    out = tmp_path / "gds"
    run = subprocess.run([sys.executable, "-m", "brenka.build", "brenka_nothing_1", "--out", str(out)],
                         cwd=repo, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "brenka_nothing_1" in run.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_build_of_unroutable_recipe_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(RECIPES, IDLE_INPUT.name, IDLE_INPUT)
    assert build.main([IDLE_INPUT.name, "--out", str(tmp_path)]) != 0
    assert "cannot route net B" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_build_writes_one_gds_per_recipe(monkeypatch, tmp_path):
    for name in set(RECIPES) - set(QUICK):
        monkeypatch.delitem(RECIPES, name)
    assert build.main(["--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.gds")) == sorted(f"{name}.gds" for name in QUICK)


# STRIPS GIVEN IN THE RECIPE
def _buffer(order=None, **changes):
    devices = [Device("MN0", "nmos", drain="n1", gate="A", source="VSS", w="0.74u"),
               Device("MP0", "pmos", drain="n1", gate="A", source="VDD", w="1.12u"),
               Device("MN1", "nmos", drain="X", gate="n1", source="VSS", w="0.74u"),
               Device("MP1", "pmos", drain="X", gate="n1", source="VDD", w="1.12u")]
    return Recipe("given_buffer", ["A"], ["X"], devices, order=order, **changes)


def test_given_order_is_kept_with_its_empty_slot():
    recipe = _buffer({"nmos": ["MN0", "|", "MN1"], "pmos": ["MP0", "|", "MP1"]})
    n_nets, n_order, p_nets, p_order = router.euler_orders(recipe)[0]
    assert [d.name if d else "|" for d in n_order] == ["MN0", "|", "MN1"]
    assert [d.name if d else "|" for d in p_order] == ["MP0", "|", "MP1"]
    layout = router.empty_layout()
    cell = router.build(recipe, layout)
    poly = layer_region(layout, cell, "GatPoly.drawing")
    pitch = 0.51
    for slot, present in ((0, True), (1, False), (2, True)):
        x = tech.nm(0.45 + (slot + 0.5) * pitch)
        probe = db.Region(db.Box(x - 10, tech.nm(1.2), x + 10, tech.nm(1.3)))
        assert (not (poly & probe).is_empty()) == present


def test_given_order_that_reverses_the_euler_order_is_kept():
    recipe = _buffer({"nmos": ["MN0", "MN1"], "pmos": ["MP0", "MP1"]})
    n_nets, n_order, _, _ = router.euler_orders(recipe)[0]
    assert [d.name for d in n_order] == ["MN0", "MN1"]
    assert n_nets == ["n1", "VSS", "X"]


def test_given_order_naming_an_unknown_device_is_refused():
    error = route_error(_buffer({"nmos": ["MN0", "MN7"], "pmos": ["MP0", "MP1"]}))
    assert "the nmos strip names MN7, which is no device of the recipe" in str(error)


def test_given_order_naming_a_device_of_the_other_row_is_refused():
    error = route_error(_buffer({"nmos": ["MN0", "MP1"], "pmos": ["MP0", "MP1"]}))
    assert "names MP1, which is an pmos device" in str(error)


def test_given_order_leaving_out_a_device_is_refused():
    error = route_error(_buffer({"nmos": ["MN0"], "pmos": ["MP0", "MP1"]}))
    assert "the nmos strip leaves out MN1" in str(error)


def test_given_order_with_neighbours_that_share_no_net_is_refused():
    recipe = _buffer({"nmos": ["MN0", "MN1"], "pmos": ["MP0", "MP1"]})
    recipe.devices[2] = Device("MN1", "nmos", drain="X", gate="n1", source="n9", w="0.74u")
    error = route_error(recipe)
    assert "MN0 and MN1 sit side by side but share no net" in str(error)


def test_unequal_widths_in_a_row_need_a_given_order():
    recipe = _buffer()
    recipe.devices[0] = Device("MN0", "nmos", drain="n1", gate="A", source="VSS", w="0.42u")
    assert "nmos devices of unequal width in one row" in str(route_error(recipe))


# BOUNDED EULER SEARCH
def test_euler_search_of_twelve_devices_stops_at_its_count():
    from brenka.route import order
    parallel = [Device(f"MN{i}", "nmos", drain="Y", gate=f"G{i}", source="VSS", w="0.74u") for i in range(12)]
    found = order._trails(parallel)
    assert len(found) == order.TRAIL_LIMIT
    assert all(len(devices) == 12 for _, devices in found)


def test_euler_search_of_a_twelve_device_recipe_returns_orders():
    devices = [Device(f"MN{i}", "nmos", drain="Y", gate=f"G{i % 6}", source="VSS", w="0.74u") for i in range(6)]
    devices += [Device(f"MP{i}", "pmos", drain="Y", gate=f"G{i % 6}", source="VDD", w="1.12u") for i in range(6)]
    recipe = Recipe("twelve", [f"G{i}" for i in range(6)], ["Y"], devices)
    orders = router.euler_orders(recipe)
    assert orders
    n_nets, n_order, p_nets, p_order = orders[0]
    assert [d.gate for d in n_order] == [d.gate for d in p_order]


def test_euler_search_with_a_small_step_count_returns_what_it_found():
    from brenka.route import order
    chain = [Device(f"MN{i}", "nmos", drain=f"n{i + 1}", gate=f"G{i}", source=f"n{i}", w="0.74u") for i in range(12)]
    assert len(order._trails(chain, steps=5)) == 0
    assert len(order._trails(chain)) == 2    # one each way


# PAIRS ON ONE SLOT
def test_parallel_pair_on_one_slot_is_drawn_as_an_adaptive_coupling_element(monkeypatch):
    devices = [Device("MN0", "nmos", drain="n1", gate="A", source="VSS", w="0.74u"),
               Device("MP0", "pmos", drain="n1", gate="A", source="VDD", w="1.12u"),
               Device("MN1", "nmos", drain="Y", gate="B", source="n1", w="0.74u"),
               Device("MP1", "pmos", drain="Y", gate="B", source="n1", w="1.12u")]
    recipe = Recipe("pair", ["A", "B"], ["Y"], devices, order={"nmos": ["MN0", "|", "MN1"], "pmos": ["MP0", "|", "MP1"]},
                    metal2=True)
    placed = []
    original = router.Router._instance

    def record(self, pcell, params, x, y, net):
        placed.append(pcell)
        return original(self, pcell, params, x, y, net)

    monkeypatch.setattr(router.Router, "_instance", record)
    router.build(recipe, router.empty_layout())
    assert sorted(placed) == ["ACElement", "MOS", "MOS"]


# GATE HELD AT A RAIL
def test_gate_held_at_a_rail_gets_a_contact_on_the_rail_metal():
    devices = [Device("MN0", "nmos", drain="Y", gate="A", source="VSS", w="0.42u"),
               Device("MP0", "pmos", drain="p1", gate="VSS", source="VDD", w="0.42u"),
               Device("MP1", "pmos", drain="Y", gate="A", source="p1", w="0.42u")]
    recipe = Recipe("held_on", ["A"], ["Y"], devices, order={"nmos": ["|", "MN0"], "pmos": ["MP0", "MP1"]})
    layout = router.empty_layout()
    cell = router.build(recipe, layout)
    metal = layer_region(layout, cell, "Metal1.drawing")
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(tech.layer_info("Cont.drawing"))))
    poly = layer_region(layout, cell, "GatPoly.drawing")
    rail = metal.interacting(db.Region(db.Box(0, 0, 10, 10)))
    assert contacts.interacting(rail).interacting(poly).count() == 1


# TRACKS GIVEN IN THE RECIPE
# brenka_dfsp_1's trunks and pin pieces as the track assignment search finds them (tests/test_assign.py)
TRACKS = {"CLK": 2.655, "D": 1.89, "dn": 2.27, "ld": 1.13, "ldn": 1.51, "fd": 1.13, "fdn": 1.51}
PINS = {"CLK": (0.3, 1.6, 2.52), "D": (0.3, 1.12, 1.68)}


def _dfsp(**changes):
    return dataclasses.replace(RECIPES["brenka_dfsp_1"], **{"tracks": TRACKS, "pins": PINS, **changes})


@pytest.fixture(scope="module")
def dfsp_cell():
    layout = router.empty_layout()
    cell = router.build(RECIPES["brenka_dfsp_1"], layout)
    return layout, cell


def test_flip_flop_trunks_sit_on_their_found_heights(dfsp_cell):
    layout, cell = dfsp_cell
    metal = layer_region(layout, cell, "Metal1.drawing")
    width = cell.bbox().width() * tech.DBU
    for net, y in TRACKS.items():
        # each height carries a run of Metal1 at least 1 um long
        band = metal & db.Region(db.Box(0, tech.nm(y - 0.08), tech.nm(width), tech.nm(y + 0.08)))
        assert any(piece.bbox().width() >= tech.nm(1.0) for piece in band.each()), net


def test_flip_flop_pins_are_the_found_pieces(dfsp_cell):
    layout, cell = dfsp_cell
    pins = layer_region(layout, cell, "Metal1.pin")
    for net, (x1, x2, y) in PINS.items():
        piece = db.Region(db.Box(tech.nm(x1), tech.nm(y - 0.105), tech.nm(x2), tech.nm(y + 0.105)))
        assert (piece - pins).is_empty(), net


def test_flip_flop_vias_keep_their_space(dfsp_cell):
    layout, cell = dfsp_cell
    vias = layer_region(layout, cell, "Via1.drawing")
    assert vias.count() > 0
    assert vias.space_check(tech.nm(tech.rule("V1_b"))).count() == 0


def test_wider_device_steps_back_beside_a_narrower_gate(dfsp_cell):
    layout, cell = dfsp_cell
    activ = layer_region(layout, cell, "Activ.drawing")
    r = router.Router(_dfsp())
    r.check_sizes()
    r.setup_rows(*router.euler_orders(r.recipe)[0], 0)
    _, order = r.rows["nmos"]
    stepped = 0
    for index in range(1, len(order)):
        left, right = order[index - 1], order[index]
        if left is None or right is None or r.sizes[left.name][0] == r.sizes[right.name][0]:
            continue
        x = r.columns["nmos"][index].x
        side = 1 if r.sizes[left.name][0] > r.sizes[right.name][0] else -1
        narrow, wide = sorted((r.sizes[left.name][0], r.sizes[right.name][0]))
        # between 0.12 um from the column (0.07 from the narrower gate) and the contact's Activ edge
        x1, x2 = sorted((x + side * 0.121, x + side * 0.149))
        notch = db.Region(db.Box(tech.nm(x1), tech.nm(0.59 + narrow + 0.001), tech.nm(x2), tech.nm(0.59 + wide - 0.001)))
        assert (notch & activ).is_empty()
        beyond = db.Region(db.Box(tech.nm(x - side * 0.149), tech.nm(0.59 + narrow + 0.001),
                                  tech.nm(x - side * 0.121), tech.nm(0.59 + wide - 0.001)))
        assert not (beyond & activ).is_empty()       # the wider device keeps its Activ on its own side
        stepped += 1
    assert stepped == 3             # MNA and MNC1, MNC2 and MNB, MNB and MNI


@pytest.mark.parametrize("slot, lowest", [(2, 1.23), (3, 1.23), (4, 1.11), (5, 1.11), (6, 1.23), (7, 1.23)])
def test_gate_contact_keeps_its_space_to_each_device_own_activ(slot, lowest):
    # MNA (0.42) on the left of MNC1 and MNB (0.42) on the right of MNC2; the keepers' nMOS slots are empty
    # between MNC1 and MNC2 (0.30), so their contacts may sit lower
    r = router.Router(_dfsp())
    r.check_sizes()
    r.setup_rows(*router.euler_orders(r.recipe)[0], 0)
    group = next(g for g in r.gate_groups() if g[0].slot == slot)
    left, right = r._pad_span(r.gate_x(slot), group)
    assert min(r._heights(left, right, group[0].part)) + 0.08 == pytest.approx(lowest)


def test_output_column_under_a_trunk_keeps_one_contact():
    r = router.Router(_dfsp(tracks=dict(TRACKS, fdn=1.13)))
    r.check_sizes()
    r.setup_rows(*router.euler_orders(r.recipe)[0], 0)
    r.pins = next(r.pin_assignments())
    r.rail_cuts = r.signal_cuts = None
    r.trim_contacts()
    n_q, p_q = r.columns["nmos"][-1], r.columns["pmos"][-1]
    assert (n_q.net, n_q.cuts) == ("Q", 1)      # the fdn trunk at 1.13 passes over it
    assert (p_q.net, p_q.cuts) == ("Q", 3)      # nothing passes under the pMOS row's stubs


def test_track_with_steps_changes_height_after_its_last_x():
    r = router.Router(_dfsp(tracks={"fdn": [(1.13, 2.0), (1.70, None)]}))
    assert r.track_at("fdn", 1.99) == 1.13
    assert r.track_at("fdn", 2.0) == 1.13
    assert r.track_at("fdn", 2.01) == 1.70


def test_track_whose_last_step_has_an_end_is_refused():
    r = router.Router(_dfsp(tracks={"fdn": [(1.13, 2.0), (1.70, 3.0)]}))
    with pytest.raises(router.Blocked) as caught:
        r.track_at("fdn", 3.5)
    assert "None as its last x" in caught.value.reason


def test_track_for_a_rail_is_refused():
    error = route_error(_dfsp(tracks=dict(TRACKS, VSS=1.51)))
    assert error.net == "VSS" and "a rail takes no track" in str(error)


def test_track_for_a_net_of_no_device_is_refused():
    tracks = dict(TRACKS, nowhere=1.51)
    assert "a net with no terminal" in str(route_error(_dfsp(tracks=tracks)))


def test_two_overlapping_trunks_on_one_height_are_refused_by_name():
    tracks = dict(TRACKS, D=2.655)
    error = route_error(_dfsp(tracks=tracks))
    assert error.net in ("D", "CLK") and "trunk at y = 2.655" in str(error)


def test_pin_for_an_inner_net_is_refused():
    pins = dict(PINS, ld=(0.3, 1.0, 1.68))
    assert "no input or output" in str(route_error(_dfsp(pins=pins)))


def test_vias_just_inside_and_just_past_their_space():
    r = router.Router(_dfsp())
    r.vias = {"a": [(1.0, 1.0)], "b": [(1.41, 1.0)]}      # 0.22 um between the cuts
    r.check_vias()
    r.vias = {"a": [(1.0, 1.0)], "b": [(1.0, 1.405)]}     # 0.215 um
    with pytest.raises(router.Blocked):
        r.check_vias()
    r.vias = {"b": [(1.0, 1.405)], "a": [(1.0, 1.0)]}
    with pytest.raises(router.Blocked):
        r.check_vias()


# CONTACTS GIVEN BACK
def test_columns_take_back_contacts_where_the_cell_still_routes():
    r = router.Router(RECIPES["brenka_buf_2"])
    r.build(router.empty_layout())
    assert r.cut_overrides
    for (kind, index), cuts in r.cut_overrides.items():
        column = r.columns[kind][index]
        assert column.cuts == cuts
        assert abs(cuts) <= len(r.contact_rows(kind, 0, column.width))


def test_a_contact_count_that_does_not_route_is_not_kept(monkeypatch):
    original = router.Router.plan

    def refuse_full_pmos(self, *args, **kwargs):
        if any(kind == "pmos" and abs(cuts) == 3 for (kind, _), cuts in self.cut_overrides.items()):
            raise router.Blocked("X", "refused for the test")
        return original(self, *args, **kwargs)

    monkeypatch.setattr(router.Router, "plan", refuse_full_pmos)
    r = router.Router(RECIPES["brenka_buf_2"])
    r.build(router.empty_layout())
    assert r.cut_overrides
    assert not any(kind == "pmos" and abs(cuts) == 3 for (kind, _), cuts in r.cut_overrides.items())


# CONTACTS GIVEN IN THE RECIPE
def _cut_rows(layout, cell, x):
    """Bottom edges of the contacts on the source and drain column at x, below and above the channel."""
    cuts = layer_region(layout, cell, "Cont.drawing") & db.Region(db.Box(tech.nm(x - 0.1), 0, tech.nm(x + 0.1),
                                                                         tech.nm(3.78)))
    return sorted(round(box.bottom * tech.DBU, 3) for box in (polygon.bbox() for polygon in cuts.each()))


def test_given_contacts_are_kept_on_their_columns():
    recipe = _buffer({"nmos": ["MN0", "|", "MN1"], "pmos": ["MP0", "|", "MP1"]},
                     cuts={"nmos": [1, -1, None, -2], "pmos": [None, -2, None, 3]})
    layout = router.empty_layout()
    cell = router.build(recipe, layout)
    # Contact bottoms, nMOS from the rail side 0.66 and 1.00, from the channel side 1.10 and 0.76;
    # pMOS from the rail side 2.965, 2.625 and 2.285, from the channel side 2.145, 2.485 and 2.825.
    assert _cut_rows(layout, cell, 0.96) == [1.1, 2.145, 2.485]
    assert _cut_rows(layout, cell, 1.98) == [0.76, 1.1, 2.285, 2.625, 2.965]


def test_given_contacts_on_the_largest_count_pass_and_one_more_is_refused():
    order = {"nmos": ["MN0", "|", "MN1"], "pmos": ["MP0", "|", "MP1"]}
    router.build(_buffer(order, cuts={"nmos": [1, 2, 2, 2], "pmos": [3, 3, 3, 3]}), router.empty_layout())
    error = route_error(_buffer(order, cuts={"nmos": [1, 2, 2, 3], "pmos": [3, 3, 3, 3]}))
    assert "3 contacts on nmos column 3, which takes 1 to 2" in str(error)
    error = route_error(_buffer(order, cuts={"nmos": [1, 2, 2, 2], "pmos": [-4, 3, 3, 3]}))
    assert "-4 contacts on pmos column 0, which takes 1 to 3" in str(error)


@pytest.mark.parametrize("cuts, message", [
    ({"nmos": [0, None, None, 1]}, "0 contacts on nmos column 0"),
    ({"nmos": ["2", None, None, 1]}, "'2' contacts on nmos column 0"),
    ({"nmos": [1, None, None]}, "3 nmos contact counts for 4 columns"),
    ({"nwell": [1, None, None, 1]}, "contacts given for nwell, which is no strip"),
])
def test_garbled_given_contacts_are_refused(cuts, message):
    error = route_error(_buffer({"nmos": ["MN0", "|", "MN1"], "pmos": ["MP0", "|", "MP1"]}, cuts=cuts))
    assert message in str(error)


def test_given_contacts_on_an_inner_stack_column_are_refused():
    recipe = RECIPES["brenka_a21oi_2"]
    cuts = {"nmos": [1, 2, 1, 1, -2, None, 1], "pmos": recipe.cuts["pmos"]}
    error = route_error(dataclasses.replace(recipe, cuts=cuts))
    assert "contacts on nmos column 3, which takes none" in str(error)


def test_given_contacts_need_given_strips():
    error = route_error(_buffer(cuts={"nmos": [1, None, None, 1]}))
    assert "contacts per column need strips given in the recipe" in str(error)


def test_a21oi_2_is_two_networks_in_eight_sites_with_its_given_contacts():
    recipe = RECIPES["brenka_a21oi_2"]
    assert len(recipe.devices) == 12
    assert not any(d.gate not in recipe.inputs for d in recipe.devices)
    r = router.Router(recipe)
    layout = router.empty_layout()
    cell = r.build(layout)
    assert cell.bbox().width() * tech.DBU <= 8 * tech.SITE_WIDTH + 0.5
    assert round(r.width, 6) == 8 * tech.SITE_WIDTH
    for kind, counts in recipe.cuts.items():
        for column, count in zip(r.columns[kind], counts):
            assert column.cuts == (count if count is not None else column.cuts)
    # A1's pin is its given piece in the channel, over the Metal2 tracks at x = 2.40 and 2.88
    assert r.pin_pieces["A1"] == (2.255, 3.025, 1.68)
