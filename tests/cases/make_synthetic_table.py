#!/usr/bin/env python3
# Synthetic gm/ID table

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.special import expit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Model parameters (um, V, A, F)
SLOPE = 1.3
BETA = 300e-6
VT0 = 0.7
SIGMA = 0.15
LAMBDA_UM = 0.04
FLOOR = 1e-15
COX = 5e-15
OVERLAP = 0.3e-15
JUNCTION = 0.8e-15
KF = 1e-24

# Coarse grid
LENGTHS = np.array([0.45, 0.9, 2.0, 5.0])
VSB = np.array([0.0, 0.6, 1.2])
VDS = np.linspace(0.0, 3.3, 12)
VGS = np.linspace(0.0, 3.3, 60)
NOISE_VGS = np.linspace(0.0, 3.3, 34)
NOISE_VDS = 1.65
NOISE_VSB = 0.0


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def model(length, vgs, vds, vsb, width=10.0, temp=27.0):
    """Return the analytic EKV-like quantities; arguments broadcast against each other."""
    length, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (length, vgs, vds, vsb)))
    thermal = thermal_voltage(temp)
    specific = 2 * SLOPE * BETA * thermal**2 * width / length
    threshold = VT0 + SIGMA * vsb
    pinch = (vgs - threshold) / SLOPE
    channel = 1 + LAMBDA_UM / length * vds

    # Form the forward and reverse currents and their slopes
    def current(voltage):
        return np.logaddexp(0, voltage / (2 * thermal)) ** 2

    def slope(voltage):
        return np.logaddexp(0, voltage / (2 * thermal)) * expit(voltage / (2 * thermal)) / thermal

    forward, reverse = current(pinch), current(pinch - vds)
    ids = specific * (forward - reverse) * channel + FLOOR
    gm = specific * (slope(pinch) - slope(pinch - vds)) / SLOPE * channel
    gds = specific * (slope(pinch - vds) * channel + (forward - reverse) * LAMBDA_UM / length)

    # Add the capacitances
    inversion = expit((vgs - threshold) / 0.1)
    cgs = width * (COX * length * 2 / 3 * inversion + OVERLAP)
    cgd = width * OVERLAP * np.ones_like(vgs)
    cgb = width * COX * length * 0.3 * (1 - inversion)
    cdd = width * (OVERLAP + JUNCTION / np.sqrt(1 + vds / 0.7))
    return {
        "ids": ids, "gm": gm, "gds": gds, "gmb": SIGMA * gm, "cgg": cgs + cgd + cgb,
        "cgs": cgs, "cgd": cgd, "cdd": cdd, "cdg": width * (COX * length * 0.4 * inversion + OVERLAP),
        "vth": threshold, "forward": forward,
    }


def noise_model(length, vgs, width=10.0, temp=27.0):
    """Return gamma, sid_1k, gm and ids at the noise bias."""
    values = model(length, vgs, NOISE_VDS, NOISE_VSB, width, temp)
    level = values["forward"]
    gamma = SLOPE * (0.5 + level / (6 * (1 + level)))
    sid = KF * values["gm"] ** 2 / (COX * width * length * 1e3)
    return {"gamma": gamma, "sid_1k": sid, "noise_gm": values["gm"], "noise_id": values["ids"]}


def arrays(point="tt_27", device="sg13_hv_nmos", width=10.0, temp=27.0):
    """Return every key of a table file, made from the model on the coarse grid."""
    grid = np.meshgrid(LENGTHS, VSB, VDS, VGS, indexing="ij")
    values = model(grid[0], grid[3], grid[2], grid[1], width, temp)
    noise_grid = np.meshgrid(LENGTHS, NOISE_VGS, indexing="ij")
    noise = noise_model(noise_grid[0], noise_grid[1], width, temp)
    result = {
        "device": np.array(device), "point": np.array(point), "process": np.array(point.split("_")[0]),
        "kit_version": np.array("synthetic"), "ngspice_version": np.array("synthetic"),
        "temp": np.array(float(temp)), "width": np.array(float(width)),
        "length": LENGTHS.copy(), "vsb": VSB.copy(), "vds": VDS.copy(), "vgs": VGS.copy(),
        "noise_vds": np.array(NOISE_VDS), "noise_vsb": np.array(NOISE_VSB),
        "noise_length": LENGTHS.copy(), "noise_vgs": NOISE_VGS.copy(),
    }
    result.update({key: value for key, value in values.items() if key != "forward"})
    result.update(noise)
    return result


def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **content)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a synthetic gm/ID table from the analytic model.")
    parser.add_argument("output")
    parser.add_argument("--point", default="tt_27")
    parser.add_argument("--device", default="sg13_hv_nmos")
    arguments = parser.parse_args(argv)
    path = write(arguments.output, arrays(arguments.point, arguments.device))
    print(f"synthetic table: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
