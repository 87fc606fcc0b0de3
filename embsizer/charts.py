# gm/ID design charts

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from . import lookup
from .lookup import TableError

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
POINT = "tt_27"
OUTPUT = "doc/charts"

# Bias of every chart
VDS = 1.65  # V, target; the nearest grid value is used
VDS_SPREAD = 0.3  # V, farthest that grid value may lie from the target
VSB_SLACK = 1e-9  # V

# 640 x 480 px
SIZE = (8.0, 6.0)
DPI = 80

# Chart name, x and y keys, labels and log axes. The fT charts show five decades
# below their greatest fT, because the deep weak-inversion tail runs down to kHz
# and would squeeze the useful part of the chart into its top third.
CHARTS = [
    {"name": "gmid_idw", "x": "id_w", "y": "gm_id", "title": "gm/ID against ID/W",
     "xlabel": "ID/W (A/um)", "ylabel": "gm/ID (S/A)", "xlog": True, "ylog": False},
    {"name": "gmgds_gmid", "x": "gm_id", "y": "gm_gds", "title": "intrinsic gain gm/gds against gm/ID",
     "xlabel": "gm/ID (S/A)", "ylabel": "gm/gds", "xlog": False, "ylog": True},
    {"name": "ft_gmid", "x": "gm_id", "y": "ft", "title": "fT = gm/(2 pi Cgg) against gm/ID",
     "xlabel": "gm/ID (S/A)", "ylabel": "fT (GHz)", "xlog": False, "ylog": True, "decades": 5},
]


class ChartError(ValueError):
    pass


def bias(table):
    """Return the indices of vsb = 0 and of the vds grid value nearest the target."""
    vsb = table.axes["vsb"]
    zero = int(np.argmin(np.abs(vsb)))
    if abs(vsb[zero]) > VSB_SLACK:
        raise ChartError(f"table {table.path}: the vsb axis has no point at 0 V "
                         f"(nearest is {vsb[zero]:g} V)")

    vds = table.axes["vds"]
    nearest = int(np.argmin(np.abs(vds - VDS)))
    if abs(vds[nearest] - VDS) > VDS_SPREAD:
        raise ChartError(f"table {table.path}: the vds axis has no point within {VDS_SPREAD:g} V of {VDS:g} V "
                         f"(nearest is {vds[nearest]:g} V)")
    return zero, nearest


def curves(table):
    """Return the bias and, per length, the arrays the charts plot (ID/W in A/um, fT in GHz)."""
    zero, nearest = bias(table)
    quantities = table.quantities
    result = []
    for row, length in enumerate(table.axes["length"]):
        ids, gm, gds, cgg = (quantities[name][row, zero, nearest] for name in ("ids", "gm", "gds", "cgg"))
        where = f"L = {length:g} um, vds = {table.axes['vds'][nearest]:g} V, vsb = 0 V"

        # Keep the vgs points that carry current
        conducting = ids > 0
        if np.count_nonzero(conducting) < 2:
            raise ChartError(f"table {table.path}: fewer than two vgs points carry current at {where}")

        # Refuse a point the log axes or the ratios would drop without a trace
        for name, values in (("gm", gm), ("gds", gds), ("cgg", cgg)):
            bad = int(np.count_nonzero(~(values[conducting] > 0)))
            if bad:
                raise ChartError(f"table {table.path}: {name} is not positive at {bad} conducting "
                                 f"vgs points at {where}")

        ids, gm, gds, cgg = (values[conducting] for values in (ids, gm, gds, cgg))
        result.append({
            "length": float(length),
            "vgs": table.axes["vgs"][conducting],
            "id_w": ids / table.width,
            "gm_id": gm / ids,
            "gm_gds": gm / gds,
            "ft": gm / (2 * math.pi * cgg) * 1e-9,
        })
    return {"vds": float(table.axes["vds"][nearest]), "vsb": 0.0, "curves": result}


def provenance(table):
    """Return the simulator version and the first model-file hash of the kit."""
    simulator = re.search(r"ngspice-\S+", table.ngspice_version)
    if not simulator:
        raise ChartError(f"table {table.path}: ngspice_version {table.ngspice_version!r} "
                         f"names no ngspice release")
    kit = re.match(r"(\S+ \S+ sha256:[0-9a-f]{8,})", table.kit_version)
    if not kit:
        raise ChartError(f"table {table.path}: kit_version {table.kit_version!r} holds no model-file hash")
    return simulator.group(0), kit.group(1)


def draw(table, data, chart):
    """Draw one chart of one table and return the figure."""
    simulator, kit = provenance(table)
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_axes((0.1, 0.19, 0.86, 0.73))

    # Draw one curve per length, short to long
    colours = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(data["curves"])))
    for curve, colour in zip(data["curves"], colours):
        axes.plot(curve[chart["x"]], curve[chart["y"]], color=colour, linewidth=1.2,
                  label=f"{curve['length']:g} um")
    if chart["xlog"]:
        axes.set_xscale("log")
    if chart["ylog"]:
        axes.set_yscale("log")
    if "decades" in chart:
        greatest = max(float(np.max(curve[chart["y"]])) for curve in data["curves"])
        axes.set_ylim(bottom=greatest * 10.0 ** -chart["decades"])

    # Label the axes, the bias and the run
    axes.set_xlabel(chart["xlabel"])
    axes.set_ylabel(chart["ylabel"])
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axes.legend(title="L", fontsize=8, title_fontsize=8, ncol=2, loc="best")
    axes.set_title(f"{table.device} at {table.point}: {chart['title']}\n"
                   f"vds = {data['vds']:g} V (grid value nearest {VDS:g} V), vsb = 0 V", fontsize=10)
    figure.text(0.01, 0.015,
                f"Table {table.point} (process {table.process}, {table.temp:g} °C, W = {table.width:g} um). "
                f"Made by `embsizer charts` from tables built by `embsizer tables`\n"
                f"with {simulator}, kit {kit}.",
                fontsize=7, color="0.3")
    return figure


def write(table, folder):
    """Write every chart of one table as PNG and return the paths."""
    data = curves(table)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for chart in CHARTS:
        path = folder / f"{table.device}_{chart['name']}.png"
        canvas = draw(table, data, chart).canvas
        canvas.draw()

        # Store a 256-colour palette, a third of the size of matplotlib's own RGBA file
        image = Image.fromarray(np.asarray(canvas.buffer_rgba())).convert("RGB")
        image.quantize(colors=256).save(path, optimize=True)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer charts",
                                     description="Draw the gm/ID design charts of one table point.")
    parser.add_argument("--point", default=POINT, help="table point, such as tt_27")
    parser.add_argument("--folder", default=lookup.FOLDER, help="table folder")
    parser.add_argument("--output", default=OUTPUT, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Load both tables before drawing, so that a bad table leaves no partial set
    try:
        tables = [lookup.find(arguments.point, device, arguments.folder) for device in DEVICES]
        for table in tables:
            provenance(table)
            curves(table)
    except (TableError, ChartError) as error:
        print(f"embsizer charts: error: {error}", file=sys.stderr)
        return 1

    for table in tables:
        print(f"embsizer charts: {table.device} at {table.point}")
        try:
            paths = write(table, arguments.output)
        except OSError as error:
            print(f"embsizer charts: error: cannot write to {arguments.output}: {error}", file=sys.stderr)
            return 1
        for path in paths:
            print(f"embsizer charts: wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
