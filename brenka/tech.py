import json
import os
import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db


class TechError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise TechError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise TechError(f"kit file missing: {relative}")
    return path


RULE_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


# RULES AND LAYERS
@lru_cache(maxsize=None)
def rules():
    table = json.loads(kit_file(RULE_TABLE).read_text())
    if "techParams" not in table:
        raise TechError("the kit's rule table has no techParams")
    return table["techParams"]


def rule(name):
    """A kit rule in um, by its table key (Act_a, Cnt_b, ...)."""
    value = rules().get(name)
    if not isinstance(value, (int, float)):
        raise TechError(f"the kit's rule table has no numeric rule {name}")
    return float(value)


@lru_cache(maxsize=None)
def layer_map():
    text = kit_file(LAYER_MAP).read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>", text)
    if not pairs:
        raise TechError("no layers read from the kit's layer map")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def layer(name):
    """Layer and datatype for a kit name such as 'Metal1.pin'."""
    try:
        return layer_map()[name]
    except KeyError:
        raise TechError(f"the kit's layer map has no layer {name}") from None


def layer_info(name):
    number, datatype = layer(name)
    return db.LayerInfo(number, datatype)


# UNITS
DBU = 0.001
GRID = 0.005


def nm(value_um):
    return int(round(value_um / DBU))


# ROW TEMPLATE
# Measured from the kit's LEF and the GDS of sg13g2_inv_1 by brenka.measure_template;
# tests/test_template.py fails if the kit ever differs.
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.44
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)
TRACK_PITCH_X = 0.48         # Metal2
TRACK_PITCH_Y = 0.42         # Metal1 and Metal3
TRACK_OFFSET = 0.0
VIA1_SIZE = 0.19
VIA1_ENCLOSURE = (0.01, 0.05)
NWELL_X_MARGIN = 0.24
NWELL_Y = (1.75, 4.17)
PSD_X_MARGIN = 0.07
PSD_TAP_Y = (-0.18, 0.18)
PSD_PMOS_Y = (1.76, 3.60)
PTAP_Y = (-0.15, 0.15)
NTAP_Y = (3.63, 3.93)
TAP_CONTACT_Y = ((-0.08, 0.08), (3.70, 3.86))
TAP_CONTACT_PITCH = 0.48
TAP_CONTACT_OFFSET = 0.16    # left edge of the first tap contact
