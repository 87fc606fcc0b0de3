# Design file reader

import math
import tomllib
from pathlib import Path


class DesignError(ValueError):
    pass


# Fields every design file must hold, with their unit
FIELDS = {
    "conditions": {
        "vdd": "V", "clock_period": "s", "amplify_time": "s", "c1": "F",
        "c2": "F", "cload": "F", "vcmo": "V", "vcmi": "V", "vcm_input": "V", "common_mode_tolerance": "V",
    },
    "first_stage": {
        "tail_low": "A", "tail_high": "A", "r_switch": "Ohm", "gm_r_min": "", "pair_length": "m",
        "pair_units": "", "pair_fingers": "", "pair_dummies": "", "load_length": "m", "load_fingers": "",
        "load_ic_max": "", "summing_node_limit": "F", "summing_node_wiring": "F",
    },
    "modulator": {
        "order": "", "bits": "", "full_scale": "V", "osr": "", "samples": "", "seed": "", "dead_zone": "V",
        "swing_low": "V", "swing_high": "V", "settle_step": "V", "sqnr_margin": "dB",
    },
}
COUNTS = {"pair_units", "pair_fingers", "pair_dummies", "load_fingers", "order", "bits", "samples", "seed"}


def read_toml(path, kind, error=DesignError):
    """Read a TOML file, or raise error naming it when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{kind} {path} is not valid TOML: {problem}") from problem


def read_fields(path, kind, fields, counts=(), may_be_zero=(), error=DesignError):
    """Read a TOML file whose fields must all be present, numeric and positive."""
    path = Path(path)
    data = read_toml(path, kind, error)

    for section, names in fields.items():
        if not isinstance(data.get(section), dict):
            raise error(f"{path}: section [{section}] is missing, so field {section}.{next(iter(names))} is missing")
        for field in names:
            name = f"{section}.{field}"
            if field not in data[section]:
                raise error(f"{path}: field {name} is missing")
            value = data[section][field]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise error(f"{path}: field {name} must be a number, not {value!r}")
            if value <= 0 and not (field in may_be_zero and value == 0):
                raise error(f"{path}: field {name} must be positive, not {value!r}")
            if field in counts and value != int(value):
                raise error(f"{path}: field {name} must be a whole number, not {value!r}")
    return data


def load(path):
    """Read a design file and check that every field is present and numeric."""
    return read_fields(path, "design file", FIELDS, COUNTS, ("pair_dummies", "summing_node_wiring", "seed"))
