# Tail prediction against the transient

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import lookup, spice, varsource
from . import sizing as sizing_file
from .tables import POINTS, workers

DECK = Path(__file__).resolve().parent.parent / "sim/varsource_tran.spice.j2"
NETLIST = "build/netlist/varsource.spice"
FOLDER = "build/check/tanh"
PERIODS = 4
STEP = 0.05e-9     # s
LIMIT = 0.05       # largest difference over the last period, as a share of the high current


class CheckError(RuntimeError):
    pass


def deck(point, design, size, level, netlist, output, periods=PERIODS):
    """Render the transient deck of the cell alone at one table point."""
    process, temp = POINTS[point]
    conditions = design["conditions"]
    period = conditions["clock_period"]
    closed = period - size["open_lead"] - size["close_delay"]
    edge = size["clock_edge"]
    return jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        process=process, temp=temp, passives=varsource.CORNERS.get(point, "typ"), netlist=Path(netlist).resolve(),
        vdd=conditions["vdd"], iref=size["iref"], level=f"{level:.6g}", periods=periods,
        close_start=f"{size['close_delay'] - edge / 2:.6g}", edge=f"{edge:g}", width=f"{closed - edge:.6g}",
        close_start_b=f"{size['close_delay'] - edge / 2 - size['phics_gap']:.6g}",
        width_b=f"{closed - edge + 2 * size['phics_gap']:.6g}",
        period=f"{period:g}", step=f"{STEP:g}", stop=f"{periods * period:g}", output=output,
    )


def read_waveform(path):
    """Read time and I13 from the transient's wrdata file; fail on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the transient wrote no waveform {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "i13"]:
        raise CheckError(f"{path} does not start with the columns time and i13")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}, line {number}: expected two finite numbers, found {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise CheckError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: the time column goes backwards")
    return data[:, 0], data[:, 1]


def difference(prediction, time, current, period, periods=PERIODS):
    """Return the largest difference between predicted and simulated I13 over the last full period, in A."""
    start, stop = (periods - 1) * period, periods * period
    if time[0] > start + 1e-15 or time[-1] < stop * (1 - 1e-9):
        raise CheckError(f"the transient covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                         f"not the last full period {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time >= start) & (time <= stop)
    predicted = np.interp(np.mod(time[inside] - start, period), prediction.time, prediction.current)
    return float(np.max(np.abs(predicted - current[inside])))


def simulate(point, design, size, level, folder, netlist=NETLIST):
    """Run the transient at one point and return its time and I13."""
    folder = Path(folder) / point
    output = "tail.txt"
    if not Path(netlist).is_file():
        raise CheckError(f"the netlist {netlist} does not exist; run `embsizer netlist varsource`")
    spice.run(deck(point, design, size, level, netlist, output), folder, "varsource_tran")
    return read_waveform(folder / output)


def judge(point, prediction, time, current, period):
    """Return the figure of one point and its failure, if any."""
    share = difference(prediction, time, current, period) / prediction.high
    failure = None
    if not share <= LIMIT:
        failure = (f"at {point} the predicted I13 differs from the transient by {100 * share:.2f} % of the high "
                   f"current, more than {100 * LIMIT:g} %")
    return share, failure


def run(design_path, sizing_path, points, folder=FOLDER, tables="build/lut", netlist=NETLIST):
    """Predict and simulate I13 at each point; return {point: (share, failure, prediction)}."""
    design = varsource.load_design(design_path)
    size = sizing_file.load_sizing(sizing_path)
    levels = sizing_file.sized_tail_levels(size, design, tables)
    period = design["conditions"]["clock_period"]

    predictions = varsource.predict_points(points, design, size["varsource"], levels, tables)

    def one(prediction):
        time, current = simulate(prediction.point, design, size["varsource"], levels[prediction.point], folder,
                                 netlist)
        share, failure = judge(prediction.point, prediction, time, current, period)
        return prediction.point, (share, failure, prediction)

    with ThreadPoolExecutor(max_workers=min(workers(), len(points))) as pool:
        return dict(pool.map(one, predictions))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer check tanh",
                                     description="Hold the predicted tail current against a transient of varsource.")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--points", nargs="+", default=list(varsource.CORNERS), choices=list(POINTS))
    arguments = parser.parse_args(argv)
    print(f"tanh: predicted I13 against a {PERIODS}-period transient of {arguments.netlist} at "
          f"{', '.join(arguments.points)}")
    try:
        results = run(arguments.design, arguments.sizing, arguments.points, arguments.folder, netlist=arguments.netlist)
    except (CheckError, spice.SpiceError, varsource.SourceError, lookup.TableError, sizing_file.SizingError,
            ValueError) as error:
        print(f"tanh: FAIL {error}")
        return 1
    failures = []
    for point, (share, failure, prediction) in results.items():
        print(f"tanh: {point} ({prediction.passives} passives): largest difference {100 * share:.2f} % of "
              f"{prediction.high * 1e6:.1f} uA over the last period")
        if failure:
            failures.append(failure)
    for failure in failures:
        print(f"tanh: FAIL {failure}")
    if not failures:
        print("tanh: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
