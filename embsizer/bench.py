# Bench post script

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import predictions, probe, waveform
from .spice import figures

ENDS = ("high", "low")
SIDES = ("outp", "outn")
VCMO_TOLERANCE = 0.050     # V, each output at an openloop end, and the output common mode at a swing level
TARGET_TOLERANCE = 0.050   # V, outp against the level that a swing step asks for
STEP = 1.0                 # V, each output's move in the settle bench
STEP_TOLERANCE = 0.10      # share of STEP by which a run's move may differ before the run is rejected
BAND = 1e-3                # V, the settling band about each output's settled value
CM_CHANGE = 1e-3           # V, the output common mode's change between the two settled periods
WAVEFORMS = "settle.txt"   # columns written by the settle deck
COLUMNS = ("time", "v(outp)", "v(outn)", "supply_current")
LEVEL = re.compile(r"^\s*level_(\d+)_(?:target|outp|outn|oc|gain_vv)\s*=", re.MULTILINE)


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


def prediction(environ, options, section):
    """Return the run's conditions, its view and the prediction's section for those conditions."""
    conditions = predictions.conditions_from_environment(environ)
    netlist = _variable(environ, "SIGNOFF_NETLIST")
    schematic = options.schematic or f"build/netlist/{options.cell}.spice"
    view = predictions.view_of_run(netlist, options.cell, schematic)
    return conditions, view, predictions.read(view, conditions, section, options.predictions)


# Benches

def openloop(log, environ, options):
    seed = seed_of(environ)
    vcmo = log.value("vcmo")
    ends = {}
    for end in ENDS:
        ends[end] = {
            "levels": {side: log.value(f"{end}_{side}") for side in SIDES},
            "oc": log.value(f"{end}_oc"),
            "gain": log.gain(f"{end}_gain_vv"),
            "current": (log.current(f"{end}_i5_ua") + log.current(f"{end}_i6_ua")) / 2,
        }

    # Judge the output levels, then print each end's gain
    rejected = []
    for end, figures_of_end in ends.items():
        print(f"openloop: {end} end, the servo holds oc at {figures_of_end['oc']:.4f} V")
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
    elif options.predictions is None:
        print("openloop: no prediction store, so no gain prediction is compared")
    else:
        conditions, view, predicted = prediction(environ, options, "openloop")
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
            "oc": log.value(f"{name}_oc"),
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
              f"common mode {common_mode:.4f} V, oc {level['oc']:.4f} V, gain {level['gain']:.6g} V/V")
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


# Settle bench

def read_waveforms(path, columns=COLUMNS, names=("time", "outp", "outn", "supply"), what="settle"):
    """Read a deck's wrdata waveforms as a dict of arrays by names, with time rising."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist, so the {what} waveforms cannot be read")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if tuple(header) != tuple(columns):
        raise BenchError(f"{path} has the columns {' '.join(header)}, not {' '.join(columns)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(columns):
        raise BenchError(f"{path} holds {data.shape[0] if data.ndim == 2 else 0} rows of {len(columns)} numbers, "
                         "too few for a transient")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise in every row")
    return {name: data[:, index] for index, name in enumerate(names)}


def average(time, wave, start, end):
    """Return the mean of wave over start to end by the trapezoid rule on the run's own samples."""
    import numpy as np

    if not time[0] <= start < end <= time[-1]:
        raise BenchError(f"the window {start:g} s to {end:g} s is not inside the run, {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.interp(times, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (end - start))


def common_mode(log, waves):
    """Return the output common mode's change between the two settled periods and its settled offset from vcmo (V).

    The change is the common mode at the end of the second settled amplifying
    phase less that at the end of the first. The offset is taken at the end of
    the stretched amplifying phase.
    """
    import numpy as np

    first, second = log.value("time_settled_first"), log.value("time_settled_second")
    start, end = log.value("time_amplify"), log.value("time_amplify_end")
    if not 0 < first < second < start < end:
        raise BenchError(f"{log.path}: the settled periods end at {first:g} and {second:g} s, which must come in "
                         f"order before the stepped amplifying phase at {start:g} s")
    time = waves["time"]
    common = (waves["outp"] + waves["outn"]) / 2
    change = float(np.interp(second, time, common) - np.interp(first, time, common))
    offset = float(np.interp(end, time, common)) - log.value("level_vcmo")
    return change, offset


def settle(log, environ, options):
    import numpy as np

    seed = seed_of(environ)
    period_start, period = log.value("time_period_start"), log.value("time_period")
    start, end, held = log.value("time_amplify"), log.value("time_amplify_end"), log.value("time_sample_end")
    if not (0 <= period_start < period_start + period <= start < end < held):
        raise BenchError(f"{log.path}: the times {period_start:g}, {period:g}, {start:g}, {end:g} and {held:g} s "
                         "are out of order")
    waves = read_waveforms(Path(log.path).parent / WAVEFORMS)
    time = waves["time"]
    if time[-1] < held:
        raise BenchError(f"the run stops at {time[-1]:g} s, before the end of the sampling phase at {held:g} s")

    # Reject a run whose step is not the bench's
    rejected = []
    for side, sign in (("outp", 1), ("outn", -1)):
        moved = sign * (np.interp(end, time, waves[side]) - np.interp(start, time, waves[side]))
        print(f"settle: {side} moves {moved:+.4f} V in the stepped amplifying phase")
        if abs(moved - STEP) > STEP_TOLERANCE * STEP:
            rejected.append(f"{side} moves {moved:+.4f} V, not {STEP:g} V within {100 * STEP_TOLERANCE:g} %")

    # Reject a run whose refresh has not reached its periodic level
    change, offset = common_mode(log, waves)
    print(f"settle: the output common mode moves {1e3 * change:+.3f} mV from the first settled period to the "
          f"second, and settles {1e3 * offset:+.2f} mV from vcmo")
    print(f"cm_change_mv = {1e3 * change:.6g}")
    print(f"cm_offset_mv = {1e3 * offset:.6g}")
    if beyond(change, CM_CHANGE):
        rejected.append(f"the output common mode moves {1e3 * change:+.3f} mV between the settled periods, beyond "
                        f"{1e3 * CM_CHANGE:g} mV, so the refresh has not reached its periodic level")

    # Print the settling time, the hold and the kick of each output
    times = {}
    for side in SIDES:
        wave = waves[side]
        final = float(np.interp(end, time, wave))
        try:
            times[side] = waveform.settling_time(time, wave, start, end, BAND)
        except waveform.WaveformError as error:
            raise BenchError(f"{side} does not settle: {error}") from None
        after = (time > end) & (time < held)
        hold = float(np.interp(held, time, wave)) - final
        kick = float(np.max(np.abs(wave[after] - final))) if after.any() else abs(hold)
        print(f"settle: {side} settles to {final:.5f} V, within {1e3 * BAND:g} mV after {1e9 * times[side]:.2f} ns; "
              f"the sampling phase after it leaves it {1e3 * hold:+.3f} mV off, with a kick of {1e3 * kick:.2f} mV")
        print(f"settle_ns = {1e9 * times[side]:.6g}")
        print(f"hold_mv = {1e3 * abs(hold):.6g}")
        print(f"kick_mv = {1e3 * kick:.6g}")

    # Average the supply over one normal period, iref included
    supply = average(time, waves["supply"], period_start, period_start + period)
    print(f"settle: supply averaged over {1e9 * period_start:g} ns to {1e9 * (period_start + period):g} ns")
    print(f"supply_ua = {1e6 * supply:.6g}")

    # Compare the slower output with the prediction at a corner run
    if seed is not None:
        print(f"settle: mismatch sample {seed}, so no settling prediction is compared")
    elif options.predictions is None:
        print("settle: no prediction store, so no settling prediction is compared")
    elif not rejected:
        conditions, view, predicted = prediction(environ, options, "settle")
        expected, measured = predicted["settle_ns"], 1e9 * max(times.values())
        if expected <= 0:
            raise BenchError(f"{predicted.path}: settle.settle_ns = {expected:g}, but a time must be positive")
        if measured <= 0:
            raise BenchError("neither output left the band, so the run has no settling time to compare")
        print(f"settle: {conditions.describe()}, {view}, predicted {expected:.4g} ns against {measured:.4g} ns "
              f"from {predicted.path}")
        print(f"settle_error_pct = {100 * abs(expected - measured) / measured:.6g}")

    if rejected:
        print(f"settle: {' and '.join(rejected)}, so this run fails", file=sys.stderr)
        return 1
    return 0


# Loop bench

def static_levels(log, states, what):
    """Read and judge the DC levels of each static state; return the levels and the states that fail."""
    vcmi, vcmo = log.value("vcmi"), log.value("vcmo")
    levels, rejected = {}, []
    for state in states:
        levels[state] = {node: log.value(f"{state}_{node}") for node in probe.NODES}
        found = levels[state]
        print(f"{what}: {state.replace('_', ' ')}, summing nodes {found['sump']:.4f} and {found['sumn']:.4f} V, "
              f"outputs {found['outp']:.4f} and {found['outn']:.4f} V, oc {found['oc']:.4f} V")
        faults = probe.level_faults(found, vcmi, vcmo)
        if faults:
            print(f"{what}: {state.replace('_', ' ')} fails, {' and '.join(faults)}, beyond "
                  f"{1e3 * probe.LEVEL_TOLERANCE:.0f} mV")
            rejected.append(state)
    return levels, rejected


def loop(log, environ, options):
    seed = seed_of(environ)
    folder = Path(log.path).parent
    _, off_level = static_levels(log, probe.STATES, "loop")

    # Measure each state's margin from its two probe runs. A state off its levels, or whose loop gain has
    # no valid margin, prints a margin of 0 deg, which fails its row
    margins = {}
    for state in probe.STATES:
        phase, end = state.split("_")
        if state in off_level:
            print(f"loop: {phase} phase, {end} tail is off its operating point, so its margin is printed as 0 deg")
            print(f"pm_{phase}_deg = 0")
            continue
        try:
            frequency, gain = probe.loop_gain(folder, state)
        except probe.ProbeError as error:
            raise BenchError(str(error)) from None
        found = probe.margin(frequency, gain)
        if found.reason is not None:
            print(f"loop: {phase} phase, {end} tail has no margin, because {found.reason}, so its margin is "
                  "printed as 0 deg")
            print(f"pm_{phase}_deg = 0")
            continue
        print(f"loop: {phase} phase, {end} tail, margin {found.degrees:.2f} deg at {found.unity / 1e6:.4g} MHz")
        print(f"pm_{phase}_deg = {found.degrees:.6g}")
        if not 0 < found.degrees:
            print(f"loop: {phase} phase, {end} tail, the margin is not positive, so the closed loop is unstable")
            continue
        margins[state] = found.degrees

    # Compare each positive margin with its prediction at a corner run
    if seed is not None:
        print(f"loop: mismatch sample {seed}, so no margin prediction is compared")
        return 0
    if options.predictions is None:
        print("loop: no prediction store, so no margin prediction is compared")
        return 0
    conditions, view, predicted = prediction(environ, options, "loop")
    print(f"loop: {conditions.describe()}, {view}, prediction from {predicted.path}")
    for state, measured in margins.items():
        expected = predicted[f"pm_{state}"]
        print(f"loop: {state.replace('_', ' ')}, predicted {expected:.2f} deg against {measured:.2f} deg")
        print(f"pm_error_pct = {100 * abs(expected - measured) / measured:.6g}")
    return 0


# Noise bench

NOISE_RUNS = {"sample": "sample_high", "amplify": "amplify_low"}   # run to its static state
NOISE_AGREEMENT = 0.02   # share by which the post script's integral may differ from ngspice's own


def read_density(path):
    """Read a wrdata file of the output noise density (V/sqrt(Hz)) and return frequency and density (V^2/Hz)."""
    import numpy as np

    try:
        data = probe.read_columns(path, 2, "frequency and density", least=3)
    except probe.ProbeError as error:
        raise BenchError(str(error)) from None
    if np.any(data[:, 1] < 0):
        raise BenchError(f"{path}: the noise density is negative at {data[np.argmax(data[:, 1] < 0), 0]:g} Hz")
    return data[:, 0], data[:, 1] ** 2


def noise(log, environ, options):
    from . import noise_model

    seed = seed_of(environ)
    folder = Path(log.path).parent
    _, rejected = static_levels(log, list(NOISE_RUNS.values()), "noise")

    # Integrate each run's density and hold it against ngspice's own integral
    powers = {}
    for run, state in NOISE_RUNS.items():
        frequency, density = read_density(folder / f"noise_{run}.txt")
        try:
            power = noise_model.integrate(frequency, density)
        except noise_model.NoiseModelError as error:
            raise BenchError(f"noise_{run}.txt: {error}") from None
        own = log.value(f"{run}_total_uvrms")
        microvolts = 1e6 * math.sqrt(power)
        print(f"noise: {run} run, {microvolts:.3f} uV rms across C1 from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
              f"({own:.3f} uV by ngspice's own integral)")
        if not abs(microvolts - own) <= NOISE_AGREEMENT * own:
            raise BenchError(f"the {run} run integrates to {microvolts:.4g} uV, and ngspice's own integral is "
                             f"{own:.4g} uV, more than {100 * NOISE_AGREEMENT:g} % apart")
        powers[run] = power

    # Add the phases in power, unscaled
    total = math.sqrt(sum(powers.values()))
    if not rejected:
        print(f"noise_uvrms = {1e6 * total:.6g}")

    # Compare the total and the amplifying phase with the model at a corner run
    if seed is not None:
        print(f"noise: mismatch sample {seed}, so no noise prediction is compared")
    elif options.predictions is None:
        print("noise: no prediction store, so no noise prediction is compared")
    elif not rejected:
        conditions, view, predicted = prediction(environ, options, "noise")
        print(f"noise: {conditions.describe()}, {view}, prediction from {predicted.path}")
        for name, figure, measured in (("noise_uvrms", "noise_error_pct", 1e6 * total),
                                       ("amplify_uvrms", "amplify_error_pct", 1e6 * math.sqrt(powers["amplify"]))):
            expected = predicted[name]
            if expected <= 0:
                raise BenchError(f"{predicted.path}: noise.{name} = {expected:g}, but a noise must be positive")
            print(f"noise: {name.split('_')[0]}, predicted {expected:.3f} uV against {measured:.3f} uV")
            print(f"{figure} = {100 * abs(expected - measured) / measured:.6g}")

    if rejected:
        print(f"noise: {' and '.join(state.replace('_', ' ') for state in rejected)} off their levels, and a noise "
              "has no failing figure to print, so this run fails", file=sys.stderr)
        return 1
    return 0


BENCHES = {"openloop": openloop, "swing": swing, "settle": settle, "loop": loop, "noise": noise}
CELLS = {"openloop": "dynamp", "swing": "dynamp", "settle": "integrator", "loop": "integrator", "noise": "integrator"}


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.bench",
        description="Judge one signoff run of an amplifier bench from its run.log and print its figures.")
    parser.add_argument("bench", help=" or ".join(BENCHES))
    parser.add_argument("--cell", help="the cell's subcircuit (default dynamp, or integrator for settle, loop and noise)")
    parser.add_argument("--schematic", help="the project's schematic netlist of the cell (default build/netlist/CELL.spice)")
    parser.add_argument("--predictions", default=predictions.FOLDER, help="the prediction store (default %(default)s)")
    options = parser.parse_args(argv)

    try:
        if options.bench not in BENCHES:
            raise BenchError(f"unknown bench {options.bench!r}; known benches: {', '.join(BENCHES)}")
        options.cell = options.cell or CELLS[options.bench]
        log = Log(Path(_variable(environ, "SIGNOFF_DIR")) / "run.log")
        print(f"{options.bench}: read {len(log.values)} figures from {log.path}")
        return BENCHES[options.bench](log, environ, options)
    except (BenchError, predictions.PredictionError) as error:
        print(f"{options.bench}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
