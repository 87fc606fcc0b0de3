# Amplifier operating point and gain tests

import cmath
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import jinja2
import numpy as np
import pytest

from embsizer import amplifier, first_stage, netlist, predictions, sizing, spice, tables, varsource
from embsizer.amplifier import AmplifierError, Bias, Network, OperatingPoint

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"
NOMINAL = "tt_27"
ENDS = ("high", "low")

# Inversion coefficients of the fake devices, and the weak-inversion gm/ID limit they are read against
MODERATE, STRONG = 2.0, 20.0
LIMIT = 25.0   # S/A

# Figures of the sizing report of the committed design at tt_27 as `make size` prints them, with one unit of
# the last digit
REPORT = {
    "high": {"tail": 152.2, "M5": 16.45, "M5 IC": 4.33, "M3 IC": 6.31, "d": 2.543, "share": 0.890, "MCM": 9.68,
             "oc": 0.644, "ocr": 0.654, "out CM": -10.6, "gain": 62.9},
    "low": {"tail": 76.6, "M5": 16.38, "M5 IC": 4.32, "M3 IC": 3.18, "d": 2.544, "share": 0.891, "MCM": 9.67,
            "oc": 0.644, "ocr": 0.654, "out CM": -10.6, "gain": 63.0},
}
REPORT_DIGIT = {"tail": 0.1, "M5": 0.01, "M5 IC": 0.01, "M3 IC": 0.01, "d": 0.001, "share": 0.001, "MCM": 0.01,
                "oc": 0.001, "ocr": 0.001, "out CM": 0.1, "gain": 0.1}
REPORT_BRANCHES = {   # uA, high and low
    "tail": (152.2, 76.6),
    "output stage": (32.9, 32.8),
    "trim sources": (15.8, 15.8),
    "class-AB mirrors": (11.5, 11.4),
    "followers": (7.8, 7.8),
    "first-stage amplifier": (3.8, 3.8),
    "output replica": (8.8, 8.8),
    "iref and bias": (36.3, 36.3),
}

# Limits of the amplifier check: the output current's spread and the pull-down share
CHECKED = {"output_tolerance": 0.10, "share_min": 0.85, "share_max": 0.95}

RPPD_DECK = jinja2.Template("""\
* rppd {{ width }} um wide and {{ length }} um long at res_{{ passives }}
.lib cornerRES.lib res_{{ passives }}
.temp 27

* One volt across the resistor, its bulk at ground
v1 a 0 1
vss vss 0 0
Xr1 a 0 vss rppd w={{ width }}u l={{ length }}u

.control
op
echo "current = $&v1#branch"
.endc

.end
""", undefined=jinja2.StrictUndefined)


OUTPUT_STAGE_DECK = jinja2.Template("""\
* dynamp at tt with the tail low, the outputs' common mode held at vcmo by a servo on oc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
{% for netlist in netlists %}.include {{ netlist }}
{% endfor %}
* Supplies, references and the phases held static, phi2 high
vdd vdd 0 3.3
iref 0 iref 10u
vcmo vcmo 0 {{ vcmo }}
vcmi vcmi 0 {{ vcmi }}
vphics phics 0 3.3
vphics_b phics_b 0 0
vphi1 phi1 0 0
vphi1_b phi1_b 0 3.3
vphi2 phi2 0 3.3
vphi2_b phi2_b 0 0

* Inputs at vcmi less half the differential output, oc from the servo
bfeedp inp 0 v = v(vcmi) + 0.5*(v(outn) - v(outp))
bfeedn inn 0 v = v(vcmi) - 0.5*(v(outn) - v(outp))
boc oc 0 v = 0.7 + 0.4*tanh(1000*((v(outp) + v(outn))/2 - v(vcmo)))
.nodeset v(oc)=0.7 v(outp)={{ vcmo }} v(outn)={{ vcmo }}
xdut inp inn outp outn vcmo iref phics phics_b phi1 phi1_b phi2 phi2_b vdd 0 oc dynamp

.control
op
let share = @n.xdut.xm10.nsg13_hv_nmos[ids] / @n.xdut.xm5.nsg13_hv_pmos[ids]
echo "share = $&share"
echo "oc_level = $&v(oc)"
echo "ocr_level = $&v(xdut.ocr)"
echo "common_mode = $&v(outp)"
.endc

.end
""", undefined=jinja2.StrictUndefined)

# The table model against that operating point, a share, and the levels of oc and ocr
OUTPUT_STAGE_AGREEMENT = 0.10


# Fake operating points

def fake_bias(name, current, coefficient, kind="p"):
    """Return a bias whose gm/ID gives the inversion coefficient against LIMIT."""
    return Bias(name, kind, current, {"gm_id": first_stage.gm_id_at(coefficient, LIMIT)}, LIMIT)


def fake_ops(high_current=20e-6, low_current=20e-6, coefficients=None, shares=None):
    """Return fake operating points of M3 and M5 at both ends of tt_27.

    coefficients maps (end, device) to an inversion coefficient; the rest are
    MODERATE. shares maps an end to the pull-down share; the rest are 0.9.
    """
    coefficients, shares = coefficients or {}, shares or {}
    ops = {}
    for end, current in zip(ENDS, (high_current, low_current)):
        op = OperatingPoint(NOMINAL, end, "typ")
        op.levels["share"] = shares.get(end, 0.9)
        op.devices["M3"] = fake_bias("M3", 70e-6, coefficients.get((end, "M3"), MODERATE))
        op.devices["M5"] = fake_bias("M5", current, coefficients.get((end, "M5"), MODERATE))
        ops[NOMINAL, end] = op
    return ops


def small_signal(gm, gds, cgg=0.0, cgd=0.0, kind="n"):
    return Bias("M", kind, 1e-6, {"gm": gm, "gds": gds, "cgg": cgg, "cgd": cgd, "gm_id": 10.0}, LIMIT)


# Output current and region check

@pytest.mark.parametrize("larger_end", ENDS)
@pytest.mark.parametrize("apart, fails", [(0.1001, True), (0.0999, False)])
def test_output_current_spread(larger_end, apart, fails):
    smaller = 20e-6
    currents = {end: smaller * (1 + apart) if end == larger_end else smaller for end in ENDS}
    failures = amplifier.check(fake_ops(currents["high"], currents["low"]), CHECKED)
    print(f"amplifier: M5 {currents['high'] * 1e6:.4f} uA high, {currents['low'] * 1e6:.4f} uA low, "
          f"{100 * apart:.2f} % apart: {failures or 'no failure'}")
    if fails:
        assert len(failures) == 1 and failures[0].startswith(f"M5 at {NOMINAL}")
    else:
        assert failures == []


@pytest.mark.parametrize("end", ENDS)
def test_moderate_load_with_strong_output_fails(end):
    ops = fake_ops(coefficients={(end, "M5"): STRONG})
    assert ops[NOMINAL, end].devices["M5"].region == "strong"
    assert ops[NOMINAL, end].devices["M3"].region == "moderate"
    failures = amplifier.check(ops, CHECKED)
    print(f"amplifier: M5 strong at the {end} bias: {failures}")
    assert len(failures) == 1
    assert f"{end} bias, M3 is in moderate" in failures[0] and "M5 in strong" in failures[0]


@pytest.mark.parametrize("end", ENDS)
def test_both_moderate_passes(end):
    # Put M3 near the top of moderate inversion and M5 near its foot
    ops = fake_ops(coefficients={(end, "M3"): 9.5, (end, "M5"): 0.12})
    regions = [ops[NOMINAL, end].devices[name].region for name in ("M3", "M5")]
    print(f"amplifier: at the {end} bias M3 IC {ops[NOMINAL, end].devices['M3'].ic:.2f}, "
          f"M5 IC {ops[NOMINAL, end].devices['M5'].ic:.2f}, both {regions}")
    assert regions == ["moderate", "moderate"]
    assert amplifier.check(ops, CHECKED) == []


@pytest.mark.parametrize("end", ENDS)
@pytest.mark.parametrize("share, fails", [(0.8499, True), (0.8501, False), (0.9499, False), (0.9501, True)])
def test_share_just_past_its_limits(end, share, fails):
    failures = amplifier.check(fake_ops(shares={end: share}), CHECKED)
    print(f"amplifier: share {share} at the {end} bias: {failures or 'no failure'}")
    if fails:
        assert len(failures) == 1 and f"{end} bias, M10 carries {share:.3f} of M5's current" in failures[0]
    else:
        assert failures == []


@pytest.mark.parametrize("shares", [{"high": 0.84, "low": 0.96}, {"high": 0.96, "low": 0.84}])
def test_share_out_at_both_ends(shares):
    failures = amplifier.check(fake_ops(shares=shares), CHECKED)
    print(f"amplifier: shares {shares}: {failures}")
    assert len(failures) == 2
    assert any("0.840" in failure for failure in failures) and any("0.960" in failure for failure in failures)


# Garbled or missing amplifier sections

def edited(pattern, replacement):
    """Return the design file's text with the one line that matches pattern replaced."""
    text, count = re.subn(pattern, replacement, Path(DESIGN).read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern} matches {count} lines of {DESIGN}"
    return text


GARBLED = {
    "missing [amplifier]": (r"^\[amplifier\]$", "[spare]", r"section \[amplifier\] is missing"),
    "missing [amplifier_devices]": (r"^\[amplifier_devices\]$", "[spare]",
                                    r"section \[amplifier_devices\] is missing"),
    "missing [amplifier_units]": (r"^\[amplifier_units\]$", "[spare]", r"section \[amplifier_units\] is missing"),
    "missing device": (r"^M7 = .*\n", "", r"amplifier_devices\.M7 must be \[width um, length um, fingers\]"),
    "device with two numbers": (r"^M9 = .*$", "M9 = [2, 0.45]", r"amplifier_devices\.M9 must be \[width um"),
    "zero width": (r"^M10 = .*$", "M10 = [0, 0.45, 3]", r"amplifier_devices\.M10 must be \[width um"),
    "boolean width": (r"^MCM = .*$", "MCM = [true, 0.45, 4]", r"amplifier_devices\.MCM must be \[width um"),
    "fractional fingers": (r"^M7 = .*$", "M7 = [5, 0.45, 1.5]", r"amplifier_devices\.M7 must be \[width um"),
    "infinite width": (r"^M5 = .*$", "M5 = [inf, 0.45, 4]", r"amplifier_devices\.M5 must be \[width um"),
    "finger under 0.3 um": (r"^M5 = .*$", "M5 = [1, 0.45, 4]", r"M5 has fingers of 0\.25 um"),
    "finger off the grid": (r"^M5 = .*$", "M5 = [20.02, 0.45, 4]", r"M5 has fingers of 5\.005 um"),
    "no units": (r"^replica = .*$", "replica = 0", r"amplifier_units\.replica must be a whole number"),
    "half a unit": (r"^replica = .*$", "replica = 1.5", r"amplifier_units\.replica must be a whole number"),
    "boolean units": (r"^replica = .*$", "replica = true", r"amplifier_units\.replica must be a whole number"),
    "missing scalar": (r"^rc = .*\n", "", r"amplifier\.rc must be a positive number, not None"),
    "zero scalar": (r"^cc = .*$", "cc = 0", r"amplifier\.cc must be a positive number"),
    "negative scalar": (r"^refresh_cap = .*$", "refresh_cap = -100e-15",
                        r"amplifier\.refresh_cap must be a positive number"),
    "missing share": (r"^share_max = .*\n", "", r"amplifier\.share_max must be a positive number, not None"),
    "shares crossed": (r"^share_min = .*$", "share_min = 0.96", r"share_min \(0\.96\) must be below share_max"),
    "share above 1": (r"^share_max = .*$", "share_max = 1.05", r"which must be at most 1"),
    "no replica scale": (r"^replica_scale = .*$", "replica_scale = 0",
                         r"amplifier\.replica_scale must be a whole number"),
    "half a replica scale": (r"^replica_scale = .*$", "replica_scale = 2.5",
                             r"amplifier\.replica_scale must be a whole number"),
    "missing refresh switch": (r"^RS = .*\n", "", r"amplifier_devices\.RS must be \[width um"),
    "boolean scalar": (r"^cm_cap = .*$", "cm_cap = true", r"amplifier\.cm_cap must be a positive number"),
    "infinite scalar": (r"^output_tolerance = .*$", "output_tolerance = inf",
                        r"amplifier\.output_tolerance must be a positive number"),
    "not TOML": (r"^\[amplifier_units\]$", "[amplifier_units", r"is not valid TOML"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_design_fails(case, tmp_path):
    pattern, replacement, message = GARBLED[case]
    copy = tmp_path / "integrator.toml"
    copy.write_text(edited(pattern, replacement))
    with pytest.raises(AmplifierError, match=message) as error:
        amplifier.load(copy)
    print(f"amplifier: {case}: {error.value}")
    assert str(copy) in str(error.value)
    assert list(tmp_path.iterdir()) == [copy]


def test_missing_design_fails(tmp_path):
    missing = tmp_path / "integrator.toml"
    with pytest.raises(AmplifierError, match="does not exist") as error:
        amplifier.load(missing)
    print(f"amplifier: {error.value}")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["missing [amplifier_devices]", "zero width"])
def test_sizing_writes_nothing_on_a_garbled_design(case, tmp_path, capsys):
    pattern, replacement, message = GARBLED[case]
    copy = tmp_path / "integrator.toml"
    copy.write_text(edited(pattern, replacement))
    output, report = tmp_path / "sizing/integrator.sizing.toml", tmp_path / "sizing/first_stage.txt"
    code = sizing.main(["--design", str(copy), "--output", str(output), "--report", str(report)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert code == 1
    assert re.search(message, printed.err)
    assert list(tmp_path.iterdir()) == [copy]


def test_garbled_sizing_file_fails(tmp_path):
    copy = tmp_path / "integrator.sizing.toml"
    shutil.copy(SIZING, copy)
    text, count = re.subn(r"^M5 = .*$", "M5 = [0, 0.45, 4]", copy.read_text(), flags=re.MULTILINE)
    assert count == 1
    copy.write_text(text)
    with pytest.raises(sizing.SizingError, match=r"amplifier_devices\.M5 must be") as error:
        sizing.load_sizing(copy)
    print(f"amplifier: sizing file with a zero width: {error.value}")


# Operating points at tt_27 from the committed sizing

@pytest.fixture(scope="module")
def nominal():
    size = sizing.load_sizing(SIZING)
    conditions = varsource.load_design(DESIGN)["conditions"]
    print(f"amplifier: operating points at {NOMINAL} from {SIZING}")
    ops = {end: amplifier.operating_point(size, size["amplifier"], conditions, NOMINAL, end) for end in ENDS}
    return SimpleNamespace(sizing=size, amplifier=size["amplifier"], conditions=conditions, ops=ops)


def test_gain_matches_hand_calculation(nominal):
    op = nominal.ops["low"]
    assert op.passives == "typ"
    values = {name: op.devices[name].values for name in ("M1", "M3", "M5", "M7", "M9", "M10", "MCM", "MP")}
    gm = {name: value["gm"] for name, value in values.items()}
    gds = {name: value["gds"] for name, value in values.items()}

    # Load each output with every drain on it; oc holds still for the differential
    first = gm["M1"] / (gds["M1"] + gds["M3"])
    second = ((gm["M5"] + gm["M10"] * gm["M7"] / (gm["M9"] + gds["M9"] + gds["M7"]))
              / (gds["M5"] + gds["M10"] + gds["MCM"] + gds["MP"]))
    hand = first * second
    model = amplifier.gain(op, nominal.amplifier)
    print(f"amplifier: gain at {NOMINAL}, low bias: {model:.2f} V/V from the network, {hand:.2f} V/V by hand "
          f"({first:.2f} times {second:.2f})")
    assert model == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("end", ENDS)
def test_operating_point_at_tt(nominal, end):
    op = nominal.ops[end]
    output, load = op.devices["M5"], op.devices["M3"]
    target = nominal.amplifier["output_current"]
    print(f"amplifier: {NOMINAL}, {end} bias: M5 {output.current * 1e6:.2f} uA (IC {output.ic:.2f}, {output.region}), "
          f"M3 IC {load.ic:.2f} ({load.region}), branches "
          + ", ".join(f"{name} {current * 1e6:.1f} uA" for name, current in op.branches.items()))
    assert abs(output.current / target - 1) <= 0.10
    assert output.region == "moderate" and load.region == "moderate"
    assert set(op.branches) == set(amplifier.BUDGET)
    assert all(current > 0 for current in op.branches.values())


def test_bias_ends_at_tt(nominal):
    high, low = nominal.ops["high"], nominal.ops["low"]
    ratio = high.branches["tail"] / low.branches["tail"]
    spread = high.devices["M5"].current / low.devices["M5"].current - 1
    print(f"amplifier: {NOMINAL} tail {ratio:.3f}:1 between the ends, M5 {100 * spread:+.2f} % from low to high")
    assert ratio == pytest.approx(2.0, rel=0.05)
    assert abs(spread) < 0.01
    assert amplifier.check({(NOMINAL, end): nominal.ops[end] for end in ENDS}, nominal.amplifier) == []


@pytest.mark.parametrize("end", ENDS)
def test_operating_point_matches_the_report(nominal, end):
    op = nominal.ops[end]
    figures = {
        "tail": op.branches["tail"] * 1e6,
        "M5": op.devices["M5"].current * 1e6,
        "M5 IC": op.devices["M5"].ic,
        "M3 IC": op.devices["M3"].ic,
        "d": op.levels["d"],
        "share": op.levels["share"],
        "MCM": op.devices["MCM"].current * 1e6,
        "oc": op.levels["oc"],
        "ocr": op.levels["ocr"],
        "out CM": op.levels["output_cm"] * 1e3,
        "gain": 20 * math.log10(amplifier.gain(op, nominal.amplifier)),
    }
    for name, value in figures.items():
        print(f"amplifier: {NOMINAL}, {end} bias: {name} {value:.4f}, report {REPORT[end][name]}")
        assert value == pytest.approx(REPORT[end][name], abs=REPORT_DIGIT[name])
    for name, pair in REPORT_BRANCHES.items():
        assert op.branches[name] * 1e6 == pytest.approx(pair[ENDS.index(end)], abs=0.1)


# Copies of the output half

@pytest.mark.parametrize("size, scale, trim, copy", [
    ((20, 0.45, 4), 4, 1.0, (5.0, 0.45, 1)),     # fingers divide by the scale, finger width kept
    ((48, 3, 8), 4, 1.0, (12.0, 3, 2)),
    ((5, 0.45, 1), 4, 1.0, (1.25, 0.45, 1)),     # one finger, narrowed
    ((2, 0.45, 2), 4, 1.0, (0.5, 0.45, 1)),      # fingers that do not divide
    ((12, 0.45, 6), 4, 0.95, (2.85, 0.45, 1)),   # a trimmed copy is one finger
    ((5.44, 0.45, 4), 4, 1.0, (1.36, 0.45, 1)),
])
def test_replica_copy(size, scale, trim, copy):
    print(f"amplifier: {size} at 1/{scale}, trim {trim}: {amplifier.replica_copy(size, scale, trim)}")
    assert amplifier.replica_copy(size, scale, trim) == pytest.approx(copy)


def test_replica_copy_under_the_least_finger_fails():
    with pytest.raises(AmplifierError, match="under the 0.3 um"):
        amplifier.replica_copy((1, 0.45, 1), 4)


# Output stage against ngspice

def test_output_stage_against_ngspice(nominal, tmp_path):
    netlists = [netlist.write(cell, SIZING, tmp_path / f"{cell}.spice").resolve()
                for cell in ("dynamp", "inpair", "varsource")]
    deck = OUTPUT_STAGE_DECK.render(netlists=netlists, vcmo=nominal.conditions["vcmo"],
                                    vcmi=nominal.conditions["vcmi"])
    print(f"amplifier: dynamp's operating point at {NOMINAL}, low bias, in ngspice in {tmp_path}")
    # Take the operating point that gmin stepping reaches after a singular-matrix warning at MC1's gate, as the
    # benches do; the common mode's level below judges it
    run = spice.figures(spice.run(deck, tmp_path, "output_stage", warnings_fail=False))
    assert run["common_mode"] == pytest.approx(nominal.conditions["vcmo"], abs=1e-3)
    op = nominal.ops["low"]
    pairs = {"share": (op.levels["share"], run["share"]), "oc": (op.levels["oc"], run["oc_level"]),
             "ocr": (op.levels["ocr"], run["ocr_level"])}
    for name, (model, simulated) in pairs.items():
        print(f"amplifier: {name} {model:.4f} from the tables, {simulated:.4f} from ngspice, "
              f"{100 * (model / simulated - 1):+.1f} %")
    for name, (model, simulated) in pairs.items():
        assert model == pytest.approx(simulated, rel=OUTPUT_STAGE_AGREEMENT), name


# Nodal solver against hand circuits

def test_rc_divider_at_its_pole():
    resistance, capacitance = 10e3, 1e-12
    network = Network(["in", "out"])
    network.resistor("in", "out", 1 / resistance)
    network.capacitor("out", None, capacitance)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    response = network.solve(pole, {"in": 1.0})["out"]
    print(f"amplifier: RC divider at {pole / 1e6:.2f} MHz: {abs(response):.6f} at {math.degrees(cmath.phase(response)):.4f} deg")
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(response)) == pytest.approx(-45.0, abs=1e-6)
    assert abs(network.solve(pole / 10, {"in": 1.0})["out"]) == pytest.approx(1 / math.sqrt(1.01), rel=1e-9)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_common_source_gain(kind):
    gm, gds = 1e-3, 1e-5
    network = Network(["in", "out"])
    network.mos("out", "in", None, small_signal(gm, gds, cgg=20e-15, cgd=5e-15, kind=kind))
    response = network.solve(1.0, {"in": 1.0})["out"]
    print(f"amplifier: common source, {kind}MOS: {response.real:.4f} V/V, gm/gds {gm / gds:g}")
    assert response.real == pytest.approx(-gm / gds, rel=1e-6)
    assert abs(response.imag) < 1e-6 * gm / gds


def test_degenerated_stage_gain():
    gm, gds, drain, source = 1e-3, 1e-5, 20e3, 2e3
    network = Network(["in", "out", "s"])
    network.mos("out", "in", "s", small_signal(gm, gds))
    network.resistor("out", None, 1 / drain)
    network.resistor("s", None, 1 / source)
    response = network.solve(0.0, {"in": 1.0})["out"]
    hand = -gm * drain / (1 + (gm + gds) * source + gds * drain)
    print(f"amplifier: degenerated stage {response.real:.4f} V/V, by hand {hand:.4f} V/V")
    assert response.real == pytest.approx(hand, rel=1e-9)


def test_miller_capacitor_on_a_high_impedance_node():
    resistance, capacitance, gm, gds = 100e3, 1e-12, 1e-3, 1e-5
    gain = gm / gds

    def node(transconductance):
        network = Network(["in", "g", "out"])
        network.resistor("in", "g", 1 / resistance)
        network.transconductance("out", None, "g", None, transconductance)
        network.resistor("out", None, gds)
        network.capacitor("g", "out", capacitance)
        return network

    miller = 1 / (2 * math.pi * resistance * capacitance * (1 + gain))
    response = node(gm).solve(miller, {"in": 1.0})["g"]
    s = 2j * math.pi * miller
    exact = 1 / (1 + s * resistance * capacitance * (gds + gm) / (gds + s * capacitance))
    bare = node(0.0).solve(miller, {"in": 1.0})["g"]
    print(f"amplifier: Miller pole {miller / 1e3:.2f} kHz: |v(g)| {abs(response):.4f} with gain {gain:g}, "
          f"{abs(bare):.5f} without")
    assert response == pytest.approx(exact, rel=1e-9)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(bare) > 0.999


def test_transconductance_stamp():
    gm = 2e-3
    network = Network(["d", "s", "g", "r"])
    network.transconductance("d", "s", "g", "r", gm)
    print(f"amplifier: transconductance stamp\n{network.conductance / gm}")
    expected = np.array([[0, 0, 1, -1], [0, 0, -1, 1], [0, 0, 0, 0], [0, 0, 0, 0]]) * gm
    assert np.array_equal(network.conductance, expected)

    # Stamp an NMOS and a PMOS of equal values alike, because their small-signal currents have one form
    matrices = []
    for kind in ("n", "p"):
        network = Network(["d", "g", "s"])
        network.mos("d", "g", "s", small_signal(gm, 1e-5, cgg=20e-15, cgd=5e-15, kind=kind))
        matrices.append((network.conductance, network.capacitance))
    assert np.array_equal(matrices[0][0], matrices[1][0]) and np.array_equal(matrices[0][1], matrices[1][1])


def test_cross_coupled_gate_sign():
    # M7 of the half circuit has its gate on the other half's first-stage output, so it follows this half's
    gm, conductance = 1e-4, 1e-3
    network = Network(["d", "m"])
    network.transconductance("m", None, None, "d", gm)
    network.resistor("m", None, conductance)
    response = network.solve(0.0, {"d": 1.0})["m"]
    print(f"amplifier: M7 into its diode {response.real:+.4f} V/V")
    assert response.real == pytest.approx(gm / conductance, rel=1e-12)


# rppd against ngspice

def simulated_rppd(folder, length, width, passives):
    deck = RPPD_DECK.render(length=f"{length:g}", width=f"{width:g}", passives=passives)
    current = spice.figures(spice.run(deck, folder, "rppd"))["current"]
    return -1.0 / current


@pytest.mark.parametrize("passives", ["typ", "wcs", "bcs"])
def test_rppd_against_ngspice(passives, tmp_path):
    width = 0.5
    length = amplifier.rppd_length(150e3, width)
    predicted = amplifier.rppd(length, width, passives)
    simulated = simulated_rppd(tmp_path, length, width, passives)
    print(f"amplifier: rppd {width:g} um by {length:g} um at res_{passives}: {predicted / 1e3:.3f} kOhm predicted, "
          f"{simulated / 1e3:.3f} kOhm simulated ({100 * (predicted / simulated - 1):+.3f} %)")
    assert predicted == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("length", [2.0, 1000.0])
def test_rppd_width_and_contacts_against_ngspice(length, tmp_path):
    # Hold a short and a long resistor tightly, which separates the contacts from the body
    width = 0.5
    predicted = amplifier.rppd(length, width, "typ")
    simulated = simulated_rppd(tmp_path, length, width, "typ")
    print(f"amplifier: rppd {width:g} um by {length:g} um: {predicted:.2f} Ohm predicted, {simulated:.2f} Ohm "
          f"simulated ({100 * (predicted / simulated - 1):+.4f} %)")
    assert predicted == pytest.approx(simulated, rel=1e-3)


# Gain predictions

def test_predict_gain_writes_three_corners(nominal, tmp_path):
    written = amplifier.predict_gain(nominal.sizing, nominal.amplifier, nominal.conditions, store=tmp_path)
    files = sorted(path for path in tmp_path.rglob("*") if path.is_file())
    print("amplifier: wrote " + ", ".join(str(path.relative_to(tmp_path)) for path in files))
    assert [point for point, _, _ in written] == list(amplifier.SPEC_POINTS)
    assert files == sorted(path for _, _, path in written)
    assert len(files) == 3

    for point, values, path in written:
        process, temp = tables.POINTS[point]
        passives = varsource.CORNERS[point]
        key = predictions.Conditions(process, temp, nominal.conditions["vdd"], passives, passives)
        stored = predictions.read("schematic", key, "openloop", tmp_path)
        print(f"amplifier: {point} read back {dict(stored)}")
        assert path == predictions.path("schematic", key, tmp_path)
        assert set(stored) == {"gain_high", "gain_low"}
        assert stored["gain_high"] == values["gain_high"] and stored["gain_low"] == values["gain_low"]
        assert all(value > 1 for value in stored.values())

    # Check the nominal corner against the operating points above
    tt = next(values for point, values, _ in written if point == NOMINAL)
    for end in ENDS:
        assert tt[f"gain_{end}"] == pytest.approx(amplifier.gain(nominal.ops[end], nominal.amplifier),
                                                  rel=1e-12)


def test_gain_from_the_report_factors(nominal):
    # Read the factors as the sizing report prints them, as a designer would
    ops = {(NOMINAL, end): op for end, op in nominal.ops.items()}
    text = amplifier.format_report(ops, nominal.amplifier)
    line = next(line for line in text.splitlines() if line.startswith("gain factors"))
    factors = {name: float(value) * 1e-6 for name, value in re.findall(r"(gm\d+|gds\w+) ([\d.]+)", line)}
    model = float(re.search(r"nodal model ([\d.]+) V/V", text).group(1))
    hand = (factors["gm1"] / (factors["gds1"] + factors["gds3"])
            * (factors["gm5"] + factors["gm10"] * factors["gm7"] / (factors["gm9"] + factors["gds9"] + factors["gds7"]))
            / (factors["gds5"] + factors["gds10"] + factors["gdsCM"] + factors["gdsP"]))
    print(f"amplifier: {hand:.1f} V/V from the printed factors, {model:.1f} V/V printed by the nodal model")
    assert hand == pytest.approx(model, rel=0.005)


def test_settle_fails_when_a_level_does_not_settle():
    print("amplifier: a level that settles, and one that runs away")
    assert amplifier.settle(lambda v: 0.5 * v + 0.4, 0.0) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(amplifier.AmplifierError, match="did not settle"):
        amplifier.settle(lambda v: v + 0.01, 0.0)
    with pytest.raises(amplifier.AmplifierError, match="did not settle"):
        amplifier.settle(lambda v: -v + 1.0, 0.2)
