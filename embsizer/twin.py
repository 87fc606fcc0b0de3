# Static twin bench

import argparse
import math
import os
import sys
import time
from pathlib import Path

from . import bench, settle_check, spice

TWIN_FOLDER = "build/netlist/twin"
TWIN_CELLS = ("integrator", "dynamp", "inpair", "varsource")
RUNS = ("dynamic", "twin")
VALUES = {"dynamic": {}, "twin": {"static_tail": 1}}   # .params of the settle deck by run


class TwinError(RuntimeError):
    pass


def _variable(environ, name):
    if not environ.get(name):
        raise TwinError(f"{name} is not set; run this module as a signoff bench command")
    return environ[name]


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise TwinError(f"{what} {path} does not exist")
    return path


def subcircuits(paths):
    """Return the subcircuits that the files define, by name, and fail on a name defined twice."""
    found = {}
    for path in paths:
        for line in Path(path).read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt":
                continue
            name = words[1].lower()
            if name in found:
                raise TwinError(f"the subcircuit {name} is defined in {found[name]} and again in {path}, "
                                "which would put both in one deck")
            found[name] = path
    return found


def render(environ, deck=settle_check.DECK, twin_folder=TWIN_FOLDER):
    """Return the settle decks of both runs: the cells that signoff hands over, and the twin's own with the tail static."""
    header = _existing(_variable(environ, "SIGNOFF_HEADER"), "the header $SIGNOFF_HEADER")
    netlist = _existing(_variable(environ, "SIGNOFF_NETLIST"), "the netlist $SIGNOFF_NETLIST")
    twin = [_existing(Path(twin_folder) / f"{cell}.spice", "the twin's netlist") for cell in TWIN_CELLS]
    text = _existing(deck, "the settle deck").read_text()
    includes = {"dynamic": [netlist], "twin": twin}

    # Keep each deck to one copy of every subcircuit, because the twin's cells carry the integrator's names
    for run, files in includes.items():
        defined = subcircuits([header, *files])
        if settle_check.CELL not in defined:
            raise TwinError(f"the {run} run's netlists {', '.join(map(str, files))} define no {settle_check.CELL}")

    corner = environ.get("SIGNOFF_CORNER", "")
    return {run: settle_check.assemble(text, VALUES[run], f"* {run} run of the twin bench at {corner}\n"
                                                          f".include {header.resolve()}\n", includes[run])
            for run in RUNS}


def simulate(run, deck, folder):
    """Run one deck in its own sub-folder and return the settle bench's figures of it."""
    folder = Path(folder) / run

    # Remove the last run's output so that a run that writes none cannot pass on it
    for name in (bench.WAVEFORMS, f"{settle_check.LOG}.log"):
        (folder / name).unlink(missing_ok=True)
    spice.run(deck, folder, settle_check.LOG)
    figures = settle_check.measure(folder)

    # Reject a run whose refresh has not reached its periodic level, as the settle bench does
    failures = settle_check.judge(figures, {"cm_change_mv": settle_check.CHANGE_LIMIT})
    if failures:
        raise TwinError(f"the {run} run fails: {'; '.join(failures)}")
    return figures


def compare(dynamic, twin):
    """Return the printed figures of the two runs, taking the slower output of each and the twin's worse hold."""
    values = {
        "dynamic_supply_ua": dynamic.supply_ua,
        "twin_supply_ua": twin.supply_ua,
        "dynamic_settle_ns": settle_check.worst(dynamic, "settle_ns")[0],
        "twin_settle_ns": settle_check.worst(twin, "settle_ns")[0],
        "twin_hold_mv": settle_check.worst(twin, "hold_mv")[0],
    }
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise TwinError(f"{', '.join(bad)} is not a number")
    for name in ("dynamic_supply_ua", "twin_supply_ua"):
        if values[name] <= 0:
            raise TwinError(f"{name} = {values[name]:g}, but a supply current must be positive")
    values["saving_pct"] = 100 * (twin.supply_ua - dynamic.supply_ua) / twin.supply_ua
    return values


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.twin",
        description="Run the settle deck on the integrator and on its static twin, and print the supply saving.")
    parser.add_argument("--deck", default=settle_check.DECK)
    parser.add_argument("--twin", default=TWIN_FOLDER, help="the twin's netlists (default %(default)s)")
    options = parser.parse_args(argv)

    try:
        folder = Path(_variable(environ, "SIGNOFF_DIR"))
        decks = render(environ, options.deck, options.twin)
        results = {}
        for run in RUNS:
            print(f"twin: {run} run in {folder / run}", flush=True)
            started = time.monotonic()
            figures = results[run] = simulate(run, decks[run], folder)
            slower, side = settle_check.worst(figures, "settle_ns")
            print(f"twin: {run} run took {time.monotonic() - started:.1f} s, supply {figures.supply_ua:.2f} uA, "
                  f"settled in {slower:.2f} ns ({side})", flush=True)
        values = compare(results["dynamic"], results["twin"])
    except (TwinError, settle_check.CheckError, spice.SpiceError, OSError) as error:
        print(f"twin: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
