# Tail prediction against the transient, tests

import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from embsizer import netlist, tanh_check, varsource
from embsizer import sizing as sizing_file

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"
PERIOD = 200e-9


def halve_gate(node):
    """Return a copy of the tabulated cell with every capacitance on both gate nodes halved."""
    def half(plane):
        return varsource.Plane(plane.x, plane.y, plane.values / 2)
    return dataclasses.replace(
        node, diode_cap=node.diode_cap / 2, switched_gate=half(node.switched_gate),
        switched_back=half(node.switched_back), switched_drain=half(node.switched_drain),
        switched_coupling=half(node.switched_coupling), switch_drain=node.switch_drain / 2)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Simulate the cell at tt once and predict it clean, with C_G halved and with the phics edges swapped."""
    folder = tmp_path_factory.mktemp("tanh")
    design = varsource.load_design(DESIGN)
    size = sizing_file.load_sizing(SIZING)
    levels = sizing_file.sized_tail_levels(size, design)
    cell = folder / "varsource.spice"
    netlist.write("varsource", SIZING, cell)
    print("tanh: transient of varsource at tt_27")
    time, current = tanh_check.simulate("tt_27", design, size["varsource"], levels["tt_27"], folder, cell)
    node, clock, passives = varsource.setting("tt_27", design, size["varsource"], levels)
    swapped = dataclasses.replace(clock, close_delay=clock.period - clock.open_lead,
                                  open_lead=clock.period - clock.close_delay)
    predictions = {name: varsource.predict(cell, timing, design["conditions"]["amplify_time"], 0.01, passives)
                   for name, cell, timing in (("clean", node, clock), ("halved", halve_gate(node), clock),
                                              ("swapped", node, swapped))}
    return SimpleNamespace(time=time, current=current, predictions=predictions, folder=folder)


def judge(run, name):
    share, failure = tanh_check.judge("tt_27", run.predictions[name], run.time, run.current, PERIOD)
    print(f"tanh: {name} prediction differs by {100 * share:.2f} % of the high current")
    return share, failure


def test_clean_prediction_passes(run):
    share, failure = judge(run, "clean")
    assert failure is None and share < tanh_check.LIMIT


@pytest.mark.parametrize("name", ["halved", "swapped"])
def test_planted_prediction_fails(run, name):
    share, failure = judge(run, name)
    assert failure is not None and share > tanh_check.LIMIT


def synthetic(offset):
    """A prediction and a transient four periods long that differ by offset (share of 100 uA) in one sample."""
    grid = np.arange(2001) * 0.1e-9
    prediction = SimpleNamespace(time=grid, current=np.full(grid.size, 100e-6), high=100e-6)
    time = np.arange(8001) * 0.1e-9
    current = np.full(time.size, 100e-6)
    current[7000] += offset * 100e-6
    return prediction, time, current


@pytest.mark.parametrize("offset, passes", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_difference_just_past_the_limit(offset, passes):
    prediction, time, current = synthetic(offset)
    share, failure = tanh_check.judge("tt_27", prediction, time, current, PERIOD)
    print(f"tanh: offset {100 * offset:+.2f} % gives {100 * share:.2f} %")
    assert (failure is None) == passes


def test_difference_outside_the_last_period_is_not_read():
    prediction, time, current = synthetic(0.0)
    current[3000] += 50e-6
    assert tanh_check.judge("tt_27", prediction, time, current, PERIOD)[1] is None


def test_short_transient_fails():
    prediction, time, current = synthetic(0.0)
    with pytest.raises(tanh_check.CheckError, match="last full period"):
        tanh_check.judge("tt_27", prediction, time[:7000], current[:7000], PERIOD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(tanh_check.CheckError, match="wrote no waveform"):
        tanh_check.read_waveform(tmp_path / "tail.txt")


@pytest.mark.parametrize("text, words", [
    ("", "columns"),
    ("time v(tail)\n0 1e-4\n1e-9 1e-4\n", "columns"),
    (" time i13\n 0 1e-4\n", "fewer than two"),
    (" time i13\n 0 1e-4\n 1e-9 oops\n", "cannot read"),
    (" time i13\n 0 1e-4\n 1e-9 nan\n", "finite"),
    (" time i13\n 0 1e-4 3\n 1e-9 1e-4\n", "two finite numbers"),
    (" time i13\n 2e-9 1e-4\n 1e-9 1e-4\n", "backwards"),
])
def test_garbled_waveform_fails(tmp_path, text, words):
    path = tmp_path / "tail.txt"
    path.write_text(text)
    print(f"tanh: garbled waveform, expecting '{words}'")
    with pytest.raises(tanh_check.CheckError, match=words):
        tanh_check.read_waveform(path)


def test_missing_netlist_fails(tmp_path):
    design = varsource.load_design(DESIGN)
    size = sizing_file.load_sizing(SIZING)
    with pytest.raises(tanh_check.CheckError, match="does not exist"):
        tanh_check.simulate("tt_27", design, size["varsource"], 0.46, tmp_path, tmp_path / "absent.spice")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = tanh_check.main(["--netlist", str(tmp_path / "absent.spice"), "--points", "tt_27",
                            "--folder", str(tmp_path)])
    assert code == 1 and "tanh: FAIL" in capsys.readouterr().out
