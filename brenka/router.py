import itertools
from itertools import permutations

import klayout.db as db
import numpy as np

from brenka import row, tech
from brenka.pcells.geometry import rules
from brenka.route import assign
from brenka.route.common import RAILS, Blocked, Column, Device, Recipe, RouteError, box, gate_of, touches
from brenka.route.channel import Channel
from brenka.route.draw import Drawing
from brenka.route.maze import UPPER_WIRE, WIRE, Maze
from brenka.route.order import euler_orders
from brenka.route.place import Placement
from brenka.tech import nm

__all__ = ["Blocked", "Column", "Device", "Recipe", "RouteError", "Router", "build", "empty_layout", "euler_orders"]

ASSIGNMENTS = 24             # pin placements tried before the router gives up
GIVEN_ASSIGNMENTS = 4        # the same, for strips given in the recipe
ORDERS = 3                   # net orders tried for each pin placement
PROMOTIONS = 8               # net orders tried where a failing net moves to the front
EULER_ORDERS = 4             # gate orders compared by their routed Metal1 area
# Contacts kept on rail columns, and on signal columns (negative: that many at the channel side). Fewer
# contacts leave room for Metal1 routes over the diffusion, between the contacts and the rails.
CONTACT_MODES = ((None, None), (2, None), (1, None), (1, -1), (1, 1))
EXTRA_SITES = 2              # sites added, one at a time, to a cell that does not route in its least width
# A step across and along the row on Metal1 and on Metal2, where the recipe allows Metal2. Metal1 runs along
# the channel and Metal2 across it, so that neither layer walls off the other.
LAYER_COSTS = ((1, 3), (4, 1))
VIA_SPACING = 0.41           # least distance between Via1 centres (V1.a + V1.b)
VIA_PAD = 0.29               # Metal1 and Metal2 around a Via1, 0.05 um on every side
ACCESS_LANDING = 0.72        # length of a pin's Metal2 landing along its track
UPPER_BAND = (0.40, 3.38)    # Metal2 wire centres stay this far inside the row, clear of the next row's Metal2

_gate = gate_of


class Router(Placement, Channel, Drawing):
    def __init__(self, recipe):
        self.recipe = recipe
        self.k = rules()
        self.layer_costs = LAYER_COSTS
        self.pin_pieces = {}
        self.cut_overrides = {}

    def fail(self, net, reason):
        raise RouteError(self.recipe.name, net, reason)

    def build(self, layout):
        if self.recipe.trunks and not self.recipe.tracks:
            return assign.search(self.recipe, type(self)).router.draw(layout)
        self.route()
        return self.draw(layout)

    def route(self):
        recipe = self.recipe
        self.check_sizes()
        last = None
        best = None
        # Strips given in the recipe keep their width and contacts, so only pin places are searched.
        extras, modes = (range(1), CONTACT_MODES[:1]) if recipe.order else (range(EXTRA_SITES + 1), CONTACT_MODES)
        tries = GIVEN_ASSIGNMENTS if recipe.order else ASSIGNMENTS
        for extra, (rail_cuts, signal_cuts) in itertools.product(extras, modes):
            for orders in euler_orders(recipe)[:EULER_ORDERS]:
                self.setup_rows(*orders, extra)
                for assignment in itertools.islice(self.pin_assignments(), tries):
                    try:
                        self.plan(assignment, rail_cuts, signal_cuts)
                    except Blocked as blocked:
                        last = blocked
                        continue
                    wiring = sum(region.area() for net, region in self.metal.items() if net not in RAILS)
                    if best is None or wiring < best[0]:
                        best = (wiring, orders, assignment)
                    break
            if best is not None:
                break
        if best is None:
            if last is None:
                self.fail("*", "no pin placement exists")
            self.fail(last.net, last.reason)
        _, orders, assignment = best
        self.setup_rows(*orders, extra)
        self.plan(assignment, rail_cuts, signal_cuts)
        if not recipe.order:
            self.add_contacts(assignment, rail_cuts, signal_cuts)

    def add_contacts(self, assignment, rail_cuts, signal_cuts):
        """Give each column, one at a time, as many contacts as its width allows where the cell still routes.

        The contact modes trim every rail or every signal column alike; this takes back what one column can
        have. Each column tries its full count and each smaller count above its own, from either end.
        """
        for kind, columns in self.columns.items():
            for index, column in enumerate(columns):
                if not column.contacted:
                    continue
                have = abs(column.cuts)
                full = len(self.contact_rows(kind, 0, column.width))
                for count, side in itertools.product(range(full, have, -1), (1, -1)):
                    self.cut_overrides[(kind, index)] = side * count
                    try:
                        self.plan(assignment, rail_cuts, signal_cuts)
                        break
                    except Blocked:
                        del self.cut_overrides[(kind, index)]
        self.plan(assignment, rail_cuts, signal_cuts)

    # PLANNING
    def plan(self, assignment, rail_cuts=None, signal_cuts=None):
        self.pins = assignment
        self.rail_cuts = rail_cuts
        self.signal_cuts = signal_cuts
        self.trim_contacts()
        self.reset_metal({})
        self.metal2 = {}
        self.vias = {}
        self.poly = db.Region()
        self.poly_contacts = []
        self.terminals = {}
        self.strapped = set()
        self.place_rails_and_stubs()
        self.place_pins()
        self.place_gate_contacts()
        if self.recipe.tracks:
            self.route_channel()
        done = set(self.tracks()) | self.strapped
        nets = [net for net in self.terminals
                if net not in done and (net not in RAILS or len(self.terminals[net]) > 1)]
        nets.sort(key=lambda net: (-len(self.terminals[net]), net))
        saved = {net: region.dup() for net, region in self.metal.items()}
        saved_upper = {net: region.dup() for net, region in self.metal2.items()}
        saved_vias = {net: list(centres) for net, centres in self.vias.items()}
        failure = None
        for order in self.net_orders(nets):
            self.reset_metal({net: region.dup() for net, region in saved.items()})
            self.metal2 = {net: region.dup() for net, region in saved_upper.items()}
            self.vias = {net: list(centres) for net, centres in saved_vias.items()}
            try:
                for net in order:
                    self.route_net(net)
                self.check_vias()
                return
            except Blocked as blocked:
                failure = blocked
                self.failed = blocked.net
        if failure:
            raise failure

    def net_orders(self, nets):
        """Net orders to try: a few permutations, or, where Metal2 may be used, the last failing net moved first."""
        if not self.recipe.metal2:
            yield from itertools.islice(permutations(nets), ORDERS)
            return
        order = list(nets)
        for _ in range(PROMOTIONS):
            self.failed = None
            yield list(order)
            if self.failed not in order:
                return
            order.remove(self.failed)
            order.insert(0, self.failed)

    # ROUTING
    def route_net(self, net):
        self._route(net, upper=self.recipe.metal2)

    def _route(self, net, upper):
        pieces = self.terminals[net]
        tree = pieces[0].dup()
        remaining = [piece for piece in pieces[1:] if not touches(piece, tree)]
        if not remaining:
            return
        maze = Maze(self.width)
        others, wide = self.others(net)
        # The two-layer search keeps the square corners of what it avoids; the Metal1 search keeps its old mask.
        corners = 2 if upper else 0
        blocked = maze.mask(others, tech.rule("M1_b") + WIRE / 2 - 0.001, corners)
        if not wide.is_empty():
            blocked |= maze.mask(wide, tech.rule("M1_e") + WIRE / 2 - 0.001, corners)
        free = maze.inside & ~blocked
        if upper:
            free_upper, via_ok = self.upper_masks(maze, net, others, wide)
        upper_metal = db.Region()
        vias = []
        core = -(WIRE / 2 - 0.01)
        while remaining:
            remaining.sort(key=lambda piece: piece.bbox().center().distance(tree.bbox().center()))
            piece = remaining.pop(0)
            sources, targets = maze.mask(piece, core), maze.mask(tree, core)
            if not upper:
                path = maze.search(free, sources, targets)
                if path is None:
                    raise Blocked(net, "no Metal1 path clears the other nets")
                tree += maze.wires(path) + piece
            else:
                # Later pieces may end on the net's Metal2, and no new via comes near one the net already has.
                near = db.Region()
                for x, y in vias:
                    near += box(x - 0.005, y - 0.005, x + 0.005, y + 0.005)
                spaced = via_ok & ~maze.mask(near, VIA_SPACING - 0.001, 2) if vias else via_ok
                upper_targets = maze.mask(upper_metal, core) if not upper_metal.is_empty() else None
                path = maze.search_layers(free, free_upper, spaced, sources, targets, self.layer_costs,
                                          upper_targets=upper_targets)
                if path is None:
                    raise Blocked(net, "no Metal1 or Metal2 path clears the other nets")
                lower, higher, centres = maze.layered_wires(path)
                pads = db.Region()
                for x, y in centres:
                    pads += box(x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
                tree += lower + piece + pads
                upper_metal += higher + pads
                vias += centres
            tree.merge()
            remaining = [p for p in remaining if not touches(p, tree)]
        routed = tree.merged()
        if upper:
            routed = heal(routed, tech.rule("M1_a"), tech.rule("M1_b"))
        closed = routed.sized(nm(0.09)).sized(nm(-0.09)).merged()
        if self._clear(net, closed):
            routed = closed
        if not self._clear(net, routed):
            raise Blocked(net, "the route comes too close to another net")
        if routed.space_check(nm(tech.rule("M1_b"))).count():
            raise Blocked(net, "the route leaves a Metal1 notch")
        if routed.width_check(nm(tech.rule("M1_a"))).count():
            raise Blocked(net, "the route leaves a Metal1 neck")
        if vias:
            upper_metal = heal(upper_metal.merged(), tech.rule("Mn_a"), tech.rule("Mn_b"))
            closed = upper_metal.sized(nm(0.11)).sized(nm(-0.11)).merged()
            self.check_upper(net, closed if self._upper_clear(net, closed) else upper_metal, vias)
        self._add(net, routed)

    def upper_masks(self, maze, net, others, wide):
        """Free Metal2 wire centres, and points where a Via1 with its two pads fits."""
        inside = np.zeros(maze.inside.shape, bool)
        margin = tech.rule("Mn_b") / 2 + UPPER_WIRE / 2
        inside[(maze.xs >= margin - 1e-9) & (maze.xs <= self.width - margin + 1e-9), :] = True
        inside[:, (maze.ys < UPPER_BAND[0] - 1e-9) | (maze.ys > UPPER_BAND[1] + 1e-9)] = False
        upper_others = db.Region()
        for other, metal in self.metal2.items():
            if other != net:
                upper_others += metal
        keep_out = self.access_zones()
        space = tech.rule("Mn_b")
        free_upper = inside & ~maze.mask(upper_others + keep_out, space + UPPER_WIRE / 2 - 0.001, 2)
        pad_lower = maze.mask(others, tech.rule("M1_b") + VIA_PAD / 2 - 0.001, 2)
        if not wide.is_empty():
            pad_lower |= maze.mask(wide, tech.rule("M1_e") + VIA_PAD / 2 - 0.001, 2)
        pad_upper = maze.mask(upper_others + keep_out, space + VIA_PAD / 2 - 0.001, 2)
        via_ok = maze.inside & inside & ~pad_lower & ~pad_upper
        return free_upper, via_ok

    def access_zones(self):
        """Metal2 landings of every pin's on-grid access points, which internal Metal2 must leave free."""
        zones = db.Region()
        reach = tech.VIA1_SIZE / 2 + tech.VIA1_ENCLOSURE[1]
        landing = ACCESS_LANDING / 2
        for x, y1, y2 in self.pins.values():
            zones += box(x - UPPER_WIRE / 2, y1 + reach - landing, x + UPPER_WIRE / 2, y2 - reach + landing)
        for x1, x2, y in self.pin_pieces.values():
            for x in self.grid():
                if x1 + reach <= x + 1e-9 and x <= x2 - reach + 1e-9:
                    zones += box(x - UPPER_WIRE / 2, y - landing, x + UPPER_WIRE / 2, y + landing)
        return zones

    def check_vias(self):
        """Via1 space between every two vias of the cell, of one net or of two."""
        size = tech.rule("V1_a")
        space = tech.rule("V1_b")
        centres = sorted({(round(x, 6), round(y, 6)) for points in self.vias.values() for x, y in points})
        for (x1, y1), (x2, y2) in itertools.combinations(centres, 2):
            dx, dy = max(0.0, abs(x1 - x2) - size), max(0.0, abs(y1 - y2) - size)
            if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
                raise Blocked("*", f"the vias at ({x1:g}, {y1:g}) and ({x2:g}, {y2:g}) are too close")

    def _upper_clear(self, net, metal):
        space = nm(tech.rule("Mn_b"))
        return not any(other != net and (not (metal & region).is_empty()
                                         or metal.separation_check(region, space).count())
                       for other, region in self.metal2.items())

    def check_upper(self, net, metal, vias):
        if not self._upper_clear(net, metal):
            raise Blocked(net, "the Metal2 route comes too close to another net")
        if metal.space_check(nm(tech.rule("Mn_b"))).count() or metal.width_check(nm(tech.rule("Mn_a"))).count():
            raise Blocked(net, "the Metal2 route leaves a notch or a neck")
        if any(polygon.area() * tech.DBU ** 2 < tech.rule("Mn_d") - 1e-9 for polygon in metal.each()):
            raise Blocked(net, "a Metal2 piece is below the minimum area")
        size = tech.rule("V1_a")
        cuts = db.Region()
        for x, y in vias:
            cuts += box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if cuts.merged().space_check(nm(tech.rule("V1_b"))).count():
            raise Blocked(net, "two vias of the route are too close")
        self.metal2[net] = self.metal2.get(net, db.Region()) + metal
        self.vias.setdefault(net, []).extend(vias)


def heal(region, width, space, rounds=3):
    """Fill a net's own necks and notches, where wires meet via pads off their centre, with small rectangles."""
    for _ in range(rounds):
        patches = db.Region()
        for pair in region.width_check(nm(width)).each():
            bounds = pair.bbox()
            if bounds.width() < bounds.height():
                middle = bounds.center().x
                patches += db.Region(db.Box(middle - nm(width) // 2, bounds.bottom, middle + nm(width) // 2, bounds.top))
            else:
                middle = bounds.center().y
                patches += db.Region(db.Box(bounds.left, middle - nm(width) // 2, bounds.right, middle + nm(width) // 2))
        for pair in region.space_check(nm(space)).each():
            patches += db.Region(pair.bbox())
        if patches.is_empty():
            break
        region = (region + patches).merged()
    return region


def build(recipe, layout):
    """The routed cell in layout; the caller keeps the layout alive."""
    if not recipe.devices:
        if not recipe.sites or recipe.inputs or recipe.outputs:
            raise RouteError(recipe.name, "*", "a cell without devices is a fill cell and needs sites and no pins")
        cell = layout.create_cell(recipe.name)
        row.draw_template(layout, cell, round(recipe.sites * tech.SITE_WIDTH, 6))
        return cell
    return Router(recipe).build(layout)


def empty_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout
