# Noise and gain equation tests

import math

import numpy as np
import pytest
import sympy

from embsizer import equations as eq

K = 1.380649e-23


# Check each equation by hand at one point
def test_integrator_noise_by_hand():
    # 2 * 1.380649e-23 * 300 / 1e-12 = 8.283894e-9, times (2 + (2 - 1) / (1 + 1)) = 2.5
    value = eq.integrator_noise(300.0, 1e-12, 2.0, 1e-3, 1e3)
    print(f"equations: (1) at 300 K, 1 pF, gamma_amp 2, gm R 1 is {value:.6e} V^2")
    assert value == pytest.approx(2.0709735e-8, rel=1e-7)


def test_gamma_amp_by_hand():
    # 0.7 * (1 + 0.2 / 0.65) = 0.7 * 1.3076923 = 0.9153846
    value = eq.gamma_amp(0.7, 0.65e-3, 0.2e-3)
    print(f"equations: (2) at gamma 0.7, gm1 0.65 mS, gm3 0.2 mS is {value:.7f}")
    assert value == pytest.approx(0.7 * 17 / 13, rel=1e-12)
    assert value == pytest.approx(0.9153846, rel=1e-7)


def test_reduced_noise_by_hand():
    # 4 * 1.380649e-23 * 300 / 1e-12 = 1.6567788e-8
    value = eq.reduced_noise(300.0, 1e-12)
    print(f"equations: (3) at 300 K, 1 pF is {value:.7e} V^2")
    assert value == pytest.approx(1.6567788e-8, rel=1e-7)


def test_noise_limit_by_hand():
    # (1^2 / 2) / 10^(60 / 10) = 0.5 / 1e6 = 5e-7
    value = eq.noise_limit(1.0, 60.0)
    print(f"equations: (4) at 1 V peak, 60 dB is {value:.3e} V^2")
    assert value == pytest.approx(5e-7, rel=1e-12)


def test_snr_from_noise_by_hand():
    # 10 log10(0.5 / 5e-7) = 60 dB, the inverse of (4) above
    value = eq.snr_from_noise(1.0, 5e-7)
    print(f"equations: (4) solved for SNR at 1 V peak and 5e-7 V^2 is {value:.9f} dB")
    assert value == pytest.approx(60.0, abs=1e-9)
    assert eq.noise_limit(0.7, eq.snr_from_noise(0.7, 3.2e-10)) == pytest.approx(3.2e-10, rel=1e-12)


def test_gain_bound_osr_by_hand():
    # 20 * 8 / (pi * 1) - 1 = 50.929582 - 1 = 49.929582
    value = eq.gain_bound_osr(20, 8.0, 1.0)
    print(f"equations: (5) at OSR 20, C1/C2 8 is {value:.6f}")
    assert value == pytest.approx(49.929582, rel=1e-8)


def test_gain_bound_dead_zone_by_hand():
    # sqrt(0.25 / 1e-6) = sqrt(250000) = 500
    value = eq.gain_bound_dead_zone(0.25, 1e-6)
    print(f"equations: (6) at p 0.25, delta 1e-6 is {value:g}")
    assert value == pytest.approx(500.0, rel=1e-12)


def test_db_by_hand():
    # 20 * log10(10) = 20, 20 * log10(100) = 40, 20 * log10(0.1) = -20
    values = eq.db(np.array([10.0, 100.0, 0.1]))
    print(f"equations: db of 10, 100, 0.1 is {values}")
    assert values == pytest.approx([20.0, 40.0, -20.0], abs=1e-12)


def test_functions_are_vectorised():
    values = eq.reduced_noise(300.0, np.array([1e-12, 2e-12, 4e-12]))
    print(f"equations: (3) over three capacitors is {values}")
    assert values.shape == (3,)
    assert values == pytest.approx(4 * K * 300 / np.array([1e-12, 2e-12, 4e-12]), rel=1e-12)


# Reproduce the numbers of section III.A of the paper
def test_noise_limit_gives_eleven_microvolts():
    # The paper states 90 dB SNR with a 3 dB margin and (11 uV)^2 but not the peak swing.
    # A 0.7 V peak at 93 dB gives 0.245 / 1.995e9 = 1.228e-10 V^2, or 11.08 uV rms.
    peak, snr = 0.7, 90.0 + 3.0
    rms = math.sqrt(eq.noise_limit(peak, snr))
    exact_peak = 11e-6 * math.sqrt(2) * 10 ** (snr / 20)
    print(f"equations: (4) at {peak} V peak, {snr} dB is {rms * 1e6:.2f} uV rms; 11 uV needs {exact_peak:.4f} V peak")
    assert rms == pytest.approx(11e-6, rel=0.02)


def test_reduced_noise_gives_six_point_eight_picofarads():
    # Only 1/OSR of 4kT/C1 falls in band, so C1 = 4kT / (OSR v^2)
    # = 4 * 1.380649e-23 * 300 / (20 * (11e-6)^2) = 1.6568e-20 / 2.42e-9 = 6.846 pF
    noise, osr = 11e-6, 20
    solved = sympy.solve(sympy.Eq(eq.REDUCED_NOISE / eq.OSR, eq.Vp**2), eq.C1)
    assert len(solved) == 1
    c1 = float(solved[0].subs({eq.k: K, eq.T: 300, eq.OSR: osr, eq.Vp: noise}))
    print(f"equations: (3) over OSR {osr} for {noise * 1e6:g} uV rms needs C1 = {c1 * 1e12:.3f} pF")
    assert c1 == pytest.approx(6.8e-12, rel=0.02)
    assert eq.reduced_noise(300.0, c1) / osr == pytest.approx(noise**2, rel=1e-12)


@pytest.mark.parametrize("ratio, expected", [(8, 34.0), (16, 40.0)])
def test_gain_bound_osr_in_db(ratio, expected):
    # The paper's C1/C2 = 6.8 / 0.85 = 8 and this block's 16, both at OSR 20
    gain = eq.db(eq.gain_bound_osr(20, float(ratio), 1.0))
    print(f"equations: (5) at OSR 20, C1/C2 {ratio} is {gain:.2f} dB")
    assert gain == pytest.approx(expected, abs=0.1)


def test_dead_zone_ratio_behind_forty_three_db():
    # 43 dB is a gain of 10^(43/20), so p/delta = 10^(43/10) = 19953, or p = 0.1995 V at 10 uV
    ratio = 10 ** (43 / 10)
    delta = 10e-6
    gain = eq.db(eq.gain_bound_dead_zone(ratio * delta, delta))
    print(f"equations: (6) at p/delta {ratio:.0f} (p = {ratio * delta:.4f} V at 10 uV) is {gain:.3f} dB")
    assert ratio == pytest.approx(2.0e4, rel=0.01)
    assert gain == pytest.approx(43.0, abs=1e-9)


# Check how (1) reduces to (3)
@pytest.mark.parametrize("product", [0.5, 40.0])
def test_noise_reduces_at_unit_gamma(product):
    reduced = eq.integrator_noise(300.0, 1e-12, 1.0, 1e-3, product / 1e-3)
    print(f"equations: (1) at gamma_amp 1, gm R {product} is {reduced:.6e} V^2")
    assert reduced == pytest.approx(eq.reduced_noise(300.0, 1e-12), rel=1e-12)
    assert sympy.simplify(eq.INTEGRATOR_NOISE.subs(eq.gamma_a, 1) - eq.REDUCED_NOISE) == 0


@pytest.mark.parametrize("factor", [0.5, 3.0])
def test_noise_tends_to_reduced_for_large_gm_r(factor):
    limit = sympy.limit(eq.INTEGRATOR_NOISE.subs(eq.gamma_a, factor), eq.R, sympy.oo)
    print(f"equations: (1) at gamma_amp {factor} as gm R grows tends to {limit}")
    assert sympy.simplify(limit - eq.REDUCED_NOISE) == 0
    large = eq.integrator_noise(300.0, 1e-12, factor, 1e-3, 1e12)
    assert large == pytest.approx(eq.reduced_noise(300.0, 1e-12), rel=1e-8)


# Exchange unequal values
def test_gamma_amp_in_both_orders():
    # 0.7 * (1 + 0.2 / 0.65) = 0.915385 and 0.7 * (1 + 0.65 / 0.2) = 0.7 * 4.25 = 2.975
    low = eq.gamma_amp(0.7, 0.65e-3, 0.2e-3)
    high = eq.gamma_amp(0.7, 0.2e-3, 0.65e-3)
    print(f"equations: gamma_amp with gm1 > gm3 is {low:.6f}, with gm1 < gm3 is {high:.6f}")
    assert low == pytest.approx(0.9153846, rel=1e-7)
    assert high == pytest.approx(2.975, rel=1e-12)


def test_integrator_noise_follows_gamma_amp():
    # The noise rises with gm3/gm1, as section II.F says
    quiet = eq.integrator_noise(300.0, 1e-12, eq.gamma_amp(0.7, 0.65e-3, 0.2e-3), 1e-3, 1e3)
    loud = eq.integrator_noise(300.0, 1e-12, eq.gamma_amp(0.7, 0.2e-3, 0.65e-3), 1e-3, 1e3)
    print(f"equations: (1) with gm1 > gm3 is {quiet:.4e} V^2, with gm1 < gm3 is {loud:.4e} V^2")
    assert quiet == pytest.approx(2 * K * 300 / 1e-12 * (2 + (0.7 * 17 / 13 - 1) / 2), rel=1e-12)
    assert loud == pytest.approx(2 * K * 300 / 1e-12 * (2 + (2.975 - 1) / 2), rel=1e-12)


def test_required_gain_takes_greater_bound_first():
    # (5) at OSR 20, C1/C2 16 is 100.859, (6) at p 0.01, delta 10 uV is 31.62
    value = eq.required_gain(20, 16.0, 1.0, 0.01, 10e-6)
    print(f"equations: required gain with (5) greater is {value:.3f}")
    assert value == pytest.approx(320 / math.pi - 1, rel=1e-12)


def test_required_gain_takes_greater_bound_last():
    # (5) at OSR 20, C1/C2 8 is 49.93, (6) at p 0.5, delta 10 uV is sqrt(50000) = 223.6
    value = eq.required_gain(20, 8.0, 1.0, 0.5, 10e-6)
    print(f"equations: required gain with (6) greater is {value:.3f}")
    assert value == pytest.approx(math.sqrt(5e4), rel=1e-12)


def test_required_gain_elementwise():
    values = eq.required_gain(20, np.array([16.0, 8.0]), 1.0, np.array([0.01, 0.5]), 10e-6)
    print(f"equations: required gain over both cases is {values}")
    assert values == pytest.approx([320 / math.pi - 1, math.sqrt(5e4)], rel=1e-12)


# Refuse bad inputs
CALLS = {
    "integrator_noise": (eq.integrator_noise, {"temp_kelvin": 300.0, "c1": 1e-12, "gamma_amp": 1.2, "gm": 1e-3, "r": 1e3}),
    "gamma_amp": (eq.gamma_amp, {"gamma": 0.7, "gm1": 0.65e-3, "gm3": 0.2e-3}),
    "reduced_noise": (eq.reduced_noise, {"temp_kelvin": 300.0, "c1": 1e-12}),
    "noise_limit": (eq.noise_limit, {"peak": 0.7, "snr_db": 93.0}),
    "snr_from_noise": (eq.snr_from_noise, {"peak": 1.0, "noise_power": 3.2e-10}),
    "gain_bound_osr": (eq.gain_bound_osr, {"osr": 20, "c1": 16.0, "c2": 1.0}),
    "gain_bound_dead_zone": (eq.gain_bound_dead_zone, {"p": 0.5, "delta": 10e-6}),
    "required_gain": (eq.required_gain, {"osr": 20, "c1": 16.0, "c2": 1.0, "p": 0.5, "delta": 10e-6}),
    "db": (eq.db, {"ratio": 100.0}),
}
CASES = [(function, argument) for function, (_, good) in CALLS.items() for argument in good]
BAD = [0.0, -0.0, -1.0, float("nan"), float("inf"), None, "1e-12", True, [], [1.0, float("nan")]]


@pytest.mark.parametrize("function, argument", CASES)
def test_bad_input_names_the_argument(function, argument):
    call, good = CALLS[function]
    assert np.isfinite(call(**good))
    for bad in BAD:
        print(f"equations: {function}({argument}={bad!r}) must fail")
        with pytest.raises(ValueError, match=rf"^{argument} "):
            call(**{**good, argument: bad})


@pytest.mark.parametrize("function, argument", CASES)
def test_smallest_positive_value_passes(function, argument):
    # Just past the limit at zero, a tiny positive value is accepted
    call, good = CALLS[function]
    print(f"equations: {function}({argument}=1e-30) must pass")
    assert np.all(np.isfinite(call(**{**good, argument: 1e-30})))


def test_overflowing_result_fails():
    print("equations: (4) at 1e5 dB underflows and must fail")
    with pytest.raises(ValueError, match="noise_limit"):
        eq.noise_limit(0.7, 1e5)
    print("equations: db of a negative (5) bound must fail")
    with pytest.raises(ValueError, match="ratio"):
        eq.db(eq.gain_bound_osr(1, 1.0, 1.0))
