import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from brenka import catalog
from brenka.char import setup

REPO = Path(__file__).resolve().parents[2]
CLOCKING = REPO / "signoff" / "clocking.toml"
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PROBLEM = re.compile(r"\berror\b|aborted|singular|timestep too small|could not find", re.I)


class FlopError(RuntimeError):
    pass


# PINS
@dataclass(frozen=True)
class Pins:
    cell: str
    clock: str
    data: str
    stored: str
    outputs: tuple
    held: tuple                  # (pin, level) pairs
    supply: str
    ground: str

    @property
    def names(self):
        return sorted({self.clock, self.data, *self.outputs, *(pin for pin, _ in self.held), self.supply,
                       self.ground})


def pins(cell):
    """A flip-flop's pins from its catalog entry; every input but CLK and D must have a held level."""
    try:
        entry = catalog.entry(cell)
    except KeyError as error:
        raise FlopError(error.args[0]) from None
    if entry.kind != "flop":
        raise FlopError(f"{cell} is no flip-flop")
    if entry.next_state not in entry.inputs:
        raise FlopError(f"{cell} stores {entry.next_state!r}, not one of its inputs")
    try:
        stored = entry.stored
    except KeyError as error:
        raise FlopError(error.args[0]) from None
    supplies = [pin.name for pin in entry.pins if pin.use == "power"]
    grounds = [pin.name for pin in entry.pins if pin.use == "ground"]
    if len(supplies) != 1 or len(grounds) != 1:
        raise FlopError(f"{cell} has {len(supplies)} supply and {len(grounds)} ground pins, not one each")
    held = tuple(entry.held)
    for pin, level in held:
        if pin not in entry.inputs or level not in (0, 1):
            raise FlopError(f"{cell}: held pin {pin} at {level!r} is no input held at 0 or 1")
    free = [name for name in entry.inputs if name not in (entry.clock, entry.next_state, *(pin for pin, _ in held))]
    if entry.clock not in entry.inputs or free:
        raise FlopError(f"{cell}: clock {entry.clock!r} is no input, or inputs {' '.join(free)} have no held level")
    return Pins(cell, entry.clock, entry.next_state, stored, tuple(entry.outputs), held, supplies[0], grounds[0])


def nodes(pin_set, copy):
    """Deck node of each pin for one copy: Q on q<copy>, other outputs on their own names, held inputs tied."""
    found = {pin_set.clock: f"clk{copy}", pin_set.data: f"d{copy}", pin_set.stored: f"q{copy}",
             pin_set.supply: f"vdd{copy}", pin_set.ground: "0"}
    for pin, level in pin_set.held:
        found[pin] = f"vdd{copy}" if level else "0"
    for output in pin_set.outputs:
        if output != pin_set.stored:
            node = f"{output.lower()}{copy}"
            if node in found.values():
                raise FlopError(f"{pin_set.cell}: output {output} would share node {node}")
            found[output] = node
    return found


def loads(pin_set, copy):
    """Output nodes of one copy, the stored output first."""
    table = nodes(pin_set, copy)
    return [table[pin_set.stored]] + [table[output] for output in pin_set.outputs if output != pin_set.stored]


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def subckt(path, cell):
    """Ports and inner nets of cell, and its text with CDL MOS lines written as instances of the kit's devices."""
    path = Path(path)
    if not path.is_file():
        raise FlopError(f"{path} does not exist")
    ports, body, closed = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = tuple(word for word in words[2:] if "=" not in word)
                body.append(line)
            continue
        body.append(line)
        if head == ".ends":
            closed = True
            break
    if ports is None:
        raise FlopError(f"{path} has no .subckt {cell}")
    if not closed:
        raise FlopError(f"{path}: .subckt {cell} has no .ends")
    nets, text, converted = set(), [], False
    for line in body[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "*$":
            text.append(line)
            continue
        if kind == "M":
            if len(words) < 6:
                raise FlopError(f"{path}: cannot read {line.strip()}")
            terminals = words[1:5]
            if words[5] in KIT_MOS:
                line, converted = "X" + line.lstrip(), True
        elif kind == "X":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "CRLD":
            if len(words) < 3:
                raise FlopError(f"{path}: cannot read {line.strip()}")
            terminals = words[1:3]
        else:
            raise FlopError(f"{path}: {cell} holds {words[0]}, which the bench cannot read")
        nets.update(terminals)
        text.append(line)
    if not nets:
        raise FlopError(f"{path}: {cell} has no device")
    inner = tuple(sorted({net.lower() for net in nets} - {port.lower() for port in ports} - {"0"}))
    return {"ports": ports, "nets": inner, "converted": converted,
            "text": "\n".join([body[0], *text, body[-1]]) + "\n"}


def spice_netlist(path, cell, folder, name):
    """The netlist itself, or a copy in folder whose kit MOS devices are instances, as signoff writes them."""
    found = subckt(path, cell)
    if not found["converted"]:
        return str(Path(path).resolve()), found
    copy = Path(folder) / name
    copy.write_text(f"* {cell} from {path}, MOS lines as instances of the kit's devices\n" + found["text"])
    return str(copy.resolve()), found


# RUN SETTINGS
def signoff_environment(bench):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FlopError(f"{', '.join(missing)} not set; the {bench} bench runs under signoff or with --netlist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise FlopError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}


def standalone(corner_name, folder, config=CLOCKING):
    """Header and .spiceinit for a corner of the clocking sign-off file, for runs outside signoff."""
    try:
        corners, spice = setup.configuration(config)
        matches = [corner for corner in corners if corner.name == corner_name]
        if not matches:
            raise FlopError(f"{config} has no corner {corner_name}")
        corner = matches[0]
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        lines = setup.model_lines(corner) + [f".option seed=1 {spice.get('options', '')}".rstrip(),
                                             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        (folder / ".spiceinit").write_text(setup.spiceinit())
    except setup.SetupError as error:
        raise FlopError(str(error)) from None
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + "\n".join(lines) + "\n")
    return {"corner": corner.name, "vdd": corner.vdd, "folder": str(folder), "header": str(header.resolve())}


def run_settings(bench, netlist=None, corner=None, out=None):
    """A corner of signoff/clocking.toml for a given netlist, or signoff's own variables."""
    if netlist:
        if not corner or not out:
            raise FlopError("--netlist needs --corner and --out")
        return {**standalone(corner, out), "netlist": netlist}
    return signoff_environment(bench)


def run_deck(folder, name, text, spiceinit=False):
    """NAME.sp run by ngspice with one thread in folder, its log kept; returns the path of the NAME.txt it writes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    if spiceinit:
        (folder / ".spiceinit").write_text(setup.spiceinit())
    output = folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, result.returncode)
    return output


def check_log(log, returncode):
    problems = [line for line in log.splitlines() if PROBLEM.search(line)]
    if returncode != 0 or problems:
        raise FlopError(f"ngspice failed: {(problems[0] if problems else f'exit code {returncode}').strip()}")
