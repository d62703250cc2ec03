import tomllib
from pathlib import Path


class LimitError(RuntimeError):
    pass


def bound(path, row):
    """(min, max) of a specification row of a limits file; a side the row does not set is None."""
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"{path} does not exist")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise LimitError(f"{path}: {error}") from None
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1:
        raise LimitError(f"{path} has {len(found)} specification rows named {row}")
    low, high = found[0].get("min"), found[0].get("max")
    if low is None and high is None:
        raise LimitError(f"{path}: row {row} sets no bound")
    return low, high


def verdict(value, low, high):
    """A line that says whether value meets the bounds, and whether it does."""
    ok = (low is None or value >= low) and (high is None or value <= high)
    limits = " and ".join(text for text in (f"at least {low}" if low is not None else "",
                                            f"at most {high}" if high is not None else "") if text)
    return f"{'meets' if ok else 'misses'} {limits}", ok
