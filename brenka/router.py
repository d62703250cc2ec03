from dataclasses import dataclass, field
from itertools import permutations

import klayout.db as db

from brenka import row, tech
from brenka.pcells.geometry import Strip, rules
from brenka.pcells.library import LIBRARY_NAME, device_sizes
from brenka.tech import nm

RAILS = ("VDD", "VSS")


class RouteError(RuntimeError):
    def __init__(self, cell, net, reason):
        super().__init__(f"{cell}: cannot route net {net}: {reason}")
        self.cell = cell
        self.net = net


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


@dataclass
class Column:
    net: str
    contacted: bool = True
    cuts: int = 0
    x: float = 0.0


@dataclass
class Terminal:
    x: float
    y1: float
    y2: float


# EULER ORDER
def _trails(devices):
    """Every ordering of a row's devices into one unbroken diffusion strip, as (nets, devices)."""
    import networkx as nx

    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name)
    if not nx.is_connected(graph) or not nx.has_eulerian_path(graph):
        return []
    found = []
    for order in permutations(devices):
        for start in {order[0].source, order[0].drain}:
            nets = [start]
            for device in order:
                if nets[-1] == device.source:
                    nets.append(device.drain)
                elif nets[-1] == device.drain:
                    nets.append(device.source)
                else:
                    break
            else:
                found.append((nets, list(order)))
    return found


def euler_order(recipe):
    n_devices = [d for d in recipe.devices if d.kind == "nmos"]
    p_devices = [d for d in recipe.devices if d.kind == "pmos"]
    best = None
    for n_nets, n_order in _trails(n_devices):
        for p_nets, p_order in _trails(p_devices):
            if [d.gate for d in n_order] != [d.gate for d in p_order]:
                continue
            score = (n_nets[0] not in RAILS) + (p_nets[0] not in RAILS)
            key = (score, [d.name for d in n_order], [d.name for d in p_order])
            if best is None or key < best[0]:
                best = (key, n_nets, n_order, p_nets, p_order)
    if best is None:
        n_gates = sorted(d.gate for d in n_devices)
        p_gates = sorted(d.gate for d in p_devices)
        odd = [g for g in n_gates if n_gates.count(g) != p_gates.count(g)]
        odd += [g for g in p_gates if n_gates.count(g) != p_gates.count(g)]
        net = odd[0] if odd else (n_gates or p_gates or ["*"])[0]
        raise RouteError(recipe.name, net, "no common gate order gives unbroken nMOS and pMOS strips")
    return best[1:]


# ROUTER
class Router:
    def __init__(self, recipe):
        self.recipe = recipe
        self.k = rules()
        self.metal = {}          # net -> Region of Metal1

    def fail(self, net, reason):
        raise RouteError(self.recipe.name, net, reason)

    def build(self, layout):
        recipe = self.recipe
        n_nets, n_order, p_nets, p_order = euler_order(recipe)
        self.gates = [d.gate for d in n_order]
        self.rows = {"nmos": (n_nets, n_order), "pmos": (p_nets, p_order)}

        sizes = {}
        for device in recipe.devices:
            _, w, l, _ = device_sizes(device.kind, device.w, device.l)
            sizes[device.name] = (w, l)
        limits = {"nmos": row.n_max_width(), "pmos": row.p_max_width()}
        pitches = set()
        for device in recipe.devices:
            w, l = sizes[device.name]
            if w > limits[device.kind] + 1e-9:
                self.fail(device.gate, f"{device.name} w = {w:g} um is above the {limits[device.kind]:g} um of its row")
            pitches.add(Strip(device.kind, w, l, 1, [True, True]).pitch)
        if len(pitches) != 1:
            self.fail("*", "devices of different column pitch in one cell")
        self.sizes = sizes
        self.pitch = pitches.pop()

        self.columns = {}
        for kind, (nets, order) in self.rows.items():
            columns = []
            for index, net in enumerate(nets):
                inner = 0 < index < len(nets) - 1
                stacked = inner and self._stack_node(net, kind)
                columns.append(Column(net, contacted=not stacked, x=row.FIRST_COLUMN + index * self.pitch))
            self.columns[kind] = columns
        right = row.FIRST_COLUMN + (len(n_nets) - 1) * self.pitch + self.k["cont"] / 2 + self.k["activ_over_cont"]
        self.width = row.cell_width(right)

        self.place_pins()
        self.trim_contacts()

        cell = layout.create_cell(recipe.name)
        self.layout = layout
        self.cell = cell
        self.drawing = row.draw_template(layout, cell, self.width)
        self.place_devices()
        self.draw_gates()
        self.route()
        self.draw_pins()
        self.draw_inner_labels()
        cell.flatten(True)
        return cell

    def _stack_node(self, net, kind):
        if net in RAILS or net in self.recipe.inputs or net in self.recipe.outputs:
            return False
        touching = [d for d in self.recipe.devices if net in (d.source, d.drain)]
        return len(touching) == 2 and all(d.kind == kind for d in touching)

    # PINS
    def gate_x(self, index):
        return row.FIRST_COLUMN + (index + 0.5) * self.pitch

    def place_pins(self):
        grid = [round(i * tech.SITE_WIDTH, 6) for i in range(1, int(round(self.width / tech.SITE_WIDTH)))]
        self.pin_x = {}
        self.pad_gate = {}
        taken = set()
        for net in self.recipe.inputs:
            gates = [i for i, gate in enumerate(self.gates) if gate == net]
            if not gates:
                self.fail(net, "input drives no gate")
            choices = []
            for x in grid:
                for index in gates:
                    if self._pad_clear(x, index):
                        choices.append((abs(x - self.gate_x(index)), x, index))
            choices = [c for c in sorted(choices) if c[1] not in taken]
            if not choices:
                self.fail(net, "no pin track whose poly pad clears the other gates")
            _, x, index = choices[0]
            self.pin_x[net] = x
            self.pad_gate[net] = index
            taken.add(x)
        for net in self.recipe.outputs:
            xs = [c.x for kind in self.columns for c in self.columns[kind] if c.net == net and c.contacted]
            if not xs:
                self.fail(net, "output reaches no source or drain")
            choices = sorted((min(abs(x - c) for c in xs), x) for x in grid if x not in taken)
            if not choices:
                self.fail(net, "no free pin track")
            self.pin_x[net] = choices[0][1]
            taken.add(choices[0][1])

    def _pad_span(self, x, index):
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        gate = self.gate_x(index)
        left = min(x - half, gate - self.sizes_l() / 2)
        right = max(x + half, gate + self.sizes_l() / 2)
        return left, right

    def sizes_l(self):
        return next(iter(self.sizes.values()))[1]

    def _pad_clear(self, x, index):
        left, right = self._pad_span(x, index)
        space = tech.rule("Gat_b")
        for other, gate in enumerate(self.gates):
            if other == index or gate == self.gates[index]:
                continue
            g = self.gate_x(other)
            if left - space < g + self.sizes_l() / 2 and right + space > g - self.sizes_l() / 2:
                return False
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        return x - half >= 0 and x + half <= self.width

    # CONTACTS
    def contact_stub(self, kind, column, cuts=None):
        strip = self.strip(kind, 1)
        probe = Strip(kind, strip.w, strip.l, 1, [True, True], [cuts or 0, 0])
        rows = probe.contact_rows(0)
        y0 = self.row_y(kind, strip.w)
        return Terminal(column.x, y0 + rows[0] - self.k["m1_endcap"], y0 + rows[-1] + self.k["cont"] + self.k["m1_endcap"])

    def strip(self, kind, gates):
        nets, order = self.rows[kind]
        w = max(self.sizes[d.name][0] for d in order)
        return Strip(kind, w, self.sizes[order[0].name][1], gates, [True] * (gates + 1))

    def row_y(self, kind, w):
        return row.N_BOTTOM if kind == "nmos" else row.P_TOP - w

    def trim_contacts(self):
        space = tech.rule("M1_b")
        half = self.k["cont"] / 2 + self.k["m1_side"]
        pin_half = row.M1_WIDTH / 2
        for kind, columns in self.columns.items():
            for column in columns:
                if not column.contacted:
                    continue
                cuts = len(self._rows(kind))
                while cuts > 0:
                    stub = self.contact_stub(kind, column, cuts)
                    clash = False
                    for net, x in self.pin_x.items():
                        if net == column.net or net in self.recipe.outputs:
                            continue
                        if abs(x - column.x) < pin_half + half + space - 1e-9:
                            if stub.y2 + space > row.PIN_BOTTOM + 1e-9 and stub.y1 - space < row.PIN_TOP - 1e-9:
                                clash = True
                    if not clash:
                        break
                    cuts -= 1
                if cuts == 0:
                    self.fail(column.net, f"no contact of the column at x = {column.x:g} clears the input pins")
                column.cuts = cuts

    def _rows(self, kind):
        strip = self.strip(kind, 1)
        return strip.contact_rows(0)

    # DEVICES
    def place_devices(self):
        """One MOS or StackedMOS instance for each run of devices between contacted columns."""
        for kind, (nets, order) in self.rows.items():
            columns = self.columns[kind]
            start = 0
            while start < len(order):
                end = start + 1
                while end < len(order) and not columns[end].contacted:
                    end += 1
                run = order[start:end]
                w, l = self.sizes[run[0].name]
                if any(self.sizes[d.name] != (w, l) for d in run):
                    self.fail(run[0].gate, "a stack of unequal devices")
                cuts = f"{columns[start].cuts},{columns[end].cuts}"
                if len(run) == 1:
                    params = {"type": kind, "w": f"{w:g}u", "l": f"{l:g}u", "fingers": "1", "contacts": cuts}
                    pcell = "MOS"
                else:
                    params = {"type": kind, "w": f"{w:g}u", "l": f"{l:g}u", "gates": str(len(run)), "contacts": cuts}
                    pcell = "StackedMOS"
                device = self.layout.create_cell(pcell, LIBRARY_NAME, params)
                if device is None or device.bbox().empty():
                    self.fail(run[0].gate, f"{pcell} {params} drew nothing")
                origin = db.Trans(nm(columns[start].x), nm(self.row_y(kind, w)))
                self.cell.insert(db.CellInstArray(device.cell_index(), origin))
                start = end

    # POLY
    def draw_gates(self):
        l = self.sizes_l()
        n_w = self.strip("nmos", 1).w
        p_w = self.strip("pmos", 1).w
        n_top = row.N_BOTTOM + n_w
        p_bottom = row.P_TOP - p_w
        for index, net in enumerate(self.gates):
            x = self.gate_x(index)
            self.drawing.rect("GatPoly.drawing", x - l / 2, n_top, x + l / 2, p_bottom)
        half = self.k["cont"] / 2
        y = row.GATE_CONTACT_Y
        for net in self.recipe.inputs:
            x = self.pin_x[net]
            left, right = self._pad_span(x, self.pad_gate[net])
            self.drawing.rect("GatPoly.drawing", left, y - self.k["poly_over_cont"], right, y + 2 * half + self.k["poly_over_cont"])
            self.drawing.rect("Cont.drawing", x - half, y, x + half, y + 2 * half)

    # METAL1
    def _region(self, x1, y1, x2, y2):
        return db.Region(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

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
            wide = metal.sized(-half_wide).sized(half_wide)
            if not (region & metal).is_empty():
                return False
            if not region.separation_check(metal, space).is_empty():
                return False
            if not wide.is_empty() and not region.separation_check(wide, wide_space).is_empty():
                return False
        return True

    def route(self):
        half = row.M1_WIDTH / 2
        terminals = {}
        for kind, columns in self.columns.items():
            for column in columns:
                if column.contacted:
                    terminals.setdefault(column.net, []).append(self.contact_stub(kind, column, column.cuts))
        for net in self.recipe.inputs:
            x = self.pin_x[net]
            terminals.setdefault(net, []).append(Terminal(x, row.PIN_BOTTOM, row.PIN_TOP))

        for rail, (y1, y2) in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
            self._add(rail, self._region(0, y1, self.width, y2))
        for net, stubs in terminals.items():
            for stub in stubs:
                self._add(net, self._region(stub.x - half, stub.y1, stub.x + half, stub.y2))

        strap = row.RAIL_STRAP / 2
        for rail, (y1, y2) in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
            for stub in terminals.pop(rail, []):
                low, high = (y2, stub.y2) if rail == "VSS" else (stub.y1, y1)
                shape = self._region(stub.x - strap, min(low, stub.y1), stub.x + strap, max(high, stub.y2))
                if not self._clear(rail, shape):
                    self.fail(rail, f"the strap at x = {stub.x:g} is too close to another net")
                self._add(rail, shape)

        self.spines = {}
        signal = sorted(terminals, key=lambda net: min(t.x for t in terminals[net]))
        for net in signal:
            self.route_net(net, terminals[net])

    def tracks(self):
        """Candidate centre lines for horizontal Metal1, nearest the devices first."""
        rows = set()
        for kind in ("nmos", "pmos"):
            strip = self.strip(kind, 1)
            y0 = self.row_y(kind, strip.w)
            rows |= {round(y0 + y + self.k["cont"] / 2, 4) for y in strip.contact_rows(0)}
        step = tech.TRACK_PITCH_Y / 2
        grid = {round(i * step, 4) for i in range(1, int(tech.ROW_HEIGHT / step))}
        return sorted(rows | grid, key=lambda y: (y not in rows, y))

    def route_net(self, net, stubs):
        half = row.M1_WIDTH / 2
        bar = self.k["cont"] / 2 + self.k["m1_endcap"]
        spine = self.pin_x.get(net, stubs[0].x)
        on_spine = [s for s in stubs if abs(s.x - spine) < 1e-6]
        off_spine = [s for s in stubs if abs(s.x - spine) >= 1e-6]
        if not off_spine:
            low = min(s.y1 for s in stubs)
            high = max(s.y2 for s in stubs)
            shape = self._region(spine - half, low, spine + half, high)
            if not self._clear(net, shape):
                self.fail(net, "its column run passes too close to another net")
            self._add(net, shape)
            self.spines[net] = (spine, low, high)
            return
        for y in self.tracks():
            track = self._region(min([spine] + [s.x for s in off_spine]) - half, y - bar,
                                 max([spine] + [s.x for s in off_spine]) + half, y + bar)
            shapes = track.dup()
            for stub in off_spine:
                shapes += self._region(stub.x - half, min(stub.y1, y - bar), stub.x + half, max(stub.y2, y + bar))
            ends = [s.y1 for s in on_spine] + [s.y2 for s in on_spine] + [y - bar, y + bar]
            shapes += self._region(spine - half, min(ends), spine + half, max(ends))
            shapes.merge()
            if self._clear(net, shapes):
                self._add(net, shapes)
                self.spines[net] = (spine, min(ends), max(ends))
                return
        self.fail(net, "no Metal1 track clears the other nets")

    # PINS AND LABELS
    def draw_pins(self):
        for net in self.recipe.inputs + self.recipe.outputs:
            x = self.pin_x[net]
            if net in self.recipe.inputs:
                low, high = row.PIN_BOTTOM, row.PIN_TOP
            else:
                _, low, high = self.spines[net]
                if high - low < tech.TRACK_PITCH_Y + 2 * tech.VIA1_ENCLOSURE[1] + tech.VIA1_SIZE - 1e-9:
                    self.fail(net, "the output run is too short for two access points")
            params = {"net": net, "length": f"{high - low:.3f}u", "width": f"{row.M1_WIDTH:g}u"}
            pin = self.layout.create_cell("Pin", LIBRARY_NAME, params)
            if pin is None or pin.bbox().empty():
                self.fail(net, f"Pin {params} drew nothing")
            self.cell.insert(db.CellInstArray(pin.cell_index(), db.Trans(nm(x), nm(low))))
        for metal in self.metal.values():
            self.drawing.cell.shapes(self.drawing.index("Metal1.drawing")).insert(metal)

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
    return Router(recipe).build(layout)


def empty_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout

