import math

from brenka import tech
from brenka.pcells.geometry import Drawing

# DEVICE ROWS
N_BOTTOM = 0.59              # nMOS Activ bottom
P_TOP = 3.195                # pMOS Activ top
FIRST_COLUMN = 0.45          # first source/drain column
PIN_BOTTOM = 1.115           # lower channel strip: two Via1 points at y = 1.26 and 1.68
PIN_TOP = 1.825
PIN_WINDOWS = ((PIN_BOTTOM, PIN_TOP), (1.535, 2.245))   # the upper strip has its points at 1.68 and 2.10
GATE_CONTACT_Y = 1.615       # poly contact under an input pin, inside either strip
M1_WIDTH = 0.21              # routed Metal1
RAIL_STRAP = 0.26


def n_max_width():
    return round(GATE_CONTACT_Y - tech.rule("Cnt_e") - N_BOTTOM, 6)


def p_max_width():
    well_edge = tech.NWELL_Y[0] + tech.rule("NW_c")
    return round(P_TOP - well_edge, 6)



def cell_width(right_edge):
    """Whole sites wide enough for Activ ending at right_edge, with half the Activ space at the side."""
    need = right_edge + tech.rule("Act_b") / 2
    return round(math.ceil(need / tech.SITE_WIDTH - 1e-9) * tech.SITE_WIDTH, 6)


def draw_template(layout, cell, width):
    """Rails, taps, wells, implants and boundary of one row cell."""
    drawing = Drawing(layout, cell)
    drawing.rect("prBoundary.boundary", 0, 0, width, tech.ROW_HEIGHT)
    for name, (y1, y2) in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
        drawing.rect("Metal1.drawing", 0, y1, width, y2)
        drawing.rect("Metal1.pin", 0, y1, width, y2)
        drawing.text("Metal1.text", name, width / 2, (y1 + y2) / 2)
    drawing.rect("Activ.drawing", 0, tech.PTAP_Y[0], width, tech.PTAP_Y[1])
    drawing.rect("Activ.drawing", 0, tech.NTAP_Y[0], width, tech.NTAP_Y[1])
    size = tech.rule("Cnt_a")
    x = tech.TAP_CONTACT_OFFSET
    while x + size <= width - tech.TAP_CONTACT_OFFSET + 1e-9:
        for y1, _ in tech.TAP_CONTACT_Y:
            drawing.rect("Cont.drawing", x, y1, x + size, y1 + size)
        x += tech.TAP_CONTACT_PITCH
    drawing.rect("pSD.drawing", -tech.PSD_X_MARGIN, tech.PSD_TAP_Y[0], width + tech.PSD_X_MARGIN, tech.PSD_TAP_Y[1])
    drawing.rect("pSD.drawing", -tech.PSD_X_MARGIN, tech.PSD_PMOS_Y[0], width + tech.PSD_X_MARGIN, tech.PSD_PMOS_Y[1])
    drawing.rect("NWell.drawing", -tech.NWELL_X_MARGIN, tech.NWELL_Y[0], width + tech.NWELL_X_MARGIN, tech.NWELL_Y[1])
    return drawing
