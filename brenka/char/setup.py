import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from brenka import tech

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib")
OSDI = ("psp103.osdi", "psp103_nqs.osdi")


# An output edge, from rail to rail like a ramp, is estimated at no less than 40 ps and 3.3 ps per fF of load and
# unit of drive, two thirds of the fastest seen in the kit's and our cells at tt (a 20 to 80% slew of 26 ps into
# 1 fF, and of 540 ps into 180 fF, on falling _1 outputs)
EDGE_NS_PER_PF = 3.3
EDGE_FLOOR = 0.04            # ns
STEP_SHARE = 0.1             # largest time step as a share of the faster of the input ramp and the output edge
STEP_FLOOR, STEP_CEILING = 0.002, 0.02     # ns


class SetupError(RuntimeError):
    pass


def largest_step(ramp, load=None, drive=1):
    """Largest time step (ns) of a transient whose input ramps over ramp (ns): a tenth of the ramp, or, given the
    load (pF) of a measured output, a tenth of the estimated output edge. ngspice steps finely at a ramp's corners
    and its truncation-error control follows the cell's inner nodes, so a fast ramp into a heavy load needs no
    finer step, and the input's crossings are exact on its straight ramp; an output edge's crossings are not."""
    fastest = ramp if load is None else max(EDGE_FLOOR, EDGE_NS_PER_PF * load / drive)
    return round(min(max(fastest * STEP_SHARE, STEP_FLOOR), STEP_CEILING), 6)


def loads(drive):
    """Load index of a cell of the given drive: the kit scales all but the first load with drive."""
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise SetupError(f"drive {drive!r} is not a whole number of at least 1")
    return (LOADS_PF[0],) + tuple(round(load * drive, 6) for load in LOADS_PF[1:])


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None


def configuration(path="signoff/brenka.toml"):
    """Corners of the included limits and the [spice] options of the project's sign-off file."""
    path = Path(path)
    project = _read_toml(path)
    corners = []
    spice = dict(project.get("spice", {}))
    include = project.get("include")
    sources = [project]
    if include:
        sources.append(_read_toml(path.parent.parent / include if not Path(include).is_absolute() else include))
    for source in sources:
        for entry in source.get("corner", []):
            if "process" in entry:
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        for key, value in source.get("spice", {}).items():
            spice.setdefault(key, value)
    if not corners:
        raise SetupError(f"{path} and its include define no corner with a process")
    return corners, spice


# The kit's diode library has tt, ss and ff sections only, so the mixed MOS corners take the typical diode.
DIODE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def model_lines(corner):
    models = tech.kit_root() / "libs.tech/ngspice/models"
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SetupError(f"corner {corner.name}: unknown process {corner.process}")
    sections = {"cornerMOSlv.lib": f"mos_{corner.process}", "cornerMOShv.lib": f"mos_{corner.process}",
                "cornerRES.lib": f"res_{corner.res}", "cornerCAP.lib": f"cap_{corner.cap}",
                "cornerHBT.lib": f"hbt_{corner.hbt}", "cornerDIO.lib": f"dio_{DIODE_CORNERS[corner.process]}"}
    lines = []
    for name in MODEL_FILES:
        path = models / name
        if not path.is_file():
            raise SetupError(f"kit model file missing: {path}")
        lines.append(f".lib {path} {sections[name]}")
    return lines


def spiceinit():
    osdi = tech.kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise SetupError(f"kit OSDI model missing: {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def ngspice_environment():
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment
