# Bench post script and prediction store tests

from pathlib import Path

import pytest

from embsizer import predictions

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
