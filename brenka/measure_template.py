"""Row template numbers read from the kit's LEF and the GDS of sg13g2_inv_1.

Run as `python3 -m brenka.measure_template` to print them; the test compares them with brenka.tech.
"""
import re
import sys

import klayout.db as db

from brenka import tech

REFERENCE_CELL = "sg13g2_inv_1"


class MeasureError(RuntimeError):
    pass


def _block(text, start, end):
    match = re.search(rf"^\s*{start}\b(.*?)^\s*{end}\b", text, re.S | re.M)
    if not match:
        raise MeasureError(f"LEF section not found: {start}")
    return match.group(1)


def _numbers(line):
    return [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", line)]


def lef_numbers(cell_lef, tech_lef, cell=REFERENCE_CELL):
    site = _block(cell_lef, r"SITE\s+CoreSite", r"END\s+CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site)
    if not size:
        raise MeasureError("SITE CoreSite has no SIZE")
    macro = _block(cell_lef, rf"MACRO\s+{cell}", rf"END\s+{cell}")
    macro_size = re.search(r"SIZE\s+([\d.]+)\s+BY", macro)
    if not macro_size:
        raise MeasureError(f"MACRO {cell} has no SIZE")
    width = float(macro_size.group(1))

    rails = {}
    for net in ("VDD", "VSS"):
        pin = _block(macro, rf"PIN\s+{net}", rf"END\s+{net}")
        full = [_numbers(line) for line in re.findall(r"\bRECT\b[^;]*;", pin)]
        full = [rect for rect in full if rect[0] == 0 and rect[2] == width]
        if len(full) != 1:
            raise MeasureError(f"{cell} PIN {net} has no single full-width rail")
        rails[net] = (full[0][1], full[0][3])

    tracks = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        body = _block(tech_lef, rf"LAYER\s+{metal}", rf"END\s+{metal}")
        pitch = re.search(r"PITCH\s+([\d.]+)", body)
        offset = re.search(r"OFFSET\s+([\d.]+)", body)
        if not pitch or not offset:
            raise MeasureError(f"{metal} has no PITCH or OFFSET")
        tracks[metal] = (float(pitch.group(1)), float(offset.group(1)))

    via_layer = _block(tech_lef, r"LAYER\s+Via1", r"END\s+Via1")
    below = re.search(r"ENCLOSURE\s+BELOW\s+([\d.]+)\s+([\d.]+)", via_layer)
    via = _block(tech_lef, r"Via\s+Via1_XX\s+DEFAULT", r"END\s+Via1_XX")
    cut = re.search(r"LAYER\s+Via1\s*;\s*RECT([^;]*);", via)
    if not below or not cut:
        raise MeasureError("Via1 enclosure or cut not found")
    x1, y1, x2, y2 = _numbers(cut.group(1))

    return {
        "site": (float(size.group(1)), float(size.group(2))),
        "VSS": rails["VSS"],
        "VDD": rails["VDD"],
        "tracks": tracks,
        "via1_size": round(x2 - x1, 4),
        "via1_enclosure": (float(below.group(1)), float(below.group(2))),
    }


def _boxes(cell, layout, name):
    index = layout.find_layer(tech.layer_info(name))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in region.each()))


def gds_numbers(layout, cell=REFERENCE_CELL):
    top = layout.cell(cell)
    if top is None:
        raise MeasureError(f"{cell} not in the GDS")
    boundary = _boxes(top, layout, "prBoundary.boundary")
    if len(boundary) != 1:
        raise MeasureError(f"{cell} has no single prBoundary")
    width = boundary[0][2]

    def r(value):
        return round(value, 4)

    nwell = _boxes(top, layout, "NWell.drawing")
    psd = _boxes(top, layout, "pSD.drawing")
    activ = [box for box in _boxes(top, layout, "Activ.drawing") if box[0] == 0 and box[2] == width]
    contacts = [box for box in _boxes(top, layout, "Cont.drawing")
                if box[3] <= 0.15 or box[1] >= 3.63]
    if len(nwell) != 1 or len(psd) != 2 or len(activ) != 2 or not contacts:
        raise MeasureError(f"{cell}: unexpected wells, implants or taps")
    tap_left = min(box[0] for box in contacts)
    tap_xs = sorted({box[0] for box in contacts})
    return {
        "nwell_x_margin": r(-nwell[0][0]),
        "nwell_right_margin": r(nwell[0][2] - width),
        "nwell_y": (r(nwell[0][1]), r(nwell[0][3])),
        "psd_x_margin": r(-psd[0][0]),
        "psd_tap_y": (r(psd[0][1]), r(psd[0][3])),
        "psd_pmos_y": (r(psd[1][1]), r(psd[1][3])),
        "ptap_y": (r(activ[0][1]), r(activ[0][3])),
        "ntap_y": (r(activ[1][1]), r(activ[1][3])),
        "tap_contact_y": tuple(sorted({(r(box[1]), r(box[3])) for box in contacts})),
        "tap_contact_offset": r(tap_left),
        "tap_contact_pitch": r(tap_xs[1] - tap_xs[0]) if len(tap_xs) > 1 else None,
    }


def measure():
    cell_lef = tech.kit_file(tech.KIT_LEF).read_text()
    tech_lef = tech.kit_file(tech.KIT_TECH_LEF).read_text()
    layout = db.Layout()
    layout.read(str(tech.kit_file(tech.KIT_GDS)))
    numbers = lef_numbers(cell_lef, tech_lef)
    numbers.update(gds_numbers(layout))
    return numbers


def ours():
    return {
        "site": (tech.SITE_WIDTH, tech.ROW_HEIGHT),
        "VSS": tech.VSS_RAIL,
        "VDD": tech.VDD_RAIL,
        "tracks": {"Metal1": (tech.TRACK_PITCH_Y, tech.TRACK_OFFSET),
                   "Metal2": (tech.TRACK_PITCH_X, tech.TRACK_OFFSET),
                   "Metal3": (tech.TRACK_PITCH_Y, tech.TRACK_OFFSET)},
        "via1_size": tech.VIA1_SIZE,
        "via1_enclosure": tech.VIA1_ENCLOSURE,
        "nwell_x_margin": tech.NWELL_X_MARGIN,
        "nwell_right_margin": tech.NWELL_X_MARGIN,
        "nwell_y": tech.NWELL_Y,
        "psd_x_margin": tech.PSD_X_MARGIN,
        "psd_tap_y": tech.PSD_TAP_Y,
        "psd_pmos_y": tech.PSD_PMOS_Y,
        "ptap_y": tech.PTAP_Y,
        "ntap_y": tech.NTAP_Y,
        "tap_contact_y": tech.TAP_CONTACT_Y,
        "tap_contact_offset": tech.TAP_CONTACT_OFFSET,
        "tap_contact_pitch": tech.TAP_CONTACT_PITCH,
    }


def differences(measured, expected):
    return [f"{key}: kit {measured.get(key)!r}, brenka {value!r}"
            for key, value in expected.items() if measured.get(key) != value]


if __name__ == "__main__":
    measured = measure()
    for key, value in measured.items():
        print(f"{key:20s} {value}")
    problems = differences(measured, ours())
    for line in problems:
        print("DIFFERS", line)
    sys.exit(1 if problems else 0)
