# gm/ID table builder

import argparse
import hashlib
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np

from . import spice
from .layout.kit import kit_root

DECK = Path(__file__).resolve().parent.parent / "sim/tables.spice.j2"
OPERATING_POINT = Path(__file__).resolve().parent.parent / "sim/device_op.spice.j2"
BOLTZMANN = 1.380649e-23

# Table points: process and temperature
POINTS = {
    "tt_27": ("tt", 27),
    "ss_85": ("ss", 85),
    "ss_m40": ("ss", -40),
    "ff_m40": ("ff", -40),
    "ff_85": ("ff", 85),
    "sf_27": ("sf", 27),
    "fs_27": ("fs", 27),
}

# Devices from the shortest length each model allows to 10 um
DEVICES = [
    {"name": "sg13_hv_nmos", "tag": "n",
     "lengths": [0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 2.0, 3.0, 5.0, 10.0],
     "noise_lengths": [0.45, 0.6, 1.0, 2.0, 5.0, 10.0]},
    {"name": "sg13_hv_pmos", "tag": "p",
     "lengths": [0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 2.0, 3.0, 5.0, 10.0],
     "noise_lengths": [0.4, 0.6, 1.0, 2.0, 5.0, 10.0]},
]
QUANTITIES = ["ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "vth"]

# PSP reports intrinsic capacitances; overlap and junction parts are read apart
SAVED = QUANTITIES + ["cgsol", "cgdol", "cjd", "sid"]
# Reference device of four 10 um fingers, because PSP's gate capacitance per
# finger falls by about 10 % from one finger to many
WIDTH = 40.0   # um
FINGERS = 4

# Sweep grid in magnitudes: start, stop, step
VGS = (0.1, 3.3, 0.025)
VDS = (0.05, 3.3, 0.25)
VSB = [0.0, 0.15, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.6]
# Noise points lie on the sweep grid, so gm and ID come from the sweep
NOISE_VDS = 1.8
NOISE_VGS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0]


class TableBuildError(RuntimeError):
    pass


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def deck(point):
    process, temp = POINTS[point]
    template = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined)
    return template.render(
        point=point, process=process, temp=temp, devices=DEVICES, quantities=SAVED,
        width=f"{WIDTH:g}", fingers=FINGERS, vgs=VGS, vds=VDS, vsbs=VSB, noise_vds=NOISE_VDS, noise_vgs=NOISE_VGS,
    )


def versions(kit="ihp-sg13g2"):
    """Return the ngspice version line and a fingerprint of the kit's MOS models."""
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line]
    models = kit_root(kit) / "libs.tech/ngspice/models"
    digests = []
    for name in ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib"):
        path = models / name
        if not path.is_file():
            raise TableBuildError(f"the kit's model file {path} is missing")
        digests.append(f"{name} sha256:{hashlib.sha256(path.read_bytes()).hexdigest()[:16]}")
    return (lines[0] if lines else "ngspice, version unknown"), f"{kit} " + ", ".join(digests)


def read_sweep(path, vgs, vds):
    """Read a nested DC sweep; return a function that gives one device's quantity as (vds, vgs)."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:  # spicelib raises several kinds on a damaged file
        raise TableBuildError(f"cannot read {path}: {error}") from error
    names = set(raw.get_trace_names())

    def quantity(device, index, name):
        base = f"@n.x{device['tag']}{index}.n{device['name']}[{name}]"
        for trace in (base, f"i({base})", f"v({base})"):
            if trace in names:
                wave = np.asarray(raw.get_trace(trace).get_wave(), dtype=float)
                break
        else:
            raise TableBuildError(f"{path} holds no {base}")
        if wave.size != vgs.size * vds.size:
            raise TableBuildError(f"{path}: {base} has {wave.size} points, expected {vgs.size * vds.size}")
        return wave.reshape(vds.size, vgs.size)

    return quantity


def thermal_density(path):
    """Return the drain noise density at 1 kHz and its white part from one spectrum file.

    The spectrum is fitted as A/f^a + B + C f^2 with A, B and C not negative,
    weighted by the density, for a from 0.7 to 1.4. B is the white part. The
    f^2 term takes the bulk and gate resistances of the model, which couple into
    the drain above about 10 MHz.
    """
    from scipy.optimize import nnls

    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableBuildError(f"cannot read the noise spectrum {path}: {error}") from error
    if table.shape[0] < 5 or table.shape[1] < 2 or table[0, 0] != 1e3:
        raise TableBuildError(f"the noise spectrum {path} does not run from 1 kHz over five points or more")
    frequency, density = table[:, 0], table[:, 1] ** 2
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise TableBuildError(f"the noise spectrum {path} holds a density that is not positive")

    # Fit for each flicker slope and keep the best
    best = None
    for slope in np.arange(0.7, 1.401, 0.05):
        terms = np.stack([frequency ** -slope, np.ones_like(frequency), frequency ** 2], axis=1)
        weights, residual = nnls(terms / density[:, None], np.ones_like(frequency))
        if best is None or residual < best[0]:
            best = (residual, weights)
    white = best[1][1]
    if white <= 0:
        raise TableBuildError(f"the noise spectrum {path} shows no white part")
    return density[0], float(white)


def read_noise(folder, device):
    """Read one device's spectra into (length, vgs) arrays at 1 kHz and at the thermal floor."""
    shape = (len(device["noise_lengths"]), len(NOISE_VGS))
    low, floor = np.empty(shape), np.empty(shape)
    for row in range(shape[0]):
        for column in range(shape[1]):
            index = device["lengths"].index(device["noise_lengths"][row])
            path = Path(folder) / f"noise_{device['tag']}_{index}_{column}.dat"
            if not path.is_file():
                raise TableBuildError(f"ngspice wrote no noise spectrum {path}")
            low[row, column], floor[row, column] = thermal_density(path)
    return low, floor


def build_point(point, folder="build/lut", kit="ihp-sg13g2"):
    """Run one table point and write one table per device; return the files."""
    if point not in POINTS:
        raise TableBuildError(f"unknown table point {point}; known points: {', '.join(POINTS)}")
    process, temp = POINTS[point]
    run_folder = Path(folder) / point / "run"
    spice.run(deck(point), run_folder, "tables", kit=kit)
    ngspice_version, kit_version = versions(kit)
    vgs, vds = axis(*VGS), axis(*VDS)
    kelvin = temp + 273.15

    # Read each sweep once for both devices
    data = {device["name"]: {quantity: np.empty((len(device["lengths"]), len(VSB), vds.size, vgs.size))
                             for quantity in QUANTITIES + ["sid"]} for device in DEVICES}
    for bias, _ in enumerate(VSB):
        raw = run_folder / f"dc{bias}.raw"
        if not raw.is_file():
            raise TableBuildError(f"ngspice wrote no {raw}; see {run_folder / 'tables.log'}")
        sweep = read_sweep(raw, vgs, vds)
        for device in DEVICES:
            for index, _ in enumerate(device["lengths"]):
                values = {name: sweep(device, index, name) for name in SAVED}

                # Add overlap and junction capacitance to the intrinsic values, which PSP
                # gives as positive parts of cgg (cgg = cgs + cgd + cgb)
                total = data[device["name"]]
                for quantity in ("ids", "gm", "gds", "gmb", "vth", "sid"):
                    total[quantity][index, bias] = values[quantity]
                total["cgg"][index, bias] = values["cgg"] + values["cgsol"] + values["cgdol"]
                total["cgs"][index, bias] = values["cgs"] + values["cgsol"]
                total["cgd"][index, bias] = values["cgd"] + values["cgdol"]
                total["cdd"][index, bias] = values["cdd"] + values["cgdol"] + values["cjd"]
                total["cdg"][index, bias] = values["cdg"] + values["cgdol"]

    written = []
    for device in DEVICES:
        lengths = device["lengths"]
        sign = 1.0 if device["tag"] == "n" else -1.0
        data_device = data[device["name"]]

        # Turn the PMOS threshold into a magnitude; PSP gives its current as a magnitude already
        data_device["vth"] *= sign
        if np.any(data_device["ids"] <= 0):
            raise TableBuildError(f"{device['name']} at {point}: drain current is not positive everywhere")

        # Take gm and ID of the noise points from the sweep at VSB = 0
        sid_low, sid_floor = read_noise(run_folder, device)
        columns = [int(np.argmin(np.abs(vgs - value))) for value in NOISE_VGS]
        row = int(np.argmin(np.abs(vds - NOISE_VDS)))
        rows = [lengths.index(length) for length in device["noise_lengths"]]
        gm_noise = data_device["gm"][rows, 0, row][:, columns]
        id_noise = data_device["ids"][rows, 0, row][:, columns]
        gamma = sid_floor / (4 * BOLTZMANN * kelvin * gm_noise)

        # Keep the model's own white channel noise as a second opinion on gamma
        white = data_device.pop("sid")
        gamma_model = white[rows, 0, row][:, columns] / (4 * BOLTZMANN * kelvin * gm_noise)

        path = Path(folder) / point / f"{device['name']}.npz"
        np.savez(
            path, device=device["name"], point=point, process=process, temp=float(temp), width=WIDTH,
            kit_version=kit_version, ngspice_version=ngspice_version,
            length=np.array(lengths), vsb=np.array(VSB), vds=vds, vgs=vgs,
            noise_length=np.array(device["noise_lengths"]), noise_vgs=np.array(NOISE_VGS),
            noise_vds=NOISE_VDS, noise_vsb=0.0, gamma=gamma, sid_1k=sid_low,
            noise_gm=gm_noise, noise_id=id_noise, gamma_model=gamma_model, **data_device,
        )
        written.append(path)
    return written


def operating_point(point, device, length, width, vgs, vds, vsb, folder, fingers=None, kit="ihp-sg13g2"):
    """Simulate one device at one bias: ids, gm, gds and the gate capacitance from .ac.

    The device is drawn with fingers near the table's own width unless told otherwise.
    """
    fingers = fingers or max(1, round(width / (WIDTH / FINGERS)))
    if point not in POINTS:
        raise TableBuildError(f"unknown table point {point}; known points: {', '.join(POINTS)}")
    process, temp = POINTS[point]
    template = jinja2.Template(OPERATING_POINT.read_text(), undefined=jinja2.StrictUndefined)
    text = template.render(point=point, process=process, temp=temp, device=device, length=f"{length:g}",
                           width=f"{width:g}", fingers=fingers, vgs=vgs, vds=vds, vsb=vsb)
    values = spice.figures(spice.run(text, folder, "device_op", kit=kit))
    missing = [name for name in ("ids", "gm", "gds", "cgg_ac") if name not in values]
    if missing:
        raise TableBuildError(f"the .op run in {folder} printed no {', '.join(missing)}")
    values["ids"] = abs(values["ids"])
    return values


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(points=None, folder="build/lut", jobs=None):
    """Build the tables of every point through one worker pool."""
    points = list(points or POINTS)
    unknown = [point for point in points if point not in POINTS]
    if unknown:
        raise TableBuildError(f"unknown table points {', '.join(unknown)}; known points: {', '.join(POINTS)}")
    jobs = jobs or workers()
    print(f"tables: {len(points)} points on {jobs} workers into {folder}", flush=True)
    start = time.monotonic()
    written, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_point, point, folder): point for point in points}
        for future in as_completed(futures):
            point = futures[future]
            try:
                files = future.result()
            except (spice.SpiceError, TableBuildError) as error:
                failures.append(f"{point}: {error}")
                print(f"tables: {point} FAILED: {error}", flush=True)
                continue
            written += files
            print(f"tables: {point} done at {time.monotonic() - start:.1f} s", flush=True)
    if failures:
        raise TableBuildError("; ".join(failures))
    print(f"tables: {len(written)} tables in {time.monotonic() - start:.1f} s", flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer tables", description="Build the gm/ID tables from ngspice sweeps.")
    parser.add_argument("points", nargs="*", help=f"table points (default all: {', '.join(POINTS)})")
    parser.add_argument("--folder", default="build/lut")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.points, arguments.folder, arguments.jobs)
    except (TableBuildError, spice.SpiceError) as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
