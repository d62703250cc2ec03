import argparse
import re
import sys
from pathlib import Path

from brenka import spec_limits

COUNTS = ("stdCellPinNoAp", "macroNoAp", "stdCellPinCnt")


class RouteLogError(RuntimeError):
    pass


def pin_access_failures(text):
    """Pins that the detailed router's pin-access step found no access point for."""
    if "[INFO DRT-0165] Start pin access." not in text or "[INFO DRT-0166] Complete pin access." not in text:
        raise RouteLogError("the log holds no complete pin-access step of the detailed router")
    found = {}
    for name in COUNTS:
        matches = re.findall(rf"^#{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise RouteLogError(f"the log gives #{name} {len(matches)} times")
        if not re.fullmatch(r"\d+", matches[0]):
            raise RouteLogError(f"#{name} = {matches[0]!r} is not a count")
        found[name] = int(matches[0])
    if found["stdCellPinCnt"] == 0:
        raise RouteLogError("the pin-access step saw no standard-cell pin")
    return found["stdCellPinNoAp"] + found["macroNoAp"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin-access failures from a detailed-route log")
    parser.add_argument("log", nargs="?", default="build/block/logs/ihp-sg13g2/brenka_block/base/5_2_route.log")
    parser.add_argument("--limits", help="limits file whose row block_pin_access the count must meet")
    args = parser.parse_args(argv)
    path = Path(args.log)
    try:
        if not path.is_file():
            raise RouteLogError(f"{path} does not exist")
        failures = pin_access_failures(path.read_text(errors="replace"))
        bounds = spec_limits.bound(args.limits, "block_pin_access") if args.limits else None
    except (RouteLogError, spec_limits.LimitError) as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    print(f"pin_access_failures = {failures}")
    if bounds:
        text, ok = spec_limits.verdict(failures, *bounds)
        print(f"block_pin_access: {failures} pins {text}")
        return 0 if ok else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
