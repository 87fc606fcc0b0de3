# Bench post script

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import predictions
from .spice import figures

CELL = "dynamp"
ENDS = ("high", "low")
SIDES = ("outp", "outn")
VCMO_TOLERANCE = 0.050     # V, each output at an openloop end, and the output common mode at a swing level
TARGET_TOLERANCE = 0.050   # V, outp against the level that a swing step asks for
LEVEL = re.compile(r"^\s*level_(\d+)_(?:target|outp|outn|gain_vv)\s*=", re.MULTILINE)


class BenchError(ValueError):
    pass


class Log:
    """The figures of a deck's run.log, each printed exactly once."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise BenchError(f"{self.path} does not exist, so the deck's figures cannot be read")
        try:
            self.text = self.path.read_text(errors="replace")
        except OSError as error:
            raise BenchError(f"{self.path} cannot be read: {error}") from error
        self.values = figures(self.text)

    def value(self, name):
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=.*$", self.text, re.MULTILINE)
        if not lines:
            raise BenchError(f"{self.path} has no line '{name} = number'")
        if len(lines) > 1:
            raise BenchError(f"{self.path} prints {name} {len(lines)} times")
        if name not in self.values:
            raise BenchError(f"{self.path}: the number in '{lines[0].strip()}' cannot be read")
        return self.values[name]

    def gain(self, name):
        value = self.value(name)
        if value <= 0:
            raise BenchError(f"{self.path}: {name} = {value:g}, but a gain must be positive")
        return value

    def current(self, name):
        value = self.value(name)
        if value <= 0:
            raise BenchError(f"{self.path}: {name} = {value:g}, but a quiescent current must be positive")
        return value


def beyond(offset, limit):
    # Allow for the binary rounding of decimal levels, so that an offset of exactly the limit passes
    return abs(offset) > limit + 1e-12


def decibels(gain):
    return 20 * math.log10(gain)


def offset_text(name, level, reference, label):
    offset = level - reference
    side = "above" if offset > 0 else "below"
    return f"{name} {level:.4f} V is {1e3 * abs(offset):.1f} mV {side} {label} ({reference:.4f} V)"


def _variable(environ, name):
    if name not in environ:
        raise BenchError(f"{name} is not set; run this script as a signoff post command")
    return environ[name]


def seed_of(environ):
    """Return the mismatch sample's seed, or None at a corner run."""
    text = _variable(environ, "SIGNOFF_SEED").strip()
    if not text:
        return None
    if not text.isdigit():
        raise BenchError(f"SIGNOFF_SEED is {text!r}, neither empty nor a whole number")
    return int(text)


# Benches

def openloop(log, environ, options):
    seed = seed_of(environ)
    vcmo = log.value("vcmo")
    ends = {}
    for end in ENDS:
        ends[end] = {
            "levels": {side: log.value(f"{end}_{side}") for side in SIDES},
            "gain": log.gain(f"{end}_gain_vv"),
            "current": (log.current(f"{end}_i5_ua") + log.current(f"{end}_i6_ua")) / 2,
        }

    # Judge the output levels, then print each end's gain
    rejected = []
    for end, figures_of_end in ends.items():
        off = [offset_text(side, level, vcmo, "vcmo") for side, level in figures_of_end["levels"].items()
               if beyond(level - vcmo, VCMO_TOLERANCE)]
        if off:
            print(f"openloop: {end} end fails, {' and '.join(off)}, beyond {1e3 * VCMO_TOLERANCE:.0f} mV, "
                  "so it has no gain")
            rejected.append(end)
            continue
        print(f"openloop: {end} end passes, both outputs within {1e3 * VCMO_TOLERANCE:.0f} mV of vcmo "
              f"({vcmo:.4f} V), gain {figures_of_end['gain']:.6g} V/V")
        print(f"gain_db = {decibels(figures_of_end['gain']):.6g}")

    # Print the output currents and their spread between the ends
    for end in ENDS:
        print(f"{end}_iout_ua = {ends[end]['current']:.6g}")
    high, low = ends["high"]["current"], ends["low"]["current"]
    print(f"iout_spread_pct = {100 * abs(high - low) / min(high, low):.6g}")

    # Compare the gain with its prediction at a corner run
    if seed is not None:
        print(f"openloop: mismatch sample {seed}, so no gain prediction is compared")
    else:
        conditions = predictions.conditions_from_environment(environ)
        netlist = _variable(environ, "SIGNOFF_NETLIST")
        schematic = options.schematic or f"build/netlist/{options.cell}.spice"
        view = predictions.view_of_run(netlist, options.cell, schematic)
        predicted = predictions.read(view, conditions, "openloop", options.predictions)
        print(f"openloop: {conditions.describe()}, {view}, prediction from {predicted.path}")
        for end in ENDS:
            expected = predicted[f"gain_{end}"]
            if expected <= 0:
                raise BenchError(f"{predicted.path}: openloop.gain_{end} = {expected:g}, but a gain must be positive")
            if end in rejected:
                print(f"openloop: {end} end has no gain error, because its outputs are off vcmo")
                continue
            measured = ends[end]["gain"]
            print(f"openloop: {end} end, predicted {expected:.6g} V/V against {measured:.6g} V/V")
            print(f"gain_error_pct = {100 * abs(expected - measured) / measured:.6g}")

    # Fail the run on a rejected end. signoff judges only the values printed, so the other end alone would pass the row
    if rejected:
        print(f"openloop: the {' and '.join(rejected)} end outputs are off vcmo, so this run fails", file=sys.stderr)
        return 1
    return 0


def swing(log, environ, options):
    indices = sorted({int(index) for index in LEVEL.findall(log.text)})
    if not indices:
        raise BenchError(f"{log.path} has no line 'level_1_target = number'")
    if indices[0] < 1:
        raise BenchError(f"{log.path}: level indices start at 1, not {indices[0]}")
    vcmo = log.value("vcmo")
    levels = []
    for index in range(1, indices[-1] + 1):
        name = f"level_{index}"
        levels.append({
            "index": index,
            "target": log.value(f"{name}_target"),
            "outp": log.value(f"{name}_outp"),
            "outn": log.value(f"{name}_outn"),
            "gain": log.gain(f"{name}_gain_vv"),
        })

    # Judge each level, then print its gain
    passed, rejected = [], []
    for level in levels:
        common_mode = (level["outp"] + level["outn"]) / 2
        off = []
        if beyond(level["outp"] - level["target"], TARGET_TOLERANCE):
            off.append(offset_text("outp", level["outp"], level["target"], "the target") + f", beyond "
                       f"{1e3 * TARGET_TOLERANCE:.0f} mV")
        if beyond(common_mode - vcmo, VCMO_TOLERANCE):
            off.append(offset_text("the output common mode", common_mode, vcmo, "vcmo") + f", beyond "
                       f"{1e3 * VCMO_TOLERANCE:.0f} mV")
        if off:
            print(f"swing: level {level['index']} fails, {' and '.join(off)}, so it has no gain")
            rejected.append(level["index"])
            continue
        print(f"swing: level {level['index']} passes, outp {level['outp']:.4f} V for {level['target']:.4f} V, "
              f"common mode {common_mode:.4f} V, gain {level['gain']:.6g} V/V")
        print(f"gain_db = {decibels(level['gain']):.6g}")
        passed.append(level)

    # Print the count and the least gain of the levels that passed
    print(f"swing_levels = {len(levels)}")
    if passed:
        least = min(passed, key=lambda level: level["gain"])
        print(f"swing: least gain at level {least['index']}")
        print(f"swing_least_db = {decibels(least['gain']):.6g}")
    else:
        print("swing: no level passed, so there is no least gain")

    # Fail the run on a rejected level, for the same reason as in openloop
    if rejected:
        print(f"swing: {len(rejected)} of {len(levels)} levels fail (level {', '.join(map(str, rejected))}), "
              "so this run fails", file=sys.stderr)
        return 1
    return 0


BENCHES = {"openloop": openloop, "swing": swing}


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.bench",
        description="Judge one signoff run of an amplifier bench from its run.log and print its figures.")
    parser.add_argument("bench", help=" or ".join(BENCHES))
    parser.add_argument("--cell", default=CELL, help="the amplifier's subcircuit (default %(default)s)")
    parser.add_argument("--schematic", help="the project's schematic netlist of the cell (default build/netlist/CELL.spice)")
    parser.add_argument("--predictions", default=predictions.FOLDER, help="the prediction store (default %(default)s)")
    options = parser.parse_args(argv)

    try:
        if options.bench not in BENCHES:
            raise BenchError(f"unknown bench {options.bench!r}; known benches: {', '.join(BENCHES)}")
        log = Log(Path(_variable(environ, "SIGNOFF_DIR")) / "run.log")
        print(f"{options.bench}: read {len(log.values)} figures from {log.path}")
        return BENCHES[options.bench](log, environ, options)
    except (BenchError, predictions.PredictionError) as error:
        print(f"{options.bench}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
