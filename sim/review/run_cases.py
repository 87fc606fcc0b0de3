#!/usr/bin/env python3
# Review cases on a behavioural integrator

import re
import sys
from pathlib import Path

from embsizer import spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "sc_integrator.spice"
BUILD = ROOT / "build" / "review"

# Deck defaults that the verdicts use
C1 = 4e-12
C2 = 0.25e-12
VCMO = 1.65
VLOW = 0.4
VHIGH = 2.9
VCMI = 1.0

# The linear test band is the settling band of 0.1 %
LINEAR_BAND = 1e-3
SETTLED_V = 1e-3


class ReviewError(RuntimeError):
    pass


def deck(**settings):
    text = DECK.read_text()
    for name, value in settings.items():
        pattern = rf"^\.param {name} = .*$"
        text, count = re.subn(pattern, f".param {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise ReviewError(f"the deck has no single .param line for {name}")
    return text


def simulate(case, name, wanted, **settings):
    folder = BUILD / case / name
    print(f"{case}/{name}: running in {folder.relative_to(ROOT)}", flush=True)
    values = spice.figures(spice.run(deck(**settings), folder, name))
    missing = [figure for figure in wanted if figure not in values]
    if missing:
        raise ReviewError(f"{case}/{name} printed no {', '.join(missing)}")
    return values


def show(case, name, figure, value, unit=""):
    print(f"  {case}/{name}: {figure} = {value:.6g}{unit}")


def case_clipping():
    ratio = C1 / C2
    ends = ("outp_end", "outn_end")

    # Apply a single-bit reference of 0.5 V per side from rest
    clip = simulate("case1", "reference_500mV", ends + ("sum_diff",),
                    vcmi=VCMI, in_cm=VCMO, ref_cm=VCMO, in_half=0, ref_half=0.5)
    ideal = ratio * (0 - 0.5)
    show("case1", "reference_500mV", "unclipped_step_v", ideal)
    for figure in ends + ("sum_diff",):
        show("case1", "reference_500mV", figure, clip[figure], " V")
    clipped = clip["outp_end"] <= VLOW + 1e-3 and clip["outn_end"] >= VHIGH - 1e-3

    # Step the input by small amounts to find the linear end
    steps = {}
    for millivolts in (62.5, 78, 79):
        name = f"input_{millivolts:g}mV".replace(".", "p")
        delta = millivolts * 1e-3
        values = simulate("case1", name, ends,
                          vcmi=VCMI, in_cm=VCMO, ref_cm=VCMO, in_half=delta, ref_half=0)
        step = values["outp_end"] - VCMO
        deviation = step / (ratio * delta) - 1
        steps[millivolts] = (step, abs(deviation) <= LINEAR_BAND)
        show("case1", name, "step_v", step, " V")
        show("case1", name, "deviation_pct", 100 * deviation, " %")

    gain = steps[62.5][0] / 62.5e-3
    limit = (VHIGH - VCMO) / gain
    print(f"  case1/input_62p5mV: step_gain = {gain:.6g}")
    print(f"  case1/input_62p5mV: linear_limit_mv = {1e3 * limit:.4g}")
    linear = [mv for mv, (step, inside) in steps.items() if inside]
    bracket = steps[78][1] and not steps[79][1]

    if clipped and bracket:
        print(f"case 1: holds for the plan, output clips at {clip['outp_end']:.3g} V and "
              f"{clip['outn_end']:.3g} V against an unclipped step of {abs(ideal):.3g} V, "
              f"and stays linear only up to {1e3 * limit:.1f} mV of input minus reference "
              f"per side ({max(linear):g} mV linear, 79 mV clipped)")
    else:
        print(f"case 1: does not hold as stated, outputs {clip['outp_end']:.3g} V and "
              f"{clip['outn_end']:.3g} V, linear at {linear} mV")
    return clipped and bracket


def case_common_mode():
    periods = 8
    wanted = [f"sum_cm_{k}" for k in range(1, periods + 1)]
    runs = {
        "unequal": (1.65, 1.0),
        "equal": (1.65, 1.65),
        "tolerance_low": (1.65, 1.55),
        "tolerance_high": (1.65, 1.75),
    }
    settled = {}

    # Run each pair of input and reference common modes
    for name, (input_cm, reference_cm) in runs.items():
        values = simulate("case3", name, wanted, vcmi=VCMI, in_cm=input_cm,
                          ref_cm=reference_cm, periods=periods)
        expected = VCMI + reference_cm - input_cm
        trace = [values[figure] for figure in wanted]
        inside = [k for k, level in enumerate(trace, 1) if abs(level - expected) <= SETTLED_V]
        first = inside[0] if inside and inside[-1] == periods else None
        settled[name] = (trace, expected, first)
        for k, level in enumerate(trace, 1):
            show("case3", name, f"sum_cm_{k}", level, " V")
        show("case3", name, "expected_v", expected, " V")
        print(f"  case3/{name}: periods_to_1mV = {first if first else 'never'}")

    # Judge against the charge balance
    unequal, expected, first = settled["unequal"]
    equal_trace, equal_expected, _ = settled["equal"]
    stays = all(abs(level - VCMI) <= SETTLED_V for level in equal_trace)
    low = settled["tolerance_low"][0][-1]
    high = settled["tolerance_high"][0][-1]
    holds = first is not None and stays and all(settled[name][2] for name in runs)
    if holds:
        print(f"case 3: holds for the plan, summing node settles at {unequal[-1]:.3g} V "
              f"(expected {expected:.3g} V) within 1 mV after {first} periods, stays at "
              f"{equal_trace[-1]:.3g} V with equal common modes, and settles at "
              f"{low:.3g} V and {high:.3g} V at the ends of the 0.1 V tolerance")
    else:
        print(f"case 3: does not hold as stated, summing node ends at {unequal[-1]:.3g} V "
              f"(expected {expected:.3g} V), equal case ends at {equal_trace[-1]:.3g} V")
    return holds


def main():
    try:
        results = [case_clipping()]
        print("case 2: not simulated here, it needs the transistor-level amplifier")
        results.append(case_common_mode())
    except (spice.SpiceError, ReviewError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0 if all(results) else 2


if __name__ == "__main__":
    sys.exit(main())
