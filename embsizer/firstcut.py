# First-cut operating point of the input pair

import argparse
import sys
from pathlib import Path

import jinja2

from . import design as design_file
from . import spice

DECK = Path(__file__).resolve().parent.parent / "sim/inpair_op.spice.j2"
NAMES = ["vsb", "id", "gm", "gds", "cgg", "vth", "gm_difference"]

# First-cut window: subthreshold pair near the gm that the noise budget asks for
GM_ID = (22.0, 26.0)        # S/A
GM_TARGET = 0.65e-3         # S
GM_TOLERANCE = 0.10
DIFFERENCE_TOLERANCE = 0.02


def operating_point(design_path, folder="build/op/inpair", process="tt", temp=27):
    """Run the single-point .op of one input device and return its figures."""
    design = design_file.load(design_path)
    size, conditions = design["inpair"], design["conditions"]
    deck = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        process=process, temp=temp, vcmo=conditions["vcmo"], vcmi=conditions["vcmi"],
        current=size["current"], width=f"{size['width'] * 1e6:g}", length=f"{size['length'] * 1e6:g}",
        fingers=int(size["fingers"]) * int(size["units"]),
    )
    values = spice.figures(spice.run(deck, folder, "inpair_op"))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise spice.SpiceError(f"the .op run in {folder} printed no {', '.join(missing)}")
    values["gm_id"] = values["gm"] / values["id"]
    values["gm_gds"] = values["gm"] / values["gds"]
    return values


def table_width(design_path, point="tt_27", folder="build/lut"):
    """Return the lookup result for the pair and its width rounded to whole 10 nm fingers (m)."""
    from . import lookup

    design = design_file.load(design_path)
    size = design["inpair"]
    table = lookup.find(point, "sg13_hv_nmos", folder)
    result = table.size(size["gm_id"], size["current"], size["length"] * 1e6, size["vds"], size["vsb"])
    fingers = int(size["units"]) * int(size["fingers"])
    finger = round(result["width"] / fingers / 0.01) * 0.01
    return result, round(finger * fingers, 4) * 1e-6


def check(values):
    """Return the failures of a first-cut operating point."""
    failures = []
    gm_id = values["gm"] / values["id"]
    if not GM_ID[0] <= gm_id <= GM_ID[1]:
        failures.append(f"gm/ID = {gm_id:.2f} S/A lies outside {GM_ID[0]:g} to {GM_ID[1]:g}")
    if abs(values["gm"] / GM_TARGET - 1) > GM_TOLERANCE:
        failures.append(f"gm = {values['gm'] * 1e3:.3f} mS is more than {GM_TOLERANCE:.0%} from {GM_TARGET * 1e3:g} mS")
    if abs(values["gm_difference"] / values["gm"] - 1) > DIFFERENCE_TOLERANCE:
        failures.append(f"gm = {values['gm'] * 1e3:.4f} mS disagrees with the finite difference "
                        f"{values['gm_difference'] * 1e3:.4f} mS by more than {DIFFERENCE_TOLERANCE:.0%}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Single-point .op of the input-pair device")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--folder", default="build/op/inpair")
    arguments = parser.parse_args(argv)
    print(f"inpair op: ngspice .op at tt, 27 C, from {arguments.design}")
    values = operating_point(arguments.design, arguments.folder)
    for name, unit, scale in [("id", "uA", 1e6), ("gm", "mS", 1e3), ("gm_difference", "mS", 1e3),
                              ("gm_id", "S/A", 1), ("gm_gds", "", 1), ("vsb", "V", 1),
                              ("vth", "V", 1), ("cgg", "fF", 1e15)]:
        print(f"  {name:14s} {values[name] * scale:9.4g} {unit}")
    failures = check(values)
    for failure in failures:
        print(f"inpair op: FAIL {failure}")
    if not failures:
        print("inpair op: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
