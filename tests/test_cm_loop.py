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
PORTS = ["outp", "outn", "vcmo", "phics", "phics_b", "vdd", "vss", "oc", "cm_sense", "cm_gate", "oc_gate"]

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


def series(first, second):
    return first * second / (first + second)


# Hand figures of the stand-in's first loop: transconductor on R and C, a
# second stage on R in parallel with the 40 kOhm divider, and the divider's one half
FIRST = {
    "high": hand(1e-3 * 10e3 * 1e-3 * 20e3 * 0.5, pole(10e3, 100e-12), pole(20e3, 0.5e-12)),
    "low": hand(0.5e-3 * 10e3 * 1e-3 * 20e3 * 0.5, pole(10e3, 100e-12), pole(20e3, 0.5e-12)),
}

# Hand figures of its output loop: transconductor on R and C, a second stage on
# 20 kOhm loaded by the two 100 fF banks in series with the 200 fF plate, and
# the banks' capacitive divider onto oc
BANKS, PLATE = 2 * 100e-15, 200e-15
OUTPUT = hand(0.2e-3 * 20e3 * 1e-3 * 20e3 * BANKS / (BANKS + PLATE), pole(20e3, 8e-12),
              pole(20e3, 0.1e-12 + series(BANKS, PLATE)))

HAND = {
    ("first", "high"): FIRST["high"],
    ("first", "low"): FIRST["low"],
    ("output", "high"): OUTPUT,
    ("output", "low"): OUTPUT,
}

# Operating point of the stand-in: the servo holds oc_gate at the 0.66 V
# threshold and the outputs 82.5 mV either side of vcmo
THRESHOLD, SPLIT, VCMO = 0.2 * 3.3, 0.025 * 3.3, 1.65


def result(degrees, corner="tt", end="high"):
    return cm_loop.Result("first", corner, end, cm_loop.Margin(degrees, 1e6, None), {}, None)


def levels(offset, split=0.08):
    return {"outp": VCMO + offset + split, "outn": VCMO + offset - split, "vcmo": VCMO}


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


# Outputs' common mode at the operating point

@pytest.mark.parametrize("offset, passes", [
    (0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False), (0.0, True),
])
def test_hold_just_past_the_limit(offset, passes):
    reason = cm_loop.judge_hold(levels(offset))
    print(f"cm_loop: common mode {1e3 * offset:+.1f} mV from vcmo, outputs 80 mV apart: {reason or 'passes'}")
    assert (reason is None) == passes
    if not passes:
        assert "from vcmo" in reason and "oc_gate" in reason


def test_hold_judges_the_average_not_each_output():
    reason = cm_loop.judge_hold(levels(0.0, split=0.5))
    print(f"cm_loop: outputs 0.5 V either side of vcmo: {reason or 'passes'}")
    assert reason is None


@pytest.mark.parametrize("change, missing", [
    ({"outn": None}, "outn"),
    ({"vcmo": None}, "vcmo"),
    ({"outp": math.nan}, "outp"),
    ({"outp": math.inf, "outn": -math.inf}, "outp, outn"),
])
def test_hold_that_cannot_be_judged_fails(change, missing):
    values = levels(0.0)
    for node, value in change.items():
        if value is None:
            del values[node]
        else:
            values[node] = value
    reason = cm_loop.judge_hold(values)
    print(f"cm_loop: levels {values}: {reason}")
    assert reason is not None and f"no DC level of {missing}," in reason and "cannot be judged" in reason


def test_result_without_a_judged_hold_fails():
    item = cm_loop.Result("output", "tt", "high", cm_loop.Margin(60.0, 1e6, None))
    print(f"cm_loop: unjudged result: {item.reasons}")
    assert item.reasons == ["no operating point was read"]


NODES = ["oc", "oc_gate", "outp", "outn", "vcmo"]
PRINTED = "dc_oc = 6.600000e-01\ndc_oc_gate = 6.600000e-01\ndc_outp = 1.732400e+00\n" \
          "dc_outn = 1.567400e+00\ndc_vcmo = 1.650000e+00\n"


def test_printed_levels_read_back():
    values = cm_loop.read_levels("No. of Data Rows : 1\n" + PRINTED, NODES)
    print(f"cm_loop: printed levels read {values}")
    assert values == {"oc": 0.66, "oc_gate": 0.66, "outp": 1.7324, "outn": 1.5674, "vcmo": 1.65}


@pytest.mark.parametrize("text, missing", [
    ("", "oc"),
    (PRINTED.replace("dc_outn = 1.567400e+00\n", ""), "outn"),
    (PRINTED.replace("dc_outp = 1.732400e+00", "dc_outp = oops"), "outp"),
    (PRINTED.replace("dc_vcmo = 1.650000e+00", "dc_vcmo = nan"), "vcmo"),
    (PRINTED.replace("dc_oc_gate = 6.600000e-01", "v(oc_gate) = 6.600000e-01"), "oc_gate"),
])
def test_missing_or_garbled_levels_fail(text, missing):
    print(f"cm_loop: garbled levels, expecting no level of {missing}")
    with pytest.raises(cm_loop.CheckError, match=f"no DC level of {missing},"):
        cm_loop.read_levels(text, NODES)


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
    ({"servo": cm_loop.Servo("oc_gate", "outp", "outn", "vref")}, "no port vref for the DC servo"),
    ({"bench": BENCH.replace("xdut", "* xdut")}, "0 instances"),
    ({"bench": BENCH + "xdut2 {{ ports | join(' ') }} {{ cell }}\n"}, "2 instances"),
    ({"bench": BENCH.replace("{{ ports | join(' ') }}", "outp outn vcmo phics phics_b vdd vss cm_sense oc "
                             "cm_gate oc_gate")}, "puts the port cm_sense on node oc"),
    ({"bench": BENCH.replace("{{ ports | join(' ') }}", "outn outp vcmo phics phics_b vdd vss oc cm_sense "
                             "cm_gate oc_gate")}, "puts the port outp on node outn"),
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

def standin(tmp_path, old, new):
    """Write a copy of the stand-in with one line changed and return its path."""
    text = STANDIN.read_text()
    assert old in text
    path = tmp_path / "cm_loop_standin.spice"
    path.write_text(text.replace(old, new))
    return path


def test_standin_at_tt_matches_the_hand_figures(tmp_path):
    results = run(tmp_path, corners=["tt"])
    assert [(item.loop, item.end) for item in results] == list(HAND)
    for item in results:
        degrees, unity = HAND[item.loop, item.end]
        print(cm_loop.level_line(item))
        print(f"{cm_loop.line(item)}; measured {item.margin.degrees:.3f} deg, by hand {degrees:.3f} deg at "
              f"{unity / 1e6:.4f} MHz")
        assert item.reasons == []
        assert item.margin.degrees == pytest.approx(degrees, abs=0.02)
        assert item.margin.unity == pytest.approx(unity, rel=1e-3)


def test_standin_operating_point_under_the_servo(tmp_path):
    results = run(tmp_path, corners=["tt"], selected=["output"], ends={"high": cm_loop.ENDS["high"]})
    values = results[0].levels
    print(cm_loop.level_line(results[0]))
    assert results[0].hold is None
    assert values["oc"] == pytest.approx(THRESHOLD, abs=1e-3)
    assert values["oc_gate"] == pytest.approx(values["oc"], abs=1e-9)
    assert values["outp"] - values["outn"] == pytest.approx(2 * SPLIT, abs=1e-6)
    assert (values["outp"] + values["outn"]) / 2 == pytest.approx(VCMO, abs=1e-3)


def test_no_operating_point_without_the_servo(tmp_path):
    deck = tmp_path / "deck.spice.j2"
    deck.write_text("\n".join(line for line in cm_loop.DECK.read_text().splitlines()
                              if not line.startswith(("bservo", "lservo"))))
    results = run(tmp_path, corners=["tt"], selected=["output"], ends={"high": cm_loop.ENDS["high"]}, deck=deck)
    print(cm_loop.level_line(results[0]))
    print(cm_loop.line(results[0]))
    assert "ngspice failed" in results[0].margin.reason
    assert results[0].hold is not None and not results[0].levels


def test_servo_out_of_range_fails_the_hold(tmp_path):
    # Raise the threshold to 1.32 V, above the servo's reach of 1.1 V
    netlist = standin(tmp_path, "eth th vss vdd vss 0.2", "eth th vss vdd vss 0.4")
    results = run(tmp_path, netlist=netlist, corners=["tt"], selected=["output"],
                  ends={"high": cm_loop.ENDS["high"]})
    print(cm_loop.level_line(results[0]))
    print(cm_loop.line(results[0]))
    assert results[0].margin.reason is None
    assert results[0].hold is not None and "from vcmo" in results[0].hold
    assert results[0].levels["oc_gate"] == pytest.approx(1.1, abs=1e-3)


def test_output_loop_of_the_wrong_sign_fails(tmp_path):
    netlist = standin(tmp_path, "g3 x2 vss oc_gate th 0.2m", "g3 x2 vss th oc_gate 0.2m")
    results = run(tmp_path, netlist=netlist, corners=["tt"], selected=["output"],
                  ends={"high": cm_loop.ENDS["high"]})
    print(cm_loop.line(results[0]))
    assert results[0].margin.reason is not None and "negative feedback" in results[0].margin.reason
    assert math.isnan(results[0].margin.degrees)


def test_output_loop_without_a_unity_crossing_fails(tmp_path):
    netlist = standin(tmp_path, "g3 x2 vss oc_gate th 0.2m", "g3 x2 vss oc_gate th 2u")
    results = run(tmp_path, netlist=netlist, corners=["tt"], selected=["output"],
                  ends={"high": cm_loop.ENDS["high"]})
    print(cm_loop.line(results[0]))
    assert results[0].margin.reason is not None and "no unity crossing" in results[0].margin.reason
    assert math.isnan(results[0].margin.degrees)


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
    assert sum(" tail: DC " in line and "from vcmo" in line for line in output.splitlines()) == 12
    assert "first loop worst margin 52.6 deg" in output and output.rstrip().endswith("cm_loop: PASS")


def test_command_fails_on_the_hold_alone(tmp_path, capsys):
    netlist = standin(tmp_path, "eth th vss vdd vss 0.2", "eth th vss vdd vss 0.4")
    code = cm_loop.main(["--netlist", str(netlist), "--cell", CELL, "--bench",
                         str(CASES / "cm_loop_standin_bench.spice.j2"), "--folder", str(tmp_path),
                         "--loops", "output", "--corners", "tt", "--ends", "high"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert " tail: margin " in output and "FAIL 1 of 1 runs" in output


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
