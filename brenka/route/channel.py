import klayout.db as db

from brenka import tech
from brenka.route.common import RAILS, Blocked, box
from brenka.tech import nm

WIRE = 0.16                  # trunk and riser width, the Metal1 minimum
PAD_LONG = 0.29              # Via1 with its 0.05 um end enclosure, along the wire
PAD_SHORT = 0.21             # Via1 with its 0.01 um side enclosure, across the wire
UPPER = 0.20                 # Metal2 strap and branch width
LANDING = 0.26               # a gate contact with its 0.05 um Metal1 end enclosure, along the trunk
STUB_PAD = (0.23, 0.40)      # Metal1 under a via on a contact column: a stub joined only through Metal2 keeps
                             # the Metal1 minimum area (M1.d, 0.09 um2) with it
PIN_HEIGHT = 0.21            # a horizontal pin piece: Via1 with its side enclosure


class Channel:
    """Trunks, straps, branches and pin pieces of the nets that the recipe gives a track."""

    def tracks(self):
        return dict(self.recipe.tracks or {})

    def steps(self, net):
        """A track is a height, or a list of (height, last x) ending with (height, None) for a trunk that
        steps to another height after each last x."""
        track = self.recipe.tracks[net]
        if not isinstance(track, (list, tuple)):
            return [(track, None)]
        return list(track)

    def track_at(self, net, x):
        for y, until in self.steps(net):
            if until is None or x <= until + 1e-9:
                return y
        raise Blocked(net, "the last step of a track needs None as its last x")

    # PIECES
    def via(self, net, x, y, lower_along_x, stub=None):
        """A Via1 at (x, y) with its Metal1 pad (long along x or y) and its Metal2 pad (long along y).

        On a contact column (stub "nmos" or "pmos") the Metal1 pad grows away from the channel to STUB_PAD.
        """
        if stub == "nmos":
            width, length = STUB_PAD
            lower = box(x - width / 2, y + PAD_LONG / 2 - length, x + width / 2, y + PAD_LONG / 2)
        elif stub == "pmos":
            width, length = STUB_PAD
            lower = box(x - width / 2, y - PAD_LONG / 2, x + width / 2, y - PAD_LONG / 2 + length)
        elif lower_along_x:
            lower = box(x - PAD_LONG / 2, y - PAD_SHORT / 2, x + PAD_LONG / 2, y + PAD_SHORT / 2)
        else:
            lower = box(x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)
        upper = box(x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)
        self.vias.setdefault(net, []).append((x, y))
        return lower, upper

    def n_via_y(self, column):
        _, y2 = self.stub_span("nmos", column.cuts, column.width)
        return round(y2 - PAD_LONG / 2, 6)

    def p_via_y(self, column):
        y1, _ = self.stub_span("pmos", column.cuts, column.width)
        return round(y1 + PAD_LONG / 2, 6)

    # ROUTING
    def route_channel(self):
        """Trunks of every tracked net first, so that each riser sees all of them; then straps and risers."""
        tracks = self.tracks()
        for net in tracks:
            if net in RAILS:
                raise Blocked(net, "a rail takes no track")
            if net not in self.terminals and net not in self.pins:
                raise Blocked(net, "the recipe gives a track to a net with no terminal")
        for net in tracks:
            self._trunk(net)
        for net in tracks:
            self._connect(net)
        for net in self._strap_only_nets(tracks):
            self._strap_alone(net)

    def _strap_only_nets(self, tracks):
        """Nets without a track whose only terminals are one column's nMOS and pMOS contacts."""
        found = []
        for net, pieces in self.terminals.items():
            if net in tracks or net in RAILS or net in self.pins or len(pieces) != 2:
                continue
            columns = [i for i, (n, p) in enumerate(zip(self.columns["nmos"], self.columns["pmos"]))
                       if n.contacted and p.contacted and n.net == net and p.net == net]
            others = [c for kind in self.columns for c in self.columns[kind] if c.contacted and c.net == net]
            gates = [u for u in self.units if u.net == net]
            if len(columns) == 1 and len(others) == 2 and not gates:
                found.append(net)
        return found

    def _terminal_columns(self, net):
        for index, (n, p) in enumerate(zip(self.columns["nmos"], self.columns["pmos"])):
            n_on = n.contacted and n.net == net
            p_on = p.contacted and p.net == net
            if n_on and p_on:
                yield "strap", n, p
            elif n_on:
                yield "nmos", n, None
            elif p_on:
                yield "pmos", None, p

    def _trunk(self, net):
        xs = []
        for kind, n, p in self._terminal_columns(net):
            x = (n or p).x
            xs += [x - PAD_LONG / 2, x + PAD_LONG / 2]
        for x, _ in self.gate_landings.get(net, []):
            xs += [x - LANDING / 2, x + LANDING / 2]
        if net in self.pin_pieces:
            x1, x2, _ = self.pin_pieces[net]
            xs += [x2 - WIRE, x2]
        if len(xs) < 4:
            raise Blocked(net, "a trunk needs two terminals")
        start = min(xs)
        steps = self.steps(net)
        for index, (y, until) in enumerate(steps):
            end = max(xs) if until is None else until
            if end <= start:
                raise Blocked(net, f"the step of the track at y = {y:g} ends before it starts")
            trunk = box(start, y - WIRE / 2, end + (WIRE / 2 if until is not None else 0), y + WIRE / 2)
            if until is not None:
                low, high = sorted((y, steps[index + 1][0]))
                trunk += box(until - WIRE / 2, low - WIRE / 2, until + WIRE / 2, high + WIRE / 2)
            self._lay(net, trunk, f"the trunk at y = {y:g}")
            start = until - WIRE / 2 if until is not None else end

    def _connect(self, net):
        for kind, n, p in self._terminal_columns(net):
            y = self.track_at(net, (n or p).x)
            if kind == "strap":
                self._strap(net, n, p, y)
            elif kind == "nmos":
                self._rise(net, "nmos", n, y)
            else:
                self._rise(net, "pmos", p, y)
        for x, contact_y in self.gate_landings.get(net, []):
            y = self.track_at(net, x)
            if abs(contact_y - y) > 1e-6:
                low, high = sorted((contact_y, y))
                self._lay(net, box(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2),
                          f"the jog from the gate contact at x = {x:g} to the trunk")
        if net in self.pin_pieces:
            x1, x2, pin_y = self.pin_pieces[net]
            y = self.track_at(net, x2)
            low, high = sorted((pin_y, y))
            self._lay(net, box(x2 - WIRE, low - PIN_HEIGHT / 2, x2, high + WIRE / 2),
                      f"the jog from the pin at x = {x2:g} to the trunk")

    def _strap(self, net, n, p, y=None):
        """A Metal2 strap from the nMOS contacts to the pMOS contacts. Where the net has a trunk at y, a Metal1
        riser from either row joins it where no other net is in the way, else a via."""
        x = n.x
        y_n, y_p = self.n_via_y(n), self.p_via_y(p)
        lower = db.Region()
        upper = box(x - UPPER / 2, y_n, x + UPPER / 2, y_p)
        ends = [(y_n, False, "nmos"), (y_p, False, "pmos")]
        if y is not None:
            for kind, column in (("nmos", n), ("pmos", p)):
                y1, y2 = self.stub_span(kind, column.cuts, column.width)
                riser = box(x - WIRE / 2, min(y1, y - WIRE / 2), x + WIRE / 2, max(y2, y + WIRE / 2))
                if self._clear(net, riser):
                    lower += riser
                    break
            else:
                ends.append((y, True, None))
        for at, along_x, stub in ends:
            pad_lower, pad_upper = self.via(net, x, at, along_x, stub)
            lower += pad_lower
            upper += pad_upper
        self._lay(net, lower, f"a via pad of the strap at x = {x:g}")
        self._lay_upper(net, upper, f"the strap at x = {x:g}")

    def _strap_alone(self, net):
        for kind, n, p in self._terminal_columns(net):
            if kind == "strap":
                self._strap(net, n, p)
                self.strapped.add(net)

    def _rise(self, net, kind, column, y):
        """Metal1 from a contact column to the trunk, or Metal2 between two vias where another net is in the way."""
        x = column.x
        y1, y2 = self.stub_span(kind, column.cuts, column.width)
        riser = box(x - WIRE / 2, min(y1, y - WIRE / 2), x + WIRE / 2, max(y2, y + WIRE / 2))
        if self._clear(net, riser):
            self._lay(net, riser, f"the riser at x = {x:g}")
            return
        at = self.n_via_y(column) if kind == "nmos" else self.p_via_y(column)
        pad_lower, pad_upper = self.via(net, x, at, False, kind)
        trunk_lower, trunk_upper = self.via(net, x, y, True)
        low, high = sorted((at, y))
        upper = box(x - UPPER / 2, low, x + UPPER / 2, high) + pad_upper + trunk_upper
        self._lay(net, pad_lower + trunk_lower, f"a via pad of the branch at x = {x:g}")
        self._lay_upper(net, upper, f"the branch at x = {x:g}")

    # BOOKKEEPING
    def _lay(self, net, region, what):
        region = region.merged()
        if not self._clear(net, region):
            raise Blocked(net, f"{what} comes too close to another net")
        self._add(net, region)

    def _lay_upper(self, net, region, what):
        """Metal2 of a strap or branch, kept clear of the pins' landings and held to the maze's Metal2 checks;
        its vias are already listed."""
        region = region.merged()
        space = nm(tech.rule("Mn_b"))
        zones = self.access_zones()
        if not (region & zones).is_empty() or region.separation_check(zones, space).count():
            raise Blocked(net, f"{what} comes too close to a pin's Metal2 landing")
        self.check_upper(net, region, [])
