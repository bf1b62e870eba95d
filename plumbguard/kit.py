import os
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': plumb-guard draws and models only for {', '.join(KITS)}")
    return name


def kit_root(name="ihp-sg13g2"):
    check_kit(name)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the kit's models and rules cannot be found")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def ngspice_models(name="ihp-sg13g2"):
    path = kit_root(name) / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KitError(f"kit has no ngspice models at {path}")
    return path


# gds layers (layer, datatype) from the kit's layer table
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "nsd": (7, 0),
    "psd": (14, 0),
    "salblock": (28, 0),
    "extblock": (111, 0),
    "polyres": (128, 0),
    "nwell": (31, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topmetal1_pin": (126, 2),
    "topmetal1_text": (126, 25),
    "metal2_text": (10, 25),
    "metal3_text": (30, 25),
    "metal4_text": (50, 25),
    "metal5_text": (67, 25),
    "diode": (99, 31),
}

# rules in nm, SG13G2 Layout Rules (sections 5.1 to 5.22)
RULES = {
    "nwell_tie_enclosure": 240,      # NW.e
    "nwell_pplus_enclosure": 310,    # NW.c
    "activ_space": 210,              # Act.b
    "psd_nwell_enclosure": 180,      # pSD.c
    "psd_pwell_enclosure": 30,       # pSD.c1
    "psd_space": 310,                # pSD.b
    "psd_space_nplus_pwell": 180,    # pSD.d
    "psd_space_nplus_nwell": 30,     # pSD.d1
    "cont_size": 160,                # Cnt.a
    "cont_space": 180,               # Cnt.b
    "cont_activ_enclosure": 70,      # Cnt.c
    "metal1_space_wide": 220,        # M1.e
    "metal1_cont_endcap": 50,        # M1.c1
    "via_size": 190,                 # V1.a, Vn.a
    "via_space": 220,                # V1.b, Vn.b
    "via_space_array": 290,          # V1.b1, Vn.b1
    "via_endcap": 50,                # V1.c1, Mn.c1, Vn.c1
    "via_side_enclosure": 10,        # V1.c
    "metal_space_wide": 240,         # Mn.e
    "topvia1_size": 420,             # TV1.a
    "topvia1_space": 420,            # TV1.b
    "topvia1_metal5_enclosure": 100,  # TV1.c
    "topvia1_topmetal1_enclosure": 420,  # TV1.d
    "topmetal1_width": 1640,         # TM1.a
    "topmetal1_space": 1640,         # TM1.b
    "grid": 5,
    "gatpoly_space": 180,            # Gat.b
    "gatpoly_endcap": 180,           # Gat.c
    "gatpoly_activ_space": 70,       # Gat.d
    "cont_gatpoly_enclosure": 70,    # Cnt.d
    "cont_gatpoly_space": 110,       # Cnt.f
    "metal1_area": 90000,            # M1.d, nm2
    "nwell_space_other_net": 1800,   # NW.b1
    "nwell_space": 620,              # NW.b
    "psd_pfet_gate_enclosure": 300,  # pSD.i
    "psd_nfet_gate_space": 300,      # pSD.j
    "rppd_psd_enclosure": 180,       # Rppd.b
    "rppd_salblock_cont_space": 200,  # Rppd.c
    "rppd_extblock_enclosure": 180,  # Rppd.d
    "salblock_extension": 200,       # Sal.c
    "extblock_psd_space": 310,       # EXTB.c
}

# smallest finger of the kit's dantenna and dpantenna devices (its PCell limits)
DIODE_MIN_SIDE_NM = 480
DIODE_RECOG_OVERLAP_NM = 20
