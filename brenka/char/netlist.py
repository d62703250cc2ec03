import re
from pathlib import Path


class NetlistError(RuntimeError):
    pass


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$", re.I)


def ports(path, cell):
    """Port order of cell in an extracted netlist; the file must hold the whole subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist; run `signoff extract` first")
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    found = None
    for line in lines:
        match = _SUBCKT.match(line)
        if match and match.group(1) == cell:
            found = match.group(2).split()
    if found is None:
        raise NetlistError(f"{path} has no .subckt {cell}")
    if not re.search(rf"^\s*\.ends(\s+{re.escape(cell)})?\s*$", text, re.I | re.M):
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not any(re.match(r"^\s*[xXmM]", line) for line in lines):
        raise NetlistError(f"{path}: {cell} has no device")
    return found
