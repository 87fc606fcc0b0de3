# Review cases on the behavioural integrator

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "sim/review/run_cases.py"


def load():
    spec = importlib.util.spec_from_file_location("run_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clipping_against_hand_calculation():
    # Compare the step gain with C1/C2 and the clip with the 0.4 V to 2.9 V range
    cases = load()
    print("review: case 1 on the behavioural integrator")
    assert cases.case_clipping()
    values = cases.simulate("case1", "input_62p5mV", ("outp_end",), vcmi=1.0, in_cm=1.65,
                            ref_cm=1.65, in_half=62.5e-3, ref_half=0)
    assert (values["outp_end"] - 1.65) / 62.5e-3 == pytest.approx(16, rel=1e-3)


def test_common_mode_against_charge_balance():
    # Compare the summing node with vcmi + reference CM - input CM
    cases = load()
    print("review: case 3 on the behavioural integrator")
    assert cases.case_common_mode()
    values = cases.simulate("case3", "unequal", ("sum_cm_8",), vcmi=1.0, in_cm=1.65, ref_cm=1.0, periods=8)
    assert values["sum_cm_8"] == pytest.approx(1.0 + 1.0 - 1.65, abs=1e-3)


def test_unknown_setting_fails():
    cases = load()
    with pytest.raises(cases.ReviewError, match="nosuch"):
        cases.deck(nosuch=1)
