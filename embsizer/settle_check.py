# Settle check of the project's own rows

import argparse
import math
import multiprocessing
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, spice, waveform

DECK = "benches/settle.spice"
LIMITS = "signoff/integrator.limits.toml"
FOLDER = "build/check/settle"
CELL_NETLISTS = ("build/netlist/dynamp.spice", "build/netlist/inpair.spice", "build/netlist/varsource.spice")
INTEGRATOR = {None: "build/netlist/integrator.spice", "ccon": "build/netlist/integrator_ccon.spice"}
CELL = "integrator"
JOBS = 2
SETTLE_LIMIT = 80.0   # ns, each output
HOLD_LIMIT = 1.0      # mV, each output
CHANGE_LIMIT = 1e3 * bench.CM_CHANGE   # mV, output common mode between the settled periods, every setting
OFFSET_LIMIT = 10.0   # mV, settled output common mode from vcmo
REFCM = 1.65          # V
CM_TOLERANCE = 0.1    # V, input common mode against the reference common mode
FIGURES = ("settle_ns", "hold_mv", "kick_mv")
LOG = "run"


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    values: dict                 # .param overrides of the deck
    corners: tuple
    limits: dict                 # figure name to its largest value, each output
    variant: str | None = None   # integrator template variant
    beside: str | None = None    # setting whose run is printed beside this one's


# Every judged setting holds the output common mode within CHANGE_LIMIT between
# the settled periods, because a refresh that has not reached its periodic
# level leaves every other figure of the run in doubt
SETTINGS = {
    "switched": Setting({"load_switched": 1}, ("tt", "ss_hot", "ff_cold"),
                        {"settle_ns": SETTLE_LIMIT, "hold_mv": HOLD_LIMIT, "cm_change_mv": CHANGE_LIMIT}),
    "cm_high": Setting({"incm": round(REFCM + CM_TOLERANCE, 6), "refcm": REFCM}, ("tt", "ss_hot", "ff_cold"),
                       {"settle_ns": SETTLE_LIMIT, "hold_mv": HOLD_LIMIT, "cm_change_mv": CHANGE_LIMIT}),
    "cm_low": Setting({"incm": round(REFCM - CM_TOLERANCE, 6), "refcm": REFCM}, ("tt", "ss_hot", "ff_cold"),
                      {"settle_ns": SETTLE_LIMIT, "hold_mv": HOLD_LIMIT, "cm_change_mv": CHANGE_LIMIT}),
    "locked": Setting({}, ("tt", "ss_hot", "ff_cold"),
                      {"hold_mv": HOLD_LIMIT, "cm_change_mv": CHANGE_LIMIT, "cm_offset_mv": OFFSET_LIMIT}),
    "ccon": Setting({}, ("tt",), {}, variant="ccon", beside="locked"),
}
DEFAULT = ("switched", "cm_high", "cm_low", "locked")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    params: dict


@dataclass
class Figures:
    settle_ns: dict              # by output
    hold_mv: dict
    kick_mv: dict
    supply_ua: float
    cm_change_mv: float = math.nan   # output common mode, second settled period less the first
    cm_offset_mv: float = math.nan   # settled output common mode less vcmo


@dataclass
class Result:
    setting: str
    corner: str
    figures: Figures | None
    failures: list = field(default_factory=list)   # reasons; a run that can't be judged has figures None


# Corners of the limits file

def read_corners(path=LIMITS):
    """Return the limits file's corners by name, with the parameters that the settle deck needs."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the limits file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        try:
            params = dict(entry.get("params", {}))
            for key in ("tclk", "tamp", "cload"):
                if not isinstance(params.get(key), (int, float)):
                    raise CheckError(f"{path}: corner {name} has no number params.{key}")
            corner = Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), params)
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: corner {name} lacks or garbles {error}") from None
        corners[name] = corner
    if not corners:
        raise CheckError(f"{path} holds no [[corner]]")
    return corners


# Deck

def _number(value):
    return f"{value:.10g}"


def override(deck, values, what="the settle deck"):
    """Return the deck with each named .param set to its value; fail if a name is not set on exactly one line."""
    lines = deck.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", re.IGNORECASE)
        found = [index for index, line in enumerate(lines)
                 if line.lstrip().lower().startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            where = "no .param line" if not found else f"{len(found)} .param lines"
            raise CheckError(f"{what} sets {name} on {where}, so the setting {name}={value} has no line "
                             "to change")
        lines[found[0]] = pattern.sub(f"{name}={_number(value)}", lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def rename_instance(deck, cell):
    """Return the deck with its one instance of the integrator changed to the subcircuit cell."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines)
             if line[:1] in "xX" and line.split() and line.split()[-1].lower() == CELL]
    if len(found) != 1:
        raise CheckError(f"the settle deck holds {len(found)} instances of {CELL}, not one")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join(words[:-1] + [cell])
    return "\n".join(lines) + "\n"


def header(corner):
    """Return the model, temperature and parameter lines of one corner."""
    params = {"vdd": corner.vdd, **corner.params}
    return "\n".join([
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {_number(corner.temp)}",
        ".param " + " ".join(f"{name}={_number(value)}" for name, value in params.items()),
    ]) + "\n"


def render(deck, corner, values, netlists, cell=CELL, writer="embsizer check settle"):
    """Return the deck of one setting at one corner: title, corner lines, netlists, then the deck's own lines."""
    return assemble(deck, values, f"* Corner {corner.name}, written by {writer}\n{header(corner)}",
                    netlists, cell)


def assemble(deck, values, preamble, netlists, cell=CELL):
    """Return the deck with its .params set: title, preamble, an include of each netlist, then the deck's own lines."""
    if not deck.strip():
        raise CheckError("the settle deck is empty")
    text = override(deck, values)
    if cell != CELL:
        text = rename_instance(text, cell)
    title, _, body = text.partition("\n")
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    return f"{title}\n{preamble}{includes}{body}"


# Figures of one run

# The post script works the hold and the kick out inline in bench.settle, so
# they are repeated here; tests/test_settle_check.py holds the two equal
def hold_and_kick(time, wave, end, held):
    """Return the hold (V, signed) and the kick's peak (V) after the amplifying phase ends."""
    final = float(np.interp(end, time, wave))
    after = (time > end) & (time < held)
    hold = float(np.interp(held, time, wave)) - final
    kick = float(np.max(np.abs(wave[after] - final))) if after.any() else abs(hold)
    return hold, kick


def measure(folder):
    """Read one run's log and waveforms and return its figures; fail on anything that can't be judged."""
    folder = Path(folder)
    try:
        log = bench.Log(folder / f"{LOG}.log")
        period_start, period = log.value("time_period_start"), log.value("time_period")
        start, end, held = log.value("time_amplify"), log.value("time_amplify_end"), log.value("time_sample_end")
        if not (0 <= period_start < period_start + period <= start < end < held):
            raise CheckError(f"{log.path}: the times {period_start:g}, {period:g}, {start:g}, {end:g} and "
                             f"{held:g} s are out of order")
        waves = bench.read_waveforms(folder / bench.WAVEFORMS)
        time = waves["time"]
        if time[-1] < held:
            raise CheckError(f"the run stops at {time[-1]:g} s, before the end of the sampling phase at {held:g} s")

        # Reject a run whose step is not the bench's
        for side, sign in zip(bench.SIDES, (1, -1)):
            moved = sign * (np.interp(end, time, waves[side]) - np.interp(start, time, waves[side]))
            if abs(moved - bench.STEP) > bench.STEP_TOLERANCE * bench.STEP:
                raise CheckError(f"{side} moves {moved:+.4f} V, not {bench.STEP:g} V within "
                                 f"{100 * bench.STEP_TOLERANCE:g} %")

        settle_ns, hold_mv, kick_mv = {}, {}, {}
        for side in bench.SIDES:
            try:
                settle_ns[side] = 1e9 * waveform.settling_time(time, waves[side], start, end, bench.BAND)
            except waveform.WaveformError as error:
                raise CheckError(f"{side} does not settle: {error}") from None
            hold, kick = hold_and_kick(time, waves[side], end, held)
            hold_mv[side], kick_mv[side] = 1e3 * abs(hold), 1e3 * kick
        supply = bench.average(time, waves["supply"], period_start, period_start + period)
        change, offset = bench.common_mode(log, waves)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None
    return Figures(settle_ns, hold_mv, kick_mv, 1e6 * supply, 1e3 * change, 1e3 * offset)


def judge(figures, limits):
    """Return the reasons that the figures fail their limits, judging the worse output of each.

    The common-mode figures are single values, judged as magnitudes.
    """
    failures = []
    for name, limit in limits.items():
        if name.startswith("cm_"):
            value = getattr(figures, name)
            if math.isnan(value):
                failures.append(f"{name} is not a number")
            elif abs(value) > limit:
                failures.append(f"{name} {value:+.4g} beyond {limit:g}")
            continue
        values = getattr(figures, name)
        if any(math.isnan(value) for value in values.values()):
            failures.append(f"{name} is not a number")
            continue
        value, side = worst(figures, name)
        if value > limit:
            failures.append(f"{name} {value:.4g} at {side} over {limit:g}")
    return failures


def worst(figures, name):
    """Return the larger of the two outputs' figure and its output."""
    values = getattr(figures, name)
    side = max(values, key=values.get)
    return values[side], side


# Runs

@dataclass(frozen=True)
class Task:
    setting: str
    corner: str
    deck: str
    folder: str
    kit: str


def simulate(task):
    """Run one setting at one corner and judge it; every failure comes back in the result."""
    folder = Path(task.folder)
    try:
        # Remove the last run's output so that a run that writes none cannot pass on it
        for name in (bench.WAVEFORMS, f"{LOG}.log"):
            (folder / name).unlink(missing_ok=True)
        spice.run(task.deck, folder, LOG, kit=task.kit)
        figures = measure(folder)
    except (spice.SpiceError, CheckError, OSError) as error:
        return Result(task.setting, task.corner, None, [str(error)])
    return Result(task.setting, task.corner, figures, judge(figures, SETTINGS[task.setting].limits))


def plan(settings, corners=None, deck=DECK, limits=LIMITS, folder=FOLDER, netlists=None, kit="ihp-sg13g2"):
    """Render every run of the settings before any is started, and return the tasks.

    A setting with a setting beside it brings that setting's runs at its own
    corners. netlists maps a variant (None for the plain cell) to the
    netlists that its decks include.
    """
    unknown = [name for name in settings if name not in SETTINGS]
    if unknown:
        raise CheckError(f"unknown settings {', '.join(unknown)}; known settings: {', '.join(SETTINGS)}")
    known = read_corners(limits)
    wanted = list(corners) if corners else None
    if wanted:
        missing = [corner for corner in wanted if corner not in known]
        if missing:
            raise CheckError(f"unknown corners {', '.join(missing)}; the limits file has {', '.join(known)}")
    deck = Path(deck)
    if not deck.is_file():
        raise CheckError(f"the settle deck {deck} does not exist")
    text = deck.read_text()
    if netlists is None:
        netlists = {variant: [INTEGRATOR[variant], *CELL_NETLISTS] for variant in INTEGRATOR}

    # Add the settings printed beside others at the same corners, once each
    runs = {}
    for name in settings:
        for chosen in (name, SETTINGS[name].beside):
            if chosen:
                runs.setdefault(chosen, [])
                runs[chosen] += [corner for corner in SETTINGS[name].corners if corner not in runs[chosen]]

    tasks = []
    for name, corners_of_setting in runs.items():
        setting = SETTINGS[name]
        for corner in corners_of_setting:
            if wanted and corner not in wanted:
                continue
            if corner not in known:
                raise CheckError(f"setting {name} runs at {corner}, which the limits file {limits} does not have")
            files = netlists.get(setting.variant)
            if not files:
                raise CheckError(f"no netlists for the variant {setting.variant}")
            absent = [str(file) for file in files if not Path(file).is_file()]
            if absent:
                raise CheckError(f"the netlists {', '.join(absent)} do not exist; run make netlist"
                                 + (f" and embsizer netlist integrator --variant {setting.variant}"
                                    if setting.variant else ""))
            cell = f"{CELL}_{setting.variant}" if setting.variant else CELL
            rendered = render(text, known[corner], setting.values, files, cell)
            tasks.append(Task(name, corner, rendered, str(Path(folder) / f"{name}_{corner}"), kit))
    if not tasks:
        raise CheckError("no run left at the corners asked for")
    return tasks


def run(tasks, jobs=JOBS, report=None, simulate=simulate):
    """Run the tasks, at most JOBS at a time, and return their results in order; report gets each as it ends."""
    count = max(1, min(jobs, JOBS, len(tasks)))
    results = []
    with multiprocessing.Pool(count) as pool:
        for result in pool.imap(simulate, tasks):
            if report:
                report(result)
            results.append(result)
    return results


# Report

def _pair(values, digits=4):
    return "/".join(f"{values[side]:.{digits}g}" for side in bench.SIDES)


def line(result):
    where = f"settle: {result.setting} at {result.corner}:"
    if result.figures is None:
        return f"{where} FAIL, not judged: {'; '.join(result.failures)}"
    figures = result.figures
    text = (f"{where} settle_ns {_pair(figures.settle_ns)}, hold_mv {_pair(figures.hold_mv)}, "
            f"kick_mv {_pair(figures.kick_mv)} ({'/'.join(bench.SIDES)}), supply_ua {figures.supply_ua:.4g}, "
            f"cm_change_mv {figures.cm_change_mv:+.3g}, cm_offset_mv {figures.cm_offset_mv:+.3g}")
    limits = SETTINGS[result.setting].limits
    if not limits:
        return f"{text}, not judged"
    if result.failures:
        return f"{text}: FAIL {'; '.join(result.failures)}"
    return f"{text}: pass ({', '.join(f'{name} <= {limit:g}' for name, limit in limits.items())})"


def beside_lines(results):
    """Compare each setting's settling with that of the setting printed beside it, corner by corner."""
    lines = []
    found = {(result.setting, result.corner): result for result in results}
    for result in results:
        other = SETTINGS[result.setting].beside
        if not other:
            continue
        clean = found.get((other, result.corner))
        if result.figures is None or clean is None or clean.figures is None:
            lines.append(f"settle: {result.setting} at {result.corner} has no settling to compare with {other}")
            continue
        mine, side = worst(result.figures, "settle_ns")
        theirs, other_side = worst(clean.figures, "settle_ns")
        lines.append(f"settle: {result.setting} at {result.corner} settles in {mine:.4g} ns ({side}) against "
                     f"{theirs:.4g} ns ({other_side}) for {other}, {mine - theirs:+.4g} ns")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer check settle",
                                     description="Run the settle bench in the project's own settings and judge "
                                                 "settling and hold of each output.")
    parser.add_argument("--setting", action="append", dest="settings", metavar="NAME",
                        help=f"a setting to run, more than once for several ({', '.join(SETTINGS)}); "
                             f"default {' '.join(DEFAULT)}")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME",
                        help="run only at these corners of the limits file")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time, at most {JOBS}")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items (default %(default)s)")
    arguments = parser.parse_args(argv)
    settings = arguments.settings or list(DEFAULT)

    # Render every deck, reporting a set-up failure as a failure
    try:
        tasks = plan(settings, arguments.corners, arguments.deck, arguments.limits, arguments.folder)
    except CheckError as error:
        print(f"settle: error: {error}")
        print("settle check: FAIL")
        return 1
    count = max(1, min(arguments.jobs, JOBS, len(tasks)))
    print(f"settle: {len(tasks)} runs of {arguments.deck} ({', '.join(f'{task.setting} at {task.corner}' for task in tasks)})"
          f" on {count} workers into {arguments.folder}", flush=True)
    started = time.monotonic()
    results = run(tasks, count, report=lambda result: print(line(result), flush=True))

    # Compare, then give the verdict
    for text in beside_lines(results):
        print(text)
    print(f"settle: {len(results)} runs in {time.monotonic() - started:.0f} s")
    failed = sorted({result.setting for result in results if result.failures})
    unjudged = [result for result in results if result.failures and result.figures is None]
    if unjudged:
        print(f"settle: {len(unjudged)} runs could not be judged, which no listed miss excuses")
        print("settle check: FAIL")
        return 1
    try:
        listed = listed_settings(arguments.pending)
    except CheckError as error:
        print(f"settle: error: {error}")
        print("settle check: FAIL")
        return 1

    code, lines = verdict(ran=complete(results), failed=failed, listed=listed, pending=arguments.pending)
    for text in lines:
        print(text)
    return code


def complete(results):
    """Return the settings that ran at every corner of their own.

    A setting run only beside another, or at fewer corners, may pass where its
    listed miss lies at a corner that was not run, so it cannot show the row stale.
    """
    corners = {}
    for result in results:
        corners.setdefault(result.setting, set()).add(result.corner)
    return {setting for setting, found in corners.items() if set(SETTINGS[setting].corners) <= found}


def verdict(ran, failed, listed, pending="signoff/pending", check="settle"):
    """Return the exit code and last lines: a miss passes only while pending lists it as embsizer:CHECK:ITEM,
    and a listed item that passes fails."""
    lines = []
    unlisted = sorted(item for item in failed if item not in listed)
    stale = sorted(item for item in set(ran) & set(listed) if item not in failed)
    for item in stale:
        lines.append(f"{check}: {item} passes, so its row embsizer:{check}:{item} must leave {pending}")
    if unlisted:
        lines.append(f"{check}: {', '.join(unlisted)} failed and {'is' if len(unlisted) == 1 else 'are'} not listed "
                     f"in {pending}")
    if unlisted or stale:
        return 1, lines + [f"{check} check: FAIL"]
    if failed:
        return 0, lines + [f"{check} check: FAIL, listed in {pending} "
                           f"({', '.join(f'embsizer:{check}:{item}' for item in sorted(failed))})"]
    return 0, lines + [f"{check} check: PASS"]


def listed_rows(path, check):
    """Return the items that the pending file lists as embsizer:CHECK:ITEM; fail when it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist, so the listed misses cannot be read")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    prefix = f"embsizer:{check}:"
    return {fields[0][len(prefix):] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith(prefix)}


def listed_settings(path):
    """Return the settings whose misses signoff/pending lists as embsizer:settle:SETTING."""
    settings = listed_rows(path, "settle")
    for setting in sorted(settings):
        if setting not in SETTINGS:
            raise CheckError(f"{path} lists embsizer:settle:{setting}, which is no setting of the check")
    return settings


if __name__ == "__main__":
    sys.exit(main())
