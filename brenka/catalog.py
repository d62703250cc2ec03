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

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


SUPPLIES = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


def _cell(name, inputs, outputs, function, drive, sites):
    pins = tuple(Pin(n, "input") for n in inputs) + tuple(Pin(n, "output") for n in outputs) + SUPPLIES
    return CellEntry(name, pins, function, drive, sites)


def entry(name):
    """A Brenka cell, or a kit cell kept for comparison."""
    if name in CELLS:
        return CELLS[name]
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    raise KeyError(f"{name} is neither a Brenka cell nor a kit cell of the comparison")


CELLS = {cell.name: cell for cell in (
    _cell("brenka_inv_1", ["A"], ["Y"], {"Y": "!A"}, 1, 3),
    _cell("brenka_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 1, 4),
)}

KIT_CELLS = {cell.name: cell for cell in (
    _cell("sg13g2_inv_1", ["A"], ["Y"], {"Y": "!A"}, 1, 3),
    _cell("sg13g2_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 1, 4),
)}
