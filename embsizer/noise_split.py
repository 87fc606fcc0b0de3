# First-stage noise split check

import argparse
import sys
from pathlib import Path

import jinja2

from . import design as design_file
from . import equations, lookup, spice
from . import sizing as sizing_file

DECK = Path(__file__).resolve().parent.parent / "sim/first_stage_noise.spice.j2"
DEVICES = {"xm1": "nmos", "xm2": "nmos", "xm3": "pmos", "xm4": "pmos"}
FREQUENCY = 10e6  # Hz, above the flicker corner of every first-stage device
TOLERANCE = 0.25


class SplitError(RuntimeError):
    pass


def simulate(design_path, sizing_path, folder, process="tt", temp=27):
    """Run the first stage alone at the end-of-phase bias and read gm and each device's noise."""
    design = design_file.load(design_path)
    size = sizing_file.load_sizing(sizing_path)
    conditions = design["conditions"]
    text = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        process=process, temp=temp, vdd=conditions["vdd"], vcmi=conditions["vcmi"], tail=size["bias"]["tail_low"],
        pair_width=f"{size['inpair']['width']:g}", pair_length=f"{size['inpair']['length']:g}",
        pair_fingers=int(size["inpair"]["units"]) * int(size["inpair"]["fingers"]),
        load_width=f"{size['load']['width']:g}", load_length=f"{size['load']['length']:g}",
        load_fingers=int(size["load"]["fingers"]), frequency=FREQUENCY,
    )
    values = spice.figures(spice.run(text, folder, "first_stage_noise"))
    wanted = ["gm1", "gm3", "id1", "vtail", "vsg3", "vd1"]
    for device, model in DEVICES.items():
        wanted += [f"onoise_n.{device}.nsg13_hv_{model}", f"onoise_n.{device}.nsg13_hv_{model}_flicker"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SplitError(f"the .noise run in {folder} printed no {', '.join(missing)}")
    values["vdd"] = conditions["vdd"]
    values["pair_length"], values["load_length"] = size["inpair"]["length"], size["load"]["length"]
    return values


def white(values, device):
    """Return a device's white output noise power, its flicker part taken off."""
    name = f"onoise_n.{device}.nsg13_hv_{DEVICES[device]}"
    return values[name] ** 2 - values[f"{name}_flicker"] ** 2


def split(values, point="tt_27", folder="build/lut"):
    """Return the load-to-pair noise power ratio of the run and the one that equation (2) implies."""
    measured = (white(values, "xm3") + white(values, "xm4")) / (white(values, "xm1") + white(values, "xm2"))
    nmos, pmos = lookup.find(point, "sg13_hv_nmos", folder), lookup.find(point, "sg13_hv_pmos", folder)
    gm1, gm3, current = values["gm1"], values["gm3"], values["id1"]
    gamma1 = nmos.gamma(values["pair_length"], gm1 / current, vds=values["vd1"] - values["vtail"], vsb=values["vtail"])
    gamma3 = pmos.gamma(values["load_length"], gm3 / current, vds=values["vdd"] - values["vsg3"], vsb=0.0)

    # Take the load's share from equation (2), then weigh it by the two devices' own gamma
    share = float(equations.gamma_amp(gamma1, gm1, gm3)) / gamma1 - 1
    predicted = share * gamma3 / gamma1
    return {"measured": measured, "predicted": predicted, "gm_ratio": gm3 / gm1, "gamma1": gamma1, "gamma3": gamma3}


def check(result, tolerance=TOLERANCE):
    """Return the failures of the split comparison."""
    for name in ("measured", "predicted"):
        if not result[name] > 0:
            return [f"the {name} load-to-pair ratio is {result[name]!r}, not a positive number"]
    error = result["predicted"] / result["measured"] - 1
    if abs(error) > tolerance:
        return [f"equation (2) implies a load-to-pair noise ratio of {result['predicted']:.3f}, the .noise run "
                f"gives {result['measured']:.3f} ({100 * error:+.1f} %, limit {100 * tolerance:.0f} %)"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer noise-split",
                                     description="Compare the first stage's noise split with equation (2).")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--folder", default="build/noise_split")
    arguments = parser.parse_args(argv)
    print(f"noise split: first stage alone at tt, end-of-phase bias, .noise at {FREQUENCY / 1e6:g} MHz")
    try:
        result = split(simulate(arguments.design, arguments.sizing, arguments.folder))
    except (SplitError, spice.SpiceError, lookup.TableError, sizing_file.SizingError, design_file.DesignError) as error:
        print(f"noise split: FAIL {error}")
        return 1
    print(f"noise split: gm3/gm1 = {result['gm_ratio']:.3f}, gamma1 = {result['gamma1']:.3f}, gamma3 = {result['gamma3']:.3f}")
    print(f"noise split: load to pair, .noise {result['measured']:.3f}, equation (2) {result['predicted']:.3f}")
    failures = check(result)
    for failure in failures:
        print(f"noise split: FAIL {failure}")
    if not failures:
        print("noise split: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
