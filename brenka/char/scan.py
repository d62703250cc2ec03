import argparse
import json
import sys
from pathlib import Path

from brenka.catalog import entry as catalog_entry
from brenka.char import flop, setup
from brenka.char.spice import CharError

STEP = 0.002                 # ns between scanned offsets
BELOW = 0.02                 # ns scanned below the characterised value, at least
SHARE = 0.02                 # a constraint may lie this share of the least passing offset above it,
FLOOR = 0.002                # or this many ns, whichever is larger
KINDS = ("setup", "hold", "mpw_high", "mpw_low")


class ScanError(RuntimeError):
    pass


# SCAN
def scan(job, kind, value, d_slew, clock_slew, low, high, step=STEP):
    """Every offset on a grid of step from low to high, each in a transient of its own with the characteriser's
    timeline and pass rule. The least passing offset above which every offset passes, and the one below it."""
    drive = catalog_entry(job["cell"]).drive
    load = setup.loads(drive)[flop.CONSTRAINT_LOAD_INDEX]
    probe = flop.Probe(kind, value, d_slew, clock_slew)
    tmax = flop.step_limit(None, drive, d_slew, clock_slew)
    count = int(round((high - low) / step))
    if count < 2:
        raise ScanError(f"a scan from {low:.4f} to {high:.4f} ns holds fewer than three offsets")
    offsets = [round(low + k * step, 6) for k in range(count + 1)]
    bench = flop.Bench(job, [1 - value], [load], f"scan_{kind}_{value}")
    try:
        relaxed, settle = flop.measure_relaxed(bench, probe, tmax)
        verdicts = {}
        for x in reversed(offsets):
            c2q = flop.evaluate(bench, probe, x, relaxed, settle, tmax)
            verdicts[x] = c2q is not None and c2q <= flop.PUSHOUT * relaxed
    finally:
        bench.close()
    return least_pass(verdicts) + (relaxed, verdicts)


def least_pass(verdicts):
    """The least offset above which every offset passes, and the failing offset just below it."""
    offsets = sorted(verdicts)
    if not verdicts[offsets[-1]]:
        raise ScanError(f"the highest offset scanned, {offsets[-1]:.4f} ns, fails")
    least = offsets[-1]
    for x in reversed(offsets):
        if not verdicts[x]:
            return least, x
        least = x
    raise ScanError(f"the lowest offset scanned, {offsets[0]:.4f} ns, passes")


def judge(found, least, failing):
    """A characterised constraint must pass, so lie above the failing offset, and lie at most SHARE of the least
    passing offset, or FLOOR, above it."""
    allowed = max(FLOOR, SHARE * abs(least))
    return failing < found <= least + allowed, allowed


# LIBERTY VALUES
def characterised(char, corner, cell, kind, value, i, j):
    path = Path(char, corner, f"{cell}.json")
    try:
        result = json.loads(path.read_text())
        if kind in ("setup", "hold"):
            edge = ("rise" if value else "fall") if kind == "setup" else ("fall" if value else "rise")
            return float(result[kind][edge][i][j])
        return float(result["min_pulse_width"]["high" if kind == "mpw_high" else "low"][j])
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise ScanError(f"{path}: no {kind} of {value} at ({i}, {j}): {error}") from None


def point(text):
    """corner:kind:value:i:j, as tt:setup:0:0:0; value 'both' for a pulse width, which the Liberty gives as the
    wider of the widths that store a 0 and a 1."""
    parts = text.split(":")
    if len(parts) != 5 or parts[1] not in KINDS:
        raise argparse.ArgumentTypeError(f"{text!r} is not corner:kind:value:i:j with kind among {KINDS}")
    corner, kind, value, i, j = parts
    try:
        values = (0, 1) if value == "both" and kind.startswith("mpw") else (int(value),)
        i, j = int(i), int(j)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: value, i and j must be whole numbers") from None
    if any(v not in (0, 1) for v in values) or not (0 <= i < 4 and 0 <= j < 4):
        raise argparse.ArgumentTypeError(f"{text!r}: value must be 0, 1 or both, and i and j 0 to 3")
    return corner, kind, values, i, j


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan constraint offsets in 2 ps steps around the characterised "
                                                 "value and judge that value against the least passing offset")
    parser.add_argument("points", nargs="+", type=point, help="corner:kind:value:i:j")
    parser.add_argument("--cell", default="brenka_dfsp_1")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--config", default="signoff/brenka.toml")
    parser.add_argument("--out", default="build/scan")
    args = parser.parse_args(argv)
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    slews = flop.CONSTRAINT_SLEWS_NS
    print("| corner | constraint | D slew, CLK slew (ns) | characterised (ps) | least passing (ps) | failing below (ps) "
          "| above the least (ps) | allowed (ps) | within |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = False
    try:
        corners, spice = setup.configuration(args.config)
        by_name = {corner.name: corner for corner in corners}
        for corner_name, kind, values, i, j in args.points:
            if corner_name not in by_name:
                raise ScanError(f"no corner {corner_name} in {args.config}")
            found = characterised(args.char, corner_name, args.cell, kind, values[0] if len(values) == 1 else 1,
                                  i, j)
            d_slew = flop.FAST_SLEW if kind.startswith("mpw") else slews[i]
            low = round((found - max(BELOW, 2 * SHARE * abs(found))) / STEP) * STEP
            high = round(found / STEP) * STEP + 2 * STEP
            leasts = []
            for value in values:
                job = {"cell": args.cell, "corner": by_name[corner_name], "netlist": str(Path(netlist).resolve()),
                       "options": spice.get("options", ""),
                       "folder": str(Path(args.out, corner_name, f"{kind}_{value}_{i}_{j}").resolve())}
                try:
                    least, failing, _, _ = scan(job, kind, value, d_slew, slews[j], low, high)
                except ScanError as error:
                    # Of a pulse width's two levels, the narrower may pass all through the wider one's range
                    if len(values) == 1 or "lowest offset" not in str(error):
                        raise
                    continue
                leasts.append((least, failing))
            if not leasts:
                raise ScanError(f"{corner_name} {kind}: the lowest offset scanned passes at both levels")
            least, failing = max(leasts)
            within, allowed = judge(found, least, failing)
            failed |= not within
            level = "both levels" if len(values) == 2 else f"stored {values[0]}"
            print(f"| {corner_name} | {kind} of {level} | {d_slew}, {slews[j]} | {found * 1e3:.1f} | "
                  f"{least * 1e3:.1f} | {failing * 1e3:.1f} | {(found - least) * 1e3:.1f} | {allowed * 1e3:.1f} | "
                  f"{'yes' if within else 'NO'} |")
    except (ScanError, CharError, setup.SetupError) as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
