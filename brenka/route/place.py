import itertools
import math

import klayout.db as db

from brenka import row, tech
from brenka.pcells.geometry import Strip
from brenka.pcells.library import device_sizes
from brenka.route.channel import LANDING, PIN_HEIGHT
from brenka.route.common import RAILS, Blocked, Column, Unit, box, gate_of
from brenka.tech import nm

PARTS = ("full", "nmos", "pmos")
STRAP_REACH = 0.46           # a pin's Metal2 landing, its space and half a Via1 pad


def crowded(windows):
    """Two pin strips on one track that overlap or come closer than the Metal1 space."""
    space = tech.rule("M1_b")
    for (x1, low1, high1), (x2, low2, high2) in itertools.combinations(windows, 2):
        if abs(x1 - x2) < 1e-6 and low1 < high2 + space - 1e-9 and low2 < high1 + space - 1e-9:
            return True
    return False


class Placement:
    """Device rows, pins, contacts and poly of a cell: everything the maze routes between."""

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
            if len(widths) > 1 and not self.recipe.order:
                first = next(d for d in self.recipe.devices if d.kind == kind)
                self.fail(first.gate, f"{kind} devices of unequal width in one row")
            self.row_width[kind] = max(widths) if widths else None
        lengths = {l for _, l in sizes.values()}
        pitches = {Strip(d.kind, *sizes[d.name], 1, [True, True]).pitch for d in self.recipe.devices}
        if len(lengths) > 1 or len(pitches) > 1:
            self.fail("*", "devices of different length or column pitch in one cell")
        self.sizes = sizes
        self.length = lengths.pop() if lengths else 0.13
        self.pitch = pitches.pop() if pitches else 0.51

    def setup_rows(self, n_nets, n_order, p_nets, p_order, extra=0):
        self.rows = {"nmos": (n_nets, n_order), "pmos": (p_nets, p_order)}
        self.slot_gates = {kind: [gate_of(d) for d in order] for kind, (_, order) in self.rows.items()}
        self.units = []
        for slot, (n_gate, p_gate) in enumerate(zip(self.slot_gates["nmos"], self.slot_gates["pmos"])):
            if n_gate is not None and n_gate == p_gate:
                self.units.append(Unit(slot, "full", n_gate))
                continue
            if n_gate is not None:
                self.units.append(Unit(slot, "nmos", n_gate))
            if p_gate is not None:
                self.units.append(Unit(slot, "pmos", p_gate))
        self.unit_at = {(unit.slot, unit.part): unit for unit in self.units}
        self.columns = {}
        for kind, (nets, order) in self.rows.items():
            columns = []
            for index, net in enumerate(nets):
                beside = [d for d in (order[index - 1] if index > 0 else None,
                                      order[index] if index < len(order) else None) if d is not None]
                stacked = len(beside) == 2 and self._stack_node(net, kind)
                width = max((self.sizes[d.name][0] for d in beside), default=0.0)
                columns.append(Column(net, contacted=bool(beside) and not stacked,
                                      x=row.FIRST_COLUMN + index * self.pitch, width=width))
            self.columns[kind] = columns
        count = max(len(n_nets), len(p_nets), 1)
        right = row.FIRST_COLUMN + (count - 1) * self.pitch + self.k["cont"] / 2 + self.k["activ_over_cont"]
        least = self.recipe.sites_min * tech.SITE_WIDTH
        self.width = round(max(row.cell_width(right), least) + extra * tech.SITE_WIDTH, 6)
        self.check_given_cuts()

    def _stack_node(self, net, kind):
        if net in RAILS or net in self.recipe.inputs or net in self.recipe.outputs:
            return False
        touching = [d for d in self.recipe.devices if net in (d.source, d.drain)]
        gates = [d for d in self.recipe.devices if d.gate == net]
        return len(touching) == 2 and not gates and all(d.kind == kind for d in touching)

    def gate_x(self, slot):
        return row.FIRST_COLUMN + (slot + 0.5) * self.pitch

    def row_y(self, kind, width):
        return row.N_BOTTOM if kind == "nmos" else row.P_TOP - width

    def device_at(self, kind, slot):
        return self.rows[kind][1][slot]

    def n_top(self, slot):
        device = self.device_at("nmos", slot)
        return row.N_BOTTOM + (self.sizes[device.name][0] if device else 0.0)

    def p_bottom(self, slot):
        device = self.device_at("pmos", slot)
        return row.P_TOP - (self.sizes[device.name][0] if device else 0.0)

    # GATE GROUPS
    def group_of(self, unit):
        """Adjacent gates of one net in the same part, joined by a poly bar."""
        group = [unit]
        for step in (-1, 1):
            slot = unit.slot + step
            while (slot, unit.part) in self.unit_at and self.unit_at[(slot, unit.part)].net == unit.net:
                group.append(self.unit_at[(slot, unit.part)])
                slot += step
        return sorted(group, key=lambda u: u.slot)

    def gate_groups(self):
        groups = []
        seen = set()
        for unit in sorted(self.units, key=lambda u: (u.slot, PARTS.index(u.part))):
            if unit not in seen:
                group = self.group_of(unit)
                seen.update(group)
                groups.append(group)
        return groups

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
                y1, y2 = self.stub_span(kind, len(self.contact_rows(kind, 0, column.width)), column.width)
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
        """Input strips in the channel on distinct tracks, outputs over their columns, nearest first.

        Pins that the recipe gives as horizontal pieces are not placed here.
        """
        given = self.recipe.pins or {}
        pins = [net for net in self.recipe.inputs + self.recipe.outputs if net not in given]
        choices = {}
        straps = self.strap_columns() if self.recipe.metal2 else []
        for net in self.recipe.inputs:
            if net in given:
                continue
            units = [u for u in self.units if u.net == net]
            if not units:
                self.fail(net, "input drives no gate")
            # A pin's Metal2 landings must stay clear, so an input pin beside a column that joins its nMOS and
            # pMOS would leave that column no room for a Metal2 strap.
            options = sorted((any(abs(x - strap) < STRAP_REACH for strap in straps),
                              min(abs(x - self.gate_x(u.slot)) for u in units)
                              + (0 if any(self._pad_clear(x, u) for u in units) else tech.SITE_WIDTH), x)
                             for x in self.grid())
            options = [(cost, x) for _, cost, x in options]
            windows = [(x, y1, y2) for _, x in options for y1, y2 in row.PIN_WINDOWS]
            if self.recipe.metal2:
                windows.sort(key=lambda window: self._covers_stub(net, window[0], window[1]))
            choices[net] = windows
        for net in self.recipe.outputs:
            if net in given:
                continue
            if not any(c.net == net and c.contacted for kind in self.columns for c in self.columns[kind]):
                self.fail(net, "output reaches no source or drain")
            choices[net] = self.output_windows(net)
        for net in pins:
            if not choices[net]:
                self.fail(net, "no pin track")
        candidates = []
        for combination in itertools.product(*(choices[net] for net in pins)):
            channel = [x for x, y1, y2 in combination if (y1, y2) in row.PIN_WINDOWS]
            if len(set(channel)) != len(channel) or crowded(combination):
                continue
            cost = sum(choices[net].index(window) for net, window in zip(pins, combination))
            candidates.append((cost, combination))
        candidates.sort()
        if not candidates:
            self.fail(pins[0] if pins else "*", "no free pin track")
        for _, combination in candidates:
            yield dict(zip(pins, combination))

    def _covers_stub(self, net, x, bottom):
        """An input strip low in the channel over another net's nMOS contacts, whose only way out is upward."""
        if bottom > row.PIN_WINDOWS[0][0] + 1e-9:
            return False
        reach = row.M1_WIDTH / 2 + tech.rule("M1_b") + self.k["cont"] / 2
        return any(c.contacted and c.net not in RAILS and c.net != net and abs(c.x - x) < reach
                   for c in self.columns["nmos"])

    def strap_columns(self):
        """x of columns where the nMOS and the pMOS strip carry the same signal net."""
        return [n.x for n, p in zip(self.columns["nmos"], self.columns["pmos"])
                if n.contacted and p.contacted and n.net == p.net and n.net not in RAILS]

    def _pad_span(self, x, group):
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        xs = [self.gate_x(u.slot) for u in group]
        return min([x - half] + [g - self.length / 2 for g in xs]), max([x + half] + [g + self.length / 2 for g in xs])

    def _pad_clear(self, x, unit):
        group = self.group_of(unit)
        return self._span_clear(*self._pad_span(x, group), group)

    # CONTACT COLUMNS
    def trim_contacts(self):
        """Drop contacts, from the channel side, whose Metal1 would crowd another net's pin.

        Columns whose contacts the recipe gives keep them.
        """
        for kind, columns in self.columns.items():
            for index, column in enumerate(columns):
                if not column.contacted:
                    continue
                if (kind, index) in self.given_cuts:
                    column.cuts = self.given_cuts[(kind, index)]
                    continue
                cuts = len(self.contact_rows(kind, 0, column.width))
                if column.net in RAILS and self.rail_cuts:
                    cuts = min(cuts, self.rail_cuts)
                if column.net not in RAILS and self.signal_cuts:
                    far = self.signal_cuts
                    y1, y2 = self.stub_span(kind, far, column.width)
                    if not self._pin_clash(column, y1, y2):
                        column.cuts = far
                        continue
                while cuts > 0:
                    y1, y2 = self.stub_span(kind, cuts, column.width)
                    if not self._pin_clash(column, y1, y2) and not self._trunk_clash(kind, column, y1, y2):
                        break
                    cuts -= 1
                if cuts == 0:
                    raise Blocked(column.net, f"no contact of the column at x = {column.x:g} clears the pins")
                column.cuts = cuts
        for (kind, index), cuts in self.cut_overrides.items():
            self.columns[kind][index].cuts = cuts

    def check_given_cuts(self):
        """The recipe's contacts per column: one count or None for each column, a contact count that fits."""
        self.given_cuts = {}
        given = self.recipe.cuts or {}
        if given and not self.recipe.order:
            self.fail("*", "contacts per column need strips given in the recipe")
        for kind, counts in given.items():
            if kind not in self.columns:
                self.fail("*", f"contacts given for {kind}, which is no strip")
            columns = self.columns[kind]
            if len(counts) != len(columns):
                self.fail("*", f"{len(counts)} {kind} contact counts for {len(columns)} columns")
            for index, (count, column) in enumerate(zip(counts, columns)):
                if count is None:
                    continue
                if not column.contacted:
                    self.fail(column.net or "*", f"contacts on {kind} column {index}, which takes none")
                full = len(self.contact_rows(kind, 0, column.width))
                if not isinstance(count, int) or count == 0 or abs(count) > full:
                    self.fail(column.net or "*",
                              f"{count!r} contacts on {kind} column {index}, which takes 1 to {full}")
                self.given_cuts[(kind, index)] = count

    def _trunk_clash(self, kind, column, y1, y2):
        """A stub that reaches within the Metal1 space of a trunk of another net passing over its column.

        A trunk passes over what lies between its net's outermost columns and gates, and a gate contact may
        slide by 0.3 um.
        """
        if not self.recipe.tracks:
            return False
        reach = tech.rule("M1_b") + 0.08
        for net in self.recipe.tracks:
            if net == column.net:
                continue
            xs = [c.x for k in self.columns for c in self.columns[k] if c.contacted and c.net == net]
            xs += [self.gate_x(u.slot) + d for u in self.units if u.net == net for d in (-0.3, 0.3)]
            if not xs or not min(xs) - 0.3 < column.x < max(xs) + 0.3:
                continue
            y = self.track_at(net, column.x)
            if (kind == "nmos" and y2 > y - reach + 1e-9) or (kind == "pmos" and y1 < y + reach - 1e-9):
                return True
        return False

    def _pin_clash(self, column, y1, y2):
        space = tech.rule("M1_b")
        reach = row.M1_WIDTH / 2 + self.k["cont"] / 2 + self.k["m1_side"] + space
        return any(net != column.net and abs(x - column.x) < reach - 1e-9
                   and y2 + space > low + 1e-9 and y1 - space < high - 1e-9
                   for net, (x, low, high) in self.pins.items())

    def contact_rows(self, kind, cuts, width):
        strip = Strip(kind, width, self.length, 1, [True, True], [cuts, 0])
        return [self.row_y(kind, width) + y for y in strip.contact_rows(0)]

    def stub_span(self, kind, cuts, width):
        rows = self.contact_rows(kind, cuts, width)
        return rows[0] - self.k["m1_endcap"], rows[-1] + self.k["cont"] + self.k["m1_endcap"]

    # METAL1 BOOKKEEPING
    def reset_metal(self, metal):
        self.metal = metal
        self._wide = {}
        self._others = {}

    def _add(self, net, region):
        self.metal.setdefault(net, db.Region())
        self.metal[net] += region
        self.metal[net].merge()
        self._wide.pop(net, None)
        self._others = {}

    def wide_part(self, net):
        """Parts of a net's Metal1 wider than M1.e_w, kept until the net grows."""
        if net not in self._wide:
            half_wide = nm(tech.rule("M1_e_w")) // 2
            self._wide[net] = self.metal[net].sized(-half_wide).sized(half_wide)
        return self._wide[net]

    def others(self, net):
        """Metal1 of every other net and its wide parts, kept until any net grows.

        Nets never touch one another, so one check against their union finds what checks net by net would.
        """
        if net not in self._others:
            metal, wide = db.Region(), db.Region()
            for other, region in self.metal.items():
                if other != net:
                    metal += region
                    wide += self.wide_part(other)
            self._others[net] = (metal, wide)
        return self._others[net]

    def _clear(self, net, region):
        """Metal1 space to every other net, and the wide-line space to parts wider than M1.e_w."""
        metal, wide = self.others(net)
        if not (region & metal).is_empty() or not region.separation_check(metal, nm(tech.rule("M1_b"))).is_empty():
            return False
        return wide.is_empty() or region.separation_check(wide, nm(tech.rule("M1_e"))).is_empty()

    def place_rails_and_stubs(self):
        for rail, (y1, y2) in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
            self._add(rail, box(0, y1, self.width, y2))
        half = self.k["cont"] / 2 + self.k["m1_side"]
        strap = row.RAIL_STRAP / 2
        for kind, columns in self.columns.items():
            for column in columns:
                if not column.contacted:
                    continue
                y1, y2 = self.stub_span(kind, column.cuts, column.width)
                stub = box(column.x - half, y1, column.x + half, y2)
                if column.net in RAILS:
                    rail_y = tech.VSS_RAIL[1] if column.net == "VSS" else tech.VDD_RAIL[0]
                    stub = box(column.x - strap, min(y1, rail_y), column.x + strap, max(y2, rail_y))
                    if not self._clear(column.net, stub):
                        raise Blocked(column.net, f"the strap at x = {column.x:g} is too close to another net")
                self._add(column.net, stub)
                if column.net not in RAILS:
                    self.terminals.setdefault(column.net, []).append(box(column.x - half, y1, column.x + half, y2))

    def place_pins(self):
        self.pin_pieces = {}
        for net, (x1, x2, y) in (self.recipe.pins or {}).items():
            if net not in self.recipe.inputs + self.recipe.outputs:
                raise Blocked(net, "the recipe gives a pin to a net that is no input or output")
            piece = box(x1, y - PIN_HEIGHT / 2, x2, y + PIN_HEIGHT / 2)
            if not self._clear(net, piece):
                raise Blocked(net, f"the pin at y = {y:g} is too close to another net")
            self._add(net, piece)
            self.terminals.setdefault(net, []).insert(0, piece)
            self.pin_pieces[net] = (x1, x2, y)
        for net, (x, y1, y2) in self.pins.items():
            strip = box(x - row.M1_WIDTH / 2, y1, x + row.M1_WIDTH / 2, y2)
            if not self._clear(net, strip):
                raise Blocked(net, f"the pin at x = {x:g} is too close to another net")
            self._add(net, strip)
            self.terminals.setdefault(net, []).insert(0, strip)

    # GATE CONTACTS
    def place_gate_contacts(self):
        """Poly pads: each input pin joins its nearest gate group; every other group gets a contact of its own.

        A net with a track in the recipe gets a contact for every group, on its trunk where the Activ allows.
        """
        self.gate_landings = {}
        tracks = self.recipe.tracks or {}
        by_net = {}
        for group in self.gate_groups():
            by_net.setdefault(group[0].net, []).append(group)
        for net, net_groups in by_net.items():
            if net in RAILS:
                # A gate held at a rail gets a contact of its own, routed like a signal to the rail's metal.
                self.terminals.setdefault(net, [self.metal[net].dup()])
            rest = net_groups
            if net in tracks:
                for group in net_groups:
                    self._add(net, self.gate_contact(net, group, self.track_at(net, self.gate_x(group[0].slot))))
                    x, y = self.poly_contacts[-1]
                    self.gate_landings.setdefault(net, []).append((x, round(y + self.k["cont"] / 2, 6)))
                continue
            if net in self.recipe.inputs and net in self.pins:
                x = self.pins[net][0]
                joined = min(net_groups, key=lambda g: min(abs(self.gate_x(u.slot) - x) for u in g))
                if self._pad_clear(x, joined[0]):
                    left, right = self._pad_span(x, joined)
                    self._add_poly(left, right, x, joined)
                    rest = [g for g in net_groups if g is not joined]
            for group in rest:
                landing = self.gate_contact(net, group)
                self._add(net, landing)
                self.terminals.setdefault(net, []).append(landing)
        if self.poly.merged().space_check(nm(tech.rule("Gat_b"))).count():
            raise Blocked("*", "gate contacts crowd the poly")

    def gate_contact(self, net, group, track=None):
        """A poly contact for a gate group, on the net's own columns where it can, else beside the gate.

        With the height of the net's trunk (track), the contact slides only along the gate, sits as near the
        trunk as the Activ allows, and its Metal1 runs along the trunk, so that the trunks beside it keep
        their space.
        """
        gates = [self.gate_x(u.slot) for u in group]
        anchor = self.pins[net][0] if net in self.pins and track is None else gates[0]
        sliding = sorted((round(gates[0] + step * tech.GRID, 6) for step in range(-60, 61)),
                         key=lambda x: (abs(x - anchor), x))
        if track is None:
            own = sorted({c.x for columns in self.columns.values() for c in columns if c.net == net and c.contacted},
                         key=lambda x: min(abs(x - self.gate_x(u.slot)) for u in group))
            taken = {x for x, y1, y2 in self.pins.values() if (y1, y2) in row.PIN_WINDOWS}
            spare = sorted((x for x in self.grid() if x not in taken), key=lambda x: min(abs(x - g) for g in gates))
            places = own + gates[:1] + spare + sliding
        else:
            places = sliding
        half = self.k["cont"] / 2
        space = nm(tech.rule("Gat_b"))
        for x in places:
            left, right = self._pad_span(x, group)
            if not self._span_clear(left, right, group):
                continue
            heights = self._heights(left, right, group[0].part)
            if track is not None:
                heights = sorted(heights, key=lambda y: (abs(y + half - track), y))
            for y in heights:
                if track is None:
                    landing = self._landing(x, y)
                else:
                    landing = box(x - LANDING / 2, y, x + LANDING / 2, y + 2 * half)
                if not self._clear(net, landing):
                    continue
                shapes = self._pad(left, right, y) + self._stems(group, y)
                if (self.poly + shapes).merged().space_check(space).count():
                    continue
                self.poly += shapes
                self.poly_contacts.append((x, y))
                return landing
        raise Blocked(net, f"no place for a gate contact of the gates at x = {', '.join(f'{g:g}' for g in gates)}")

    def _heights(self, left, right, part):
        """Contact heights for a pad from left to right, clear of the Activ beneath and above it.

        A full gate prefers the middle of the channel, a split nMOS gate the bottom and a split pMOS gate the top.
        """
        n_top, p_bottom = self._activ_edges(left, right)
        low = n_top + self.k["cont_on_poly_to_activ"]
        high = p_bottom - self.k["cont_on_poly_to_activ"] - self.k["cont"]
        steps = [round(low + step * 0.01, 4) for step in range(int((high - low) / 0.01 + 1e-6) + 1)]
        if part == "full":
            return sorted(steps, key=lambda y: abs(y - row.GATE_CONTACT_Y))
        return steps if part == "nmos" else steps[::-1]

    def _activ_edges(self, left, right):
        """Highest nMOS Activ top and lowest pMOS Activ bottom under a span; the rows' widest where none is."""
        reach = self.k["cont"] / 2 + self.k["activ_over_cont"] + self.k["gate_to_activ"]
        edges = {}
        for kind in ("nmos", "pmos"):
            _, order = self.rows[kind]
            columns = self.columns[kind]
            found = []
            for slot, device in enumerate(order):
                if device is None:
                    continue
                # In a strip ordered by the recipe a device's Activ has its own width; a wider neighbour steps back
                # beside its gate (Drawing.step_activ), and 0.01 um more reach covers the step.
                if self.recipe.order:
                    width = self.sizes[device.name][0]
                    extra = 0.01
                else:
                    width = max(columns[slot].width, columns[slot + 1].width)
                    extra = 0.0
                if columns[slot].x - reach - extra < right and columns[slot + 1].x + reach + extra > left:
                    found.append(width)
            widest = self.row_width[kind] or 0.0
            if self.recipe.tracks:
                # A cell with tracks has empty slots on purpose: no Activ there, so none to keep away from.
                widest = 0.0
            edges[kind] = max(found) if found else widest
        return row.N_BOTTOM + edges["nmos"], row.P_TOP - edges["pmos"]

    def _stems(self, group, y):
        """Poly from a split gate's own row to its pad at contact height y; full columns are drawn apart."""
        stems = db.Region()
        enclosure = self.k["poly_over_cont"]
        for unit in group:
            x = self.gate_x(unit.slot)
            if unit.part == "nmos":
                stems += box(x - self.length / 2, self.n_top(unit.slot), x + self.length / 2,
                             y + self.k["cont"] + enclosure)
            elif unit.part == "pmos":
                stems += box(x - self.length / 2, y - enclosure, x + self.length / 2, self.p_bottom(unit.slot))
        return stems

    def _span_clear(self, left, right, group):
        space = tech.rule("Gat_b")
        slots = {u.slot for u in group}
        for slot in range(len(self.slot_gates["nmos"])):
            if slot in slots or (self.slot_gates["nmos"][slot] is None and self.slot_gates["pmos"][slot] is None):
                continue
            g = self.gate_x(slot)
            if left - space < g + self.length / 2 and right + space > g - self.length / 2:
                return False
        half = self.k["cont"] / 2 + self.k["poly_over_cont"]
        return left >= -1e-9 and right <= self.width + 1e-9 and right - left >= 2 * half - 1e-9

    def _pad(self, left, right, y):
        enclosure = self.k["poly_over_cont"]
        return box(left, y - enclosure, right, y + self.k["cont"] + enclosure)

    def _landing(self, x, y):
        half = self.k["cont"] / 2
        endcap = self.k["m1_endcap"]
        return box(x - half, y - endcap, x + half, y + 2 * half + endcap)

    def _add_poly(self, left, right, x, group):
        """A pad under an input pin, whose strip lands on the contact."""
        self.poly += self._pad(left, right, row.GATE_CONTACT_Y) + self._stems(group, row.GATE_CONTACT_Y)
        self.poly_contacts.append((x, row.GATE_CONTACT_Y))
