# Kit access for klayout.db

import os
import sys
from pathlib import Path

import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# GDS layer numbers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = (63, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# Kit PCells of the netlist models
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}


class KitError(RuntimeError):
    pass


def kit_root(name="ihp-sg13g2"):
    """Return the kit's folder under PDK_ROOT, or fail with the reason."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must point at the folder that holds {name}")
    kit = Path(root) / name
    if not kit.is_dir():
        raise KitError(f"{kit} does not exist; the kit {name} is not installed under PDK_ROOT")
    return kit


def load_pcells():
    """Load the kit's PCell library into klayout.db and return it."""
    lib = db.Library.library_by_name(LIBRARY)
    if lib is not None:
        return lib
    python = kit_root() / "libs.tech/klayout/python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"the kit's PCell library is missing under {python}")
    for path in (python, python / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # Import for its side effect: the module registers SG13_dev
    import sg13g2_pycell_lib  # noqa: F401

    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"the kit's PCell library did not register {LIBRARY}")
    return lib


def new_layout():
    """Return an empty layout on the kit's grid with the PCells loaded."""
    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, **params):
    """Create a kit PCell variant; values are passed as strings, as the kit expects."""
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"the kit has no PCell {name}")
    return cell
