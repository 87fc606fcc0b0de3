# Integrator noise and gain equations

import numpy as np
import sympy
from scipy import constants

# Declare the symbols
k, T, C1, C2 = sympy.symbols("k T C1 C2", positive=True)
gm, R, gm1, gm3, gamma = sympy.symbols("gm R gm1 gm3 gamma", positive=True)
gamma_a = sympy.Symbol("gamma_amp", positive=True)
Vp, SNR, OSR, p, delta = sympy.symbols("Vp SNR OSR p delta", positive=True)
vn2 = sympy.Symbol("vn2", positive=True)

# State equations (1) to (6) of "A Rail-to-Rail Low-Power Dynamic CMOS Amplifier for
# Switched-Capacitor Filters in High-Performance ADC", section II.F for (1) to (3)
# and section III.A for (4) to (6)
INTEGRATOR_NOISE = (2 * k * T / C1) * (2 + (gamma_a - 1) / (1 + gm * R))
GAMMA_AMP = gamma * (1 + gm3 / gm1)
REDUCED_NOISE = 4 * k * T / C1
NOISE_LIMIT = (Vp**2 / 2) / 10 ** (SNR / 10)
GAIN_BOUND_OSR = OSR * C1 / (sympy.pi * C2) - 1
GAIN_BOUND_DEAD_ZONE = sympy.sqrt(p / delta)

# Solve (4) for the SNR that a given noise power leaves, with the logarithm split so that it cannot overflow
SNR_FROM_NOISE = sympy.expand_log(sympy.solve(sympy.Eq(vn2, NOISE_LIMIT), SNR)[0], force=True)

# Build the numpy forms from the expressions, so a change to one reaches every caller
BOLTZMANN = {k: constants.k}
_integrator_noise = sympy.lambdify((T, C1, gamma_a, gm, R), INTEGRATOR_NOISE.subs(BOLTZMANN), "numpy")
_gamma_amp = sympy.lambdify((gamma, gm1, gm3), GAMMA_AMP, "numpy")
_reduced_noise = sympy.lambdify((T, C1), REDUCED_NOISE.subs(BOLTZMANN), "numpy")
_noise_limit = sympy.lambdify((Vp, SNR), NOISE_LIMIT, "numpy")
_snr_from_noise = sympy.lambdify((Vp, vn2), SNR_FROM_NOISE, "numpy")
_gain_bound_osr = sympy.lambdify((OSR, C1, C2), GAIN_BOUND_OSR, "numpy")
_gain_bound_dead_zone = sympy.lambdify((p, delta), GAIN_BOUND_DEAD_ZONE, "numpy")


def positive(name, value):
    """Return value as a float array, or raise ValueError naming the argument."""
    raw = np.asarray(value)
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a real number, got {value!r}")
    array = raw.astype(float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if not np.all(array > 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return array


def finite(name, result):
    # Refuse an overflowed result, because a huge argument would otherwise hand inf to the caller
    if not np.all(np.isfinite(result)):
        raise ValueError(f"{name} is not finite for these arguments")
    return result[()] if np.ndim(result) == 0 else result


def integrator_noise(temp_kelvin, c1, gamma_amp, gm, r):
    """Total differential noise of the integrator over both phases in V^2, equation (1)."""
    arguments = [positive(name, value) for name, value in
                 (("temp_kelvin", temp_kelvin), ("c1", c1), ("gamma_amp", gamma_amp), ("gm", gm), ("r", r))]
    return finite("integrator_noise", _integrator_noise(*arguments))


def gamma_amp(gamma, gm1, gm3):
    """Noise factor of the amplifier from the transconductances of M1 and M3, equation (2)."""
    arguments = [positive(name, value) for name, value in (("gamma", gamma), ("gm1", gm1), ("gm3", gm3))]
    return finite("gamma_amp", _gamma_amp(*arguments))


def reduced_noise(temp_kelvin, c1):
    """Integrator noise in V^2 with gamma_amp = 1, equation (3)."""
    arguments = [positive(name, value) for name, value in (("temp_kelvin", temp_kelvin), ("c1", c1))]
    return finite("reduced_noise", _reduced_noise(*arguments))


def noise_limit(peak, snr_db):
    """Allowed noise power in V^2 for a sine of the given peak and an SNR in dB, equation (4)."""
    result = _noise_limit(positive("peak", peak), positive("snr_db", snr_db))
    if not np.all(result > 0):
        raise ValueError("noise_limit underflows to zero for these arguments")
    return finite("noise_limit", result)


def snr_from_noise(peak, noise_power):
    """SNR in dB that a sine of the given peak keeps over a noise power in V^2, equation (4) solved for SNR."""
    return finite("snr_from_noise", _snr_from_noise(positive("peak", peak), positive("noise_power", noise_power)))


def gain_bound_osr(osr, c1, c2):
    """Least amplifier gain for the loop transfer function, equation (5), as a ratio."""
    arguments = [positive(name, value) for name, value in (("osr", osr), ("c1", c1), ("c2", c2))]
    return finite("gain_bound_osr", _gain_bound_osr(*arguments))


def gain_bound_dead_zone(p, delta):
    """Least amplifier gain for a dead zone delta with idle pattern amplitude p, equation (6)."""
    return finite("gain_bound_dead_zone", _gain_bound_dead_zone(positive("p", p), positive("delta", delta)))


def required_gain(osr, c1, c2, p, delta):
    """The greater of the two gain bounds (5) and (6), as a ratio."""
    return finite("required_gain", np.maximum(gain_bound_osr(osr, c1, c2), gain_bound_dead_zone(p, delta)))


def db(ratio):
    """Voltage ratio in dB."""
    return finite("db", 20 * np.log10(positive("ratio", ratio)))
