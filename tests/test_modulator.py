# Idle pattern tests

import math

import numpy as np
import pytest

from embsizer import equations, modulator


@pytest.fixture(scope="module")
def default():
    result = modulator.idle_pattern()
    print(f"modulator: a1 = a2 = 0.5, reference 1, 4096 periods, settle 1024, seed 1 gives p = {result['p']:.9f}")
    return result


# Repeat and size the pattern
def test_same_seed_repeats_exactly(default):
    again = modulator.idle_pattern()
    print(f"modulator: second run gives p = {again['p']:.9f}")
    assert again["p"] == default["p"]
    assert np.array_equal(again["y1"], default["y1"])
    assert np.array_equal(again["bits"], default["bits"])


def test_other_seed_gives_same_pattern(default):
    other = modulator.idle_pattern(seed=7)
    print(f"modulator: seed 7 gives p = {other['p']:.9f}")
    assert not np.array_equal(other["y1"], default["y1"])
    assert other["p"] == pytest.approx(default["p"], abs=1e-5)


def test_amplitude_in_known_range(default):
    print(f"modulator: p = {default['p']:.6f} of the reference")
    assert 0.1 < default["p"] < 1.0
    assert len(default["y1"]) == 4096
    assert len(default["bits"]) == 4096
    assert set(np.unique(default["bits"])) == {-1, 1}


def test_bits_average_to_zero(default):
    mean = float(np.mean(default["bits"][1024:]))
    print(f"modulator: mean of the last 3072 bits is {mean:+.6f}")
    assert abs(mean) < 1e-2


def test_amplitude_is_a1_times_reference():
    # With u = 0 the loop settles to the fs/4 cycle + + - -, where y1 steps by
    # -a1, 0, +a1, 0 in units of the reference, so p = a1 * reference.
    for a1, reference in [(0.5, 1.0), (0.3, 1.0), (0.5, 0.9)]:
        result = modulator.idle_pattern(a1=a1, reference=reference)
        print(f"modulator: a1 = {a1}, reference {reference} gives p = {result['p']:.6f}, a1 * reference = {a1 * reference}")
        assert result["p"] == pytest.approx(a1 * reference, abs=1e-5 * reference)
        tail = result["bits"][-8:]
        assert np.array_equal(tail[:4], tail[4:])
        assert sorted(tail[:4]) == [-1, -1, 1, 1]


def test_reference_scales_amplitude(default):
    # Twice the reference doubles every state, so 2 * 0.5 = 1.0
    double = modulator.idle_pattern(reference=2.0)
    print(f"modulator: reference 2 gives p = {double['p']:.9f}, twice {default['p']:.9f}")
    assert double["p"] == pytest.approx(2 * default["p"], rel=1e-12)
    assert np.array_equal(double["bits"], default["bits"])


def test_dead_zone_gain(default):
    # sqrt(0.5 / 10e-6) = sqrt(50000) = 223.6, or 47.0 dB
    gain = modulator.dead_zone_gain(default["p"])
    print(f"modulator: (6) at p = {default['p']:.6f}, delta 10 uV is {gain:.1f} ({equations.db(gain):.2f} dB)")
    assert gain == pytest.approx(math.sqrt(default["p"] / 10e-6), rel=1e-12)
    assert gain == pytest.approx(math.sqrt(5e4), rel=1e-4)


# Hold the argument limits
def test_settle_just_inside_limit():
    result = modulator.idle_pattern(periods=64, settle=62)
    print(f"modulator: 64 periods, settle 62 gives p = {result['p']:.6f}")
    assert result["p"] > 0


def test_settle_just_past_limit():
    for settle in (63, 64, 65):
        print(f"modulator: 64 periods, settle {settle} must fail")
        with pytest.raises(ValueError, match="^settle "):
            modulator.idle_pattern(periods=64, settle=settle)


def test_smallest_counts_pass():
    result = modulator.idle_pattern(periods=3, settle=1, seed=0)
    print(f"modulator: 3 periods, settle 1, seed 0 gives p = {result['p']:.6f}")
    assert result["p"] > 0


def test_tiny_coefficients_pass():
    result = modulator.idle_pattern(a1=1e-9, a2=1e-9, reference=1e-9)
    print(f"modulator: a1 = a2 = 1e-9, reference 1e-9 gives p = {result['p']:.3e}")
    assert result["p"] > 0


@pytest.mark.parametrize("argument, bad", [
    ("a1", 0.0), ("a1", -0.5), ("a1", float("nan")), ("a1", None), ("a1", "0.5"),
    ("a2", 0.0), ("a2", -0.5), ("a2", float("inf")), ("a2", True),
    ("reference", 0.0), ("reference", -1.0), ("reference", float("nan")), ("reference", "1"),
    ("periods", 0), ("periods", -4096), ("periods", 4096.0), ("periods", None),
    ("settle", 0), ("settle", -1), ("settle", 1024.5), ("settle", True),
    ("seed", -1), ("seed", 1.0), ("seed", None), ("seed", "1"),
])
def test_bad_argument_names_it(argument, bad):
    print(f"modulator: idle_pattern({argument}={bad!r}) must fail")
    with pytest.raises(ValueError, match=rf"^{argument} "):
        modulator.idle_pattern(**{argument: bad})


@pytest.mark.parametrize("p, delta, argument", [
    (0.0, 10e-6, "p"), (-0.5, 10e-6, "p"), (float("nan"), 10e-6, "p"),
    (0.5, 0.0, "delta"), (0.5, -1e-6, "delta"), (0.5, float("nan"), "delta"),
])
def test_dead_zone_gain_bad_input(p, delta, argument):
    print(f"modulator: dead_zone_gain({p!r}, {delta!r}) must fail on {argument}")
    with pytest.raises(ValueError, match=rf"^{argument} "):
        modulator.dead_zone_gain(p, delta)
