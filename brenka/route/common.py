from dataclasses import dataclass, field

import klayout.db as db

from brenka import tech

RAILS = ("VDD", "VSS")
BREAK = "|"                  # an empty slot in a strip given in the recipe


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
    order: dict = None         # strips given in the recipe: {"nmos": [...], "pmos": [...]}, BREAK for an empty slot
    sites_min: int = 0         # least width in sites, for a cell whose routing needs room
    metal2: bool = False       # nets that Metal1 cannot route may climb to Metal2
    tracks: dict = None        # Metal1 trunk height in the channel of each long net, given with the strips
    trunks: list = None        # long nets whose heights brenka/route/assign.py finds, where no tracks are given
    pins: dict = None          # horizontal pin pieces: {net: (x1, x2, y)}
    cuts: dict = None          # contacts of given columns: {"nmos": [...], "pmos": [...]}, None for the full count,
                               # a negative count from the channel side


@dataclass
class Column:
    net: str
    contacted: bool = True
    cuts: int = 0
    x: float = 0.0
    width: float = 0.0         # widest device beside the column


@dataclass(frozen=True)
class Unit:
    """A gate at one slot: across both rows, or in one row where the other row has another gate or none."""
    slot: int
    part: str                  # full, nmos or pmos
    net: str


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 / tech.DBU), round(y1 / tech.DBU), round(x2 / tech.DBU), round(y2 / tech.DBU)))


def touches(region, other):
    return not (region & other).is_empty() or not region.interacting(other).is_empty()


def gate_of(device):
    return device.gate if device is not None else None


def name_of(device):
    return device.name if device is not None else BREAK


