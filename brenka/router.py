import heapq
import itertools
import math
from dataclasses import dataclass, field
from itertools import permutations

import klayout.db as db
import numpy as np

from brenka import row, tech
from brenka.pcells.geometry import Strip, rules
from brenka.pcells.library import LIBRARY_NAME, device_sizes
from brenka.tech import nm

RAILS = ("VDD", "VSS")
GRID = 0.015                 # maze pitch; columns (0.45 + 0.51 k), gates and pin tracks (0.48 i) all lie on it
WIRE = 0.16                  # routed Metal1 width
BEND = 10                    # cost of a bend, in grid steps
EDGE_MARGIN = 0.09           # signal Metal1 keeps half the Metal1 space from the cell's sides
ASSIGNMENTS = 24             # pin placements tried before the router gives up
ORDERS = 3                   # net orders tried for each pin placement
EULER_ORDERS = 4             # gate orders compared by their routed Metal1 area
# Contacts kept on rail columns, and on signal columns (negative: that many at the channel side). Fewer
# contacts leave room for Metal1 routes over the diffusion, between the contacts and the rails.
CONTACT_MODES = ((None, None), (2, None), (1, None), (1, -1), (1, 1))
EXTRA_SITES = 2              # sites added, one at a time, to a cell that does not route in its least width


class RouteError(RuntimeError):
    def __init__(self, cell, net, reason):
        super().__init__(f"{cell}: cannot route net {net}: {reason}")
        self.cell = cell
        self.net = net


class Blocked(Exception):
    def __init__(self, net, reason):
        super().__init__(reason)
        self.net = net
        self.reason = reason


@dataclass
class Device:
    name: str
    kind: str          # nmos or pmos
    drain: str
    gate: str
    source: str
    w: str
    l: str = "0.13u"


@dataclass
class Recipe:
    name: str
    inputs: list
    outputs: list
    devices: list
    inner_labels: list = field(default_factory=list)
    sites: int = 0             # fill cells only


@dataclass
class Column:
    net: str
    contacted: bool = True
    cuts: int = 0
    x: float = 0.0


# EULER ORDER
def _trails(devices):
    """Every ordering of a row's devices into one unbroken diffusion strip, as (nets, devices)."""
    import networkx as nx

    if not devices:
        return [([], [])]
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name)
    if not nx.is_connected(graph) or not nx.has_eulerian_path(graph):
        return []
    found = []
    seen = set()
    for order in permutations(devices):
        for start in (order[0].source, order[0].drain):
            nets = [start]
            for device in order:
                if nets[-1] == device.source:
                    nets.append(device.drain)
                elif nets[-1] == device.drain:
                    nets.append(device.source)
                else:
                    break
            else:
                key = (tuple(nets), tuple(d.gate for d in order))
                if key not in seen:
                    seen.add(key)
                    found.append((nets, list(order)))
    return found


def _broken_trails(devices):
    """Orderings of a row's devices into two strips, the break marked by None in the device list."""
    found = []
    seen = set()
    for mask in range(1, (1 << len(devices)) - 1):
        first = [d for i, d in enumerate(devices) if mask >> i & 1]
        second = [d for i, d in enumerate(devices) if not mask >> i & 1]
        for nets_1, order_1 in _trails(first):
            for nets_2, order_2 in _trails(second):
                nets, order = nets_1 + nets_2, order_1 + [None] + order_2
                key = (tuple(nets), tuple(_gate(d) for d in order))
                if key not in seen:
                    seen.add(key)
                    found.append((nets, order))
    return found


def _gate(device):
    return device.gate if device is not None else None


def _name(device):
    return device.name if device is not None else "|"


def euler_orders(recipe):
    """Common gate orders of the nMOS and pMOS strips, rails at the strip ends first.

    Where no order gives two unbroken strips, both strips break once at the same place.
    """
    n_devices = [d for d in recipe.devices if d.kind == "nmos"]
    p_devices = [d for d in recipe.devices if d.kind == "pmos"]
    found = []
    for trails in (_trails, _broken_trails):
        by_gates = {}
        for p_nets, p_order in trails(p_devices):
            by_gates.setdefault(tuple(_gate(d) for d in p_order), []).append((p_nets, p_order))
        for n_nets, n_order in trails(n_devices):
            gates = tuple(_gate(d) for d in n_order)
            for p_nets, p_order in by_gates.get(gates, []):
                ends = [n_nets[0], n_nets[-1], p_nets[0], p_nets[-1]] if n_nets else []
                score = sum(net not in RAILS for net in ends)
                aligned = sum(a == b for a, b in zip(n_nets, p_nets))
                key = (_connections(recipe, n_nets, p_nets, list(gates)), score, -aligned,
                       [_name(d) for d in n_order], [_name(d) for d in p_order])
                found.append((key, n_nets, n_order, p_nets, p_order))
        if found:
            break
    if not found:
        n_gates = sorted(d.gate for d in n_devices)
        p_gates = sorted(d.gate for d in p_devices)
        odd = [g for g in n_gates + p_gates if n_gates.count(g) != p_gates.count(g)]
        net = odd[0] if odd else (n_gates or p_gates or ["*"])[0]
        raise RouteError(recipe.name, net, "no common gate order gives nMOS and pMOS strips, even with one break")
    found.sort(key=lambda entry: entry[0])
    return [entry[1:] for entry in found]


def _connections(recipe, n_nets, p_nets, gates):
    """Metal1 connections a gate order needs: pieces of each signal net beyond its first."""
    pieces = {}
    for nets in (n_nets, p_nets):
        for index, net in enumerate(nets):
            touching = [d for d in recipe.devices if net in (d.source, d.drain)]
            inner = 0 < index < len(nets) - 1 and gates[index - 1] is not None and gates[index] is not None
            stacked = (inner and len(touching) == 2 and net not in recipe.inputs + recipe.outputs
                       and not any(d.gate == net for d in recipe.devices) and len({d.kind for d in touching}) == 1)
            if net not in RAILS and not stacked:
                pieces[net] = pieces.get(net, 0) + 1
    for index, gate in enumerate(gates):
        if gate is not None and (index == 0 or gates[index - 1] != gate):
            pieces[gate] = pieces.get(gate, 0) + 1
    return sum(count - 1 for count in pieces.values())


# GEOMETRY HELPERS
def _box(x1, y1, x2, y2):
    return db.Region(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def _touches(region, other):
    return not (region & other).is_empty() or not region.interacting(other).is_empty()


def _crowded(windows):
    """Two pin strips on one track that overlap or come closer than the Metal1 space."""
    space = tech.rule("M1_b")
    for (x1, low1, high1), (x2, low2, high2) in itertools.combinations(windows, 2):
        if abs(x1 - x2) < 1e-6 and low1 < high2 + space - 1e-9 and low2 < high1 + space - 1e-9:
            return True
    return False


# MAZE
class Maze:
    """A* on a grid of wire centres; a centre is free when a WIRE-wide square there clears every other net."""

    def __init__(self, width):
        self.xs = np.round(np.arange(0, width + 1e-9, GRID), 6)
        self.ys = np.round(np.arange(0, tech.ROW_HEIGHT + 1e-9, GRID), 6)
        margin = EDGE_MARGIN + WIRE / 2
        self.inside = np.zeros((len(self.xs), len(self.ys)), bool)
        self.inside[(self.xs >= margin - 1e-9) & (self.xs <= width - margin + 1e-9), :] = True
        low = tech.VSS_RAIL[1] + tech.rule("M1_e") + WIRE / 2
        high = tech.VDD_RAIL[0] - tech.rule("M1_e") - WIRE / 2
        self.inside[:, (self.ys < low - 1e-9) | (self.ys > high + 1e-9)] = False

    def mask(self, region, grow):
        """Grid points inside region grown by grow (square corners)."""
        marked = np.zeros(self.inside.shape, bool)
        grown = region.sized(nm(grow), nm(grow), 0) if grow else region
        if grow < 0:
            grown = region.merged().sized(nm(grow), nm(grow), 0)
        for polygon in grown.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = polygon.bbox()
            x1, x2 = box.left * tech.DBU, box.right * tech.DBU
            y1, y2 = box.bottom * tech.DBU, box.top * tech.DBU
            i1, i2 = np.searchsorted(self.xs, x1 - 1e-9), np.searchsorted(self.xs, x2 + 1e-9)
            j1, j2 = np.searchsorted(self.ys, y1 - 1e-9), np.searchsorted(self.ys, y2 + 1e-9)
            marked[i1:i2, j1:j2] = True
        return marked

    def search(self, free, sources, targets):
        """Cheapest path of grid points from a source to a target, bends weighted, or None."""
        from scipy import ndimage

        regions, _ = ndimage.label(free)
        reachable = set(np.unique(regions[sources & free])) & set(np.unique(regions[targets & free]))
        reachable.discard(0)
        if not reachable:
            return None
        target_points = np.argwhere(targets & free & np.isin(regions, list(reachable)))
        if not len(target_points):
            return None
        goals = set(map(tuple, target_points.tolist()))
        (x_low, y_low), (x_high, y_high) = target_points.min(axis=0), target_points.max(axis=0)

        def estimate(i, j):
            return max(x_low - i, 0, i - x_high) + max(y_low - j, 0, j - y_high)

        heap = []
        best = {}
        counter = itertools.count()
        for i, j in map(tuple, np.argwhere(sources & free).tolist()):
            for direction in range(4):
                state = (i, j, direction)
                best[state] = 0
                heapq.heappush(heap, (estimate(i, j), next(counter), 0, state, None))
        parents = {}
        steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
        while heap:
            _, _, cost, state, parent = heapq.heappop(heap)
            if state in parents:
                continue
            parents[state] = parent
            i, j, direction = state
            if (i, j) in goals:
                path = []
                while state is not None:
                    path.append(state[:2])
                    state = parents[state]
                return path[::-1]
            for turn, (di, dj) in enumerate(steps):
                ni, nj = i + di, j + dj
                if not (0 <= ni < free.shape[0] and 0 <= nj < free.shape[1]) or not free[ni, nj]:
                    continue
                step = cost + 1 + (BEND if turn != direction else 0)
                next_state = (ni, nj, turn)
                if step < best.get(next_state, 1 << 60):
                    best[next_state] = step
                    heapq.heappush(heap, (step + estimate(ni, nj), next(counter), step, next_state, state))
        return None

    def wires(self, path):
        """Rectangles along a path, WIRE wide, square ends."""
        region = db.Region()
        half = WIRE / 2

        def direction(a, b):
            return (b[0] - a[0], b[1] - a[1])

        def segment(a, b):
            x1, x2 = sorted((self.xs[a[0]], self.xs[b[0]]))
            y1, y2 = sorted((self.ys[a[1]], self.ys[b[1]]))
            return _box(x1 - half, y1 - half, x2 + half, y2 + half)

        start = 0
        for index in range(1, len(path)):
            last = index == len(path) - 1
            if last or direction(path[index - 1], path[index]) != direction(path[index], path[index + 1]):
                region += segment(path[start], path[index])
                start = index
        if len(path) == 1:
            region += segment(path[0], path[0])
        return region.merged()


# ROUTER
class Router:
    def __init__(self, recipe):
        self.recipe = recipe
        self.k = rules()

    def fail(self, net, reason):
        raise RouteError(self.recipe.name, net, reason)

    def build(self, layout):
        recipe = self.recipe
        self.check_sizes()
        last = None
        best = None
        for extra, (rail_cuts, signal_cuts) in itertools.product(range(0, EXTRA_SITES + 1), CONTACT_MODES):
            for orders in euler_orders(recipe)[:EULER_ORDERS]:
                self.setup_rows(*orders, extra)
                for assignment in itertools.islice(self.pin_assignments(), ASSIGNMENTS):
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
        return self.draw(layout)

    # SIZES AND ROWS
    def check_sizes(self):
        sizes = {}
        for device in self.recipe.devices:
            _, w, l, _ = device_sizes(device.kind, device.w, device.l)
            sizes[device.name] = (w, l)
        limits = {"nmos": row.n_max_width(), "pmos": row.p_max_width()}
        for device in self.recipe.devices:
            w, _ = sizes[device.name]
            if w > limits[device.kind] + 1e-9:
                self.fail(device.gate, f"{device.name} w = {w:g} um is above the {limits[device.kind]:g} um of its row")
        self.row_width = {}
        for kind in ("nmos", "pmos"):
            widths = {sizes[d.name][0] for d in self.recipe.devices if d.kind == kind}
            if len(widths) > 1:
                first = next(d for d in self.recipe.devices if d.kind == kind)
                self.fail(first.gate, f"{kind} devices of unequal width in one row")
            self.row_width[kind] = widths.pop() if widths else None
        lengths = {l for _, l in sizes.values()}
        pitches = {Strip(d.kind, *sizes[d.name], 1, [True, True]).pitch for d in self.recipe.devices}
        if len(lengths) > 1 or len(pitches) > 1:
            self.fail("*", "devices of different length or column pitch in one cell")
        self.sizes = sizes
        self.length = lengths.pop() if lengths else 0.13
        self.pitch = pitches.pop() if pitches else 0.51

    def setup_rows(self, n_nets, n_order, p_nets, p_order, extra=0):
        self.gates = [_gate(d) for d in n_order]
        self.rows = {"nmos": (n_nets, n_order), "pmos": (p_nets, p_order)}
        self.columns = {}
        for kind, (nets, order) in self.rows.items():
            columns = []
            for index, net in enumerate(nets):
                inner = 0 < index < len(nets) - 1 and order[index - 1] is not None and order[index] is not None
                stacked = inner and self._stack_node(net, kind)
                columns.append(Column(net, contacted=not stacked, x=row.FIRST_COLUMN + index * self.pitch))
            self.columns[kind] = columns
        count = max(len(n_nets), len(p_nets), 1)
        right = row.FIRST_COLUMN + (count - 1) * self.pitch + self.k["cont"] / 2 + self.k["activ_over_cont"]
        self.width = round(row.cell_width(right) + extra * tech.SITE_WIDTH, 6)

    def _stack_node(self, net, kind):
        if net in RAILS or net in self.recipe.inputs or net in self.recipe.outputs:
            return False
        touching = [d for d in self.recipe.devices if net in (d.source, d.drain)]
        gates = [d for d in self.recipe.devices if d.gate == net]
        return len(touching) == 2 and not gates and all(d.kind == kind for d in touching)

    def gate_x(self, index):
        return row.FIRST_COLUMN + (index + 0.5) * self.pitch

    def row_y(self, kind):
        w = self.row_width[kind]
        return row.N_BOTTOM if kind == "nmos" else row.P_TOP - w

    # PIN PLACEMENT
    def grid(self):
        return [round(i * tech.SITE_WIDTH, 6) for i in range(1, int(round(self.width / tech.SITE_WIDTH)))]

    def output_windows(self, net):
        """Pin strips over the output's own contacted columns in a row, then channel slots."""
        found = []
        reach = tech.VIA1_SIZE / 2 + tech.VIA1_ENCLOSURE[1]
        for rank, kind in enumerate(("pmos", "nmos")):
            for column in self.columns[kind]:
                if column.net != net or not column.contacted:
                    continue
                x = min(self.grid(), key=lambda g: abs(g - column.x))
                if abs(x - column.x) > row.M1_WIDTH / 2:
                    continue
                y1, y2 = self.stub_span(kind, len(self.contact_rows(kind, 0)))
                first = math.ceil((y1 + reach) / tech.TRACK_PITCH_Y - 1e-9) * tech.TRACK_PITCH_Y
                y2 = max(y2, first + tech.TRACK_PITCH_Y + reach)
                found.append((abs(x - column.x), rank, x, y1, y2))
        channel = [(abs(x - c.x) + 1 + index, 2, x, y1, y2)
                   for x in self.grid() for kind in self.columns for c in self.columns[kind]
                   if c.net == net and c.contacted for index, (y1, y2) in enumerate(row.PIN_WINDOWS)]
        seen = set()
        ordered = []
        for _, _, x, y1, y2 in sorted(found) + sorted(channel):
            if (x, y1) not in seen:
                seen.add((x, y1))
                ordered.append((x, round(y1, 6), round(y2, 6)))
        return ordered

    def pin_assignments(self):
        """Input strips in the channel on distinct tracks, outputs over their columns, nearest first."""
        pins = self.recipe.inputs + self.recipe.outputs
        choices = {}
        for net in self.recipe.inputs:
            gates = [i for i, gate in enumerate(self.gates) if gate == net]
            if not gates:
                self.fail(net, "input drives no gate")
            options = sorted((min(abs(x - self.gate_x(i)) for i in gates)
                              + (0 if any(self._pad_clear(x, i) for i in gates) else tech.SITE_WIDTH), x)
                             for x in self.grid())
            choices[net] = [(x, y1, y2) for _, x in options for y1, y2 in row.PIN_WINDOWS]
        for net in self.recipe.outputs:
            if not any(c.net == net and c.contacted for kind in self.columns for c in self.columns[kind]):
                self.fail(net, "output reaches no source or drain")
            choices[net] = self.output_windows(net)
        for net in pins:
            if not choices[net]:
                self.fail(net, "no pin track")
        candidates = []
        for combination in itertools.product(*(choices[net] for net in pins)):
            channel = [x for x, y1, y2 in combination if (y1, y2) in row.PIN_WINDOWS]
            if len(set(channel)) != len(channel) or _crowded(combination):
                continue
            cost = sum(choices[net].index(window) for net, window in zip(pins, combination))
            candidates.append((cost, combination))
        candidates.sort()
        if not candidates:
            self.fail(pins[0] if pins else "*", "no free pin track")
        for _, combination in candidates:
            yield dict(zip(pins, combination))

    def _pad_span(self, x, gates):
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        xs = [self.gate_x(i) for i in gates]
        return min([x - half] + [g - self.length / 2 for g in xs]), max([x + half] + [g + self.length / 2 for g in xs])

    def _pad_clear(self, x, index):
        group = self.group_of(index)
        return self._span_clear(*self._pad_span(x, group), group)

    def group_of(self, index):
        """Adjacent gate columns of one net, joined by a poly bar."""
        net = self.gates[index]
        if net is None:
            return []
        low = index
        while low > 0 and self.gates[low - 1] == net:
            low -= 1
        high = index
        while high + 1 < len(self.gates) and self.gates[high + 1] == net:
            high += 1
        return list(range(low, high + 1))

    # PLANNING
    def plan(self, assignment, rail_cuts=None, signal_cuts=None):
        self.pins = assignment
        self.rail_cuts = rail_cuts
        self.signal_cuts = signal_cuts
        self.trim_contacts()
        self.metal = {}
        self.poly = db.Region()
        self.poly_contacts = []
        self.terminals = {}
        self.place_rails_and_stubs()
        self.place_pins()
        self.place_gate_contacts()
        nets = [net for net in self.terminals if net not in RAILS]
        nets.sort(key=lambda net: (-len(self.terminals[net]), net))
        saved = {net: region.dup() for net, region in self.metal.items()}
        failure = None
        for order in itertools.islice(permutations(nets), ORDERS):
            self.metal = {net: region.dup() for net, region in saved.items()}
            try:
                for net in order:
                    self.route_net(net)
                return
            except Blocked as blocked:
                failure = blocked
        if failure:
            raise failure

    def trim_contacts(self):
        """Drop contacts, from the channel side, whose Metal1 would crowd another net's pin."""
        for kind, columns in self.columns.items():
            for column in columns:
                if not column.contacted:
                    continue
                cuts = len(self.contact_rows(kind, 0))
                if column.net in RAILS and self.rail_cuts:
                    cuts = min(cuts, self.rail_cuts)
                if column.net not in RAILS and self.signal_cuts:
                    far = self.signal_cuts
                    y1, y2 = self.stub_span(kind, far)
                    if not self._pin_clash(column, y1, y2):
                        column.cuts = far
                        continue
                while cuts > 0:
                    y1, y2 = self.stub_span(kind, cuts)
                    if not self._pin_clash(column, y1, y2):
                        break
                    cuts -= 1
                if cuts == 0:
                    raise Blocked(column.net, f"no contact of the column at x = {column.x:g} clears the pins")
                column.cuts = cuts

    def _pin_clash(self, column, y1, y2):
        space = tech.rule("M1_b")
        reach = row.M1_WIDTH / 2 + self.k["cont"] / 2 + self.k["m1_side"] + space
        return any(net != column.net and abs(x - column.x) < reach - 1e-9
                   and y2 + space > low + 1e-9 and y1 - space < high - 1e-9
                   for net, (x, low, high) in self.pins.items())

    def contact_rows(self, kind, cuts):
        w = self.row_width[kind]
        strip = Strip(kind, w, self.length, 1, [True, True], [cuts, 0])
        return [self.row_y(kind) + y for y in strip.contact_rows(0)]

    def stub_span(self, kind, cuts):
        rows = self.contact_rows(kind, cuts)
        return rows[0] - self.k["m1_endcap"], rows[-1] + self.k["cont"] + self.k["m1_endcap"]

    def _add(self, net, region):
        self.metal.setdefault(net, db.Region())
        self.metal[net] += region
        self.metal[net].merge()

    def _clear(self, net, region):
        """Metal1 space to every other net, and the wide-line space to parts wider than M1.e_w."""
        space = nm(tech.rule("M1_b"))
        wide_space = nm(tech.rule("M1_e"))
        half_wide = nm(tech.rule("M1_e_w")) // 2
        for other, metal in self.metal.items():
            if other == net:
                continue
            if not (region & metal).is_empty() or not region.separation_check(metal, space).is_empty():
                return False
            wide = metal.sized(-half_wide).sized(half_wide)
            if not wide.is_empty() and not region.separation_check(wide, wide_space).is_empty():
                return False
        return True

    def place_rails_and_stubs(self):
        for rail, (y1, y2) in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
            self._add(rail, _box(0, y1, self.width, y2))
        half = self.k["cont"] / 2 + self.k["m1_side"]
        strap = row.RAIL_STRAP / 2
        for kind, columns in self.columns.items():
            for column in columns:
                if not column.contacted:
                    continue
                y1, y2 = self.stub_span(kind, column.cuts)
                stub = _box(column.x - half, y1, column.x + half, y2)
                if column.net in RAILS:
                    rail_y = tech.VSS_RAIL[1] if column.net == "VSS" else tech.VDD_RAIL[0]
                    stub = _box(column.x - strap, min(y1, rail_y), column.x + strap, max(y2, rail_y))
                    if not self._clear(column.net, stub):
                        raise Blocked(column.net, f"the strap at x = {column.x:g} is too close to another net")
                self._add(column.net, stub)
                if column.net not in RAILS:
                    self.terminals.setdefault(column.net, []).append(_box(column.x - half, y1, column.x + half, y2))

    def place_pins(self):
        for net, (x, y1, y2) in self.pins.items():
            strip = _box(x - row.M1_WIDTH / 2, y1, x + row.M1_WIDTH / 2, y2)
            if not self._clear(net, strip):
                raise Blocked(net, f"the pin at x = {x:g} is too close to another net")
            self._add(net, strip)
            self.terminals.setdefault(net, []).insert(0, strip)

    def place_gate_contacts(self):
        """Poly pads: each input pin joins its nearest gate group; every other group gets a contact of its own."""
        groups = []
        index = 0
        while index < len(self.gates):
            group = self.group_of(index)
            if not group:
                index += 1
                continue
            groups.append(group)
            index = group[-1] + 1
        by_net = {}
        for group in groups:
            by_net.setdefault(self.gates[group[0]], []).append(group)
        for net, net_groups in by_net.items():
            if net in RAILS:
                raise Blocked(net, "a gate tied straight to a rail")
            rest = net_groups
            if net in self.recipe.inputs:
                x = self.pins[net][0]
                joined = min(net_groups, key=lambda g: min(abs(self.gate_x(i) - x) for i in g))
                if any(self._pad_clear(x, i) for i in joined):
                    left, right = self._pad_span(x, joined)
                    self._add_poly(net, left, right, x)
                    rest = [g for g in net_groups if g is not joined]
            for group in rest:
                landing = self.gate_contact(net, group)
                self._add(net, landing)
                self.terminals.setdefault(net, []).append(landing)
        if self.poly.merged().space_check(nm(tech.rule("Gat_b"))).count():
            raise Blocked("*", "gate contacts crowd the poly")

    def gate_contact(self, net, group):
        """A poly contact for a gate group, on the net's own columns where it can, else beside the gate."""
        own = sorted({c.x for columns in self.columns.values() for c in columns if c.net == net and c.contacted},
                     key=lambda x: min(abs(x - self.gate_x(i)) for i in group))
        gates = [self.gate_x(i) for i in group]
        taken = {x for x, y1, y2 in self.pins.values() if (y1, y2) in row.PIN_WINDOWS}
        spare = sorted((x for x in self.grid() if x not in taken), key=lambda x: min(abs(x - g) for g in gates))
        n_top = row.N_BOTTOM + self.row_width["nmos"]
        p_bottom = row.P_TOP - self.row_width["pmos"]
        low = n_top + self.k["cont_on_poly_to_activ"]
        high = p_bottom - self.k["cont_on_poly_to_activ"] - self.k["cont"]
        heights = sorted((round(low + step * 0.01, 4) for step in range(int((high - low) / 0.01) + 1)),
                         key=lambda y: abs(y - row.GATE_CONTACT_Y))
        space = nm(tech.rule("Gat_b"))
        anchor = self.pins[net][0] if net in self.pins else gates[0]
        sliding = sorted((round(gates[0] + step * tech.GRID, 6) for step in range(-60, 61)),
                         key=lambda x: (abs(x - anchor), x))
        for x in own + gates[:1] + spare + sliding:
            left, right = self._pad_span(x, group)
            if not self._span_clear(left, right, group):
                continue
            for y in heights:
                pad, landing = self._contact_shapes(left, right, x, y)
                poly = (self.poly + pad).merged()
                if poly.space_check(space).count() or not self._clear(net, landing):
                    continue
                self.poly += pad
                self.poly_contacts.append((x, y))
                return landing
        raise Blocked(net, f"no place for a gate contact of the gates at x = {', '.join(f'{g:g}' for g in gates)}")

    def _span_clear(self, left, right, group):
        space = tech.rule("Gat_b")
        for other in range(len(self.gates)):
            if other in group or self.gates[other] is None:
                continue
            g = self.gate_x(other)
            if left - space < g + self.length / 2 and right + space > g - self.length / 2:
                return False
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        return left >= -1e-9 and right <= self.width + 1e-9 and right - left >= 2 * half - 1e-9

    def _contact_shapes(self, left, right, x, y):
        half = self.k["cont"] / 2
        enclosure = self.k["poly_over_cont"]
        endcap = self.k["m1_endcap"]
        pad = _box(left, y - enclosure, right, y + 2 * half + enclosure)
        landing = _box(x - half, y - endcap, x + half, y + 2 * half + endcap)
        return pad, landing

    def _add_poly(self, net, left, right, x):
        pad, landing = self._contact_shapes(left, right, x, row.GATE_CONTACT_Y)
        self.poly += pad
        self.poly_contacts.append((x, row.GATE_CONTACT_Y))
        return landing

    # ROUTING
    def route_net(self, net):
        pieces = self.terminals[net]
        tree = pieces[0].dup()
        remaining = [piece for piece in pieces[1:] if not _touches(piece, tree)]
        if not remaining:
            return
        maze = Maze(self.width)
        others = db.Region()
        wide = db.Region()
        half_wide = nm(tech.rule("M1_e_w")) // 2
        for other, metal in self.metal.items():
            if other == net:
                continue
            others += metal
            wide += metal.sized(-half_wide).sized(half_wide)
        blocked = maze.mask(others, tech.rule("M1_b") + WIRE / 2 - 0.001)
        if not wide.is_empty():
            blocked |= maze.mask(wide, tech.rule("M1_e") + WIRE / 2 - 0.001)
        free = maze.inside & ~blocked
        core = -(WIRE / 2 - 0.01)
        while remaining:
            remaining.sort(key=lambda piece: piece.bbox().center().distance(tree.bbox().center()))
            piece = remaining.pop(0)
            path = maze.search(free, maze.mask(piece, core), maze.mask(tree, core))
            if path is None:
                raise Blocked(net, "no Metal1 path clears the other nets")
            wires = maze.wires(path)
            tree += wires + piece
            tree.merge()
            remaining = [p for p in remaining if not _touches(p, tree)]
        routed = tree.merged()
        closed = routed.sized(nm(0.09)).sized(nm(-0.09)).merged()
        if self._clear(net, closed):
            routed = closed
        if not self._clear(net, routed):
            raise Blocked(net, "the route comes too close to another net")
        if routed.space_check(nm(tech.rule("M1_b"))).count():
            raise Blocked(net, "the route leaves a Metal1 notch")
        if routed.width_check(nm(tech.rule("M1_a"))).count():
            raise Blocked(net, "the route leaves a Metal1 neck")
        self._add(net, routed)

    # DRAWING
    def draw(self, layout):
        cell = layout.create_cell(self.recipe.name)
        self.layout = layout
        self.cell = cell
        self.drawing = row.draw_template(layout, cell, self.width)
        self.place_devices()
        self.draw_gates()
        strips = db.Region()
        for x, y1, y2 in self.pins.values():
            strips += _box(x - row.M1_WIDTH / 2, y1, x + row.M1_WIDTH / 2, y2)
        for metal in self.metal.values():
            # The Pin PCell alone draws the pin strips, so a change to it reaches the cell and its LEF.
            cell.shapes(self.drawing.index("Metal1.drawing")).insert(metal - strips)
        self.draw_pins()
        self.draw_inner_labels()
        cell.flatten(True)
        return cell

    def place_devices(self):
        """One MOS or StackedMOS instance for each run of devices between contacted columns."""
        for kind, (nets, order) in self.rows.items():
            columns = self.columns[kind]
            start = 0
            while start < len(order):
                if order[start] is None:
                    start += 1
                    continue
                end = start + 1
                while end < len(order) and order[end] is not None and not columns[end].contacted:
                    end += 1
                run = order[start:end]
                w, l = self.sizes[run[0].name]
                cuts = f"{columns[start].cuts},{columns[end].cuts}"
                base = {"type": kind, "w": f"{w:g}u", "l": f"{l:g}u", "contacts": cuts}
                if len(run) == 1:
                    pcell, params = "MOS", {**base, "fingers": "1"}
                else:
                    pcell, params = "StackedMOS", {**base, "gates": str(len(run))}
                device = self.layout.create_cell(pcell, LIBRARY_NAME, params)
                if device is None or device.bbox().empty():
                    self.fail(run[0].gate, f"{pcell} {params} drew nothing")
                origin = db.Trans(nm(columns[start].x), nm(self.row_y(kind)))
                self.cell.insert(db.CellInstArray(device.cell_index(), origin))
                start = end

    def draw_gates(self):
        n_top = row.N_BOTTOM + self.row_width["nmos"]
        p_bottom = row.P_TOP - self.row_width["pmos"]
        for index, net in enumerate(self.gates):
            if net is None:
                continue
            x = self.gate_x(index)
            self.drawing.rect("GatPoly.drawing", x - self.length / 2, n_top, x + self.length / 2, p_bottom)
        self.cell.shapes(self.drawing.index("GatPoly.drawing")).insert(self.poly.merged())
        half = self.k["cont"] / 2
        for x, y in self.poly_contacts:
            self.drawing.rect("Cont.drawing", x - half, y, x + half, y + 2 * half)

    def draw_pins(self):
        for net, (x, y1, y2) in self.pins.items():
            params = {"net": net, "length": f"{y2 - y1:.3f}u", "width": f"{row.M1_WIDTH:g}u"}
            pin = self.layout.create_cell("Pin", LIBRARY_NAME, params)
            if pin is None or pin.bbox().empty():
                self.fail(net, f"Pin {params} drew nothing")
            self.cell.insert(db.CellInstArray(pin.cell_index(), db.Trans(nm(x), nm(y1))))

    def draw_inner_labels(self):
        """Text on Metal1.text over the net's own Metal1, which Magic attaches to the net."""
        for net in self.recipe.inner_labels:
            metal = self.metal.get(net)
            if metal is None or metal.is_empty():
                self.fail(net, "an inner label needs Metal1 of its net; a label over bare diffusion names nothing")
            piece = next(iter(metal.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())).bbox()
            self.drawing.text("Metal1.text", net, piece.center().x * tech.DBU, piece.center().y * tech.DBU)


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

