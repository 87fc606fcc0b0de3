# Start-up check of the output common-mode loop

import argparse
import multiprocessing
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, settle_check, spice
from .settle_check import CELL_NETLISTS, LIMITS, CheckError, header, override, read_corners

DECK = "sim/startup.spice"
OPENLOOP = "benches/openloop.spice"
INTEGRATOR = "build/netlist/integrator.spice"
FOLDER = "build/check/startup"
PENDING = "signoff/pending"
JOBS = 2
PERIODS = 20            # periods of each transient
LEVEL_LIMIT = 5e-3      # V, oc at the end of the transient against the servo's oc
BAND = 1e-3             # V, output common mode of a start against the reference run
SERVO_BAND = 1e-3       # V, output common mode of the openloop bench's low end against vcmo
LOG = "run"
WAVEFORMS = "startup.txt"
COLUMNS = ("time", "v(outp)", "v(outn)", "v(oc)")
TRANSIENTS = ("reference", "start_low", "start_high")
RUNS = ("openloop", *TRANSIENTS)
STARTS = ("start_low", "start_high")
ITEMS = ("oc_level", *STARTS)


@dataclass(frozen=True)
class Task:
    run: str
    corner: str
    deck: str
    folder: str
    kit: str


@dataclass
class Servo:
    oc: float               # V, with the tail low
    common_mode: float      # V, of the outputs the servo holds


@dataclass
class Transient:
    common_mode: list       # V, at the end of each amplifying phase
    oc: list                # V, at the same times
    lowest: float           # V, either output over the whole run
    highest: float


@dataclass
class Result:
    run: str
    corner: str
    figures: Servo | Transient | None
    failures: list = field(default_factory=list)   # reasons the run could not be judged


@dataclass
class Item:
    name: str               # kind:corner
    lines: list
    failures: list = field(default_factory=list)
    judged: bool = True


# Decks

def render(deck, corner, netlists, values=None, what="the start-up deck"):
    """Return one run's deck: title, corner lines, netlists, then the deck's own lines."""
    if not deck.strip():
        raise CheckError(f"{what} is empty")
    text = override(deck, values or {}, what)
    title, _, body = text.partition("\n")
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    return f"{title}\n* Corner {corner.name}, written by embsizer check startup\n{header(corner)}{includes}{body}"


def starts(corner):
    """Return the oc_start of each transient; a negative value starts oc at the refresh level."""
    return {"reference": -1, "start_low": 0.0, "start_high": corner.vdd}


# Figures of one run

def measure_openloop(folder):
    """Read the openloop bench's low end: oc and the output common mode that the servo holds."""
    try:
        log = bench.Log(Path(folder) / f"{LOG}.log")
        oc, vcmo = log.value("low_oc"), log.value("vcmo")
        common_mode = (log.value("low_outp") + log.value("low_outn")) / 2
    except bench.BenchError as error:
        raise CheckError(str(error)) from None
    if bench.beyond(common_mode - vcmo, SERVO_BAND):
        raise CheckError(f"the servo leaves the output common mode at {common_mode:.5f} V, "
                         f"{1e3 * (common_mode - vcmo):+.2f} mV from vcmo, beyond {1e3 * SERVO_BAND:g} mV, "
                         "so its oc is not the loop's level")
    return Servo(oc, common_mode)


def read_waveforms(path):
    """Read the start-up deck's waveforms as a dict of arrays, with time rising."""
    try:
        return bench.read_waveforms(path, COLUMNS, ("time", "outp", "outn", "oc"), "start-up")
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def amplify_ends(log, periods=PERIODS):
    """Return the end of each amplifying phase (s) from the times that the deck printed."""
    period, first, count = log.value("time_period"), log.value("time_amplify_end"), log.value("count_periods")
    if count != periods:
        raise CheckError(f"{log.path}: the run has {count:g} periods, not the check's {periods}")
    if not 0 < first < period:
        raise CheckError(f"{log.path}: the first amplifying phase ends at {first:g} s, outside the first period "
                         f"of {period:g} s")
    return first + period * np.arange(periods)


def measure_transient(folder, periods=PERIODS):
    """Read one transient's log and waveforms and return its figures; fail on anything that can't be judged."""
    folder = Path(folder)
    try:
        log = bench.Log(folder / f"{LOG}.log")
        ends = amplify_ends(log, periods)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None
    waves = read_waveforms(folder / WAVEFORMS)
    times = waves["time"]
    if times[-1] < ends[-1]:
        raise CheckError(f"the run stops at {times[-1]:g} s, before the end of amplifying phase {periods} at "
                         f"{ends[-1]:g} s")
    common_mode = (np.interp(ends, times, waves["outp"]) + np.interp(ends, times, waves["outn"])) / 2
    oc = np.interp(ends, times, waves["oc"])
    lowest = float(min(waves["outp"].min(), waves["outn"].min()))
    highest = float(max(waves["outp"].max(), waves["outn"].max()))
    return Transient([float(value) for value in common_mode], [float(value) for value in oc], lowest, highest)


# Judging

def outside_rails(figures, vdd):
    """Return why the outputs leave 0 V to vdd, or None when they stay inside."""
    reasons = []
    if figures.lowest < 0:
        reasons.append(f"down to {figures.lowest:.4f} V")
    if figures.highest > vdd:
        reasons.append(f"up to {figures.highest:.4f} V")
    if not reasons:
        return None
    return f"the outputs leave 0 V to {vdd:g} V, {' and '.join(reasons)}"


def first_within(start, reference, band=BAND):
    """Return the first period (from 1) from which the start stays within band of the reference, or None."""
    differences = np.asarray(start) - np.asarray(reference)
    outside = [index for index, difference in enumerate(differences) if bench.beyond(difference, band)]
    if not outside:
        return 1
    if outside[-1] == len(differences) - 1:
        return None
    return outside[-1] + 2


def judge_level(corner, servo, reference):
    """Judge the servo's oc against the transient's oc at the end of the last amplifying phase."""
    item = Item(f"oc_level:{corner.name}", [])
    if servo is None or reference is None:
        runs = (("openloop", servo), ("reference", reference))
        missing = " and ".join(run for run, figures in runs if figures is None)
        item.judged = False
        item.failures.append(f"not judged, the {missing} run failed")
        item.lines.append(f"startup: {item.name}: FAIL, {item.failures[0]}")
        return item
    level = reference.oc[-1]
    difference = level - servo.oc
    text = (f"startup: {item.name}: servo {servo.oc:.5f} V, transient {level:.5f} V at the end of period "
            f"{len(reference.oc)}, difference {1e3 * difference:+.3f} mV")
    if bench.beyond(difference, LEVEL_LIMIT):
        item.failures.append(f"difference beyond {1e3 * LEVEL_LIMIT:g} mV")
    rails = outside_rails(reference, corner.vdd)
    if rails:
        item.failures.append(f"in the reference run {rails}")
    if item.failures:
        item.lines.append(f"{text}: FAIL {'; '.join(item.failures)}")
    else:
        item.lines.append(f"{text}: pass (within {1e3 * LEVEL_LIMIT:g} mV)")
    return item


def judge_start(kind, corner, start, reference):
    """Judge one start against the reference run, period by period at the end of the amplifying phase."""
    item = Item(f"{kind}:{corner.name}", [])
    if start is None or reference is None:
        missing = " and ".join(run for run, figures in ((kind, start), ("reference", reference)) if figures is None)
        item.judged = False
        item.failures.append(f"not judged, the {missing} run failed")
        item.lines.append(f"startup: {item.name}: FAIL, {item.failures[0]}")
        return item
    if len(start.common_mode) != len(reference.common_mode):
        raise CheckError(f"{item.name} has {len(start.common_mode)} periods against the reference run's "
                         f"{len(reference.common_mode)}")
    first = first_within(start.common_mode, reference.common_mode)
    final = start.common_mode[-1] - reference.common_mode[-1]
    periods = len(start.common_mode)
    if first is None:
        item.failures.append(f"never within {1e3 * BAND:g} mV of the reference run")
        where = f"{1e3 * final:+.3f} mV off at period {periods}"
    else:
        where = f"within {1e3 * BAND:g} mV of the reference run from period {first}, {1e3 * final:+.3f} mV off " \
                f"at period {periods}"
    for figures, run in ((start, "this"), (reference, "the reference")):
        rails = outside_rails(figures, corner.vdd)
        if rails:
            item.failures.append(f"in {run} run {rails}")
    text = f"startup: {item.name}: {where}, outputs {start.lowest:.4f} to {start.highest:.4f} V"
    if item.failures:
        item.lines.append(f"{text}: FAIL {'; '.join(item.failures)}")
    else:
        item.lines.append(f"{text}: pass")
    return item


def table(corner, results):
    """Return the lines of the output common mode at the end of each amplifying phase, one column per run."""
    columns = [run for run in TRANSIENTS if isinstance(results.get(run), Transient)]
    if not columns:
        return []
    periods = len(results[columns[0]].common_mode)
    lines = [f"startup: output common mode (V) at the end of each amplifying phase at {corner}",
             "  period" + "".join(f"{run:>12}" for run in columns)]
    for index in range(periods):
        lines.append(f"  {index + 1:6d}" + "".join(f"{results[run].common_mode[index]:12.5f}" for run in columns))
    return lines


def judge(corner, results):
    """Return the report lines and the items of one corner from its runs' figures, keyed by run."""
    reference = results.get("reference")
    items = [judge_level(corner, results.get("openloop"), reference)]
    items += [judge_start(kind, corner, results.get(kind), reference) for kind in STARTS]
    return table(corner.name, results), items


# Runs

def plan(corners=None, deck=DECK, openloop=OPENLOOP, limits=LIMITS, folder=FOLDER, netlists=None,
         kit="ihp-sg13g2"):
    """Render every run before any is started, and return the tasks and the corners of the limits file.

    netlists maps "openloop" and "transient" to the netlists that those decks include.
    """
    known = read_corners(limits)
    wanted = list(corners) if corners else list(known)
    missing = [corner for corner in wanted if corner not in known]
    if missing:
        raise CheckError(f"unknown corners {', '.join(missing)}; the limits file has {', '.join(known)}")
    if netlists is None:
        netlists = {"openloop": list(CELL_NETLISTS), "transient": [INTEGRATOR, *CELL_NETLISTS]}
    absent = sorted({str(file) for files in netlists.values() for file in files if not Path(file).is_file()})
    if absent:
        raise CheckError(f"the netlists {', '.join(absent)} do not exist; run make netlist")
    texts = {}
    for name, path in (("start-up deck", deck), ("openloop bench", openloop)):
        if not Path(path).is_file():
            raise CheckError(f"the {name} {path} does not exist")
        texts[name] = Path(path).read_text()

    tasks = []
    for name in wanted:
        corner = known[name]
        text = render(texts["openloop bench"], corner, netlists["openloop"], what="the openloop bench")
        tasks.append(Task("openloop", name, text, str(Path(folder) / f"openloop_{name}"), kit))
        for run, start in starts(corner).items():
            text = render(texts["start-up deck"], corner, netlists["transient"],
                          {"periods": PERIODS, "oc_start": start})
            tasks.append(Task(run, name, text, str(Path(folder) / f"{run}_{name}"), kit))
    return tasks, known


def simulate(task):
    """Run one deck and read its figures; every failure comes back in the result."""
    folder = Path(task.folder)
    try:
        # Remove the last run's output so that a run that writes none cannot pass on it
        for name in (WAVEFORMS, f"{LOG}.log"):
            (folder / name).unlink(missing_ok=True)
        spice.run(task.deck, folder, LOG, kit=task.kit)
        figures = measure_openloop(folder) if task.run == "openloop" else measure_transient(folder)
    except (spice.SpiceError, CheckError, OSError) as error:
        return Result(task.run, task.corner, None, [str(error)])
    return Result(task.run, task.corner, figures)


def run(tasks, jobs=JOBS, report=None):
    """Run the tasks, at most JOBS at a time, and return their results in the tasks' order.

    report gets each result as its run ends.
    """
    count = max(1, min(jobs, JOBS, len(tasks)))
    order = {(task.run, task.corner): index for index, task in enumerate(tasks)}
    results = []
    with multiprocessing.Pool(count) as pool:
        for result in pool.imap_unordered(simulate, tasks):
            if report:
                report(result)
            results.append(result)
    return sorted(results, key=lambda result: order[(result.run, result.corner)])


# Report

def line(result):
    where = f"startup: {result.run} at {result.corner}:"
    figures = result.figures
    if figures is None:
        return f"{where} FAIL, not judged: {'; '.join(result.failures)}"
    if isinstance(figures, Servo):
        return f"{where} oc {figures.oc:.5f} V with the tail low, output common mode {figures.common_mode:.5f} V"
    return (f"{where} oc {figures.oc[-1]:.5f} V and output common mode {figures.common_mode[-1]:.5f} V at the end "
            f"of period {len(figures.oc)}, outputs {figures.lowest:.4f} to {figures.highest:.4f} V")


def verdict(ran, failed, listed, pending=PENDING):
    """Return the exit code and last lines, as the settle check gives them for its own rows."""
    return settle_check.verdict(ran, failed, listed, pending, check="startup")


def listed_items(path, corners):
    """Return the items whose misses the pending file lists as embsizer:startup:KIND:CORNER."""
    items = settle_check.listed_rows(path, "startup")
    for item in sorted(items):
        kind, _, corner = item.partition(":")
        if kind not in ITEMS or corner not in corners:
            raise CheckError(f"{path} lists embsizer:startup:{item}, which is no item of the check "
                             f"(items {', '.join(ITEMS)} at the corners {', '.join(corners)})")
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer check startup",
                                     description="Hold the oc level of the static benches' servo against a long "
                                                 "transient, and start oc at 0 V and at vdd.")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME",
                        help="run only at these corners of the limits file")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--openloop", default=OPENLOOP)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time, at most {JOBS}")
    parser.add_argument("--pending", default=PENDING, help="the list of open items (default %(default)s)")
    arguments = parser.parse_args(argv)

    # Render every deck, reporting a set-up failure as a failure
    try:
        tasks, corners = plan(arguments.corners, arguments.deck, arguments.openloop, arguments.limits,
                              arguments.folder)
    except CheckError as error:
        print(f"startup: error: {error}")
        print("startup check: FAIL")
        return 1
    count = max(1, min(arguments.jobs, JOBS, len(tasks)))
    print(f"startup: {len(tasks)} runs of {arguments.openloop} and {arguments.deck} ({PERIODS} periods) at "
          f"{', '.join(dict.fromkeys(task.corner for task in tasks))} on {count} workers into {arguments.folder}",
          flush=True)
    started = time.monotonic()
    results = run(tasks, count, report=lambda result: print(line(result), flush=True))

    # Judge the items corner by corner
    items = []
    for name in dict.fromkeys(result.corner for result in results):
        figures = {result.run: result.figures for result in results if result.corner == name}
        try:
            lines, judged = judge(corners[name], figures)
        except CheckError as error:
            print(f"startup: error: {error}")
            print("startup check: FAIL")
            return 1
        for text in lines + [text for item in judged for text in item.lines]:
            print(text)
        items += judged
    print(f"startup: {len(results)} runs in {time.monotonic() - started:.0f} s")

    unjudged = [item.name for item in items if not item.judged]
    if unjudged:
        print(f"startup: {', '.join(unjudged)} could not be judged, which no listed miss excuses")
        print("startup check: FAIL")
        return 1
    try:
        listed = listed_items(arguments.pending, corners)
    except CheckError as error:
        print(f"startup: error: {error}")
        print("startup check: FAIL")
        return 1

    code, lines = verdict(ran={item.name for item in items}, failed=[item.name for item in items if item.failures],
                          listed=listed, pending=arguments.pending)
    for text in lines:
        print(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
