import json
import os
import shutil
import sys
import tempfile

from arnica.errors import ArnicaError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TEXT": (63, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# the cut between each metal and the next one up
CUTS = {
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
    "TopMetal1": "TopVia2",
}

# width and space of each metal, um (SG13G2 Layout Rules, M1.a/b, Mn.a/b, TM1.a/b, TM2.a/b);
# the wide-line space is used for every wire so that no parallel-run case needs checking
METAL_RULES = {
    "Metal1": {"width": 0.16, "space": 0.22, "wide_space": 0.6},
    "Metal2": {"width": 0.20, "space": 0.24, "wide_space": 0.6},
    "Metal3": {"width": 0.20, "space": 0.24, "wide_space": 0.6},
    "Metal4": {"width": 0.20, "space": 0.24, "wide_space": 0.6},
    "Metal5": {"width": 0.20, "space": 0.24, "wide_space": 0.6},
    "TopMetal1": {"width": 1.64, "space": 1.64, "wide_space": 1.64},
    "TopMetal2": {"width": 2.0, "space": 2.0, "wide_space": 5.0},
}

# cut size, space inside an array, and the enclosure by the metal below and above, um
CUT_RULES = {
    "Cont": {"size": 0.16, "space": 0.20, "below": 0.07, "above": 0.05},
    "Via1": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via2": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via3": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via4": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "space": 0.42, "below": 0.10, "above": 0.42},
    "TopVia2": {"size": 0.90, "space": 1.06, "below": 0.50, "above": 0.50},
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ArnicaError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise ArnicaError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def load_pcells():
    """Register the kit's PCell library SG13_dev with klayout.db and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    klayout_tech = os.path.join(pdk_root(), "libs.tech", "klayout")
    for path in ("python", "python/pycell4klayout-api/source/python"):
        full = os.path.join(klayout_tech, path)
        if full not in sys.path:
            sys.path.append(full)

    # The kit's loader writes each preprocessed PCell module to a fixed name in tempfile.gettempdir()
    # and deletes it after import, so two processes loading at once delete each other's file. Each
    # process therefore imports with a temporary folder of its own.
    # The kit's PCell code also prints its progress on stdout, which would garble our reports.
    saved_out, saved_temp = sys.stdout, tempfile.tempdir
    own_temp = tempfile.mkdtemp(prefix="arnica-pcells-")
    sys.stdout = open(os.devnull, "w")
    tempfile.tempdir = own_temp
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved_temp
        sys.stdout.close()
        sys.stdout = saved_out
        shutil.rmtree(own_temp, ignore_errors=True)
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise ArnicaError("the kit's PCell library SG13_dev did not load")
    return library


def drc_rules():
    path = os.path.join(pdk_root(), "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        return json.load(handle)["drc_rules"]
