"""SG13G2 technology data for OGRIS: layers and rule values, in one place.

Every length is an integer number of nanometres (the database unit is 1 nm).
Each rule value is keyed by its SG13G2 rule-manual ID; ``tests/test_01_tech.py``
checks every value against the kit's ``sg13g2_tech_default.json`` and every
layer number against the kit's ``sg13g2.lyp``, so nothing here is retyped blindly.
"""
import json
import math
import os
from pathlib import Path

DBU_UM = 0.001  # 1 database unit = 1 nm

# name -> (GDS layer, datatype); names as in the kit's sg13g2.lyp ("<layer>.<purpose>")
LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "prBoundary.boundary": (189, 4),
}

# Rule values (nm), keyed by rule-manual ID as in sg13g2_tech_default.json ("Act_b" = Act.b).
RULES = {
    "Act_a": 150,   # Activ width
    "Act_b": 210,   # Activ space
    "Act_c": 230,   # Activ source/drain extension past GatPoly
    "Gat_a": 130,   # GatPoly width (L of sg13_lv_*)
    "Gat_b": 180,   # GatPoly space
    "Gat_c": 180,   # GatPoly end cap over Activ
    "Gat_d": 70,    # GatPoly space to Activ
    "pSD_a": 310,   # pSD width
    "pSD_b": 310,   # pSD space
    "pSD_c": 180,   # pSD enclosure of P+Activ in NWell
    "pSD_c1": 30,   # pSD enclosure of P+Activ in PWell
    "pSD_d": 180,   # pSD space to N+Activ in PWell
    "pSD_d1": 30,   # pSD space to N+Activ in NWell
    "pSD_i": 300,   # pSD enclosure of PFET gate
    "pSD_j": 300,   # pSD space to NFET gate
    "NW_a": 620,    # NWell width
    "NW_b1": 1800,  # NWell space, different nets (the PWell between them)
    "NW_c": 310,    # NWell enclosure of P+Activ
    "NW_d": 310,    # NWell space to N+Activ outside
    "NW_e": 240,    # NWell enclosure of NWell tie (N+Activ)
    "NW_f": 240,    # NWell space to substrate tie (P+Activ)
    "Cnt_a": 160,   # Cont size
    "Cnt_b": 180,   # Cont space
    "Cnt_c": 70,    # Activ enclosure of Cont
    "Cnt_d": 70,    # GatPoly enclosure of Cont
    "Cnt_e": 140,   # Cont on GatPoly space to Activ
    "Cnt_f": 110,   # Cont on Activ space to GatPoly
    "Cnt_g1": 90,   # pSD space to Cont on nSD-Activ
    "Cnt_g2": 90,   # pSD overlap of Cont on pSD-Activ
    "M1_a": 160,    # Metal1 width
    "M1_b": 180,    # Metal1 space
    "M1_c1": 50,    # Metal1 end-cap enclosure of Cont
    "M1_d": 90000,  # Metal1 area, nm^2 (0.09 um^2)
    "pSD_k": 250000,  # pSD area, nm^2 (0.25 um^2)
    "V1_a": 190,    # Via1 size
    "V1_b": 220,    # Via1 space
    "V1_c": 10,     # Metal1 enclosure of Via1
    "V1_c1": 50,    # Metal1 end-cap enclosure of Via1
    "M2_a": 200,    # Metal2 width (Mn.a)
    "M2_b": 210,    # Metal2 space (Mn.b)
}
# Kit keys that differ from the keys here (Metal2 rules are the generic Mn rules there).
KIT_KEY = {"M2_a": "Mn_a", "M2_b": "Mn_b"}
AREA_RULES = {"M1_d", "pSD_k"}  # values in nm^2

# Row template (nm)
SITE_NAME = "ogris12t"
SITE_W = 480
ROW_H = 5040
M1_PITCH = 420           # 12 horizontal Metal1 tracks of 0.42 um
RAIL_W = 440             # Metal1 VDD/VSS rail width, centred on the cell edge
VDD1_M2_X = 240          # centre of the VDD1 Metal2 track (first site column) in NST-VB cells
VDD1_M2_W = 270          # 2 x 240 - Mn.b: mirrored neighbours keep Metal2 spacing

LV_L = 130               # sg13_lv_* channel length


def kit_rule_problems(table):
    """Rule values that differ from the kit DRC deck's table (``kit_rules``: um, um^2 for area
    rules), exactly to the nm (nm^2); a rule the table lacks or holds as no number is one too."""
    out = []
    for key, nm in RULES.items():
        kit_key = KIT_KEY.get(key, key)
        scale = 1e6 if key in AREA_RULES else 1e3
        v = table.get(kit_key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            out.append(f"{key}: ours {nm}, kit {v!r}: {kit_key} is no number in the kit's table")
        elif round(v * scale) != nm:
            out.append(f"{key}: ours {nm}, kit {v}")
    return out


def kit_rules(path=None):
    """The "drc_rules" table of the kit DRC deck's sg13g2_tech_default.json (or of ``path``); a
    missing file, one that is no JSON or one without that section raises one line naming it."""
    path = Path(path or techdir() / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    if not path.is_file():
        raise FileNotFoundError(f"no kit rule table {path}")
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        raise ValueError(f"kit rule table {path} is no JSON ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise ValueError(f'kit rule table {path} has no "drc_rules" section')
    return data["drc_rules"]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 (e.g. /opt/pdk)")
    p = Path(root)
    if (p / "ihp-sg13g2").is_dir():
        return p
    if p.name == "ihp-sg13g2" and p.is_dir():
        return p.parent
    raise RuntimeError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")


def kit() -> Path:
    return pdk_root() / "ihp-sg13g2"


def techdir() -> Path:
    return kit() / "libs.tech"


def layer(name):
    return LAYERS[name]
