# Technology constants
import math
import os
from pathlib import Path

from satlink import SatlinkError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"

# GDS layer numbers (layer, datatype), named as in the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}

# Routing metals of a cell and their pin and text purposes
METALS = {
    "Metal1": ("Metal1.pin", "Metal1.text"),
    "Metal2": ("Metal2.pin", "Metal2.text"),
    "Metal3": ("Metal3.pin", "Metal3.text"),
    "Metal4": ("Metal4.pin", "Metal4.text"),
    "Metal5": ("Metal5.pin", "Metal5.text"),
}

# Database unit of the kit (1 nm) and the manufacturing grid
DBU_UM = 0.001
GRID_UM = 0.005

# Site and rails of a double-height Satlink cell
SITE_NAME = "satlink_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
CELL_HEIGHT = 2 * ROW_HEIGHT
RAIL_HALF = 0.22
VSS_RAILS = ((-RAIL_HALF, RAIL_HALF), (CELL_HEIGHT - RAIL_HALF, CELL_HEIGHT + RAIL_HALF))
VDD_RAIL = (ROW_HEIGHT - RAIL_HALF, ROW_HEIGHT + RAIL_HALF)

# Edge implant over the VSS bands, as the kit's cells draw it
PSD_EDGE_HALF = 0.18
PSD_EDGE_OVERHANG = 0.07

# NWell band: where the kit's R0 and MX rows both have NWell
NWELL_BAND = (3.39, 4.17)

# Keep-outs beside a kit cell's NWell, which reaches 0.24 um past its side
SIDE_BAND = (1.44, 6.12)
SIDE_NACTIV = 0.55
SIDE_PTAP = 0.48
# Kit decaps draw pSD 0.16 um past their sides, so a resistor's pSD and EXTBlock keep 0.31 um beyond that
SIDE_PSD = 0.48

# Lowest and highest y of Activ in each substrate band
ACTIV_LOW = 0.36
NACTIV_BELOW_NWELL = NWELL_BAND[0] - 0.31
NACTIV_ABOVE_NWELL = NWELL_BAND[1] + 0.31
ACTIV_HIGH = CELL_HEIGHT - ACTIV_LOW

# VBN keeps off the cell's sides
VBN_SIDE = 0.48

# Design rules used by the generators (um), from the kit's rule names
RULES = {
    "Cnt_a": 0.16,     # contact size
    "Cnt_b": 0.18,     # contact space
    "Cnt_c": 0.07,     # Activ enclosure of contact
    "Cnt_d": 0.07,     # GatPoly enclosure of contact
    "Cnt_e": 0.14,     # contact on GatPoly, space to Activ
    "Cnt_f": 0.11,     # contact on Activ, space to GatPoly
    "M1_a": 0.16,
    "M1_b": 0.18,
    "M1_c1": 0.05,     # Metal1 endcap over contact
    "V1_a": 0.19,
    "V1_b": 0.22,
    "V1_c1": 0.05,     # metal endcap over via
    "Mx_a": 0.20,
    "Mx_b": 0.21,
    "Act_b": 0.21,
    "Gat_a": 0.13,
    "Gat_c": 0.18,     # GatPoly extension over Activ
    "Gat_d": 0.07,     # GatPoly space to Activ
    "Mx_area": 0.144,  # least metal area of Metal2 to Metal5
    "M1_area": 0.09,
}

# Current-density rating of the tech LEF (mA per um of width)
METAL_MA_PER_UM = 1.0
RPPD_MA_PER_UM = 0.6
# Rate Via1 to Via4 at the tech LEF's DCCURRENTDENSITY AVERAGE of 0.4, taken as mA for each cut
VIA_MA_PER_CUT = 0.4


def require_kit():
    """Fail unless PDK_ROOT holds the IHP SG13G2 kit."""
    if not (KIT / "libs.tech").is_dir():
        raise SatlinkError(f"PDK_ROOT={PDK_ROOT} holds no IHP SG13G2 kit (no {KIT.name}/libs.tech)")


def mos_length(w, l, ng):
    """Activ length of the kit's nmos or pmos PCell of ng fingers, w and l in um."""
    contact = RULES["Cnt_a"]
    enclosure = RULES["Cnt_c"]

    # Space gates from contacts as the PCell does, wider under fingers too narrow for a contact
    narrow = w / ng < 2 * enclosure + contact - 1e-9
    space = enclosure + RULES["Gat_d"] if narrow else RULES["Cnt_f"]
    return round(2 * enclosure + (ng + 1) * contact + ng * (l + 2 * space), 6)


def sites(row):
    """Sites of the narrowest cell that holds a row of Activ, row um long, within the side keep-outs."""
    return math.ceil(round((row + 2 * SIDE_NACTIV) / SITE_WIDTH, 6))


def snap(value_um):
    """Round a length in um to the manufacturing grid."""
    steps = round(value_um / GRID_UM)
    return round(steps * GRID_UM, 6)


def to_dbu(value_um):
    return int(round(snap(value_um) / DBU_UM))
