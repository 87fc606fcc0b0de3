# Common-mode loop margin tests

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from embsizer import cm_loop

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "cm_loop_standin.spice"
BENCH = (CASES / "cm_loop_standin_bench.spice.j2").read_text()
CELL = "cm_standin"
PORTS = ["cm_sense", "cm_gate", "ocm_sense", "ocm_gate", "phics", "phics_b", "vcmo", "vdd", "vss"]

# The deck's grid, 40 points a decade from 1 kHz to 10 GHz
FREQUENCY = np.logspace(3, 10, 281)


def poles(gain, *frequencies, zeros=(), right_half=()):
    """Return gain times the zeros over the poles (Hz) on the deck's grid; right_half poles flip their sign."""
    s = 1j * FREQUENCY
    loop = np.full(FREQUENCY.size, gain, dtype=complex)
    for pole in frequencies:
        loop /= 1 + s / pole
    for pole in right_half:
        loop /= 1 - s / pole
    for zero in zeros:
        loop *= 1 + s / zero
    return loop


def two_pole(margin, first=10e3, second=10e6):
    """Return the DC gain that gives a two-pole loop exactly this margin (degrees)."""
    unity = brentq(lambda f: 180 - math.degrees(math.atan(f / first) + math.atan(f / second)) - margin, 1, 1e12)
    return abs((1 + 1j * unity / first) * (1 + 1j * unity / second)), unity


def hand(gain, first, second):
    """Return the margin (degrees) and unity frequency of gain/((1 + jf/first)(1 + jf/second)) in closed form."""
    # Solve |L| = 1 as a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


# Hand figures of the stand-in: transconductor on R and C, a second stage on R
# in parallel with the 40 kOhm divider, and the divider's one half
HAND = {
    ("first", "high"): hand(1e-3 * 10e3 * 1e-3 * 20e3 * 0.5, pole(10e3, 100e-12), pole(20e3, 0.5e-12)),
    ("first", "low"): hand(0.5e-3 * 10e3 * 1e-3 * 20e3 * 0.5, pole(10e3, 100e-12), pole(20e3, 0.5e-12)),
    ("output", "high"): hand(0.2e-3 * 20e3 * 1e-3 * 20e3 * 0.5, pole(20e3, 8e-12), pole(20e3, 0.2e-12)),
    ("output", "low"): hand(0.2e-3 * 20e3 * 1e-3 * 20e3 * 0.5, pole(20e3, 8e-12), pole(20e3, 0.2e-12)),
}


def result(degrees, corner="tt", end="high"):
    return cm_loop.Result("first", corner, end, cm_loop.Margin(degrees, 1e6, None))


# Margin of synthetic loops

@pytest.mark.parametrize("margin, passes", [(45.5, True), (44.5, False), (45.05, True), (44.95, False)])
def test_margin_just_past_the_limit(margin, passes):
    gain, unity = two_pole(margin)
    measured = cm_loop.measure(FREQUENCY, poles(gain, 10e3, 10e6))
    print(f"cm_loop: two poles set to {margin} deg at {unity / 1e6:.3f} MHz read {measured.degrees:.3f} deg "
          f"at {measured.unity / 1e6:.3f} MHz")
    assert measured.degrees == pytest.approx(margin, abs=0.02)
    assert measured.unity == pytest.approx(unity, rel=1e-3)
    assert (measured.reason is None) == passes


def test_closed_form_matches_the_two_pole_search():
    gain, unity = two_pole(60.0, 1e5, 2e7)
    print(f"cm_loop: DC gain {gain:.2f} gives 60 deg at {unity / 1e6:.3f} MHz")
    assert hand(gain, 1e5, 2e7) == pytest.approx((60.0, unity), rel=1e-9)


def test_reversed_sign_fails():
    gain, _ = two_pole(60.0)
    measured = cm_loop.measure(FREQUENCY, -poles(gain, 10e3, 10e6))
    print(f"cm_loop: reversed sign: {measured.reason}")
    assert measured.reason is not None and "negative feedback" in measured.reason
    assert math.isnan(measured.degrees)


@pytest.mark.parametrize("loop, words", [
    (poles(0.5, 10e3), "stays below 1"),
    (poles(1e9, 1e3), "stays above 1"),
])
def test_no_crossing_fails(loop, words):
    measured = cm_loop.measure(FREQUENCY, loop)
    print(f"cm_loop: no crossing: {measured.reason}")
    assert measured.reason is not None and words in measured.reason
    assert math.isnan(measured.degrees)


@pytest.mark.parametrize("loop, words", [
    (poles(100, 10e3, zeros=(10e6, 10e6)), "2 times"),
    (poles(100, 10e3, 1e9, 1e9, 1e9, zeros=(10e6, 10e6)), "3 times"),
    (poles(0.5, zeros=(1e6,)), "rises through 1"),
])
def test_other_than_one_falling_crossing_fails(loop, words):
    measured = cm_loop.measure(FREQUENCY, loop)
    print(f"cm_loop: {words}: {measured.reason}")
    assert measured.reason is not None and words in measured.reason
    assert math.isnan(measured.degrees)


def test_wrapped_phase_of_an_unstable_loop_fails():
    loop = poles(20, 1e6, 1e6, 1e6)
    measured = cm_loop.measure(FREQUENCY, loop)

    # Read the plain wrapped phase at the crossing to show the case wraps
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    wrapped = 180 + np.degrees(np.angle(loop[index]))
    print(f"cm_loop: three poles read {measured.degrees:.1f} deg unwrapped and {wrapped:.1f} deg wrapped")
    assert wrapped > 180
    assert measured.reason is not None and measured.degrees < 0


def test_margin_above_180_fails():
    measured = cm_loop.measure(FREQUENCY, poles(10, right_half=(1e5,)))
    print(f"cm_loop: right-half-plane pole: {measured.reason}")
    assert measured.reason is not None and "above 180" in measured.reason
    assert math.isnan(measured.degrees)


@pytest.mark.parametrize("frequency, loop, words", [
    (FREQUENCY[:1], poles(100, 1e4)[:1], "two points"),
    (FREQUENCY, poles(100, 1e4)[:-1], "two points"),
    (FREQUENCY[::-1], poles(100, 1e4), "strictly rising"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, poles(100, 1e4)), "not finite"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, 0, poles(100, 1e4)), "zero"),
])
def test_unusable_arrays_fail(frequency, loop, words):
    measured = cm_loop.measure(frequency, loop)
    print(f"cm_loop: unusable arrays: {measured.reason}")
    assert measured.reason is not None and words in measured.reason


# Worst over corners and ends

@pytest.mark.parametrize("margins", [(52.6, 66.8), (66.8, 52.6)])
def test_worst_margin_in_either_order(margins):
    results = [result(margins[0], "tt", "high"), result(margins[1], "ss_hot", "low")]
    lowest = cm_loop.worst(results)
    print(f"cm_loop: worst of {margins} is {lowest.margin.degrees} at {lowest.corner}")
    assert lowest.margin.degrees == 52.6


@pytest.mark.parametrize("order", [0, 1])
def test_unmeasured_loop_is_the_worst(order):
    results = [result(52.6), result(math.nan, "ff_cold", "low")]
    if order:
        results.reverse()
    lowest = cm_loop.worst(results)
    print(f"cm_loop: worst with an unmeasured loop is at {lowest.corner}")
    assert lowest.corner == "ff_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(cm_loop.CheckError, match="no loop"):
        cm_loop.worst([])


# Output file of the deck

def write_loop(path, frequency, loop, gate=0.8 - 0.3j):
    sense = -loop * gate
    lines = [" ".join(cm_loop.COLUMNS)]
    lines += [f"{f:.8e} {s.real:.8e} {s.imag:.8e} {gate.real:.8e} {gate.imag:.8e}"
              for f, s in zip(frequency, sense)]
    path.write_text("\n".join(lines) + "\n")


def test_written_loop_reads_back(tmp_path):
    gain, _ = two_pole(50.0)
    loop = poles(gain, 10e3, 10e6)
    write_loop(tmp_path / "loop.txt", FREQUENCY, loop)
    measured = cm_loop.measure(*cm_loop.read_loop(tmp_path / "loop.txt"))
    print(f"cm_loop: written loop of 50 deg reads {measured.degrees:.3f} deg")
    assert measured.degrees == pytest.approx(cm_loop.measure(FREQUENCY, loop).degrees, abs=1e-6)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(cm_loop.CheckError, match="wrote no loop gain"):
        cm_loop.read_loop(tmp_path / "loop.txt")


@pytest.mark.parametrize("text, words", [
    ("", "columns"),
    ("frequency v(cm_sense) v(cm_gate)\n1e3 1 0\n", "columns"),
    (" frequency sense_re sense_im gate_re gate_im\n 1e3 50 0 1 0\n", "fewer than two"),
    (" frequency sense_re sense_im gate_re gate_im\n 1e3 50 0 1 0\n 2e3 oops 0 1 0\n", "cannot read"),
    (" frequency sense_re sense_im gate_re gate_im\n 1e3 50 0 1 0\n 2e3 nan 0 1 0\n", "finite"),
    (" frequency sense_re sense_im gate_re gate_im\n 1e3 50 0 1 0\n 2e3 50 0 1\n", "5 finite numbers"),
    (" frequency sense_re sense_im gate_re gate_im\n 1e3 50 0 1 0\n 2e3 50 0 0 0\n", "did not reach"),
])
def test_garbled_loop_file_fails(tmp_path, text, words):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    print(f"cm_loop: garbled loop file, expecting '{words}'")
    with pytest.raises(cm_loop.CheckError, match=words):
        cm_loop.read_loop(path)


def test_falling_frequency_in_the_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, FREQUENCY[::-1], poles(100, 1e4))
    measured = cm_loop.measure(*cm_loop.read_loop(path))
    print(f"cm_loop: falling frequency: {measured.reason}")
    assert measured.reason is not None and "strictly rising" in measured.reason


# Set-up of the runner

def run(tmp_path, netlist=STANDIN, cell=CELL, ports=PORTS, bench=BENCH, **options):
    return cm_loop.run(netlist, cell, ports, bench, folder=tmp_path, **options)


@pytest.mark.parametrize("change, words", [
    ({"netlist": "absent.spice"}, "does not exist"),
    ({"cell": "dynamp_cm_break"}, "holds no subcircuit"),
    ({"ports": PORTS[1::-1] + PORTS[2:]}, "has the ports"),
    ({"loops": {"first": ("cm_sense", "cm_probe")}}, "no break port cm_probe"),
    ({"bench": BENCH.replace("xdut", "* xdut")}, "0 instances"),
    ({"bench": BENCH + "xdut2 {{ ports | join(' ') }} {{ cell }}\n"}, "2 instances"),
    ({"bench": BENCH.replace("{{ ports | join(' ') }}", "ocm_sense cm_gate cm_sense ocm_gate phics phics_b "
                             "vcmo vdd vss")}, "puts the break port cm_sense on node ocm_sense"),
    ({"bench": BENCH.replace("{{ ports | join(' ') }}", "cm_sense cm_gate")}, "has 2 nodes"),
    ({"bench": BENCH + "vbias bias 0 {{ bias }}\n"}, "does not render"),
    ({"corners": ["tt", "ss_cold"]}, "unknown corners ss_cold"),
    ({"selected": ["second"]}, "unknown loops second"),
])
def test_bad_set_up_fails_before_any_run(tmp_path, change, words):
    if "netlist" in change:
        change = dict(change, netlist=tmp_path / change["netlist"])
    print(f"cm_loop: bad set-up, expecting '{words}'")
    with pytest.raises(cm_loop.CheckError, match=words):
        run(tmp_path, **change)


def test_unknown_kit_fails_every_run(tmp_path):
    results = run(tmp_path, corners=["tt"], ends={"high": cm_loop.ENDS["high"]}, kit="nokit")
    for item in results:
        print(cm_loop.line(item))
    assert len(results) == 2
    assert all(item.margin.reason and "nokit" in item.margin.reason for item in results)


def test_ngspice_error_fails(tmp_path):
    results = run(tmp_path, corners=["tt"], selected=["first"],
                  ends={"high": cm_loop.ENDS["high"]}, bench=BENCH + "xbroken a b nosuchcell\n")
    print(cm_loop.line(results[0]))
    assert "ngspice failed" in results[0].margin.reason


def test_missing_output_fails_despite_an_old_one(tmp_path):
    deck = tmp_path / "deck.spice.j2"
    deck.write_text("\n".join(line for line in cm_loop.DECK.read_text().splitlines()
                              if not line.startswith("wrdata")))
    folder = tmp_path / "first_tt_high"
    folder.mkdir()
    gain, _ = two_pole(60.0)
    write_loop(folder / cm_loop.OUTPUT, FREQUENCY, poles(gain, 10e3, 10e6))
    results = run(tmp_path, corners=["tt"], selected=["first"],
                  ends={"high": cm_loop.ENDS["high"]}, deck=deck)
    print(cm_loop.line(results[0]))
    assert "wrote no loop gain" in results[0].margin.reason


# Stand-in in ngspice

def test_standin_at_tt_matches_the_hand_figures(tmp_path):
    results = run(tmp_path, corners=["tt"])
    assert [(item.loop, item.end) for item in results] == list(HAND)
    for item in results:
        degrees, unity = HAND[item.loop, item.end]
        print(f"{cm_loop.line(item)}; measured {item.margin.degrees:.3f} deg, by hand {degrees:.3f} deg at "
              f"{unity / 1e6:.4f} MHz")
        assert item.margin.reason is None
        assert item.margin.degrees == pytest.approx(degrees, abs=0.02)
        assert item.margin.unity == pytest.approx(unity, rel=1e-3)


def test_one_loop_runs_with_the_other_break_closed(tmp_path):
    results = run(tmp_path, corners=["tt"], selected=["output"], ends={"low": cm_loop.ENDS["low"]})
    print(cm_loop.line(results[0]))
    assert results[0].margin.degrees == pytest.approx(HAND["output", "low"][0], abs=0.02)


def test_command_on_the_standin_at_every_corner(tmp_path, capsys):
    code = cm_loop.main(["--netlist", str(STANDIN), "--cell", CELL, "--bench",
                         str(CASES / "cm_loop_standin_bench.spice.j2"), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert code == 0
    assert sum(" tail: margin " in line for line in output.splitlines()) == 12
    assert "first loop worst margin 52.6 deg" in output and output.rstrip().endswith("cm_loop: PASS")


@pytest.mark.parametrize("change, words", [
    (["--netlist", "absent.spice"], "does not exist"),
    (["--bench", "absent.spice.j2"], "bench part"),
])
def test_command_fails_on_a_missing_file(tmp_path, capsys, change, words):
    arguments = ["--netlist", str(STANDIN), "--cell", CELL, "--bench",
                 str(CASES / "cm_loop_standin_bench.spice.j2"), "--folder", str(tmp_path)]
    arguments[arguments.index(change[0]) + 1] = str(tmp_path / change[1])
    code = cm_loop.main(arguments)
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and "FAIL" in output and words in output
