import math
from dataclasses import dataclass, field

import klayout.db as db

from brenka import tech
from brenka.tech import nm


def rules():
    r = tech.rule
    return {
        "cont": r("Cnt_a"),
        "cont_space": r("Cnt_b"),
        "activ_over_cont": r("Cnt_c"),
        "poly_over_cont": r("Cnt_d"),
        "cont_on_poly_to_activ": r("Cnt_e"),
        "cont_to_gate": r("Cnt_f"),
        "gate_to_activ": r("Gat_d"),
        "endcap": r("Gat_c"),
        "m1_endcap": r("M1_c1"),
        "m1_side": r("M1_c"),
        "psd_over_pactiv": r("pSD_c"),
        "nwell_over_pactiv": r("NW_c"),
    }


@dataclass
class Strip:
    """One diffusion strip: columns of source/drain between gates, origin at the first column, Activ from y = 0."""
    kind: str
    w: float
    l: float
    gates: int
    contacted: list          # per diffusion column: True where it carries contacts
    cuts: list = field(default_factory=list)   # per column from the rail side, negative from the far side; 0: all

    @property
    def narrow(self):
        k = rules()
        return self.w < 2 * k["activ_over_cont"] + k["cont"] - 1e-9

    @property
    def pitch(self):
        k = rules()
        gap = k["activ_over_cont"] + k["gate_to_activ"] if self.narrow else k["cont_to_gate"]
        return round(self.l + 2 * gap + k["cont"], 6)

    def column_x(self, index):
        return index * self.pitch

    def gate_x(self, index):
        return (index + 0.5) * self.pitch

    def contact_rows(self, column):
        """y of the bottom edge of each contact in a column, rail side first."""
        k = rules()
        span = max(self.w, 2 * k["activ_over_cont"] + k["cont"])
        pitch = k["cont"] + k["cont_space"]
        fit = int(math.floor((span - 2 * k["activ_over_cont"] - k["cont"]) / pitch + 1e-9)) + 1
        wanted = self.cuts[column] if self.cuts and self.cuts[column] else fit
        count = min(fit, abs(wanted))
        offset = (self.w - span) / 2
        edge = k["activ_over_cont"]
        from_bottom = [offset + edge + i * pitch for i in range(count)]
        from_top = [offset + span - edge - k["cont"] - i * pitch for i in range(count)]
        rail_side = from_bottom if self.kind == "nmos" else from_top
        far_side = from_top if self.kind == "nmos" else from_bottom
        return sorted(round(y, 6) for y in (rail_side if wanted > 0 else far_side))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Drawing:
    """Shapes by kit layer name, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.layer(tech.layer_info(name))

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.index(name)).insert(box(x1, y1, x2, y2))

    def text(self, name, label, x, y):
        text = db.Text(label, db.Trans(nm(x), nm(y)))
        self.cell.shapes(self.index(name)).insert(text)


def draw_strip(drawing, strip, x0=0.0, y0=0.0, gate_cap=True):
    """Activ, gates, contacts, Metal1 pads, and pSD and NWell for a pMOS strip."""
    k = rules()
    half = k["cont"] / 2
    columns = strip.gates + 1
    reach = half + k["activ_over_cont"]
    left = x0 - reach
    right = x0 + strip.column_x(columns - 1) + reach
    drawing.rect("Activ.drawing", left, y0, right, y0 + strip.w)

    for gate in range(strip.gates):
        x = x0 + strip.gate_x(gate)
        bottom = y0 - k["endcap"] if gate_cap else y0
        drawing.rect("GatPoly.drawing", x - strip.l / 2, bottom, x + strip.l / 2, y0 + strip.w + k["endcap"])

    for column in range(columns):
        if not strip.contacted[column]:
            continue
        x = x0 + strip.column_x(column)
        rows = strip.contact_rows(column)
        for y in rows:
            drawing.rect("Cont.drawing", x - half, y0 + y, x + half, y0 + y + k["cont"])
        if strip.narrow:
            span = 2 * k["activ_over_cont"] + k["cont"]
            low = y0 + (strip.w - span) / 2
            drawing.rect("Activ.drawing", x - reach, low, x + reach, low + span)
        drawing.rect("Metal1.drawing", x - half - k["m1_side"], y0 + rows[0] - k["m1_endcap"],
                     x + half + k["m1_side"], y0 + rows[-1] + k["cont"] + k["m1_endcap"])

    if strip.kind == "pmos":
        low = min(y0, y0 + (strip.w - 2 * k["activ_over_cont"] - k["cont"]) / 2)
        high = max(y0 + strip.w, low + 2 * k["activ_over_cont"] + k["cont"])
        psd = k["psd_over_pactiv"]
        drawing.rect("pSD.drawing", left - psd, low - psd, right + psd, high + psd)
        well = k["nwell_over_pactiv"]
        drawing.rect("NWell.drawing", left - well, low - well, right + well, high + well)
    return left, right


def draw_gate_contact(drawing, strip, x0=0.0, y0=0.0):
    """A poly bar above the strip joining every gate, with a contact and Metal1 on each gate."""
    k = rules()
    bottom = y0 + strip.w + k["cont_on_poly_to_activ"] - k["poly_over_cont"]
    pad = k["cont"] + 2 * k["poly_over_cont"]
    first = x0 + strip.gate_x(0)
    last = x0 + strip.gate_x(strip.gates - 1)
    drawing.rect("GatPoly.drawing", first - pad / 2, y0 + strip.w, last + pad / 2, bottom + pad)
    contact_y = bottom + k["poly_over_cont"]
    for gate in range(strip.gates):
        x = x0 + strip.gate_x(gate)
        drawing.rect("Cont.drawing", x - k["cont"] / 2, contact_y, x + k["cont"] / 2, contact_y + k["cont"])
    drawing.rect("Metal1.drawing", first - k["cont"] / 2 - k["m1_endcap"], contact_y - k["m1_side"],
                 last + k["cont"] / 2 + k["m1_endcap"], contact_y + k["cont"] + k["m1_side"])
