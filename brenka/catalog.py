from dataclasses import dataclass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str       # input, output, inout
    use: str = "signal"  # signal, power, ground


@dataclass(frozen=True)
class CellEntry:
    name: str
    pins: tuple
    function: dict       # output pin -> Liberty function
    drive: int
    sites: int           # footprint in CoreSite widths
    kind: str = "logic"  # logic, flop, tie or fill
    clock: str = ""      # flop: the pin whose rising edge stores next_state
    next_state: str = "" # flop: Liberty expression stored at the edge
    held: tuple = ()     # (pin, level) pairs of inputs held inactive while characterised, such as a reset

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    @property
    def characterised(self):
        return self.kind != "fill"

    @property
    def stored(self):
        """A flop's output that follows the stored state itself."""
        found = [name for name in self.outputs if self.function[name].strip() == "IQ"]
        if len(found) != 1:
            raise KeyError(f"{self.name} has {len(found)} outputs with function IQ")
        return found[0]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


SUPPLIES = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


def _cell(name, inputs, outputs, function, drive, sites, kind="logic", clock="", next_state="", held=()):
    pins = tuple(Pin(n, "input") for n in inputs) + tuple(Pin(n, "output") for n in outputs) + SUPPLIES
    return CellEntry(name, pins, function, drive, sites, kind, clock, next_state, held)


def entry(name):
    """A Brenka cell, or a kit cell kept for comparison."""
    if name in CELLS:
        return CELLS[name]
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    if name in STUDY_CELLS:
        return STUDY_CELLS[name]
    raise KeyError(f"{name} is neither a Brenka cell, a cell under study nor a kit cell of the comparison")


CELLS = {cell.name: cell for cell in (
    _cell("brenka_inv_1", ["A"], ["Y"], {"Y": "!A"}, 1, 3),
    _cell("brenka_inv_2", ["A"], ["Y"], {"Y": "!A"}, 2, 4),
    _cell("brenka_buf_1", ["A"], ["X"], {"X": "A"}, 1, 4),
    _cell("brenka_buf_2", ["A"], ["X"], {"X": "A"}, 2, 5),
    _cell("brenka_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 1, 4),
    _cell("brenka_nand2_2", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 2, 6),
    _cell("brenka_nor2_1", ["A", "B"], ["Y"], {"Y": "!(A|B)"}, 1, 4),
    _cell("brenka_nor2_2", ["A", "B"], ["Y"], {"Y": "!(A|B)"}, 2, 6),
    _cell("brenka_a21oi_1", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1&A2)|B1)"}, 1, 5),
    _cell("brenka_a21oi_2", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1&A2)|B1)"}, 2, 8),
    _cell("brenka_dfsp_1", ["CLK", "D"], ["Q"], {"Q": "IQ"}, 1, 23, "flop", clock="CLK", next_state="D"),
    _cell("brenka_tiehi", [], ["L_HI"], {"L_HI": "1"}, 1, 3, "tie"),
    _cell("brenka_tielo", [], ["L_LO"], {"L_LO": "0"}, 1, 3, "tie"),
    _cell("brenka_fill_1", [], [], {}, 0, 1, "fill"),
    _cell("brenka_fill_2", [], [], {}, 0, 2, "fill"),
    _cell("brenka_fill_4", [], [], {}, 0, 4, "fill"),
)}

KIT_CELLS = {cell.name: cell for cell in (
    _cell("sg13g2_inv_1", ["A"], ["Y"], {"Y": "!A"}, 1, 3),
    _cell("sg13g2_inv_2", ["A"], ["Y"], {"Y": "!A"}, 2, 4),
    _cell("sg13g2_buf_1", ["A"], ["X"], {"X": "A"}, 1, 4),
    _cell("sg13g2_buf_2", ["A"], ["X"], {"X": "A"}, 2, 5),
    _cell("sg13g2_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 1, 4),
    _cell("sg13g2_nand2_2", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 2, 6),
    _cell("sg13g2_nor2_1", ["A", "B"], ["Y"], {"Y": "!(A|B)"}, 1, 4),
    _cell("sg13g2_nor2_2", ["A", "B"], ["Y"], {"Y": "!(A|B)"}, 2, 6),
    _cell("sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1&A2)|B1)"}, 1, 5),
    _cell("sg13g2_a21oi_2", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1&A2)|B1)"}, 2, 8),
    _cell("sg13g2_dfrbp_1", ["CLK", "D", "RESET_B"], ["Q", "Q_N"], {"Q": "IQ", "Q_N": "IQN"}, 1, 29, "flop",
          clock="CLK", next_state="D", held=(("RESET_B", 1),)),
    _cell("sg13g2_dfrbpq_1", ["CLK", "D", "RESET_B"], ["Q"], {"Q": "IQ"}, 1, 27, "flop",
          clock="CLK", next_state="D", held=(("RESET_B", 1),)),
)}

# Cells with a schematic and a circuit study but no layout yet. The study benches take them, the build does not.
STUDY_CELLS = {cell.name: cell for cell in (
    _cell("brenka_dfdnu_1", ["CLK", "D"], ["Q"], {"Q": "IQ"}, 1, 58, "flop", clock="CLK", next_state="D"),
)}

# Largest CLK slew (20 to 80%, ns) at which the clock-edge bench of signoff/clocking.toml holds Q on a falling
# edge and captures D on the next rising one at every corner of that file; the Liberty writer copies it.
CLK_MAX_TRANSITION = {"brenka_dfsp_1": 2.5074}


# THRESHOLD SUBSTITUTES
FLAVOURS = ("high", "low")
DEVICE_TYPES = ("nmos", "pmos")


@dataclass(frozen=True)
class ThresholdSubstitute:
    paper_devices: tuple # TRIGON's devices of this flavour and type, empty if it has none
    flavour: str         # high or low
    type: str            # nmos or pmos
    model: str           # kit device, empty where SG13G2 has no substitute
    width: float         # um, each device
    length: float        # um, each device
    count: int           # devices in series
    reason: str

    def __post_init__(self):
        self.check()

    @property
    def name(self):
        return f"{self.flavour}_{self.type}"

    def check(self):
        """Refuses an entry that the schematic, the recipe or the threshold bench could not follow."""
        if self.flavour not in FLAVOURS:
            raise ValueError(f"threshold flavour {self.flavour!r} is not one of {', '.join(FLAVOURS)}")
        if self.type not in DEVICE_TYPES:
            raise ValueError(f"device type {self.type!r} is not one of {', '.join(DEVICE_TYPES)}")
        if not isinstance(self.paper_devices, tuple) or not all(isinstance(name, str) and name
                                                                 for name in self.paper_devices):
            raise ValueError(f"{self.name}: paper devices {self.paper_devices!r} are not a tuple of names")
        if not isinstance(self.reason, str) or not self.reason.strip():
            raise ValueError(f"{self.name}: no reason")
        if not self.model:
            if (self.width, self.length, self.count) != (0.0, 0.0, 0):
                raise ValueError(f"{self.name}: an entry without a device gives no width, length or count")
            return
        if self.model != f"sg13_lv_{self.type}":
            raise ValueError(f"{self.name}: device {self.model!r} is not sg13_lv_{self.type}")
        if not isinstance(self.count, int) or isinstance(self.count, bool) or self.count < 1:
            raise ValueError(f"{self.name}: count {self.count!r} is not a whole number of at least 1")
        for label, value, least in (("width", self.width, 0.15), ("length", self.length, 0.13)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < least - 1e-9 or \
                    abs(value * 200 - round(value * 200)) > 1e-6:
                raise ValueError(f"{self.name}: {label} {value!r} um is below {least} um or off the 5 nm grid")


THRESHOLD_SUBSTITUTES = (
    ThresholdSubstitute(("T6",), "high", "nmos", "sg13_lv_nmos", 0.30, 0.13, 2,
                        "A longer sg13_lv_nmos leaks more at every length (reverse short-channel effect), so only a "
                        "stack of minimum-length devices lowers both currents."),
    ThresholdSubstitute(("T1",), "high", "pmos", "sg13_lv_pmos", 0.30, 0.35, 1,
                        "A longer sg13_lv_pmos conducts less, and at this width its off current at ss drops below the "
                        "plain device's only from L = 0.26 um, so L = 0.35 um keeps a 15% margin there."),
    ThresholdSubstitute(("T4", "T5"), "low", "nmos", "sg13_lv_nmos", 0.30, 0.22, 1,
                        "This length keeps the largest on-current gain over the plain device at the worse of "
                        "tt and ss, and the device leaks more as well."),
    ThresholdSubstitute((), "low", "pmos", "", 0.0, 0.0, 0,
                        "A longer sg13_lv_pmos conducts less and SG13G2 has one thin-oxide threshold, so no device "
                        "conducts more than the plain pMOS."),
)


# STORAGE NODES
# Inner nets that hold a flip-flop's state, named as in its schematic. Extraction keeps these names, and the
# stopped-clock bench checks every one of them at the end of its hold.
STORAGE_NODES = {"brenka_dfsp_1": ("ld", "ldn", "fd", "fdn"),
                 "brenka_dfdnu_1": ("n11", "n11b", "n12", "n12b", "m1", "m2", "m3", "m4")}


# PROTECTED PAIRS
# Node pairs whose joint upset the circuit cannot correct, so the layout keeps them apart. In brenka_dfdnu_1
# every such pair joins a node of the half dna, n11, n12, m1, m3 to one of the half dnb, n11b, n12b, m2, m4.
# While CLK is high a follower node stands for the leader node that its pass device joins it to, and an input
# inverter's output lifted past VDD opens the pass device behind it.
PROTECTED_PAIRS = {"brenka_dfdnu_1": (("m1", "m2"), ("m3", "m4"), ("n11", "n11b"), ("n12", "n12b"), ("m1", "n12b"),
                                      ("m2", "n12"), ("m3", "n11b"), ("m4", "n11"), ("dna", "dnb"), ("dna", "n11b"),
                                      ("dnb", "n11"))}
