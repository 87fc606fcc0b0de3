# Bench post script and prediction store tests

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from embsizer import bench, predictions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/bench"
SCHEMATIC = CASES / "dynamp.spice"
SIGNOFF_SCHEMATIC = CASES / "dynamp_signoff_schematic.spice"
EXTRACTED = CASES / "dynamp_extracted.spice"

TT = predictions.Conditions("tt", 27, 3.3, "typ", "typ")
FF_COLD = predictions.Conditions("ff", -40, 3.3, "bcs", "bcs")

# Environment of the three corners as signoff sets it
CORNERS = {
    "tt": {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ"},
    "ss_hot": {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "3.3",
               "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs"},
    "ff_cold": {"SIGNOFF_CORNER": "ff_cold", "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "3.3",
                "SIGNOFF_RES": "bcs", "SIGNOFF_CAP": "bcs", "SIGNOFF_HBT": "bcs"},
}

VCMO = 1.65
OPENLOOP = {
    "high_outp": VCMO, "high_outn": VCMO, "high_oc": 0.6281, "high_gain_vv": 1000.0, "high_i5_ua": 40.0,
    "high_i6_ua": 44.0, "low_outp": VCMO, "low_outn": VCMO, "low_oc": 0.6279, "low_gain_vv": 2000.0,
    "low_i5_ua": 20.0, "low_i6_ua": 22.0,
    "vcmo": VCMO,
}


def write_log(folder, values, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * openloop", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value!r}" if isinstance(value, float) else f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def environment(folder, corner="tt", seed="", netlist=SIGNOFF_SCHEMATIC):
    return dict(CORNERS[corner], SIGNOFF_SEED=seed, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_VDD="3.3", SIGNOFF_CLOAD="1e-12", SIGNOFF_TCLK="2e-07", SIGNOFF_TAMP="1e-07")


def run(capsys, tmp_path, name, values, corner="tt", seed="", netlist=SIGNOFF_SCHEMATIC, extra=""):
    folder = write_log(tmp_path / "run", values, extra)
    code = bench.main([name, "--schematic", str(SCHEMATIC), "--predictions", str(tmp_path / "predict")],
                      environment(folder, corner, seed, netlist))
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def printed(text, name):
    """Return every value printed as 'name = number'."""
    return [float(line.split("=")[1]) for line in text.splitlines() if line.split("=")[0].strip() == name]


def predict(tmp_path, view="schematic", conditions=TT, high=1100.0, low=1900.0):
    return predictions.write(view, conditions, "openloop", {"gain_high": high, "gain_low": low}, tmp_path / "predict")


# Prediction keys

@pytest.mark.parametrize("conditions, expected", [
    (TT, "tt_27C_3.3V_res-typ_cap-typ"),
    (predictions.Conditions("ss", 85, 3.3, "wcs", "wcs"), "ss_85C_3.3V_res-wcs_cap-wcs"),
    (FF_COLD, "ff_-40C_3.3V_res-bcs_cap-bcs"),
    (predictions.Conditions("ff", 85.0, 3.135, "typ", "typ"), "ff_85C_3.135V_res-typ_cap-typ"),
])
def test_key_names_the_conditions(conditions, expected):
    print(f"predictions: key of {conditions} is {predictions.key(conditions)}")
    assert predictions.key(conditions) == expected


@pytest.mark.parametrize("fields", [
    ("nokit", 27, 3.3, "typ", "typ"), ("tt", 27, 3.3, "high", "typ"), ("tt", 27, 3.3, "typ", "low"),
    ("tt", float("nan"), 3.3, "typ", "typ"), ("tt", 27, 0.0, "typ", "typ"), ("tt", "27", 3.3, "typ", "typ"),
])
def test_bad_conditions_fail(fields):
    print(f"predictions: conditions {fields}")
    with pytest.raises(predictions.PredictionError):
        predictions.Conditions(*fields)


# Prediction store

def test_write_then_read(tmp_path):
    file = predictions.write("extracted", FF_COLD, "openloop", {"gain_high": 1234.5, "gain_low": 2}, tmp_path)
    print(f"predictions: wrote {file}")
    assert file == tmp_path / "extracted/ff_-40C_3.3V_res-bcs_cap-bcs.toml"
    values = predictions.read("extracted", FF_COLD, "openloop", tmp_path)
    assert values == {"gain_high": 1234.5, "gain_low": 2.0}
    assert all(isinstance(value, float) for value in values.values())


def test_write_keeps_other_sections(tmp_path):
    predictions.write("schematic", TT, "openloop", {"gain_high": 1000.0, "gain_low": 2000.0}, tmp_path)
    predictions.write("schematic", TT, "loop", {"pm_amplify_deg": 62.0}, tmp_path)
    predictions.write("schematic", TT, "openloop", {"gain_high": 1500.0, "gain_low": 2500.0}, tmp_path)
    print((tmp_path / "schematic/tt_27C_3.3V_res-typ_cap-typ.toml").read_text())
    assert predictions.read("schematic", TT, "loop", tmp_path) == {"pm_amplify_deg": 62.0}
    assert predictions.read("schematic", TT, "openloop", tmp_path) == {"gain_high": 1500.0, "gain_low": 2500.0}


def test_views_are_kept_apart(tmp_path):
    predictions.write("schematic", TT, "openloop", {"gain_high": 1.0}, tmp_path)
    with pytest.raises(predictions.PredictionError, match="extracted/tt_27C_3.3V_res-typ_cap-typ.toml does not exist"):
        predictions.read("extracted", TT, "openloop", tmp_path)
    with pytest.raises(predictions.PredictionError, match="view 'layout'"):
        predictions.read("layout", TT, "openloop", tmp_path)


@pytest.mark.parametrize("text, problem", [
    ("[loop]\npm_amplify_deg = 62.0\n", "section \\[openloop\\] is missing"),
    ("[openloop]\ngain_high = 'large'\n", "openloop.gain_high must be a number"),
    ("[openloop]\ngain_high = true\n", "openloop.gain_high must be a number"),
    ("[openloop\ngain_high = 1.0\n", "is not valid TOML"),
])
def test_read_errors_name_the_file(tmp_path, text, problem):
    file = tmp_path / "schematic/tt_27C_3.3V_res-typ_cap-typ.toml"
    file.parent.mkdir(parents=True)
    file.write_text(text)
    print(f"predictions: reading {text!r}")
    with pytest.raises(predictions.PredictionError, match=problem) as error:
        predictions.read("schematic", TT, "openloop", tmp_path)
    assert str(file) in str(error.value)


def test_missing_key_names_the_file(tmp_path):
    predictions.write("schematic", TT, "openloop", {"gain_high": 1000.0}, tmp_path)
    values = predictions.read("schematic", TT, "openloop", tmp_path)
    with pytest.raises(predictions.PredictionError, match="has no gain_low") as error:
        values["gain_low"]
    print(f"predictions: {error.value}")
    assert str(values.path) in str(error.value)


@pytest.mark.parametrize("values", [{"gain_high": "1000"}, {"gain_high": float("inf")}, {"gain_high": True},
                                    {"gain high": 1.0}, {}])
def test_write_refuses_bad_values(tmp_path, values):
    print(f"predictions: writing {values}")
    with pytest.raises(predictions.PredictionError):
        predictions.write("schematic", TT, "openloop", values, tmp_path)
    assert not (tmp_path / "schematic").exists()


@pytest.mark.parametrize("text", ["[openloop\n", "note = 'hand-made'\n", "[openloop]\nsource = 'model'\n"])
def test_write_leaves_a_file_it_cannot_keep(tmp_path, text):
    file = tmp_path / "schematic/tt_27C_3.3V_res-typ_cap-typ.toml"
    file.parent.mkdir(parents=True)
    file.write_text(text)
    print(f"predictions: rewriting {text!r}")
    with pytest.raises(predictions.PredictionError, match=str(file)):
        predictions.write("schematic", TT, "loop", {"pm_amplify_deg": 62.0}, tmp_path)
    assert file.read_text() == text


# Conditions from the environment

@pytest.mark.parametrize("corner, expected", [
    ("tt", TT), ("ss_hot", predictions.Conditions("ss", 85, 3.3, "wcs", "wcs")), ("ff_cold", FF_COLD)])
def test_conditions_of_each_corner(corner, expected):
    conditions = predictions.conditions_from_environment(CORNERS[corner])
    print(f"predictions: {corner} -> {conditions}")
    assert conditions == expected


@pytest.mark.parametrize("variable", list(predictions.VARIABLES.values()))
def test_missing_variable_is_named(variable):
    environ = dict(CORNERS["tt"])
    del environ[variable]
    with pytest.raises(predictions.PredictionError, match=variable):
        predictions.conditions_from_environment(environ)


@pytest.mark.parametrize("variable, text", [
    ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", ""), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_TEMP", "2_7"),
    ("SIGNOFF_VDD", "3.3V"), ("SIGNOFF_VDD", "-3.3"), ("SIGNOFF_PROCESS", "nokit"), ("SIGNOFF_PROCESS", ""),
    ("SIGNOFF_RES", "high"), ("SIGNOFF_CAP", "TYP"),
])
def test_garbled_variable_is_named(variable, text):
    environ = dict(CORNERS["tt"], **{variable: text})
    with pytest.raises(predictions.PredictionError, match=variable) as error:
        predictions.conditions_from_environment(environ)
    print(f"predictions: {error.value}")


# Views of a netlist

@pytest.mark.parametrize("file, view", [
    (SCHEMATIC, "schematic"), (EXTRACTED, "extracted"), (SIGNOFF_SCHEMATIC, "extracted"),
    (CASES / "marker_on_other_cell.spice", "extracted"),
])
def test_view_of_netlist(file, view):
    print(f"predictions: {file.name} is the {predictions.view_of_netlist(file, 'dynamp')}")
    assert predictions.view_of_netlist(file, "dynamp") == view


def test_marker_above_its_own_cell():
    assert predictions.view_of_netlist(CASES / "marker_on_other_cell.spice", "inpair") == "schematic"


@pytest.mark.parametrize("file, problem", [
    (EXTRACTED, "has no subcircuit inpair"), (CASES / "nothing.spice", "does not exist"), (CASES, "does not exist")])
def test_view_needs_the_cell(file, problem):
    with pytest.raises(predictions.PredictionError, match=problem) as error:
        predictions.view_of_netlist(file, "inpair")
    print(f"predictions: {error.value}")


def test_unreadable_netlist_fails(tmp_path):
    file = tmp_path / "binary.spice"
    file.write_bytes(b"\xff\xfe.subckt dynamp\n")
    with pytest.raises(predictions.PredictionError, match="cannot be read"):
        predictions.view_of_netlist(file, "dynamp")


def test_cell_defined_twice_fails(tmp_path):
    file = tmp_path / "twice.spice"
    file.write_text(SCHEMATIC.read_text() * 2)
    with pytest.raises(predictions.PredictionError, match="2 times"):
        predictions.view_of_netlist(file, "dynamp")


@pytest.mark.parametrize("file, view", [(SIGNOFF_SCHEMATIC, "schematic"), (SCHEMATIC, "schematic"), (EXTRACTED, "extracted")])
def test_view_of_run(file, view):
    print(f"predictions: the run's copy {file.name} is the {view}")
    assert predictions.view_of_run(file, "dynamp", SCHEMATIC) == view


def test_view_of_run_with_a_changed_device(tmp_path):
    copy = tmp_path / "cells.spice"
    copy.write_text(SIGNOFF_SCHEMATIC.read_text().replace("w=20u", "w=21u", 1))
    assert predictions.view_of_run(copy, "dynamp", SCHEMATIC) == "extracted"


def test_view_of_run_needs_the_marked_schematic():
    with pytest.raises(predictions.PredictionError, match="not the project's schematic netlist"):
        predictions.view_of_run(SIGNOFF_SCHEMATIC, "dynamp", EXTRACTED)


# Openloop bench

def test_openloop_prints_its_figures(capsys, tmp_path):
    predict(tmp_path)
    code, out, _ = run(capsys, tmp_path, "openloop", OPENLOOP)
    assert code == 0
    assert printed(out, "gain_db") == pytest.approx([60.0, 20 * math.log10(2000)])
    assert printed(out, "high_iout_ua") == [42.0]
    assert printed(out, "low_iout_ua") == [21.0]
    assert printed(out, "iout_spread_pct") == pytest.approx([100.0])
    assert "openloop: high end, the servo holds oc at 0.6281 V" in out
    assert "openloop: low end, the servo holds oc at 0.6279 V" in out


@pytest.mark.parametrize("end", bench.ENDS)
@pytest.mark.parametrize("side", bench.SIDES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(0.0499, True), (0.0501, False)])
def test_openloop_output_just_past_the_limit(capsys, tmp_path, end, side, sign, offset, passes):
    values = dict(OPENLOOP, **{f"{end}_{side}": VCMO + sign * offset})
    print(f"openloop: {end}_{side} {1e3 * sign * offset:+.1f} mV from vcmo")
    code, out, err = run(capsys, tmp_path, "openloop", values, seed="7")
    assert len(printed(out, "gain_db")) == (2 if passes else 1)
    if passes:
        assert code == 0
    else:
        assert code == 1
        direction = "above" if sign > 0 else "below"
        assert f"openloop: {end} end fails, {side} " in out
        assert f"is 50.1 mV {direction} vcmo" in out
        assert "off vcmo" in err


def test_openloop_both_ends_off(capsys, tmp_path):
    values = dict(OPENLOOP, high_outn=VCMO - 0.2, low_outp=VCMO + 0.3)
    code, out, _ = run(capsys, tmp_path, "openloop", values, seed="3")
    assert code == 1
    assert printed(out, "gain_db") == []
    assert "is 200.0 mV below vcmo" in out and "is 300.0 mV above vcmo" in out


@pytest.mark.parametrize("high, low, spread", [((40.0, 44.0), (20.0, 22.0), 100.0), ((20.0, 22.0), (40.0, 44.0), 100.0)])
def test_current_spread_in_both_orders(capsys, tmp_path, high, low, spread):
    values = dict(OPENLOOP, high_i5_ua=high[0], high_i6_ua=high[1], low_i5_ua=low[0], low_i6_ua=low[1])
    code, out, _ = run(capsys, tmp_path, "openloop", values, seed="1")
    assert code == 0
    assert printed(out, "iout_spread_pct") == pytest.approx([spread])


def test_gain_error_against_hand_values(capsys, tmp_path):
    # Predict 10 % over the high end's 1000 V/V and 5 % under the low end's 2000 V/V
    predict(tmp_path, high=1100.0, low=1900.0)
    code, out, _ = run(capsys, tmp_path, "openloop", OPENLOOP)
    assert code == 0
    assert printed(out, "gain_error_pct") == pytest.approx([10.0, 5.0])


def test_gain_error_takes_the_run_view(capsys, tmp_path):
    predict(tmp_path, "schematic", high=1100.0, low=1900.0)
    predict(tmp_path, "extracted", high=1200.0, low=2200.0)
    code, out, _ = run(capsys, tmp_path, "openloop", OPENLOOP, netlist=EXTRACTED)
    assert code == 0
    assert printed(out, "gain_error_pct") == pytest.approx([20.0, 10.0])
    assert "extracted/tt_27C_3.3V_res-typ_cap-typ.toml" in out


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_no_matching_prediction_fails(capsys, tmp_path, corner):
    # Keep a prediction for another corner and for the other view, neither of which matches
    other = predictions.Conditions("ss", 27, 3.3, "typ", "typ")
    predict(tmp_path, "schematic", other)
    predict(tmp_path, "extracted", predictions.conditions_from_environment(CORNERS[corner]))
    code, out, err = run(capsys, tmp_path, "openloop", OPENLOOP, corner=corner)
    looked_for = predictions.path("schematic", predictions.conditions_from_environment(CORNERS[corner]),
                                  tmp_path / "predict")
    assert code == 1
    assert f"{looked_for} does not exist" in err
    assert printed(out, "gain_error_pct") == []


def test_prediction_without_a_key_fails(capsys, tmp_path):
    predictions.write("schematic", TT, "openloop", {"gain_high": 1100.0}, tmp_path / "predict")
    code, _, err = run(capsys, tmp_path, "openloop", OPENLOOP)
    assert code == 1
    assert "has no gain_low" in err


@pytest.mark.parametrize("seed, with_prediction", [("1", True), ("30", True), ("12", False)])
def test_mismatch_sample_prints_no_gain_error(capsys, tmp_path, seed, with_prediction):
    if with_prediction:
        predict(tmp_path)
    code, out, _ = run(capsys, tmp_path, "openloop", OPENLOOP, seed=seed)
    assert code == 0
    assert printed(out, "gain_error_pct") == []
    assert len(printed(out, "gain_db")) == 2
    assert f"mismatch sample {seed}" in out


@pytest.mark.parametrize("seed", ["x", "-1", "1.5"])
def test_garbled_seed_fails(capsys, tmp_path, seed):
    code, _, err = run(capsys, tmp_path, "openloop", OPENLOOP, seed=seed)
    assert code == 1
    assert "SIGNOFF_SEED" in err


def test_corner_run_needs_its_conditions(capsys, tmp_path):
    predict(tmp_path)
    folder = write_log(tmp_path / "run", OPENLOOP)
    environ = environment(folder)
    del environ["SIGNOFF_TEMP"]
    code = bench.main(["openloop", "--schematic", str(SCHEMATIC), "--predictions", str(tmp_path / "predict")], environ)
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "SIGNOFF_TEMP is not set" in err


# Swing bench

def swing_levels(*levels):
    """Return the figures of levels given as (target, outp, outn, gain), with oc 10 mV apart from level to level."""
    values = {"vcmo": VCMO}
    for index, (target, outp, outn, gain) in enumerate(levels, start=1):
        values.update({f"level_{index}_target": target, f"level_{index}_outp": outp,
                       f"level_{index}_outn": outn, f"level_{index}_oc": 0.6 + 0.01 * index,
                       f"level_{index}_gain_vv": gain})
    return values


def test_swing_prints_its_figures(capsys, tmp_path):
    values = swing_levels((0.4, 0.4, 2.9, 300.0), (1.65, 1.65, 1.65, 3000.0), (2.9, 2.9, 0.4, 200.0))
    code, out, _ = run(capsys, tmp_path, "swing", values)
    assert code == 0
    assert printed(out, "gain_db") == pytest.approx([20 * math.log10(gain) for gain in (300, 3000, 200)])
    assert printed(out, "swing_levels") == [3]
    assert printed(out, "swing_least_db") == pytest.approx([20 * math.log10(200)])
    assert "common mode 1.6500 V, oc 0.6200 V, gain 3000 V/V" in out


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(0.0499, True), (0.0501, False)])
def test_swing_target_just_past_the_limit(capsys, tmp_path, sign, offset, passes):
    outp = 0.4 + sign * offset
    values = swing_levels((1.65, 1.65, 1.65, 3000.0), (0.4, outp, 2 * VCMO - outp, 300.0))
    print(f"swing: outp {1e3 * sign * offset:+.1f} mV from its target")
    code, out, _ = run(capsys, tmp_path, "swing", values)
    assert code == (0 if passes else 1)
    assert len(printed(out, "gain_db")) == (2 if passes else 1)
    if not passes:
        assert f"swing: level 2 fails, outp {outp:.4f} V is 50.1 mV {'above' if sign > 0 else 'below'} the target" in out


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(0.0499, True), (0.0501, False)])
def test_swing_common_mode_just_past_the_limit(capsys, tmp_path, sign, offset, passes):
    outn = 2 * (VCMO + sign * offset) - 2.9
    values = swing_levels((2.9, 2.9, outn, 200.0), (1.65, 1.65, 1.65, 3000.0))
    print(f"swing: common mode {1e3 * sign * offset:+.1f} mV from vcmo")
    code, out, _ = run(capsys, tmp_path, "swing", values)
    assert code == (0 if passes else 1)
    assert len(printed(out, "gain_db")) == (2 if passes else 1)
    if not passes:
        assert f"is 50.1 mV {'above' if sign > 0 else 'below'} vcmo" in out


@pytest.mark.parametrize("gains", [(1000.0, 500.0), (500.0, 1000.0)])
def test_swing_least_in_both_orders(capsys, tmp_path, gains):
    values = swing_levels((0.4, 0.4, 2.9, gains[0]), (2.9, 2.9, 0.4, gains[1]))
    code, out, _ = run(capsys, tmp_path, "swing", values)
    assert code == 0
    assert printed(out, "swing_least_db") == pytest.approx([20 * math.log10(500)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_swing_least_skips_a_failed_level(capsys, tmp_path, order):
    # The failed level has the least gain, which must not reach swing_least_db
    levels = [(0.4, 0.4, 2.9, 800.0), (1.0, 1.2, 2.1, 50.0), (2.9, 2.9, 0.4, 600.0)]
    code, out, err = run(capsys, tmp_path, "swing", swing_levels(*[levels[index] for index in order]))
    assert code == 1
    assert printed(out, "swing_levels") == [3]
    assert printed(out, "swing_least_db") == pytest.approx([20 * math.log10(600)])
    assert "1 of 3 levels fail" in err


def test_swing_with_no_level_passing(capsys, tmp_path):
    code, out, _ = run(capsys, tmp_path, "swing", swing_levels((0.4, 0.6, 2.7, 800.0)))
    assert code == 1
    assert printed(out, "gain_db") == [] and printed(out, "swing_least_db") == []
    assert printed(out, "swing_levels") == [1]


def test_swing_with_a_missing_level(capsys, tmp_path):
    values = swing_levels((0.4, 0.4, 2.9, 300.0), (1.65, 1.65, 1.65, 3000.0), (2.9, 2.9, 0.4, 200.0))
    for name in ("target", "outp", "outn", "oc", "gain_vv"):
        del values[f"level_2_{name}"]
    code, out, err = run(capsys, tmp_path, "swing", values)
    assert code == 1
    assert "no line 'level_2_target = number'" in err
    assert printed(out, "gain_db") == []


def test_swing_with_no_levels(capsys, tmp_path):
    code, _, err = run(capsys, tmp_path, "swing", {"vcmo": VCMO})
    assert code == 1
    assert "level_1_target" in err


# Bad input

@pytest.mark.parametrize("name", ["openloop", "swing"])
def test_missing_run_log_fails(capsys, tmp_path, name):
    code = bench.main([name], environment(tmp_path / "empty"))
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "run.log does not exist" in err


@pytest.mark.parametrize("name", list(OPENLOOP))
def test_openloop_missing_figure_fails(capsys, tmp_path, name):
    values = dict(OPENLOOP)
    del values[name]
    code, out, err = run(capsys, tmp_path, "openloop", values, seed="2")
    assert code == 1
    assert f"no line '{name} = number'" in err
    assert printed(out, "gain_db") == []


@pytest.mark.parametrize("name", ["level_1_outn", "level_2_oc", "level_2_gain_vv", "vcmo"])
def test_swing_missing_figure_fails(capsys, tmp_path, name):
    values = swing_levels((0.4, 0.4, 2.9, 300.0), (2.9, 2.9, 0.4, 200.0))
    del values[name]
    code, _, err = run(capsys, tmp_path, "swing", values)
    assert code == 1
    assert f"no line '{name} = number'" in err


@pytest.mark.parametrize("bench_name, name", [("openloop", "high_gain_vv"), ("openloop", "low_i5_ua"),
                                              ("openloop", "vcmo"), ("swing", "level_1_outp")])
@pytest.mark.parametrize("text", ["1.2.3", "nan", "1e", "fast"])
def test_garbled_number_fails(capsys, tmp_path, bench_name, name, text):
    values = dict(OPENLOOP) if bench_name == "openloop" else swing_levels((0.4, 0.4, 2.9, 300.0))
    values[name] = text
    code, _, err = run(capsys, tmp_path, bench_name, values, seed="5")
    assert code == 1
    assert f"the number in '{name} = {text}' cannot be read" in err


def test_figure_printed_twice_fails(capsys, tmp_path):
    code, _, err = run(capsys, tmp_path, "openloop", OPENLOOP, seed="5", extra="high_gain_vv = 1200\n")
    assert code == 1
    assert "prints high_gain_vv 2 times" in err


@pytest.mark.parametrize("bench_name, name", [("openloop", "high_gain_vv"), ("openloop", "low_gain_vv"),
                                              ("swing", "level_1_gain_vv")])
@pytest.mark.parametrize("gain", [-1000.0, 0.0])
def test_non_positive_gain_fails(capsys, tmp_path, bench_name, name, gain):
    values = dict(OPENLOOP) if bench_name == "openloop" else swing_levels((0.4, 0.4, 2.9, 300.0))
    values[name] = gain
    code, out, err = run(capsys, tmp_path, bench_name, values, seed="5")
    assert code == 1
    assert "a gain must be positive" in err
    assert printed(out, "gain_db") == []


@pytest.mark.parametrize("name", ["high_i5_ua", "low_i6_ua"])
def test_non_positive_current_fails(capsys, tmp_path, name):
    code, _, err = run(capsys, tmp_path, "openloop", dict(OPENLOOP, **{name: -20.0}), seed="5")
    assert code == 1
    assert "a quiescent current must be positive" in err


def test_non_positive_prediction_fails(capsys, tmp_path):
    predict(tmp_path, high=-1100.0)
    code, _, err = run(capsys, tmp_path, "openloop", OPENLOOP)
    assert code == 1
    assert "gain_high = -1100" in err


def test_unknown_bench_fails(capsys, tmp_path):
    code, _, err = run(capsys, tmp_path, "nobench", OPENLOOP)
    assert code == 1
    assert "unknown bench 'nobench'" in err


def test_missing_signoff_dir_fails(capsys):
    code = bench.main(["openloop"], {})
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "SIGNOFF_DIR is not set" in err


# The post command as signoff starts it

def post(root, name, environ):
    command = f"{sys.executable} -m embsizer.bench {name}"
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **environ))


def test_post_command_from_the_project_root(tmp_path):
    root = tmp_path / "project"
    (root / "build/netlist").mkdir(parents=True)
    (root / "build/netlist/dynamp.spice").write_text(SCHEMATIC.read_text())
    predictions.write("schematic", FF_COLD, "openloop", {"gain_high": 1100.0, "gain_low": 1900.0},
                      root / "build/predict")
    folder = write_log(tmp_path / "ff_cold", OPENLOOP)

    result = post(root, "openloop", environment(folder, "ff_cold"))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert printed(result.stdout, "gain_error_pct") == pytest.approx([10.0, 5.0])

    result = post(root, "openloop", environment(folder, "ss_hot"))
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "build/predict/schematic/ss_85C_3.3V_res-wcs_cap-wcs.toml does not exist" in result.stderr

    result = post(root, "swing", environment(folder, "ff_cold"))
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "level_1_target" in result.stderr
