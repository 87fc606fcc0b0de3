# Idle pattern of a second-order modulator

import numbers

import numpy as np

from embsizer import equations

INITIAL_SPREAD = 1e-6


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def coefficient(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def idle_pattern(a1=0.5, a2=0.5, reference=1.0, periods=4096, settle=1024, seed=1):
    """Simulate the loop with a grounded input and return its idle pattern.

    The loop is the Boser-Wooley form, two delaying integrators in cascade, a
    comparator and a 1-bit DAC fed back to both integrators:

        v[n]    = reference * sign(y2[n])   (sign(0) taken as +1)
        y1[n+1] = y1[n] + a1 * (u[n] - v[n])
        y2[n+1] = y2[n] + a2 * (y1[n] - v[n])

    with u = 0. Both integrators start at a random value within INITIAL_SPREAD
    of the reference, drawn from the generator seeded with seed, so the pattern
    does not hang on an exact zero and still repeats exactly for one seed.

    The result holds p, half the peak-to-peak swing of y1 over the samples
    from settle on (in the units of reference), y1 and bits (+1 or -1) for
    all periods samples, and settle.
    """
    a1 = coefficient("a1", a1)
    a2 = coefficient("a2", a2)
    reference = coefficient("reference", reference)
    periods = count("periods", periods)
    settle = count("settle", settle)
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")

    # Keep two samples after settling, because one sample has no swing and would give p = 0
    if settle > periods - 2:
        raise ValueError(f"settle must be at most periods - 2 = {periods - 2}, got {settle}")

    # Draw the initial state
    generator = np.random.default_rng(seed)
    first, second = reference * generator.uniform(-INITIAL_SPREAD, INITIAL_SPREAD, 2)

    # Run the loop
    y1 = np.empty(periods)
    bits = np.empty(periods, dtype=np.int8)
    for index in range(periods):
        bit = 1 if second >= 0 else -1
        y1[index] = first
        bits[index] = bit
        feedback = reference * bit
        first, second = first + a1 * (0.0 - feedback), second + a2 * (first - feedback)

    # Measure the swing after settling
    window = y1[settle:]
    p = 0.5 * (window.max() - window.min())
    if not np.isfinite(p) or p <= 0:
        raise ValueError(f"the idle pattern has no swing (p = {p})")
    return {"p": float(p), "y1": y1, "bits": bits, "settle": settle}


def dead_zone_gain(p, delta=10e-6):
    """Least amplifier gain for a dead zone delta, equation (6), as a ratio."""
    return equations.gain_bound_dead_zone(p, delta)
