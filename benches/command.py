import argparse
import os
import sys


class BenchError(RuntimeError):
    pass


def main(argv, name, description, deck_path, deck, judge):
    """Write a bench's deck, or judge one run of it: judge(folder, vdd) gives the figure lines."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("action", choices=("deck", "judge"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            deck_path.write_text(deck())
            print(deck_path)
            return 0
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise BenchError("no supply: give --vdd or run under signoff, which sets SIGNOFF_VDD")
        try:
            vdd = float(vdd)
        except ValueError:
            raise BenchError(f"supply {vdd!r} is not a number") from None
        for line in judge(args.folder, vdd):
            print(line)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
