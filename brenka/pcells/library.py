import klayout.db as db

from brenka import row, tech
from brenka.pcells import params as p
from brenka.pcells.geometry import Drawing, Strip, draw_gate_contact, draw_strip

LIBRARY_NAME = "Brenka"


def _limits(kind):
    key = "nmos" if kind == "nmos" else "pmos"
    table = tech.rules()
    return (p.length_um(f"{key}_minW", table[f"{key}_minW"]), p.length_um(f"{key}_maxW", table[f"{key}_maxW"]),
            p.length_um(f"{key}_minL", table[f"{key}_minL"]), p.length_um(f"{key}_maxL", table[f"{key}_maxL"]))


def device_sizes(kind, w, l, fingers=1, width_name="w"):
    """Checked (w, l, finger width) for one sg13_lv device."""
    kind = p.choice("type", kind, ("nmos", "pmos"))
    min_w, max_w, min_l, max_l = _limits(kind)
    width = p.length(width_name, w, min_w, max_w)
    gate = p.length("l", l, min_l, max_l)
    finger = p.finger_width(width_name, width, fingers)
    return kind, width, gate, finger


class _Base(db.PCellDeclarationHelper):
    """Every parameter is a string so that "0.74u", "740n" and 0.74 all load."""

    def string(self, name, description, default):
        self.param(name, self.TypeString, description, default=str(default))

    def produce_impl(self):
        self.check()
        self.draw(Drawing(self.layout, self.cell))

    def coerce_parameters_impl(self):
        pass

    def check(self):
        raise NotImplementedError

    def draw(self, drawing):
        raise NotImplementedError


class MOS(_Base):
    def __init__(self):
        super().__init__()
        self.string("type", "nmos or pmos", "nmos")
        self.string("w", "total width", "0.74u")
        self.string("l", "gate length", "0.13u")
        self.string("fingers", "fingers", "1")
        self.string("gate_contact", "gate contact (0 or 1)", "0")
        self.string("contacts", "cuts per column from the rail side", "")

    def display_text_impl(self):
        return f"MOS {self.type} w={self.w} l={self.l} nf={self.fingers}"

    def check(self):
        fingers = p.count("fingers", self.fingers, 1, 4)
        kind, _, gate, finger = device_sizes(self.type, self.w, self.l, fingers)
        contact = p.count("gate_contact", self.gate_contact, 0, 1)
        cuts = p.contact_list("contacts", self.contacts, fingers + 1)
        self.strip = Strip(kind, finger, gate, fingers, [True] * (fingers + 1), cuts)
        self.with_gate_contact = bool(contact)

    def draw(self, drawing):
        draw_strip(drawing, self.strip)
        if self.with_gate_contact:
            draw_gate_contact(drawing, self.strip)


class StackedMOS(_Base):
    def __init__(self):
        super().__init__()
        self.string("type", "nmos or pmos", "nmos")
        self.string("w", "width", "0.74u")
        self.string("l", "gate length of each device", "0.13u")
        self.string("gates", "devices in series", "2")
        self.string("contacts", "cuts per end column from the rail side", "")

    def display_text_impl(self):
        return f"StackedMOS {self.type} w={self.w} l={self.l} x{self.gates}"

    def check(self):
        gates = p.count("gates", self.gates, 1, 4)
        kind, width, gate, _ = device_sizes(self.type, self.w, self.l)
        ends = p.contact_list("contacts", self.contacts, 2)
        contacted = [True] + [False] * (gates - 1) + [True]
        cuts = [ends[0]] + [0] * (gates - 1) + [ends[1]]
        self.strip = Strip(kind, width, gate, gates, contacted, cuts)

    def draw(self, drawing):
        draw_strip(drawing, self.strip)


def pair_strips(wn, wp, l, n_contacts="", p_contacts=""):
    """Checked nMOS and pMOS strips of one gate column at the row template's positions."""
    _, n_width, gate, _ = device_sizes("nmos", wn, l, width_name="wn")
    _, p_width, _, _ = device_sizes("pmos", wp, l, width_name="wp")
    if n_width > row.n_max_width() + 1e-9:
        raise p.ParameterError(f"wn = {wn} is above the {row.n_max_width():g} um that the row holds")
    if p_width > row.p_max_width() + 1e-9:
        raise p.ParameterError(f"wp = {wp} is above the {row.p_max_width():g} um that the row holds")
    n_cuts = p.contact_list("n_contacts", n_contacts, 2)
    p_cuts = p.contact_list("p_contacts", p_contacts, 2)
    n_strip = Strip("nmos", n_width, gate, 1, [True, True], n_cuts)
    p_strip = Strip("pmos", p_width, gate, 1, [True, True], p_cuts)
    if n_strip.pitch != p_strip.pitch:
        raise p.ParameterError(f"wn = {wn} and wp = {wp} need different column pitches")
    return n_strip, p_strip


def draw_pair(drawing, n_strip, p_strip, joined):
    """nMOS Activ from y = 0, pMOS Activ up to the row's pMOS top; joined gates share one poly column."""
    p_bottom = row.P_TOP - p_strip.w - row.N_BOTTOM
    draw_strip(drawing, n_strip, 0, 0)
    draw_strip(drawing, p_strip, 0, p_bottom)
    if joined:
        x = n_strip.gate_x(0)
        drawing.rect("GatPoly.drawing", x - n_strip.l / 2, n_strip.w, x + n_strip.l / 2, p_bottom)


class _Pair(_Base):
    """An nMOS and a pMOS on one gate column, origin at the nMOS strip's left column."""
    joined = True                # one poly from the nMOS to the pMOS gate
    with_contacts = True         # n_contacts and p_contacts parameters

    def __init__(self):
        super().__init__()
        self.string("wn", "nMOS width", "0.74u")
        self.string("wp", "pMOS width", "1.12u")
        self.string("l", "gate length", "0.13u")
        if self.with_contacts:
            self.string("n_contacts", "nMOS cuts per column from the rail side", "")
            self.string("p_contacts", "pMOS cuts per column from the rail side", "")

    def display_text_impl(self):
        return f"{type(self).__name__} wn={self.wn} wp={self.wp}"

    def check(self):
        cuts = (self.n_contacts, self.p_contacts) if self.with_contacts else ("", "")
        self.strips = pair_strips(self.wn, self.wp, self.l, *cuts)

    def draw(self, drawing):
        draw_pair(drawing, *self.strips, self.joined)


class InverterPair(_Pair):
    with_contacts = False


class ACElement(_Pair):
    """The adaptive-coupling element of the ACFF: both devices on one gate net."""


class TransmissionGate(_Pair):
    """Separate gate nets: each gate poly ends at its own end cap."""
    joined = False


class Pin(_Base):
    def __init__(self):
        super().__init__()
        self.string("net", "net name", "A")
        self.string("length", "length along y", "0.71u")
        self.string("width", "width along x", "0.21u")

    def display_text_impl(self):
        return f"Pin {self.net}"

    def check(self):
        self.net_label = p.net_name("net", self.net)
        minimum_width = round(tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE[0], 6)
        minimum_length = round(tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE[1], 6)
        self.strip_width = p.length("width", self.width, minimum_width)
        self.strip_length = p.length("length", self.length, minimum_length)

    def draw(self, drawing):
        half = self.strip_width / 2
        for name in ("Metal1.drawing", "Metal1.pin"):
            drawing.rect(name, -half, 0, half, self.strip_length)
        drawing.text("Metal1.text", self.net_label, 0, self.strip_length / 2)


def register():
    existing = db.Library.library_by_name(LIBRARY_NAME)
    if existing is not None:
        return existing
    library = db.Library()
    library.description = "Brenka PCells for IHP SG13G2"
    for name, declaration in (("MOS", MOS()), ("StackedMOS", StackedMOS()), ("InverterPair", InverterPair()),
                              ("ACElement", ACElement()), ("TransmissionGate", TransmissionGate()), ("Pin", Pin())):
        library.layout().register_pcell(name, declaration)
    library.register(LIBRARY_NAME)
    return library
