# Input pair operating point

import argparse
import sys
from pathlib import Path

import jinja2

from . import design as design_file
from . import lookup, spice
from . import sizing as sizing_file

DECK = Path(__file__).resolve().parent.parent / "sim/pair_op.spice.j2"
NAMES = ["vsb", "id", "gm", "gds", "cgg", "vth", "gm_difference"]

# Agreement of the .op with the tables and with its own finite difference
TABLE_TOLERANCE = 0.02
DIFFERENCE_TOLERANCE = 0.02


def operating_point(design_path, sizing_path, folder="build/op/inpair", process="tt", temp=27):
    """Run the single-point .op of M1 at the end-of-phase bias and return its figures."""
    design = design_file.load(design_path)
    size = sizing_file.load_sizing(sizing_path)
    conditions = design["conditions"]
    current = size["bias"]["tail_low"] / 2
    deck = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        process=process, temp=temp, vdrain=conditions["vdd"] - 1.0, vcmi=conditions["vcmi"],
        current=current, width=f"{size['inpair']['width']:g}", length=f"{size['inpair']['length']:g}",
        fingers=int(size["inpair"]["fingers"]) * int(size["inpair"]["units"]),
    )
    values = spice.figures(spice.run(deck, folder, "pair_op"))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise spice.SpiceError(f"the .op run in {folder} printed no {', '.join(missing)}")
    values["gm_id"] = values["gm"] / values["id"]
    values["vgs"] = conditions["vcmi"] - values["vsb"]
    values["gm_gds"] = values["gm"] / values["gds"]
    values["r_switch"] = design["first_stage"]["r_switch"]
    values["gm_r_min"] = design["first_stage"]["gm_r_min"]

    # Look the same bias up in the tables
    table = lookup.find(f"{process}_{temp}", "sg13_hv_nmos")
    expected = table.bias(current, size["inpair"]["width"], size["inpair"]["length"],
                          conditions["vdd"] - 1.0 - values["vsb"], values["vsb"])
    values["gm_table"], values["gds_table"] = expected["gm"], expected["gds"]
    return values


def check(values):
    """Return the failures of the pair's operating point."""
    failures = []
    if not values["vgs"] < values["vth"]:
        failures.append(f"VGS = {values['vgs']:.4f} V is not below vth = {values['vth']:.4f} V, "
                        f"so M1 is not in subthreshold")
    gm_r = values["gm"] * values["r_switch"]
    if gm_r < values["gm_r_min"]:
        failures.append(f"gm1 R = {gm_r:.3f} is under {values['gm_r_min']:g}")
    if abs(values["gm_difference"] / values["gm"] - 1) > DIFFERENCE_TOLERANCE:
        failures.append(f"gm = {values['gm'] * 1e3:.4f} mS disagrees with the finite difference "
                        f"{values['gm_difference'] * 1e3:.4f} mS by more than {DIFFERENCE_TOLERANCE:.0%}")
    for name in ("gm", "gds"):
        error = values[f"{name}_table"] / values[name] - 1
        if abs(error) > TABLE_TOLERANCE:
            failures.append(f"{name} from the tables is {100 * error:+.2f} % off the .op, more than {TABLE_TOLERANCE:.0%}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Single-point .op of the input-pair device")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--folder", default="build/op/inpair")
    arguments = parser.parse_args(argv)
    print(f"inpair op: ngspice .op of M1 at tt, 27 C, end-of-phase bias, from {arguments.sizing}")
    values = operating_point(arguments.design, arguments.sizing, arguments.folder)
    for name, unit, scale in [("id", "uA", 1e6), ("gm", "mS", 1e3), ("gm_table", "mS", 1e3),
                              ("gm_difference", "mS", 1e3), ("gds", "uS", 1e6), ("gds_table", "uS", 1e6),
                              ("gm_id", "S/A", 1), ("gm_gds", "", 1), ("vsb", "V", 1), ("vgs", "V", 1), ("vth", "V", 1),
                              ("cgg", "fF", 1e15)]:
        print(f"  {name:14s} {values[name] * scale:9.4g} {unit}")
    failures = check(values)
    for failure in failures:
        print(f"inpair op: FAIL {failure}")
    if not failures:
        print("inpair op: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
