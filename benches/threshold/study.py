import argparse
import dataclasses
import sys
from pathlib import Path

from benches.threshold.bench import PLAIN_LENGTH_UM, WAVES, Device, ThresholdError, circuit, read_currents
from brenka.char import setup
from brenka.char.spice import CharError, run_ngspice

VDD = 0.7
WIDTH_UM = 1.0
LENGTHS_UM = (0.13, 0.15, 0.18, 0.20, 0.22, 0.24, 0.26, 0.30, 0.35, 0.45, 0.60, 0.80, 1.00)
STACKS = (2, 3)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss")


def devices(width=WIDTH_UM):
    found = []
    for model in MODELS:
        kind = model.rsplit("_", 1)[1]
        found += [Device(f"{kind}_l{round(length * 1000)}", model, width, length) for length in LENGTHS_UM]
        found += [Device(f"{kind}_stack{count}", model, width, PLAIN_LENGTH_UM, count) for count in STACKS]
    return found


def corners(config="signoff/brenka.toml"):
    """The sign-off corners' process and temperature, at the study's supply."""
    found, spice = setup.configuration(config)
    by_name = {corner.name: dataclasses.replace(corner, vdd=VDD) for corner in found}
    missing = [name for name in CORNERS if name not in by_name]
    if missing:
        raise setup.SetupError(f"{config} has no corner {', '.join(missing)}")
    return [by_name[name] for name in CORNERS], spice.get("options", "")


def header(corner, options):
    """Models, temperature, supply and options, as signoff puts them after a deck's title."""
    lines = setup.model_lines(corner) + [f".temp {corner.temp:g}", f".param vdd={VDD:g}"]
    return lines + [f".option {options}"] if options else lines


def deck(corner, options, chosen):
    title = f"* sg13_lv_nmos and sg13_lv_pmos on and off current at {corner.name} {VDD:g} V {corner.temp:g} C"
    return "\n".join([title] + header(corner, options) + [""] + circuit(chosen)) + "\n"


def plain(device):
    return f"{device.label.split('_')[0]}_l{round(PLAIN_LENGTH_UM * 1000)}"


# TABLE
def table(results, chosen):
    """One row a device: currents at each corner and their ratio to the plain minimum-L device."""
    header = ["device", "L (um)", "in series"]
    for name in CORNERS:
        header += [f"{name} on (uA)", f"{name} off (pA)", f"{name} on ratio", f"{name} off ratio"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for device in chosen:
        row = [device.model, f"{device.length:.2f}", str(device.count)]
        for name in CORNERS:
            mine, base = results[name][device.label], results[name][plain(device)]
            row += [f"{mine['on'] * 1e6:.1f}", f"{mine['off'] * 1e12:.1f}", f"{mine['on'] / base['on']:.3f}",
                    f"{mine['off'] / base['off']:.3f}"]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def low_nmos_length(results, chosen):
    """The nMOS length whose on-current gain over the plain device is largest at the worse corner."""
    best = None
    for device in chosen:
        if device.model != "sg13_lv_nmos" or device.count != 1 or device.length == PLAIN_LENGTH_UM:
            continue
        gains = []
        for name in CORNERS:
            mine, base = results[name][device.label], results[name][plain(device)]
            if mine["off"] <= base["off"]:
                gains = []
                break
            gains.append(mine["on"] / base["on"])
        if gains and min(gains) > 1 and (best is None or min(gains) > best[1]):
            best = (device.length, min(gains))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="On and off current of sg13_lv devices against L and stacking")
    parser.add_argument("--width", type=float, default=WIDTH_UM, help="device width in um")
    parser.add_argument("--out", default="build/threshold_study")
    args = parser.parse_args(argv)
    chosen = devices(args.width)
    results = {}
    try:
        runs, options = corners()
        for corner in runs:
            folder = Path(args.out, corner.name)
            run_ngspice(folder, deck(corner, options, chosen))
            results[corner.name] = read_currents(folder / WAVES, chosen, VDD)
    except (setup.SetupError, CharError, ThresholdError) as error:
        print(f"threshold study: {error}", file=sys.stderr)
        return 1
    print(f"W = {args.width:g} um, {VDD:g} V; ratios are to the minimum-L device of the same type at the same corner")
    for line in table(results, chosen):
        print(line)
    best = low_nmos_length(results, chosen)
    if best is None:
        print("low-threshold nMOS: no length raises both currents at every corner")
    else:
        print(f"low-threshold nMOS: L = {best[0]:.2f} um, on-current gain {best[1]:.3f} at the worse corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
