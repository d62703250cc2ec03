import klayout.db as db

from brenka import row, tech
from brenka.pcells.library import LIBRARY_NAME
from brenka.route.channel import PIN_HEIGHT
from brenka.route.common import box
from brenka.tech import nm


class Drawing:
    """Devices, poly, Metal1, pins and labels of a planned cell, as PCell instances and shapes."""

    def draw(self, layout):
        cell = layout.create_cell(self.recipe.name)
        self.layout = layout
        self.cell = cell
        self.drawing = row.draw_template(layout, cell, self.width)
        self.place_devices()
        self.draw_gates()
        strips = db.Region()
        for x, y1, y2 in self.pins.values():
            strips += box(x - row.M1_WIDTH / 2, y1, x + row.M1_WIDTH / 2, y2)
        for x1, x2, y in self.pin_pieces.values():
            strips += box(x1, y - PIN_HEIGHT / 2, x2, y + PIN_HEIGHT / 2)
        for metal in self.metal.values():
            # The Pin PCell alone draws the pin strips, so a change to it reaches the cell and its LEF.
            cell.shapes(self.drawing.index("Metal1.drawing")).insert(metal - strips)
        for metal in self.metal2.values():
            cell.shapes(self.drawing.index("Metal2.drawing")).insert(metal)
        size = tech.rule("V1_a")
        for centres in self.vias.values():
            for x, y in centres:
                self.drawing.rect("Via1.drawing", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.draw_pins()
        self.draw_inner_labels()
        cell.flatten(True)
        self.step_activ()
        return cell

    def step_activ(self):
        """Where two devices of unequal width share a column, the wider one's Activ steps back beyond its
        contacts, so that it keeps the GatPoly-to-Activ space (Gat.d) from the narrower device's gate."""
        layer = self.drawing.index("Activ.drawing")
        notches = db.Region()
        reach = self.k["cont"] / 2 + self.k["activ_over_cont"]
        keep = self.pitch / 2 - self.length / 2 - self.k["gate_to_activ"]
        for kind, (nets, order) in self.rows.items():
            for index in range(1, len(order)):
                left, right = order[index - 1], order[index]
                if left is None or right is None:
                    continue
                w_left, w_right = self.sizes[left.name][0], self.sizes[right.name][0]
                if abs(w_left - w_right) < 1e-9:
                    continue
                column = self.columns[kind][index]
                side = 1 if w_left > w_right else -1
                narrow, wide = sorted((w_left, w_right))
                rows = self.contact_rows(kind, column.cuts, column.width) if column.contacted else []
                if kind == "nmos":
                    low = max([row.N_BOTTOM + narrow] + [y + self.k["cont"] + self.k["activ_over_cont"] for y in rows])
                    high = row.N_BOTTOM + wide
                else:
                    low = row.P_TOP - wide
                    high = min([row.P_TOP - narrow] + [y - self.k["activ_over_cont"] for y in rows])
                if high <= low + 1e-9:
                    continue
                x1, x2 = sorted((column.x + side * keep, column.x + side * (reach + 0.01)))
                notches += box(x1, low, x2, high)
        if not notches.is_empty():
            activ = db.Region(self.cell.shapes(layer)) - notches
            self.cell.shapes(layer).clear()
            self.cell.shapes(layer).insert(activ.merged())

    def runs(self, kind):
        """Devices between contacted columns of one strip, as (first column, last column, devices)."""
        nets, order = self.rows[kind]
        columns = self.columns[kind]
        found = []
        start = 0
        while start < len(order):
            if order[start] is None:
                start += 1
                continue
            end = start + 1
            while end < len(order) and order[end] is not None and not columns[end].contacted:
                end += 1
            found.append((start, end, order[start:end]))
            start = end
        return found

    def place_devices(self):
        """A MOS or StackedMOS instance for each run; an nMOS and a pMOS in parallel on one slot as one pair."""
        runs = {kind: self.runs(kind) for kind in ("nmos", "pmos")}
        paired = set()
        for n_start, n_end, n_run in runs["nmos"]:
            for p_start, p_end, p_run in runs["pmos"]:
                if (n_start, n_end) != (p_start, p_end) or len(n_run) != 1 or len(p_run) != 1:
                    continue
                n_device, p_device = n_run[0], p_run[0]
                if {n_device.source, n_device.drain} != {p_device.source, p_device.drain}:
                    continue
                pcell = "ACElement" if n_device.gate == p_device.gate else "TransmissionGate"
                n_columns, p_columns = self.columns["nmos"], self.columns["pmos"]
                params = {"wn": f"{self.sizes[n_device.name][0]:g}u", "wp": f"{self.sizes[p_device.name][0]:g}u",
                          "l": f"{self.length:g}u",
                          "n_contacts": f"{n_columns[n_start].cuts},{n_columns[n_end].cuts}",
                          "p_contacts": f"{p_columns[p_start].cuts},{p_columns[p_end].cuts}"}
                self._instance(pcell, params, n_columns[n_start].x, row.N_BOTTOM, n_device.gate)
                paired.update({("nmos", n_start), ("pmos", p_start)})
        for kind, kind_runs in runs.items():
            columns = self.columns[kind]
            for start, end, run in kind_runs:
                if (kind, start) in paired:
                    continue
                w, l = self.sizes[run[0].name]
                cuts = f"{columns[start].cuts},{columns[end].cuts}"
                base = {"type": kind, "w": f"{w:g}u", "l": f"{l:g}u", "contacts": cuts}
                if len(run) == 1:
                    pcell, params = "MOS", {**base, "fingers": "1"}
                else:
                    pcell, params = "StackedMOS", {**base, "gates": str(len(run))}
                self._instance(pcell, params, columns[start].x, self.row_y(kind, w), run[0].gate)

    def _instance(self, pcell, params, x, y, net):
        device = self.layout.create_cell(pcell, LIBRARY_NAME, params)
        if device is None or device.bbox().empty():
            self.fail(net, f"{pcell} {params} drew nothing")
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))

    def draw_gates(self):
        for unit in self.units:
            if unit.part != "full":
                continue
            x = self.gate_x(unit.slot)
            self.drawing.rect("GatPoly.drawing", x - self.length / 2, self.n_top(unit.slot),
                              x + self.length / 2, self.p_bottom(unit.slot))
        self.cell.shapes(self.drawing.index("GatPoly.drawing")).insert(self.poly.merged())
        half = self.k["cont"] / 2
        for x, y in self.poly_contacts:
            self.drawing.rect("Cont.drawing", x - half, y, x + half, y + 2 * half)

    def draw_pins(self):
        for net, (x1, x2, y) in self.pin_pieces.items():
            # A Pin strip turned a quarter turn: its length runs along x from x1 to x2.
            params = {"net": net, "length": f"{x2 - x1:.3f}u", "width": f"{PIN_HEIGHT:g}u"}
            pin = self.layout.create_cell("Pin", LIBRARY_NAME, params)
            if pin is None or pin.bbox().empty():
                self.fail(net, f"Pin {params} drew nothing")
            self.cell.insert(db.CellInstArray(pin.cell_index(), db.Trans(db.Trans.R90, nm(x2), nm(y))))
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
