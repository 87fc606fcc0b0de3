# Modulator model and check tests

import copy
import math
import re

import numpy as np
import pytest

from embsizer import design, equations, modulator, sizing

DESIGN = "design/integrator.toml"
LIMITS = "signoff/integrator.limits.toml"


@pytest.fixture(scope="module")
def loaded():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def loop(loaded):
    return modulator.read_loop(loaded)


@pytest.fixture(scope="module")
def checked(loaded):
    lines, failures, figures = modulator.check(loaded, modulator.noise_row(LIMITS))
    for line in lines:
        print(f"modulator: {line}")
    return lines, failures, figures


def limits_of(loaded, **change):
    limits = modulator.read_limits(loaded, modulator.noise_row(LIMITS))
    return dict(limits, **change)


def replaced(field, value):
    return re.sub(rf"^{field} = .*$", f"{field} = {value}", open(DESIGN).read(), flags=re.MULTILINE)


def without(field):
    return "\n".join(line for line in open(DESIGN).read().splitlines() if not line.startswith(f"{field} "))


def run_check(tmp_path, capsys, text, limits=LIMITS):
    path = tmp_path / "design.toml"
    path.write_text(text)
    code = modulator.main(["--design", str(path), "--limits", str(limits)])
    output = capsys.readouterr().out
    return code, output.strip().splitlines()


# Hold the design's own loop
def test_design_passes(checked):
    lines, failures, figures = checked
    print(f"modulator: {len(failures)} failures")
    assert failures == []
    assert figures["overloads"] == 0


def test_sqnr_near_known_figure(checked):
    # 6.02 * 6 + 1.76 + 10 log10(7 / pi^6) + 70 log10(20) = 107.6 dB at full scale, 106.6 dB at -1 dBFS
    theory = 6.02 * 6 + 1.76 + 10 * math.log10(7 / math.pi**6) + 70 * math.log10(20) - 1
    sqnr = checked[2]["sqnr"]
    print(f"modulator: SQNR {sqnr:.2f} dB at -1 dBFS against {theory:.2f} dB from the textbook formula")
    assert abs(sqnr - theory) < 1.0


def test_first_integrator_within_known_bounds(checked, loop):
    # x1 = -16 z^-1 (1 - z^-1)^2 e and its move -16 (1 - z^-1)^3 e, with |e| at most lsb / 2
    figures = checked[2]
    state_bound, move_bound = 2 * loop["lsb"] * loop["coefficient"], 4 * loop["lsb"] * loop["coefficient"]
    print(f"modulator: x1 {figures['lowest']:+.4f} to {figures['highest']:+.4f} V within {state_bound:.4f} V, "
          f"move {figures['move']:.4f} V within {move_bound:.4f} V")
    assert -state_bound <= figures["lowest"] < 0 < figures["highest"] <= state_bound
    assert 0 < figures["move"] <= move_bound


def test_cli_prints_figures_and_passes(capsys):
    code = modulator.main(["--design", DESIGN, "--limits", LIMITS])
    lines = capsys.readouterr().out.strip().splitlines()
    print(f"modulator: exit code {code}, last line {lines[-1]!r}")
    assert code == 0 and lines[-1] == "check modulator: PASS"
    assert any("SQNR in band" in line for line in lines)
    assert any("largest move in one phase" in line for line in lines)


# Hold the NTF by hand
def test_impulse_gives_ntf(loop):
    # v = u + (1 - z^-1)^3 e, so an impulse of e gives 1, -3, 3, -1 and then nothing
    error = np.zeros(12)
    error[2] = 1e-3
    result = modulator.run(loop, np.zeros(12), error=error, rest=True)
    response = result["output"][2:] / 1e-3
    print(f"modulator: NTF impulse response {np.round(response, 6)}")
    assert response == pytest.approx([1, -3, 3, -1, 0, 0, 0, 0, 0, 0], abs=1e-6)

    # x1 = -16 z^-1 (1 - z^-1)^2 e gives 0, -16, 32, -16 and then nothing
    first = result["first"][2:8] / 1e-3
    print(f"modulator: first integrator after the impulse {np.round(first, 6)}")
    assert first == pytest.approx([0, -16, 32, -16, 0, 0], abs=1e-6)


def test_ntf_does_not_depend_on_coefficient(loop):
    error = np.zeros(8)
    error[0] = 1e-3
    half = dict(loop, coefficient=loop["coefficient"] / 2)
    full, halved = modulator.run(loop, np.zeros(8), error=error, rest=True), modulator.run(half, np.zeros(8), error=error, rest=True)
    print(f"modulator: C1/C2 of {half['coefficient']:g} gives x1 {np.round(halved['first'][:5] / 1e-3, 6)}")
    assert halved["output"] == pytest.approx(full["output"], abs=1e-9)
    assert halved["first"] == pytest.approx(full["first"] / 2, abs=1e-9)


def test_input_passes_without_moving_first_integrator(loop):
    # The signal transfer function is 1, so a linear loop passes a constant and leaves x1 at rest
    result = modulator.run(loop, np.full(16, 0.3), error=np.zeros(16), rest=True)
    print(f"modulator: constant 0.3 V gives v up to {result['output'].max():.9f} V, x1 up to "
          f"{np.abs(result['first']).max():.3e} V")
    assert result["output"] == pytest.approx(0.3, abs=1e-9)
    assert np.abs(result["first"]).max() < 1e-9


# Repeat with one seed
def test_same_seed_repeats_exactly(loop):
    first, second = modulator.simulate(loop), modulator.simulate(loop)
    print(f"modulator: two runs with seed {loop['seed']} give SQNR {first['sqnr']:.6f} and {second['sqnr']:.6f} dB")
    assert first == second
    again = modulator.idle_pattern(loop)
    assert again["p"] == modulator.idle_pattern(loop)["p"]


def test_other_seed_differs_slightly(loop, checked):
    other = modulator.simulate(dict(loop, seed=7))
    print(f"modulator: seed 7 gives SQNR {other['sqnr']:.2f} dB and move {other['move']:.4f} V")
    assert other["sqnr"] != checked[2]["sqnr"]
    assert other["sqnr"] == pytest.approx(checked[2]["sqnr"], abs=1.5)


# Hold each limit, just inside and just past
EPSILON = 1e-4


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("past", [False, True])
def test_swing_limit(loaded, checked, side, past):
    figures = checked[2]
    excursion = max(figures["highest"], -figures["lowest"])
    shift = EPSILON if past else -EPSILON
    vcmo = 2.9 - excursion + shift if side == "high" else 0.4 + excursion - shift
    failures = modulator.judge(figures, limits_of(loaded, vcmo=vcmo))
    print(f"modulator: vcmo {vcmo:.5f} V puts the {side} output {'past' if past else 'inside'} its limit: {failures}")
    assert len(failures) == (1 if past else 0)
    if past:
        assert ("over 2.9 V" if side == "high" else "under 0.4 V") in failures[0]


@pytest.mark.parametrize("past", [False, True])
def test_move_limit(loaded, checked, past):
    figures = checked[2]
    step = figures["move"] - EPSILON if past else figures["move"] + EPSILON
    failures = modulator.judge(figures, limits_of(loaded, settle_step=step))
    print(f"modulator: a {step:.5f} V step gives {failures}")
    assert len(failures) == (1 if past else 0)
    if past:
        assert "in one phase" in failures[0]


@pytest.mark.parametrize("past", [False, True])
def test_sqnr_margin_limit(loaded, checked, past):
    figures = checked[2]
    margin = figures["sqnr"] - figures["snr"] + (0.01 if past else -0.01)
    failures = modulator.judge(figures, limits_of(loaded, sqnr_margin=margin))
    print(f"modulator: a {margin:.2f} dB margin gives {failures}")
    assert len(failures) == (1 if past else 0)
    if past:
        assert "SQNR" in failures[0]


@pytest.mark.parametrize("past", [False, True])
def test_swing_limit_through_design_file(tmp_path, capsys, checked, past):
    figures = checked[2]
    vcmo = 2.9 - max(figures["highest"], -figures["lowest"]) + (EPSILON if past else -EPSILON)
    code, lines = run_check(tmp_path, capsys, replaced("vcmo", f"{vcmo:.6f}"))
    print(f"modulator: vcmo {vcmo:.6f} V gives exit code {code}, {lines[-1]!r}")
    assert code == (1 if past else 0)
    assert lines[-1] == f"check modulator: {'FAIL' if past else 'PASS'}"


@pytest.mark.parametrize("highest, lowest", [(0.6, -0.1), (0.1, -0.6), (0.55, -0.6), (0.6, -0.55)])
def test_swing_takes_greater_side(loaded, checked, highest, lowest):
    # Each side's output is vcmo + x1 on one half and vcmo - x1 on the other, so the greater excursion sets both ends
    figures = dict(checked[2], highest=highest, lowest=lowest)
    failures = modulator.judge(figures, limits_of(loaded, vcmo=2.35))
    print(f"modulator: x1 from {lowest:+} to {highest:+} V at vcmo 2.35 V gives {failures}")
    assert len(failures) == 1 and "over 2.9 V" in failures[0]


@pytest.mark.parametrize("first, move", [
    ([0.0, 0.5, -0.3], 0.8), ([0.0, -0.5, 0.3], 0.8),
    ([0.0, 0.9, 0.2], 0.9), ([0.0, -0.9, -0.2], 0.9),
    ([0.0, 0.2, 0.9], 0.7), ([0.0, -0.2, -0.9], 0.7),
])
def test_largest_move_either_way(first, move):
    value = modulator.largest_move(np.array(first))
    print(f"modulator: {first} has a largest move of {value:.3f} V")
    assert value == pytest.approx(move, abs=1e-12)


def test_not_finite_figure_fails(loaded, checked):
    figures = dict(checked[2], sqnr=float("nan"), move=float("nan"))
    failures = modulator.judge(figures, limits_of(loaded))
    print(f"modulator: NaN figures give {failures}")
    assert len(failures) == 2


# Fail a loop that cannot hold
def test_overloaded_quantizer_fails(tmp_path, capsys):
    code, lines = run_check(tmp_path, capsys, replaced("bits", "5"))
    failure = next(line for line in lines if "overloaded" in line)
    print(f"modulator: 5 bits gives {failure!r}, last line {lines[-1]!r}")
    assert code == 1 and lines[-1] == "check modulator: FAIL"


@pytest.mark.parametrize("field, value", [("bits", "3"), ("feedforward", "[1, 1, 1]")])
def test_diverging_loop_fails(tmp_path, capsys, field, value):
    code, lines = run_check(tmp_path, capsys, replaced(field, value))
    print(f"modulator: {field} = {value} gives {lines[-2]!r}")
    assert code == 1 and lines[-1] == "check modulator: FAIL"
    assert "the loop diverged at sample" in lines[-2]


@pytest.mark.parametrize("field, value", [("bits", float("nan")), ("samples", float("inf")), ("order", 3.5),
                                          ("seed", -1), ("bits", True), ("feedforward", (3, 3, 1))])
def test_bad_loop_argument_names_it(loaded, field, value):
    changed = copy.deepcopy(loaded)
    changed["modulator"][field] = value
    print(f"modulator: {field} = {value!r} must fail")
    with pytest.raises(modulator.ModulatorError, match=rf"^modulator\.{field} "):
        modulator.read_loop(changed)


def test_input_not_finite_fails(loop):
    print("modulator: a NaN input must fail")
    with pytest.raises(modulator.ModulatorError, match="not finite"):
        modulator.run(loop, np.array([0.0, float("nan"), 0.0]))


# Refuse a garbled design or specification
@pytest.mark.parametrize("text, word", [
    (without("bits"), "modulator.bits is missing"),
    (without("osr"), "modulator.osr is missing"),
    (without("feedforward"), "modulator.feedforward must be a list"),
    (without("vcm_input"), "conditions.vcm_input is missing"),
    (replaced("bits", "-6"), "modulator.bits must be positive"),
    (replaced("bits", "6.5"), "modulator.bits must be a whole number"),
    (replaced("bits", "17"), "modulator.bits must be at most 16"),
    (replaced("order", "2.5"), "modulator.order must be a whole number"),
    (replaced("samples", "32768.5"), "modulator.samples must be a whole number"),
    (replaced("samples", "100"), "bins in band"),
    (replaced("seed", "-1"), "modulator.seed must be positive"),
    (replaced("full_scale", "0"), "modulator.full_scale must be positive"),
    (replaced("feedforward", "[3, 3]"), "modulator.feedforward must be a list of 3"),
    (replaced("feedforward", '[3, "3", 1]'), "modulator.feedforward[1]"),
    (replaced("feedforward", "[3, -3, 1]"), "modulator.feedforward[1]"),
    (replaced("settle_step", '"1 V"'), "modulator.settle_step must be a number"),
    (replaced("swing_low", "3.0"), "must be under modulator.swing_high"),
    (replaced("bits", "six"), "not valid TOML"),
])
def test_garbled_design_fails(tmp_path, capsys, text, word):
    code, lines = run_check(tmp_path, capsys, text)
    print(f"modulator: {word!r}: {lines[-2]!r}")
    assert code == 1 and lines[-1] == "check modulator: FAIL"
    assert word in lines[-2]


@pytest.mark.parametrize("text, word", [
    (None, "does not exist"),
    ("[[spec]]\nname = \"settling\"\nmax = 80\nunit = \"ns\"\n", "exactly one spec row named noise"),
    ("[[spec]]\nname = \"noise\"\nmax = 80\nunit = \"mV\"\n", "unit must be uV"),
    ("[[spec]]\nname = \"noise\"\nmin = 80\nunit = \"uV\"\n", "noise row's max"),
    ("[[spec]]\nname = \"noise\"\nmax = -80\nunit = \"uV\"\n", "noise row's max"),
    ("[[spec]\n", "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, capsys, text, word):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    code, lines = run_check(tmp_path, capsys, open(DESIGN).read(), limits)
    print(f"modulator: limits {word!r}: {lines[-2]!r}")
    assert code == 1 and lines[-1] == "check modulator: FAIL"
    assert word in lines[-2]


def test_noise_row_of_specification():
    noise = modulator.noise_row(LIMITS)
    print(f"modulator: the specification's noise row allows {noise * 1e6:g} uV rms")
    assert noise == pytest.approx(80e-6, rel=1e-12)


def test_thermal_snr_by_hand(loop):
    # 80 uV / sqrt(20) = 17.89 uV in band, 10 log10(0.5 / 17.89e-6^2) = 91.94 dB
    snr = modulator.thermal_snr(loop, 80e-6)
    print(f"modulator: equation (4) at 1 V and 80 uV over OSR 20 gives {snr:.3f} dB")
    assert snr == pytest.approx(10 * math.log10(0.5 * 20 / 80e-6**2), abs=1e-9)
    assert snr == pytest.approx(91.94, abs=0.01)


# Size the idle pattern of equation (6)
def test_idle_pattern_amplitude(loop):
    # With the input grounded the DAC cycles through +-lsb/2 and +-3 lsb/2 and x1 steps in multiples of 8 lsb
    # within 2 lsb * 16, so the seed's p is 16 lsb
    pattern = modulator.idle_pattern(loop)
    steps = pattern["first"][pattern["settle"]:] / loop["lsb"]
    print(f"modulator: idle pattern p = {pattern['p'] * 1e3:.3f} mV = {pattern['p'] / loop['lsb']:.3f} lsb, "
          f"x1 from {steps.min():.2f} to {steps.max():.2f} lsb")
    assert pattern["p"] == pytest.approx(16 * loop["lsb"], rel=1e-6)
    assert steps / 8 == pytest.approx(np.round(steps / 8), abs=1e-4)
    assert np.abs(steps).max() <= 32


@pytest.mark.parametrize("seed", [0, 2, 7])
def test_idle_pattern_within_bound_for_other_seeds(loop, seed):
    pattern = modulator.idle_pattern(dict(loop, seed=seed))
    print(f"modulator: seed {seed} gives p = {pattern['p'] * 1e3:.3f} mV = {pattern['p'] / loop['lsb']:.3f} lsb")
    assert 8 * loop["lsb"] <= pattern["p"] <= 32 * loop["lsb"]


def test_dead_zone_gain(loaded, loop):
    # sqrt(0.253968 / 10e-6) = 159.4, or 44.0 dB
    bounds = sizing.gain_bounds(loaded)
    gain = bounds["dead_zone_bound"]
    print(f"modulator: (6) at p = {bounds['p'] * 1e3:.3f} mV and 10 uV is {gain:.1f} ({equations.db(gain):.2f} dB), "
          f"open-loop gain needed {equations.db(bounds['required']):.2f} dB")
    assert bounds["p"] == modulator.idle_pattern(loop)["p"]
    assert gain == pytest.approx(math.sqrt(bounds["p"] / 10e-6), rel=1e-12)
    assert equations.db(gain) == pytest.approx(44.0, abs=0.05)
    assert bounds["required"] == max(bounds["osr_bound"], gain)


@pytest.mark.parametrize("p, delta, argument", [
    (0.0, 10e-6, "p"), (-0.5, 10e-6, "p"), (float("nan"), 10e-6, "p"),
    (0.5, 0.0, "delta"), (0.5, -1e-6, "delta"), (0.5, float("nan"), "delta"),
])
def test_dead_zone_gain_bad_input(p, delta, argument):
    print(f"modulator: dead_zone_gain({p!r}, {delta!r}) must fail on {argument}")
    with pytest.raises(ValueError, match=rf"^{argument} "):
        modulator.dead_zone_gain(p, delta)


def test_signal_bin_is_prime_and_in_band(loop):
    bin_index = modulator.signal_bin(loop["samples"], loop["osr"])
    print(f"modulator: {loop['samples']} samples at OSR {loop['osr']:g} put the sine in bin {bin_index}")
    assert bin_index == 271
    assert all(bin_index % divisor for divisor in range(2, bin_index))
    with pytest.raises(modulator.ModulatorError, match="no prime bin"):
        modulator.signal_bin(16, 20)


def test_loop_copy_is_not_changed(loaded):
    before = copy.deepcopy(loaded)
    modulator.check(loaded, 80e-6)
    assert loaded == before
