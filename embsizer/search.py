# Sizing search

import argparse
import contextlib
import io
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from . import bench, netlist, settle_check, spice

DESIGN = "design/integrator.toml"
TWIN_DESIGN = "design/twin.toml"
SETTLE_DECK = settle_check.DECK
FOLDER = "build/search"
CORNERS = ("tt", "ss_hot", "ff_cold")
SEED = 20261224
TRIALS = 40
TWIN_TRIALS = 20
JOBS = 2
CELLS = ("integrator", "dynamp", "inpair", "varsource")
DECKS = {"settle": SETTLE_DECK, "openloop": "benches/openloop.spice", "loop": "benches/loop.spice",
         "noise": "benches/noise.spice"}
CELL_OF = {"settle": "integrator", "openloop": "dynamp", "loop": "integrator", "noise": "integrator"}
LATER = ("openloop", "loop", "noise")

# Targets of the search: the specification's binding rows, with settling held to 72 ns to leave margin
# under its 80, and the hold of the project's own row. Each is (bench, figure, sense, target, row limit)
TARGETS = (
    ("settle", "settle_ns", "max", 72.0, 80.0),
    ("settle", "hold_mv", "max", 1.0, None),
    ("settle", "supply_ua", "max", 250.0, 250.0),
    ("openloop", "gain_db", "min", 50.0, 50.0),
    ("loop", "pm_amplify_deg", "min", 55.0, 55.0),
    ("loop", "pm_sample_deg", "min", 55.0, 55.0),
    ("noise", "noise_uvrms", "max", 80.0, 80.0),
)

# The twin is a reference whose current is the figure sought, so the supply row does not bind it
TWIN_TARGETS = tuple(target for target in TARGETS if target[:2] != ("settle", "supply_ua"))

# Unit steps of the design file's devices
OUTPUT_FINGER = 5.0     # um, M5 and M6
OUTPUT_CURRENT = 5e-6   # A per finger of M5, the budget that the amplifier's tests hold the tables to
TRIM_FINGER = 6.0       # um, MP1 and MP2
TAIL_UNIT = 140e-6 / 30  # A of static tail per M13 unit at tt, from the hand design's 30 units


class SearchError(RuntimeError):
    pass


class TrialFailure(RuntimeError):
    """A run of the trial failed, so the trial has no figures."""


# Variables

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    integer: bool = False


VARIABLES = (
    Variable("output_fingers", 3, 5, 1, True),            # M5, M6 and M10 fingers
    Variable("pull_down_finger", 1.35, 1.36, 0.01),      # um, each M10 finger
    Variable("trim_fingers", 6, 10, 1, True),             # MP fingers of 6 um
    Variable("refresh_cap", 70, 150, 10),                 # fF, each refresh bank capacitor
    Variable("refresh_switch", 0.6, 1.6, 0.1),            # um, RT
    Variable("oc_switch", 0.6, 1.0, 0.1),                 # um, RS; its dummy RD is half of it
    Variable("replica_trim", 0.92, 0.98, 0.005),
    Variable("series_resistance", 1.0, 1.6, 0.05),        # kOhm, rppd of the phi2 path
    Variable("close_delay", 14, 34, 1),                   # ns
    Variable("open_lead", 16, 30, 1),                     # ns
)
TWIN_VARIABLES = tuple(variable for variable in VARIABLES if variable.name not in ("close_delay", "open_lead")) + (
    Variable("static_units", 16, 36, 2, True),)          # M13 units, even, of the twin's fixed tail

# The hand design before any search, tried first so that the choice is never worse than it
BASELINE = {"output_fingers": 4, "pull_down_finger": 1.36, "trim_fingers": 8, "refresh_cap": 100,
            "refresh_switch": 1.0, "oc_switch": 0.6, "replica_trim": 0.95, "series_resistance": 1.5, "close_delay": 20,
            "open_lead": 20, "static_units": 30}


def _grid(value, step):
    return round(round(value / step) * step, 6)


def design_values(values, period=200e-9):
    """Return the design file's entries, by (section, key), that a trial's variables set."""
    fingers = int(values["output_fingers"])
    trim = int(values["trim_fingers"])
    pull_down = _grid(values["pull_down_finger"], 0.01)
    oc_switch = _grid(values["oc_switch"], 0.01)
    entries = {
        ("amplifier", "output_current"): _grid(fingers * OUTPUT_CURRENT, 0.1e-6),
        ("amplifier_devices", "M5"): [_grid(fingers * OUTPUT_FINGER, 0.01), 0.45, fingers],
        ("amplifier_devices", "M10"): [_grid(fingers * pull_down, 0.01), 0.45, fingers],
        ("amplifier_devices", "MP"): [_grid(trim * TRIM_FINGER, 0.01), 3, trim],
        ("amplifier_devices", "RT"): [_grid(values["refresh_switch"], 0.01), 0.45, 1],
        ("amplifier_devices", "RS"): [oc_switch, 0.45, 1],
        ("amplifier_devices", "RD"): [max(0.3, _grid(oc_switch / 2, 0.01)), 0.45, 1],
        ("amplifier", "refresh_cap"): _grid(values["refresh_cap"], 1) * 1e-15,
        ("amplifier", "replica_trim"): _grid(values["replica_trim"], 0.001),
        ("integrator", "series_resistance"): _grid(values["series_resistance"], 0.01) * 1e3,
    }
    if "static_units" in values:
        units = int(values["static_units"])
        entries[("varsource", "static_units")] = units
        entries[("first_stage", "tail_high")] = _grid(units * TAIL_UNIT, 0.1e-6)
    if "close_delay" in values:
        close, lead = _grid(values["close_delay"], 1) * 1e-9, _grid(values["open_lead"], 1) * 1e-9
        entries[("varsource", "close_delay")] = close
        entries[("varsource", "open_lead")] = lead
        entries[("amplifier", "bias_high_share")] = round((close + lead) / period, 4)
    return entries


def deck_values(values):
    """Return the settle deck's .param overrides that a trial's variables set."""
    if "close_delay" not in values:
        return {"static_tail": 1}
    return {"close_delay": _grid(values["close_delay"], 1) * 1e-9, "open_lead": _grid(values["open_lead"], 1) * 1e-9}


# Design file

def _number(value):
    """Write a number as the design file does, in engineering exponents for small values."""
    if isinstance(value, list):
        return "[" + ", ".join(_number(part) for part in value) + "]"
    if isinstance(value, int) or float(value).is_integer() and 1 <= abs(value) < 1e3:
        return f"{int(value)}"
    if 1e-3 <= abs(value) < 1e3:
        return f"{value:g}"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    return f"{round(value / 10 ** exponent, 6):g}e{exponent}"


def set_entries(text, entries, what="the design file"):
    """Return a design file's text with each (section, key) set to its value, comments kept.

    Every entry must stand exactly once in its section.
    """
    lines = text.splitlines()
    sections, section = [], None
    for line in lines:
        found = re.match(r"^\s*\[([\w.]+)\]\s*(#.*)?$", line)
        if found:
            section = found.group(1)
        sections.append(section)
    for (name, key), value in entries.items():
        pattern = re.compile(rf"^(\s*{re.escape(key)}\s*=\s*)(\[[^\]]*\]|[^\s#]+)(.*)$")
        hits = [index for index, line in enumerate(lines) if sections[index] == name and pattern.match(line)]
        if len(hits) != 1:
            raise SearchError(f"{what} has {len(hits)} lines of {name}.{key}, not one")
        index = hits[0]
        lines[index] = pattern.sub(lambda match: match.group(1) + _number(value) + match.group(3), lines[index])
    return "\n".join(lines) + "\n"


def set_deck(text, values, what="the settle deck"):
    """Return the settle deck with its phics edges set; the deck keeps them on its own .param line."""
    try:
        return settle_check.override(text, values, what).rstrip("\n") + "\n"
    except settle_check.CheckError as error:
        raise SearchError(str(error)) from None


# Runs of one trial

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    deck: str
    folder: str
    kit: str = "ihp-sg13g2"


@dataclass
class Outcome:
    bench: str
    corner: str
    figures: dict                   # name to every value printed under it
    error: str | None = None


def read_printed(text):
    """Return every 'name = number' line of a post script's output, by name, in order."""
    values = {}
    for line in text.splitlines():
        found = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({spice.NUMBER})\s*$", line)
        if found:
            values.setdefault(found.group(1), []).append(float(found.group(2)))
    return values


def simulate(run):
    """Run one bench at one corner and measure it with the bench's own post script, without predictions."""
    folder = Path(run.folder)
    try:
        for stale in folder.glob("*.txt"):
            stale.unlink()
        (folder / "run.log").unlink(missing_ok=True)
        spice.run(run.deck, folder, "run", kit=run.kit, warnings_fail=False)
        log = bench.Log(folder / "run.log")
        output = io.StringIO()
        options = SimpleNamespace(predictions=None, cell=CELL_OF[run.bench], schematic=None)
        environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": ""}
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            code = bench.BENCHES[run.bench](log, environ, options)
        (folder / "post.txt").write_text(output.getvalue())
        if code != 0:
            last = [line for line in output.getvalue().splitlines() if line.strip()][-1:]
            return Outcome(run.bench, run.corner, {}, f"the post script fails: {' '.join(last)}")
        return Outcome(run.bench, run.corner, read_printed(output.getvalue()))
    except (spice.SpiceError, bench.BenchError, OSError, ValueError) as error:
        return Outcome(run.bench, run.corner, {}, str(error))


def render_runs(benches, folder, netlists, corners=CORNERS, settle_values=None, limits=settle_check.LIMITS):
    """Render every run of the benches at the corners before any is started."""
    known = settle_check.read_corners(limits)
    runs = []
    for name in benches:
        text = Path(DECKS[name]).read_text()
        values = settle_values if name == "settle" else {}
        for corner in corners:
            deck = settle_check.render(text, known[corner], values or {}, netlists, writer="embsizer search")
            runs.append(Run(name, corner, deck, str(Path(folder) / f"{name}_{corner}")))
    return runs


def run_all(runs, jobs=JOBS):
    return settle_check.run(runs, jobs, simulate=simulate)


# Figures of a trial

@dataclass
class Evaluation:
    figures: dict = field(default_factory=dict)      # (bench, figure) to its worst value over corners
    supply_ua: float = math.nan                       # average of the corners' supply currents
    skipped: tuple = ()                               # benches not run, because settling already missed its row
    targets: tuple = TARGETS


def worst(outcomes, bench_name, figure, sense):
    """Return the worst value of a figure over every run of a bench; fail when a run printed none."""
    values = []
    for outcome in outcomes:
        if outcome.bench != bench_name:
            continue
        printed = outcome.figures.get(figure)
        if not printed:
            raise TrialFailure(f"{bench_name} at {outcome.corner} printed no {figure}")
        values += printed
    if not values:
        raise TrialFailure(f"no run of {bench_name} printed {figure}")
    return max(values) if sense == "max" else min(values)


def violations(evaluation):
    """Return each target's shortfall as a share of its target, zero where it is met; a skipped bench counts 1."""
    result = {}
    for bench_name, figure, sense, target, _ in evaluation.targets:
        if bench_name in evaluation.skipped:
            result[f"{bench_name}.{figure}"] = 1.0
            continue
        value = evaluation.figures[(bench_name, figure)]
        miss = value - target if sense == "max" else target - value
        result[f"{bench_name}.{figure}"] = max(0.0, miss / abs(target))
    return result


def meets_rows(evaluation):
    """Return True when every figure holds the specification's limit of its row (the search's margins aside)."""
    for bench_name, figure, sense, _, limit in evaluation.targets:
        if limit is None:
            continue
        if bench_name in evaluation.skipped:
            return False
        value = evaluation.figures[(bench_name, figure)]
        if (sense == "max" and value > limit) or (sense == "min" and value < limit):
            return False
    return True


def measure(outcomes, evaluation, benches):
    failed = [outcome for outcome in outcomes if outcome.error]
    if failed:
        raise TrialFailure("; ".join(f"{outcome.bench} at {outcome.corner}: {outcome.error}" for outcome in failed))
    for bench_name, figure, sense, _, _ in TARGETS:
        if bench_name in benches:
            evaluation.figures[(bench_name, figure)] = worst(outcomes, bench_name, figure, sense)


def evaluate(values, folder, twin=False, jobs=JOBS, design=None):
    """Size, netlist and simulate one trial in its own folder and return its figures.

    Settling runs first; when it misses its row, the longer benches are not run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = Path(design or (TWIN_DESIGN if twin else DESIGN))

    # Write the trial's design file and size it
    trial_design = folder / "design.toml"
    trial_design.write_text(set_entries(design.read_text(), design_values(values)))
    sizing = folder / "sizing.toml"
    sized = subprocess.run([sys.executable, "-m", "embsizer.cli", "size", "--design", str(trial_design),
                            "--output", str(sizing), "--report", str(folder / "size.txt")],
                           capture_output=True, text=True)
    (folder / "size.log").write_text(sized.stdout + sized.stderr)
    if sized.returncode != 0:
        reasons = [line[len("size: "):] for line in (sized.stdout + sized.stderr).splitlines()
                   if line.startswith("size: FAIL") or line.startswith("size: error")]
        raise TrialFailure(f"sizing fails: {'; '.join(reasons[:3]) or 'exit code ' + str(sized.returncode)}")

    # Render the netlists
    netlists = []
    for cell in CELLS:
        netlists.append(netlist.write(cell, sizing, folder / "netlist" / f"{cell}.spice"))

    # Settle at every corner, then the rest when settling meets its row
    evaluation = Evaluation(targets=TWIN_TARGETS if twin else TARGETS)
    runs = render_runs(["settle"], folder, netlists, settle_values=deck_values(values))
    outcomes = run_all(runs, jobs)
    measure(outcomes, evaluation, ("settle",))
    supplies = [value for outcome in outcomes for value in outcome.figures["supply_ua"]]
    evaluation.supply_ua = sum(supplies) / len(supplies)
    if evaluation.figures[("settle", "settle_ns")] > 80.0:
        evaluation.skipped = LATER
        return evaluation
    outcomes = run_all(render_runs(LATER, folder, netlists), jobs)
    measure(outcomes, evaluation, LATER)
    return evaluation


# Search

@dataclass
class Trial:
    number: int
    values: dict
    state: str                     # "complete" or "failed"
    evaluation: Evaluation | None = None
    reason: str = ""
    seconds: float = 0.0

    @property
    def feasible(self):
        return self.state == "complete" and not any(violations(self.evaluation).values())

    @property
    def shortfall(self):
        return sum(violations(self.evaluation).values())


def suggest(trial, variables):
    values = {}
    for variable in variables:
        if variable.integer:
            values[variable.name] = trial.suggest_int(variable.name, int(variable.low), int(variable.high),
                                                      step=int(variable.step))
        else:
            values[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high, step=variable.step)
    return values


def search(evaluate_trial, variables, count=TRIALS, seed=SEED, baseline=None, report=None):
    """Run count trials of optuna's TPE sampler from a fixed seed and return every trial in order.

    evaluate_trial(values, number) returns an Evaluation or raises TrialFailure.
    A failed trial is recorded as failed and gives the sampler no figure.
    """
    import optuna

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    sampler = optuna.samplers.TPESampler(
        seed=seed, constraints_func=lambda frozen: frozen.user_attrs["constraints"])
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if baseline:
        study.enqueue_trial({variable.name: baseline[variable.name] for variable in variables})
    trials = []

    def objective(trial):
        values = suggest(trial, variables)
        started = time.monotonic()
        try:
            evaluation = evaluate_trial(values, trial.number)
        except TrialFailure as error:
            trial.set_user_attr("constraints", [1.0])
            record = Trial(trial.number, values, "failed", reason=str(error), seconds=time.monotonic() - started)
            trials.append(record)
            if report:
                report(record)
            raise
        if not math.isfinite(evaluation.supply_ua):
            trial.set_user_attr("constraints", [1.0])
            record = Trial(trial.number, values, "failed", reason="the supply current is not a number",
                           seconds=time.monotonic() - started)
            trials.append(record)
            if report:
                report(record)
            raise TrialFailure(record.reason)
        trial.set_user_attr("constraints", list(violations(evaluation).values()))
        record = Trial(trial.number, values, "complete", evaluation, seconds=time.monotonic() - started)
        trials.append(record)
        if report:
            report(record)
        return evaluation.supply_ua

    study.optimize(objective, n_trials=count, catch=(TrialFailure,))
    return trials


def choose(trials):
    """Return the chosen trial and how it was chosen, or (None, reason).

    The feasible trial of least supply wins. Without one, the trial that meets
    every row of the specification and falls least short of the search's
    targets wins, with supply breaking a tie; a failed trial is never chosen.
    """
    complete = [trial for trial in trials if trial.state == "complete"]
    feasible = [trial for trial in complete if trial.feasible]
    if feasible:
        best = min(feasible, key=lambda trial: (trial.evaluation.supply_ua, trial.number))
        return best, "as the feasible trial of least supply current"
    within = [trial for trial in complete if meets_rows(trial.evaluation)]
    if within:
        best = min(within, key=lambda trial: (round(trial.shortfall, 9), trial.evaluation.supply_ua, trial.number))
        return best, ("because no trial met every target, as the trial that meets every row of the specification "
                      "and falls least short of the targets")
    return None, "no trial met every row of the specification"


# Report

SHORT = {"settle.settle_ns": "settle ns", "settle.hold_mv": "hold mV", "settle.supply_ua": "worst uA",
         "openloop.gain_db": "gain dB", "loop.pm_amplify_deg": "pm amplify",
         "loop.pm_sample_deg": "pm sample", "noise.noise_uvrms": "noise uV"}


def line(trial):
    if trial.state == "failed":
        return f"search: trial {trial.number} failed in {trial.seconds:.0f} s: {trial.reason}"
    evaluation = trial.evaluation
    figures = ", ".join(f"{SHORT[f'{bench_name}.{figure}']} {evaluation.figures[(bench_name, figure)]:.4g}"
                        for bench_name, figure, *_ in TARGETS if (bench_name, figure) in evaluation.figures)
    verdict = "feasible" if trial.feasible else (
        "misses " + ", ".join(name for name, miss in violations(evaluation).items() if miss))
    return (f"search: trial {trial.number} in {trial.seconds:.0f} s, average supply {evaluation.supply_ua:.2f} uA, "
            f"{figures}; {verdict}")


def _cell(trial, key):
    bench_name, figure = key.split(".")
    if trial.state != "complete" or (bench_name, figure) not in trial.evaluation.figures:
        return "-"
    return f"{trial.evaluation.figures[(bench_name, figure)]:.4g}"


def format_report(trials, chosen, how, variables, seed, count, seconds, cores, twin, design):
    kind = "static twin" if twin else "integrator"
    lines = [
        f"# Sizing search of the {kind}",
        "",
        f"Generated by `make {'search-twin' if twin else 'search'}` (embsizer search{' --twin' if twin else ''}), "
        f"which writes the chosen values into {design}. Do not edit it.",
        "",
        f"The search ran {count} trials of optuna's TPE sampler from seed {seed}, with the settle bench at "
        f"{', '.join(CORNERS)} in each trial and the openloop, loop and noise benches at the same corners "
        f"when the worse output settled within 80 ns. It took {seconds / 60:.1f} minutes on {cores} cores. "
        "The targets are the specification's binding rows, with settling held to 72 ns and the hold of the own "
        "row to 1 mV at every corner." + (" The supply row does not bind the twin, whose current is the figure "
                                          "sought." if twin else ""),
        "",
    ]
    if chosen is None:
        lines += [f"No trial was chosen: {how}. The design file was left as it was.", ""]
    else:
        lines += [f"Trial {chosen.number} was chosen, {how}. Its average supply current is "
                  f"{chosen.evaluation.supply_ua:.2f} uA over the three corners.", "",
                  "| variable | value |", "|---|---|"]
        lines += [f"| {variable.name} | {chosen.values[variable.name]:g} |" for variable in variables]
        lines += ["", "| figure | worst over the corners | target |", "|---|---|---|"]
        for bench_name, figure, sense, target, _ in chosen.evaluation.targets:
            value = _cell(chosen, f"{bench_name}.{figure}")
            lines.append(f"| {bench_name}.{figure} | {value} | {'at most' if sense == 'max' else 'at least'} "
                         f"{target:g} |")
        lines.append("")
    header = ["trial", "state", "average uA"] + [SHORT[f"{bench_name}.{figure}"] for bench_name, figure, *_ in TARGETS]
    lines += ["## Trials", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for trial in trials:
        state = trial.state if trial.state == "failed" else ("feasible" if trial.feasible else "infeasible")
        supply = f"{trial.evaluation.supply_ua:.2f}" if trial.state == "complete" else "-"
        cells = [str(trial.number), state, supply] + [_cell(trial, f"{bench_name}.{figure}")
                                                      for bench_name, figure, *_ in TARGETS]
        lines.append("| " + " | ".join(cells) + " |")
    failed = [trial for trial in trials if trial.state == "failed"]
    if failed:
        lines += ["", "Failed trials:", ""]
        lines += [f"- trial {trial.number}: {trial.reason}" for trial in failed]
    return "\n".join(lines) + "\n"


def write_choice(chosen, design, deck=None):
    """Write the chosen trial's values into the design file, and its phics edges into the settle deck."""
    design = Path(design)
    design.write_text(set_entries(design.read_text(), design_values(chosen.values), str(design)))
    if deck is not None:
        deck = Path(deck)
        deck.write_text(set_deck(deck.read_text(), deck_values(chosen.values), str(deck)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer search",
                                     description="Search the output stage, the common-mode feedback, the high tail "
                                                 "and the phics edges with the settle bench in the loop.")
    parser.add_argument("--twin", action="store_true", help="search the static twin (phics never closes)")
    parser.add_argument("--trials", type=int, help=f"default {TRIALS}, or {TWIN_TRIALS} with --twin")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--report", help="the report (default doc/search.md, or doc/twin_search.md with --twin)")
    arguments = parser.parse_args(argv)
    design = TWIN_DESIGN if arguments.twin else DESIGN
    if arguments.trials is None:
        arguments.trials = TWIN_TRIALS if arguments.twin else TRIALS
    variables = TWIN_VARIABLES if arguments.twin else VARIABLES
    report = Path(arguments.report or ("doc/twin_search.md" if arguments.twin else "doc/search.md"))
    folder = Path(arguments.folder) / ("twin" if arguments.twin else "integrator")
    if arguments.trials < 1 or arguments.jobs < 1:
        print("search: error: --trials and --jobs must be at least 1")
        return 1
    for path in (design, SETTLE_DECK):
        if not Path(path).is_file():
            print(f"search: error: {path} does not exist")
            return 1
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = multiprocessing.cpu_count()

    print(f"search: {arguments.trials} trials from seed {arguments.seed} on {design}, {arguments.jobs} runs at a "
          f"time on {cores} cores, into {folder}", flush=True)
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    progress = folder / "trials.txt"
    progress.write_text("")

    # Print each trial as it ends and keep the lines, so that a search cut short leaves its figures
    def report_trial(trial):
        text = line(trial)
        print(text, flush=True)
        with progress.open("a") as stream:
            stream.write(f"{text}; values {trial.values}\n")

    trials = search(lambda values, number: evaluate(values, folder / f"trial_{number:03d}", arguments.twin,
                                                    arguments.jobs, design),
                    variables, arguments.trials, arguments.seed, baseline=BASELINE, report=report_trial)
    seconds = time.monotonic() - started
    chosen, how = choose(trials)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(format_report(trials, chosen, how, variables, arguments.seed, arguments.trials, seconds,
                                    cores, arguments.twin, design))
    print(f"search: {len(trials)} trials in {seconds / 60:.1f} min; wrote {report}")
    if chosen is None:
        print(f"search: FAIL, {how}; {design} is unchanged")
        return 1
    write_choice(chosen, design, None if arguments.twin else SETTLE_DECK)
    print(f"search: chose trial {chosen.number}, {how}; wrote its values into {design}"
          + ("" if arguments.twin else f" and its phics edges into {SETTLE_DECK}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
