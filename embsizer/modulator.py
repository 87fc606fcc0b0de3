# Third-order feedforward modulator

import argparse
import math
import numbers
import sys

import numpy as np

from . import design as design_file
from . import equations

DESIGN = "design/integrator.toml"
LIMITS = "signoff/integrator.limits.toml"

SIGNAL_LEVEL = -1.0       # dBFS
INITIAL_SPREAD = 1e-6     # share of a quantizer step
DIVERGED = 1e3            # full scales, at any state
MAX_BITS = 16


class ModulatorError(ValueError):
    pass


def whole(name, value, least):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value)
            or value != int(value) or value < least):
        raise ModulatorError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModulatorError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def read_loop(design):
    """Return the loop of the design file's [modulator] section, every voltage per side."""
    conditions, section = design["conditions"], design["modulator"]
    order = whole("modulator.order", section.get("order"), 1)
    bits = whole("modulator.bits", section.get("bits"), 1)
    if bits > MAX_BITS:
        raise ModulatorError(f"modulator.bits must be at most {MAX_BITS}, got {bits}")
    gains = section.get("feedforward")
    if not isinstance(gains, list) or len(gains) != order:
        raise ModulatorError(f"modulator.feedforward must be a list of {order} gains, one per integrator, "
                             f"got {gains!r}")
    gains = tuple(positive(f"modulator.feedforward[{index}]", gain) for index, gain in enumerate(gains))
    samples = whole("modulator.samples", section.get("samples"), 64)
    osr = positive("modulator.osr", section.get("osr"))
    band = int(samples / (2 * osr))
    if band < 8:
        raise ModulatorError(f"{samples} samples at OSR {osr:g} leave only {band} bins in band, fewer than 8")

    # Split the differential full scale between the two sides
    side_scale = positive("modulator.full_scale", section.get("full_scale")) / 2
    levels = 2 ** bits
    return {
        "order": order, "feedforward": gains, "bits": bits, "levels": levels,
        "full_scale": 2 * side_scale, "side_scale": side_scale, "lsb": 2 * side_scale / (levels - 1),
        "coefficient": positive("conditions.c1", conditions.get("c1")) / positive("conditions.c2", conditions.get("c2")),
        "osr": osr, "band": band, "samples": samples, "seed": whole("modulator.seed", section.get("seed"), 0),
        "clock_period": positive("conditions.clock_period", conditions.get("clock_period")),
    }


def signal_bin(samples, osr):
    """Return the prime bin nearest a third of the band edge, so the sine is coherent and never repeats early."""
    target = samples / (2 * osr) / 3
    candidates = [number for number in range(3, int(samples / (2 * osr)) - 1)
                  if all(number % divisor for divisor in range(2, math.isqrt(number) + 1))]
    if not candidates:
        raise ModulatorError(f"no prime bin lies in band for {samples} samples at OSR {osr:g}")
    return min(candidates, key=lambda number: (abs(number - target), number))


def run(loop, signal, error=None, rest=False):
    """Run the loop over signal (V per side) and return its states, output and quantizer input.

    The integrators delay by one sample. The first one's output x1 is in volts
    about its common mode and moves by the coefficient times the input less the
    DAC in each amplifying phase. The later integrators take x1 divided by the
    coefficient, so the loop filter and the NTF do not depend on it. The input
    is also fed forward to the quantizer, which leaves the integrators only the
    shaped quantization error.

    With error given, the quantizer is replaced by the DAC output y + error,
    which gives the loop's linear response. With rest, the states start at
    zero in place of the seed's small random values.
    """
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.isfinite(signal)):
        raise ModulatorError("the input holds a value that is not finite")
    coefficient, gains, lsb, levels = loop["coefficient"], loop["feedforward"], loop["lsb"], loop["levels"]
    clip, bound = loop["side_scale"] + lsb / 2, DIVERGED * loop["full_scale"] * max(coefficient, 1.0)

    # Draw the initial states
    generator = np.random.default_rng(loop["seed"])
    states = [0.0] * loop["order"] if rest else list(lsb * generator.uniform(-INITIAL_SPREAD, INITIAL_SPREAD, loop["order"]))

    count = len(signal)
    first = np.empty(count + 1)
    output = np.empty(count)
    quantizer_input = np.empty(count)
    for index in range(count):
        value = signal[index]
        level = value + gains[0] * states[0] / coefficient + sum(gain * state for gain, state in zip(gains[1:], states[1:]))
        if error is None:
            code = min(max(math.floor(level / lsb + levels / 2), 0), levels - 1)
            dac = (code - (levels - 1) / 2) * lsb
        else:
            dac = level + error[index]
        first[index], output[index], quantizer_input[index] = states[0], dac, level

        # Integrate, last stage first so every stage takes the old value of the one before
        for stage in range(len(states) - 1, 1, -1):
            states[stage] += states[stage - 1]
        if len(states) > 1:
            states[1] += states[0] / coefficient
        states[0] += coefficient * (value - dac)
        if not all(math.isfinite(state) and abs(state) <= bound for state in states):
            raise ModulatorError(f"the loop diverged at sample {index}: a state reached "
                                 f"{max(abs(state) for state in states):.3g} V, over {bound:.3g} V")
    first[count] = states[0]
    overloaded = np.abs(quantizer_input) > clip
    return {"first": first, "output": output, "quantizer_input": quantizer_input, "clip": clip,
            "overloads": int(np.count_nonzero(overloaded)),
            "first_overload": int(np.argmax(overloaded)) if overloaded.any() else None}


def sqnr(output, bin_index, osr):
    """Return the in-band SQNR in dB of a coherent sine in bin_index, through a periodic Hann window.

    The sine fills bins bin_index - 1 to bin_index + 1, and bins 0 and 1 hold
    the window's DC, so the noise is summed over bins 2 to the band edge
    without those.
    """
    count = len(output)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(output * window)) ** 2
    band = int(count / (2 * osr))
    if not 3 <= bin_index <= band - 1:
        raise ModulatorError(f"bin {bin_index} is not inside bins 3 to {band - 1}")
    signal = power[bin_index - 1:bin_index + 2].sum()
    noise = power[2:band + 1].sum() - signal
    if not (np.isfinite(signal) and np.isfinite(noise) and signal > 0 and noise > 0):
        raise ModulatorError(f"the spectrum gives no SQNR (signal {signal:.3g}, noise {noise:.3g})")
    return float(10 * np.log10(signal / noise))


def largest_move(first):
    """Return the largest change of the first integrator's output from one phase to the next, either way."""
    return float(np.max(np.abs(np.diff(first))))


def simulate(loop):
    """Run a -1 dBFS sine and return the first integrator's excursion and moves, the overloads and the SQNR."""
    bin_index = signal_bin(loop["samples"], loop["osr"])
    amplitude = loop["side_scale"] * 10 ** (SIGNAL_LEVEL / 20)
    phase = np.random.default_rng(loop["seed"]).uniform(0, 2 * np.pi)
    times = np.arange(loop["samples"])
    result = run(loop, amplitude * np.sin(2 * np.pi * bin_index * times / loop["samples"] + phase))
    first = result["first"]
    return {
        "bin": bin_index, "frequency": bin_index / (loop["samples"] * loop["clock_period"]), "amplitude": amplitude,
        "highest": float(first.max()), "lowest": float(first.min()),
        "move": largest_move(first),
        "overloads": result["overloads"], "first_overload": result["first_overload"],
        "largest_input": float(np.max(np.abs(result["quantizer_input"]))), "clip": result["clip"],
        "sqnr": sqnr(result["output"], bin_index, loop["osr"]),
    }


def idle_pattern(loop):
    """Return the idle pattern of equation (6), p, with the input grounded.

    p is half the peak-to-peak swing of the first integrator's output per side,
    in volts about its common mode, over the last three quarters of the run.
    That output is the node whose finite gain leaks, so the dead zone is set
    against the pattern there.
    """
    result = run(loop, np.zeros(loop["samples"]))
    settled = result["first"][loop["samples"] // 4:]
    p = 0.5 * float(settled.max() - settled.min())
    if result["overloads"]:
        raise ModulatorError(f"the quantizer overloaded {result['overloads']} times with the input grounded")
    if not (math.isfinite(p) and p > 0):
        raise ModulatorError(f"the idle pattern has no swing (p = {p})")
    return {"p": p, "first": result["first"], "output": result["output"], "settle": loop["samples"] // 4}


def dead_zone_gain(p, delta):
    """Least amplifier gain for a dead zone delta, equation (6), as a ratio."""
    return float(equations.gain_bound_dead_zone(p, delta))


def noise_row(path=LIMITS):
    """Return the specification's noise row maximum in V rms."""
    data = design_file.read_toml(path, "limits file", ModulatorError)
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == "noise"]
    if len(rows) != 1:
        raise ModulatorError(f"{path} must hold exactly one spec row named noise, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "uV":
        raise ModulatorError(f"{path}: the noise row's unit must be uV, not {row.get('unit')!r}")
    return positive(f"{path}: the noise row's max", row.get("max")) * 1e-6


def read_limits(design, noise):
    """Return the check's limits from the design file, with the noise from the specification."""
    section, conditions = design["modulator"], design["conditions"]
    limits = {name: positive(f"modulator.{name}", section.get(name))
              for name in ("swing_low", "swing_high", "settle_step", "sqnr_margin")}
    if not limits["swing_low"] < limits["swing_high"]:
        raise ModulatorError(f"modulator.swing_low ({limits['swing_low']:g} V) must be under "
                             f"modulator.swing_high ({limits['swing_high']:g} V)")
    limits["vcmo"] = positive("conditions.vcmo", conditions.get("vcmo"))
    limits["noise"] = positive("noise", noise)
    return limits


def thermal_snr(loop, noise):
    """Return the SNR that equation (4) gives at the full scale for a total noise in V rms, in-band share 1/OSR."""
    return float(equations.snr_from_noise(loop["full_scale"], noise**2 / loop["osr"]))


def judge(figures, limits):
    """Return the failures of the figures against the limits; a figure that is not finite fails."""
    failures = []
    excursion = max(figures["highest"], -figures["lowest"])
    top, bottom = limits["vcmo"] + excursion, limits["vcmo"] - excursion
    if not top <= limits["swing_high"]:
        failures.append(f"an output reaches {top:.4f} V, over {limits['swing_high']:g} V")
    if not bottom >= limits["swing_low"]:
        failures.append(f"an output reaches {bottom:.4f} V, under {limits['swing_low']:g} V")
    if not figures["move"] <= limits["settle_step"]:
        failures.append(f"the first integrator moves {figures['move']:.4f} V in one phase, "
                        f"over the {limits['settle_step']:g} V step")
    if figures["overloads"] != 0:
        failures.append(f"the quantizer overloaded at {figures['overloads']} samples, first at sample "
                        f"{figures['first_overload']} (input up to {figures['largest_input']:.4f} V against "
                        f"{figures['clip']:.4f} V)")
    margin = figures["sqnr"] - figures["snr"]
    if not margin >= limits["sqnr_margin"]:
        failures.append(f"the SQNR of {figures['sqnr']:.2f} dB is only {margin:.2f} dB above the SNR of "
                        f"{figures['snr']:.2f} dB, under {limits['sqnr_margin']:g} dB")
    return failures


def describe(loop):
    gains = ", ".join(f"{gain:g}" for gain in loop["feedforward"])
    later = ", ".join([f"1/{loop['coefficient']:g}"] + ["1"] * (loop["order"] - 2)) if loop["order"] > 1 else "none"
    return (f"order {loop['order']} feedforward loop, feedforward gains {gains}, {loop['bits']} bits "
            f"({loop['levels']} levels), full scale {loop['full_scale']:g} V differential peak, OSR {loop['osr']:g}\n"
            f"first integrator coefficient C1/C2 = {loop['coefficient']:g} V/V per side, later integrator gains {later}")


def check(design, noise):
    """Run the model and return its report lines and failures."""
    loop = read_loop(design)
    limits = read_limits(design, noise)
    conditions = design["conditions"]
    figures = simulate(loop)
    figures["snr"] = thermal_snr(loop, noise)
    pattern = idle_pattern(loop)
    excursion = max(figures["highest"], -figures["lowest"])
    lines = describe(loop).splitlines() + [
        f"{loop['samples']} samples, seed {loop['seed']}, sine at {SIGNAL_LEVEL:g} dBFS ({figures['amplitude']:.4f} V "
        f"peak per side) in bin {figures['bin']} ({figures['frequency'] / 1e3:.2f} kHz), periodic Hann window",
        f"input and DAC pins at {conditions['vcm_input']:g} V +- {loop['side_scale']:g} V, summing nodes at "
        f"vcmi {conditions['vcmi']:g} V +- {conditions['common_mode_tolerance']:g} V",
        f"first integrator per side: {figures['highest']:+.4f} V to {figures['lowest']:+.4f} V about vcmo "
        f"{limits['vcmo']:g} V, so the outputs span {limits['vcmo'] - excursion:.4f} V to "
        f"{limits['vcmo'] + excursion:.4f} V (limit {limits['swing_low']:g} V to {limits['swing_high']:g} V)",
        f"largest move in one phase: {figures['move']:.4f} V per side (limit {limits['settle_step']:g} V)",
        f"quantizer input at most {figures['largest_input']:.4f} V per side against {figures['clip']:.4f} V, "
        f"{figures['overloads']} overloads",
        f"SQNR in band (bins 2 to {loop['band']}): {figures['sqnr']:.2f} dB",
        f"noise {noise * 1e6:g} uV rms, {noise * 1e6 / math.sqrt(loop['osr']):.2f} uV in band: equation (4) gives "
        f"an SNR of {figures['snr']:.2f} dB ({figures['snr'] - 3:.2f} dB with a 3 dB margin), "
        f"{figures['sqnr'] - figures['snr']:.2f} dB under the SQNR (limit {limits['sqnr_margin']:g} dB)",
        f"idle pattern with the input grounded: p = {pattern['p'] * 1e3:.3f} mV per side at the first integrator",
    ]
    return lines, judge(figures, limits), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer check modulator",
                                     description="Check the first integrator's swing, moves and SQNR in the modulator.")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--limits", default=LIMITS, help="the specification, whose noise row sets the SNR")
    arguments = parser.parse_args(argv)
    name = "check modulator"
    print(f"{name}: {arguments.design}, noise from the noise row of {arguments.limits}")

    # Fail, never skip, when the model cannot run
    try:
        design = design_file.load(arguments.design)
        lines, failures, _ = check(design, noise_row(arguments.limits))
    except (ValueError, KeyError) as error:
        print(f"{name}: error: {error}")
        print(f"{name}: FAIL")
        return 1
    for line in lines:
        print(f"{name}: {line}")
    for failure in failures:
        print(f"{name}: FAIL {failure}")
    print(f"{name}: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
