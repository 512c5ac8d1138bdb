"""IHP SG13G2 kit access: paths, layers and the design rules we draw to."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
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
}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

# Rules in um, named after the kit's rule table
RULES = {
    "Act.a": 0.15, "Act.b": 0.21,
    "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.e": 0.24,
    "V2.a": 0.19, "V2.b": 0.22,
    "M3.a": 0.20, "M3.b": 0.21, "M3.e": 0.24,
    "NW.a": 0.62, "NW.e": 0.24, "NW.f": 0.24,
    "TGO.b": 0.27,
    "pSD.c1": 0.03,
    "LU.a": 20.0, "LU.b": 20.0,
    "MIM.a": 1.14, "MIM.b": 0.6, "MIM.c": 0.6, "MIM.d": 0.36, "MIM.e": 0.6, "MIM.f": 1.3, "MIM.g": 5625.0,
    "MIM.gR": 174800.0,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.1, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
}

GRID = 5  # nm

# Thick-oxide device limits from the PCells (Wmin, Lmin)
DEVICES = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "w_min": 0.30, "l_min": 0.45, "well": None},
    "sg13_hv_pmos": {"pcell": "pmosHV", "w_min": 0.30, "l_min": 0.45, "well": "NWell"},
}


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT_NAME):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the ihp-sg13g2 kit")
    root = Path(pdk_root) / kit
    if kit != KIT_NAME or not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit '{kit}' not found under PDK_ROOT={pdk_root}; verlay draws for {KIT_NAME} only")
    return root


_library = None


def library(kit=KIT_NAME):
    """The SG13_dev PCell library, registered with klayout.db on first use."""
    global _library
    root = kit_root(kit)
    if _library is not None:
        return _library

    python_dir = root / "libs.tech" / "klayout" / "python"
    for path in (python_dir, python_dir / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"kit folder missing: {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    import klayout.db as db

    # The kit preprocesses its PCell modules into files of fixed names in the
    # temp folder, so parallel builds remove each other's files. Each process
    # gets a temp folder of its own while the library loads.
    private = tempfile.mkdtemp(prefix="verlay-kit-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    _library = lib
    return lib

