# Integrator switches and capacitor array

import math

from .amplifier import device_size
from .design import read_toml

SCALARS = ("series_resistance", "resistor_width", "unit_capacitance")
DEVICES = ("ST", "SN", "SP")


class IntegratorError(ValueError):
    pass


def _positive(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise IntegratorError(f"{path}: {name} must be a positive number, not {value!r}")
    return float(value)


def units(capacitance, unit, name):
    """Return the whole number of array units that make a capacitance."""
    count = capacitance / unit
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise IntegratorError(f"{name} of {capacitance * 1e12:g} pF is not a whole number of "
                              f"{unit * 1e12:g} pF units")
    return int(round(count))


def read_sections(data, path, c1=None, c2=None):
    """Check the integrator's sections of a design or sizing file and return them.

    A design file gives C1 and C2 from its conditions (c1 and c2 in F); a sizing
    file holds their unit counts.
    """
    scalars, devices = data.get("integrator"), data.get("integrator_devices")
    for name, section in (("integrator", scalars), ("integrator_devices", devices)):
        if not isinstance(section, dict):
            raise IntegratorError(f"{path}: section [{name}] is missing")
    result = {name: _positive(path, f"integrator.{name}", scalars.get(name)) for name in SCALARS}
    result["devices"] = {name: device_size(path, f"integrator_devices.{name}", devices.get(name), IntegratorError)
                         for name in DEVICES}
    if c1 is None:
        for name in ("c1_units", "c2_units"):
            value = scalars.get(name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise IntegratorError(f"{path}: integrator.{name} must be a whole number of at least 1, "
                                      f"not {value!r}")
            result[name] = value
    else:
        result["c1_units"] = units(c1, result["unit_capacitance"], "C1")
        result["c2_units"] = units(c2, result["unit_capacitance"], "C2")
    return result


def load(path, conditions):
    return read_sections(read_toml(path, "design file", IntegratorError), path, conditions["c1"], conditions["c2"])


def format_sections(integrator):
    """Return the sizing file's lines of the integrator's sections."""
    lines = ["[integrator]"]
    lines += [f"{name} = {integrator[name]:.6g}" for name in SCALARS]
    lines += [f"c1_units = {integrator['c1_units']}", f"c2_units = {integrator['c2_units']}"]
    lines += ["", "[integrator_devices]", "# width (um, all fingers), length (um), fingers"]
    lines += [f"{name} = [{width:g}, {length:g}, {fingers}]"
              for name, (width, length, fingers) in integrator["devices"].items()]
    return lines + [""]
