import math
import re

from brenka import tech


class ParameterError(ValueError):
    pass


_LENGTH = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(u|um|n|nm)?\s*$")
_SCALE = {None: 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}


def length_um(name, value):
    """A length given as 0.74, "0.74", "0.74u" or "740n", in um."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a length")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = _LENGTH.match(str(value))
        if not match:
            raise ParameterError(f"{name} = {value!r} is not a length (give 0.74, 0.74u or 740n)")
        number = float(match.group(1)) * _SCALE[match.group(2)]
    if not math.isfinite(number):
        raise ParameterError(f"{name} = {value!r} is not a finite length")
    return number


def on_grid(name, number, shown=None):
    steps = number / tech.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} = {shown if shown is not None else number} is off the {tech.GRID} um grid")
    return round(round(steps) * tech.GRID, 6)


def length(name, value, minimum, maximum=None):
    number = on_grid(name, length_um(name, value), value)
    if number < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} is below the minimum of {minimum} um")
    if maximum is not None and number > maximum + 1e-9:
        raise ParameterError(f"{name} = {value} is above the maximum of {maximum} um")
    return number


def count(name, value, minimum, maximum):
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, int):
        number = value
    elif isinstance(value, str) and re.fullmatch(r"\s*\d+\s*", value):
        number = int(value)
    else:
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if number < minimum or number > maximum:
        raise ParameterError(f"{name} = {value} is outside {minimum} to {maximum}")
    return number


def choice(name, value, options):
    text = str(value).strip().lower()
    if text not in options:
        raise ParameterError(f"{name} = {value!r} is not one of {', '.join(options)}")
    return text


def net_name(name, value):
    text = str(value).strip()
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise ParameterError(f"{name} = {value!r} is not a net name")
    return text


def contact_list(name, value, columns):
    """Cuts per diffusion column counted from the rail side, or from the far side when negative; 0 means all."""
    text = str(value if value is not None else "").strip()
    if not text:
        return [0] * columns
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != columns or not all(re.fullmatch(r"-?\d+", part) for part in parts):
        raise ParameterError(f"{name} = {value!r} must give {columns} whole numbers separated by commas")
    return [int(part) for part in parts]


def finger_width(name, total, fingers):
    """Each finger's width must be on the grid and at least Act.a."""
    width = total / fingers
    minimum = tech.rule("Act_a")
    shown = f"{total:g} um / {fingers} fingers = {width:.4g} um"
    steps = width / tech.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name}: {shown} is off the {tech.GRID} um grid")
    if width < minimum - 1e-9:
        raise ParameterError(f"{name}: {shown} is below Act.a = {minimum} um")
    return round(width, 6)
