# Small-signal noise model tests

import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from embsizer import noise_model
from embsizer.equations import integrator_noise
from embsizer.noise_model import Network, NoiseModelError, band, integrate, single_stage_integrator_noise

ROOM = 300.15


def lowpass(r=1e3, c=1e-12):
    network = Network()
    network.resistor("r", "out", "0", r)
    network.capacitor("c", "out", "0", c)
    return network


def band_fraction(corner, start, stop):
    """Return the part of a first-order low pass's noise power that falls inside a band."""
    return 2 / math.pi * (math.atan(stop / corner) - math.atan(start / corner))


# Reproduce equation (1) of "A Rail-to-Rail Low-Power Dynamic CMOS Amplifier for
# Switched-Capacitor Filters in High-Performance ADC", section II.F
POINTS = [
    pytest.param(4e-12, 2e3, 0.65e-3, 0.87, id="design point"),
    pytest.param(10e-12, 500.0, 0.4e-3, 0.7, id="gm R 0.2"),
    pytest.param(1e-12, 5e3, 2e-3, 1.5, id="gm R 10"),
]


@pytest.mark.parametrize("c1, r, gm, gamma_amp", POINTS)
def test_single_stage_reproduces_equation_one(c1, r, gm, gamma_amp):
    result = single_stage_integrator_noise(c1, r, gm, gamma_amp, ROOM)
    expected = integrator_noise(ROOM, c1, gamma_amp, gm, r)
    error = result["total"] / expected - 1
    print(
        f"noise model: C1 = {c1 * 1e12:g} pF, R = {r:g} ohm, gm = {gm * 1e3:g} mS, gm R = {gm * r:g}, "
        f"gamma = {gamma_amp:g}, corner {result['corner'] / 1e6:.2f} MHz"
    )
    print(
        f"noise model: model {math.sqrt(result['total']) * 1e6:.3f} uV rms, equation (1) "
        f"{math.sqrt(expected) * 1e6:.3f} uV rms, power error {error * 100:+.4f} %"
    )
    assert abs(error) < 0.02

    # Split the amplifying phase between switch and amplifier
    unit = 2 * Boltzmann * ROOM / c1
    switch = unit * gm * r / (1 + gm * r)
    amplifier = unit * gamma_amp / (1 + gm * r)
    print(
        f"noise model: switch {result['sources']['switch'] / switch - 1:+.4%}, "
        f"amplifier {result['sources']['amplifier'] / amplifier - 1:+.4%} against hand values"
    )
    assert result["sampling"] == pytest.approx(unit, rel=1e-12)
    assert result["sources"]["switch"] == pytest.approx(switch, rel=0.02)
    assert result["sources"]["amplifier"] == pytest.approx(amplifier, rel=0.02)
    assert result["amplifying"] == pytest.approx(sum(result["sources"].values()), rel=1e-12)
    assert result["total"] == pytest.approx(result["sampling"] + result["amplifying"], rel=1e-12)


def test_design_point_band_limit_below_a_tenth_of_a_percent():
    c1, r, gm, gamma_amp = 4e-12, 2e3, 0.65e-3, 0.87
    result = single_stage_integrator_noise(c1, r, gm, gamma_amp, ROOM)
    unlimited = 2 * Boltzmann * ROOM / c1 * (gm * r + gamma_amp) / (1 + gm * r)
    fraction = band_fraction(result["corner"], *noise_model.BAND)
    print(f"noise model: design point keeps {fraction:.5f} of its amplifying noise inside 1 kHz to 10 GHz")
    print(f"noise model: integrated {result['amplifying'] / unlimited:.5f} of the unlimited value")
    assert 1 - fraction < 1e-3
    assert result["amplifying"] / unlimited == pytest.approx(fraction, rel=1e-5)


def test_gamma_zero_leaves_only_the_switch():
    result = single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.0, ROOM)
    print(f"noise model: gamma 0 gives amplifier part {result['sources']['amplifier']:g} V^2")
    assert result["sources"]["amplifier"] == 0.0
    assert result["sources"]["switch"] > 0


def test_small_load_leaves_result_unchanged_and_large_load_changes_it():
    bare = single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.87, ROOM)
    small = single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.87, ROOM, load=1e-18)
    large = single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.87, ROOM, load=40e-12)
    print(
        f"noise model: amplifying part {bare['amplifying']:.4e} bare, {small['amplifying']:.4e} with 1 aF, "
        f"{large['amplifying']:.4e} with 40 pF at the summing node"
    )
    assert small["amplifying"] == pytest.approx(bare["amplifying"], rel=1e-6)
    assert abs(large["amplifying"] / bare["amplifying"] - 1) > 0.01


# Hand calculations of the solver
def test_rc_lowpass_gives_kt_over_c():
    frequencies = band()
    spectra = lowpass().noise_spectra(frequencies, ("out", "0"), 300.0)
    rms = math.sqrt(integrate(frequencies, spectra["total"]))
    print(f"noise model: RC low pass {rms * 1e6:.2f} uV rms over 1 kHz to 10 GHz, kT/C gives 64.36 uV")
    assert rms == pytest.approx(64.4e-6, rel=0.01)
    assert rms == pytest.approx(math.sqrt(Boltzmann * 300.0 / 1e-12), rel=0.01)


def test_rc_band_integral_against_analytic():
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    kt_c = Boltzmann * 300.0 / 1e-12

    # Integrate over the plan band and over a band wide enough to hold everything
    frequencies = band()
    inside = integrate(frequencies, lowpass().noise_spectra(frequencies, ("out", "0"), 300.0)["total"])
    fraction = band_fraction(corner, *noise_model.BAND)
    wide = band(1e-3, 1e16, 20)
    whole = integrate(wide, lowpass().noise_spectra(wide, ("out", "0"), 300.0)["total"])
    print(f"noise model: RC corner {corner / 1e6:.1f} MHz, the band holds {fraction:.5f} of kT/C")
    print(f"noise model: band integral {inside / kt_c:.6f} kT/C, analytic {fraction:.6f}, wide band {whole / kt_c:.6f}")
    assert inside / kt_c == pytest.approx(fraction, rel=1e-5)
    assert whole / kt_c == pytest.approx(1.0, rel=1e-4)

    # The 10 GHz edge costs about 1 % here, because the corner is only 63 times lower
    assert 1 - fraction == pytest.approx(2 / math.pi * corner / 10e9, rel=0.01)
    assert 0.009 < 1 - fraction < 0.011


def test_resistor_divider_at_dc():
    first, second = 3e3, 7e3
    network = Network()
    network.resistor("first", "0", "middle", first)
    network.resistor("second", "middle", "0", second)
    spectra = network.noise_spectra([0.0, 1.0, 1e6], ("middle", "0"), ROOM)
    parallel = first * second / (first + second)
    thermal = 4 * Boltzmann * ROOM
    print(f"noise model: divider {spectra['total'][0]:.4e} V^2/Hz, 4kT (R1 || R2) = {thermal * parallel:.4e}")
    assert spectra["total"] == pytest.approx(np.full(3, thermal * parallel), rel=1e-12)
    assert spectra["first"][0] == pytest.approx(thermal / first * parallel**2, rel=1e-12)
    assert spectra["second"][0] == pytest.approx(thermal / second * parallel**2, rel=1e-12)


def test_vccs_drain_noise_into_load():
    gm, load = 1e-3, 10e3
    network = Network()
    network.resistor("bias", "gate", "0", 1e3, noisy=False)
    network.vccs("device", "drain", "0", "gate", "0", gm, gamma=2 / 3)
    network.resistor("load", "drain", "0", load, noisy=False)
    network.capacitor("parasitic", "drain", "0", 10e-15)
    spectra = network.noise_spectra([1e3, 1e4], ("drain", "0"), ROOM)
    expected = 4 * Boltzmann * ROOM * (2 / 3) * gm * load**2
    print(f"noise model: drain noise {spectra['total'][0]:.4e} V^2/Hz, hand value {expected:.4e}")
    assert list(spectra) == ["device", "total"]
    assert spectra["total"] == pytest.approx(np.full(2, expected), rel=1e-6)


def test_vccs_gain_follows_control_polarity():
    # Drive the gate with a noise current and read the drain, gain gm R in both orders
    for control in [("gate", "0"), ("0", "gate")]:
        network = Network()
        network.resistor("bias", "gate", "0", 1e3, noisy=False)
        network.noise_current("drive", "0", "gate", 1e-24)
        network.vccs("device", "drain", "0", *control, 2e-3)
        network.resistor("load", "drain", "0", 5e3, noisy=False)
        spectra = network.noise_spectra([1.0], ("drain", "0"), ROOM)
        expected = 1e-24 * (1e3 * 2e-3 * 5e3) ** 2
        print(f"noise model: control {control} gives {spectra['total'][0]:.4e} V^2/Hz, hand value {expected:.4e}")
        assert spectra["total"][0] == pytest.approx(expected, rel=1e-12)


def test_noise_current_constant_and_function():
    network = Network()
    network.resistor("r", "node", "0", 2e3, noisy=False)
    network.noise_current("flat", "node", "0", 1e-24)
    network.noise_current("flicker", "0", "node", lambda frequency: 1e-20 / frequency)
    frequencies = np.array([1e2, 1e4, 1e6])
    spectra = network.noise_spectra(frequencies, ("0", "node"), ROOM)
    print(f"noise model: flat {spectra['flat']} and 1/f {spectra['flicker']} V^2/Hz")
    assert spectra["flat"] == pytest.approx(np.full(3, 1e-24 * 4e6), rel=1e-12)
    assert spectra["flicker"] == pytest.approx(1e-20 / frequencies * 4e6, rel=1e-12)
    assert spectra["total"] == pytest.approx(spectra["flat"] + spectra["flicker"], rel=1e-12)


def test_band_ends_and_spacing():
    grid = band(1e3, 10e9, 10)
    print(f"noise model: band has {grid.size} points from {grid[0]:g} to {grid[-1]:g} Hz")
    assert grid[0] == pytest.approx(1e3) and grid[-1] == pytest.approx(10e9)
    assert grid.size == 71
    assert np.allclose(np.diff(np.log10(grid)), 0.1)


# Bad input must fail
@pytest.mark.parametrize("value", [0.0, -1e3, float("nan"), float("inf"), "big", None])
@pytest.mark.parametrize("kind", ["resistor", "capacitor", "conductance"])
def test_bad_passive_value_fails(kind, value):
    print(f"noise model: {kind} of {value!r}")
    with pytest.raises(NoiseModelError, match="must be a positive number"):
        getattr(Network(), kind)("element", "a", "0", value)


@pytest.mark.parametrize("gm", [0.0, -1e-3, float("nan"), "fast"])
def test_bad_gm_fails(gm):
    print(f"noise model: gm of {gm!r}")
    with pytest.raises(NoiseModelError, match="transconductance"):
        Network().vccs("device", "d", "0", "g", "0", gm)


@pytest.mark.parametrize("gamma", [-1e-9, float("nan"), "high"])
def test_bad_gamma_fails(gamma):
    with pytest.raises(NoiseModelError, match="gamma"):
        Network().vccs("device", "d", "0", "g", "0", 1e-3, gamma=gamma)


@pytest.mark.parametrize("density", [-1e-30, float("nan"), "loud"])
def test_bad_constant_density_fails(density):
    with pytest.raises(NoiseModelError, match="density"):
        Network().noise_current("source", "a", "0", density)


@pytest.mark.parametrize("density", [lambda f: -1e-24 + 0 * f, lambda f: np.full(f.shape, np.nan), lambda f: f[:1].repeat(2)])
def test_bad_density_function_fails(density):
    network = lowpass()
    network.noise_current("source", "out", "0", density)
    with pytest.raises(NoiseModelError, match="density of source"):
        network.noise_spectra([1e3, 1e4, 1e5], ("out", "0"), ROOM)


@pytest.mark.parametrize("args, word", [
    (dict(c1=0.0, r=2e3, gm=0.65e-3), "C1"),
    (dict(c1=4e-12, r=-2e3, gm=0.65e-3), "switch resistance"),
    (dict(c1=4e-12, r=2e3, gm=0.0), "gm"),
    (dict(c1=4e-12, r=2e3, gm=-0.65e-3), "gm"),
])
def test_single_stage_bad_values_fail(args, word):
    print(f"noise model: single stage with {args}")
    with pytest.raises(NoiseModelError, match=word):
        single_stage_integrator_noise(gamma_amp=0.87, temp_kelvin=ROOM, **args)


def test_single_stage_bad_gamma_temperature_and_load_fail():
    with pytest.raises(NoiseModelError, match="gamma"):
        single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, -0.1, ROOM)
    with pytest.raises(NoiseModelError, match="temperature"):
        single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.87, 0.0)
    with pytest.raises(NoiseModelError, match="capacitor load"):
        single_stage_integrator_noise(4e-12, 2e3, 0.65e-3, 0.87, ROOM, load=-1e-12)


@pytest.mark.parametrize("across, word", [
    (("out", "nowhere"), "not in the network"),
    (("elsewhere", "0"), "not in the network"),
    (("out", "out"), "twice"),
    ("out", "pair of node names"),
])
def test_bad_across_fails(across, word):
    print(f"noise model: across {across!r}")
    with pytest.raises(NoiseModelError, match=word):
        lowpass().noise_spectra(band(), across, ROOM)


@pytest.mark.parametrize("frequencies, word", [
    ([], "non-empty"),
    ([[1e3, 1e4]], "1-D"),
    ([1e3, 1e3, 1e4], "not strictly increasing"),
    ([1e3, 1e5, 1e4], "not strictly increasing"),
    ([-1.0, 1e3], "above zero"),
    ([1e3, float("nan")], "nan"),
    (["low", "high"], "not numeric"),
])
def test_bad_frequency_grid_fails(frequencies, word):
    print(f"noise model: grid {frequencies!r}")
    with pytest.raises(NoiseModelError, match=word):
        lowpass().noise_spectra(frequencies, ("out", "0"), ROOM)
    with pytest.raises(NoiseModelError, match=word):
        integrate(frequencies, np.ones(np.shape(frequencies)))


def test_grid_just_past_each_limit():
    # Accept a tiny rise and zero only where a DC point makes sense
    rising = [1e3, 1e3 * (1 + 1e-12), 1e4]
    assert lowpass().noise_spectra(rising, ("out", "0"), ROOM)["total"].shape == (3,)
    with pytest.raises(NoiseModelError, match="above zero"):
        integrate([0.0, 1e3, 1.1e3], [1.0, 1.0, 1.0])
    with pytest.raises(NoiseModelError, match="at least 3 points"):
        integrate([1e3, 1.1e3], [1.0, 1.0])
    print("noise model: grid limits hold on both sides")


def test_integration_step_just_past_its_limit():
    # Integrate a white density at exactly 10 points per decade, then a hair coarser
    fine = band(1e3, 1e5, 10)
    value = integrate(fine, np.ones(fine.size))
    print(f"noise model: white density at 0.1 decade steps integrates to {value / 99e3 - 1:+.2e} of the exact value")
    assert value == pytest.approx(99e3, rel=3e-5)
    coarse = np.logspace(3, 5, 20)
    with pytest.raises(NoiseModelError, match="too coarse"):
        integrate(coarse, np.ones(coarse.size))


@pytest.mark.parametrize("density, word", [
    (np.ones(5), "shape"),
    (np.array([1.0, np.nan, 1.0]), "nan"),
    (np.array([1.0, -1e-30, 1.0]), "negative"),
    (["a", "b", "c"], "not numeric"),
])
def test_bad_density_fails_integration(density, word):
    with pytest.raises(NoiseModelError, match=word):
        integrate(np.logspace(3, 3.2, 3), density)


@pytest.mark.parametrize("start, stop, points, word", [
    (0.0, 1e9, 10, "band start"),
    (1e3, -1.0, 10, "band stop"),
    (1e6, 1e6, 10, "above band start"),
    (1e6, 1e3, 10, "above band start"),
    (1e3, 1e9, 0, "positive integer"),
    (1e3, 1e9, 2.5, "positive integer"),
])
def test_bad_band_fails(start, stop, points, word):
    with pytest.raises(NoiseModelError, match=word):
        band(start, stop, points)


def test_dc_through_capacitor_only_is_singular():
    network = Network()
    network.resistor("r", "a", "b", 1e3)
    network.capacitor("c", "b", "0", 1e-12)
    with pytest.raises(NoiseModelError, match="singular at 0 Hz"):
        network.noise_spectra([0.0, 1e3], ("a", "0"), ROOM)


def floating_source():
    network = lowpass()
    network.noise_current("stray", "island", "0", 1e-24)
    return network


def floating_pair():
    network = lowpass()
    network.resistor("island", "left", "right", 1e3)
    return network


def floating_drain():
    network = lowpass()
    network.vccs("device", "drain", "0", "out", "0", 1e-3)
    return network


@pytest.mark.parametrize("build, word", [
    (floating_source, "node island is floating"),
    (floating_pair, "singular"),
    (floating_drain, "singular"),
])
def test_floating_node_fails(build, word):
    print(f"noise model: {build.__name__}")
    with pytest.raises(NoiseModelError, match=word):
        build().noise_spectra(band(), ("out", "0"), ROOM)


def test_condition_limit_on_both_sides():
    # Tie a node to ground more and more weakly beside a 1 ohm node
    for weak, singular in [(1e11, False), (1e13, True)]:
        network = Network()
        network.resistor("strong", "a", "0", 1.0)
        network.resistor("weak", "b", "0", weak)
        print(f"noise model: 1 ohm beside {weak:g} ohm, singular expected {singular}")
        if singular:
            with pytest.raises(NoiseModelError, match="singular"):
                network.noise_spectra([1.0], ("a", "0"), ROOM)
        else:
            spectra = network.noise_spectra([1.0], ("b", "0"), ROOM)
            assert spectra["total"][0] == pytest.approx(4 * Boltzmann * ROOM * weak, rel=1e-9)


def test_structure_errors_fail():
    network = lowpass()
    with pytest.raises(NoiseModelError, match="defined twice"):
        network.resistor("r", "out", "0", 1e3)
    with pytest.raises(NoiseModelError, match="both terminals"):
        network.capacitor("short", "out", "out", 1e-12)
    with pytest.raises(NoiseModelError, match="both outputs"):
        network.vccs("device", "d", "d", "g", "0", 1e-3)
    with pytest.raises(NoiseModelError, match="both controls"):
        network.vccs("device", "d", "0", "g", "g", 1e-3)
    with pytest.raises(NoiseModelError, match="kept for the summed noise"):
        network.resistor("total", "out", "0", 1e3)
    with pytest.raises(NoiseModelError, match="non-empty string"):
        network.resistor("bad node", "out", "", 1e3)
    with pytest.raises(NoiseModelError, match="temperature"):
        network.noise_spectra(band(), ("out", "0"), -1.0)
    print("noise model: malformed networks are refused")


def test_network_without_noise_fails():
    network = Network()
    network.resistor("quiet", "out", "0", 1e3, noisy=False)
    network.vccs("ideal", "out", "0", "out", "0", 1e-3)
    with pytest.raises(NoiseModelError, match="no noise source"):
        network.noise_spectra(band(), ("out", "0"), ROOM)
    with pytest.raises(NoiseModelError, match="not in the network"):
        Network().noise_spectra(band(), ("0", "x"), ROOM)
    print("noise model: a network without noise or nodes is refused")
