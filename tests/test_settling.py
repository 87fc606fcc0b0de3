# Settling model tests

import dataclasses
import math
import re
import shutil
from pathlib import Path

import jinja2
import numpy as np
import pytest
from scipy.integrate import solve_ivp

from embsizer import amplifier, bench, netlist, predictions, settling, spice, varsource, waveform
from embsizer import sizing as sizing_file

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"
STORE = Path("build/predict/schematic")
DECK = Path(__file__).parent / "cases/settle_ideal.spice.j2"
BENCH = Path("benches/settle.spice")
SETTLE_RUN = Path("build/check/settling_supply")
NETLISTS = ("integrator", "dynamp", "inpair", "varsource")
TT = predictions.Conditions("tt", 27, 3.3, "typ", "typ")

# Agreement asked of the second simulation and of the supply
IDEAL_AGREEMENT = 0.10
SUPPLY_AGREEMENT = 0.15
HAND_AGREEMENT = 0.02
CM_AGREEMENT = 0.05


@pytest.fixture(scope="module")
def design():
    return varsource.load_design(DESIGN)


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load_sizing(SIZING)


@pytest.fixture(scope="module")
def tt(design, sizing):
    print("settling: building the tt_27 circuit from the tables and the tail prediction")
    return settling.build("tt_27", sizing, design)


# Hand limit and second simulation

def test_ideal_amplifier_gives_the_hand_limit(tt):
    circuit, ideal, trajectory, path = tt
    rc1 = (path["gate"] + path["rppd"] + path["top"]) * circuit.c1
    hand = math.log(1 / (settling.BAND / settling.STEP)) * rc1
    run = settling.simulate(ideal, trajectory, delay=0.0)
    print(f"settling: R {path['total']:.1f} Ohm, C1 {circuit.c1 * 1e12:.4f} pF, ln(1000) R C1 {hand * 1e9:.3f} ns, "
          f"ideal model {run.settle * 1e9:.3f} ns")
    assert run.settle == pytest.approx(hand, rel=HAND_AGREEMENT)
    assert run.final == pytest.approx(settling.STEP / 2, abs=1e-4)


def test_ideal_amplifier_against_ngspice(tmp_path, tt, design):
    circuit, ideal, trajectory, _ = tt
    conditions = design["conditions"]
    start, gap, edge = 20e-9, 1e-9, 0.5e-9
    cell = netlist.write("integrator", SIZING, tmp_path / "integrator.spice")
    deck = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        process="tt", passives="typ", temp=27, netlist=cell.resolve(), gain=settling.IDEAL_GAIN,
        step=settling.STEP, vdd=conditions["vdd"], vcmi=conditions["vcmi"], vcmo=conditions["vcmo"],
        reference=conditions["vcm_input"], ratio=circuit.c1 / circuit.c2, start=start, gap=gap, edge=edge,
        time_step=0.05e-9, stop=start + settling.STRETCH, output="half.txt")
    print(f"settling: running the ideal-amplifier deck in {tmp_path}")
    spice.run(deck, tmp_path, "settle_ideal")

    # Read the differential half from the start of the amplifying phase
    lines = (tmp_path / "half.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "half"]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    time, half = data[:, 0] - start, data[:, 1]
    after = time > 0
    time = np.concatenate([[0.0], time[after]])
    half = np.concatenate([[np.interp(0.0, data[:, 0] - start, data[:, 1])], half[after]])
    simulated = waveform.settling_time(time, half, 0.0, time[-1], settling.BAND)

    model = settling.simulate(ideal, trajectory)
    print(f"settling: ideal amplifier at tt, ngspice {simulated * 1e9:.2f} ns (from {half[0]:+.4f} V to "
          f"{half[-1]:+.4f} V), model {model.settle * 1e9:.2f} ns, "
          f"{100 * (model.settle / simulated - 1):+.1f} %")
    assert model.settle == pytest.approx(simulated, rel=IDEAL_AGREEMENT)


def test_switch_delay_follows_the_bench():
    text = BENCH.read_text()
    values = {name: float(value) * 1e-9 for name, value in re.findall(r"\b(gap|edge)=([\d.]+)n\b", text)}
    print(f"settling: the settle bench's gap {values['gap'] * 1e9:g} ns and edge {values['edge'] * 1e9:g} ns")
    assert settling.SWITCH_DELAY == pytest.approx(values["gap"] + values["edge"] / 2)


# Supply against the settle bench

def settle_run_at_tt():
    """Run the settle bench at tt on the schematic in a folder of its own and return its folder."""
    kit = spice.kit_root("ihp-sg13g2") / "libs.tech/ngspice/models"
    lines = [f"* settle bench at tt for the supply test",
             f".lib {kit}/cornerMOShv.lib mos_tt", f".lib {kit}/cornerRES.lib res_typ",
             f".lib {kit}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=3.3 tclk=200n tamp=100n cload=1p"]
    lines += [f".include {Path(f'build/netlist/{name}.spice').resolve()}" for name in NETLISTS]
    body = BENCH.read_text().split("\n", 1)[1]
    print("settling: running the settle bench at tt, about 40 s")
    spice.run("\n".join(lines) + "\n" + body, SETTLE_RUN, name="run")
    return SETTLE_RUN


def test_supply_against_the_settle_bench(design, sizing):
    folder = settle_run_at_tt()
    log = bench.Log(folder / "run.log")
    waves = bench.read_waveforms(folder / "settle.txt")
    start, period = log.value("time_period_start"), log.value("time_period")
    measured = bench.average(waves["time"], waves["supply"], start, start + period)

    conditions = design["conditions"]
    trajectory = settling.read_trajectory("tt_27", sizing["varsource"], conditions["clock_period"])
    high, low = (amplifier.operating_point(sizing, sizing["amplifier"], conditions, "tt_27", end)
                 for end in ("high", "low"))
    model, share = settling.average_supply(high, low, trajectory, conditions["clock_period"])
    print(f"settling: supply at tt, model {model * 1e6:.1f} uA with the tail high for {100 * share:.1f} % of the "
          f"period ({sum(high.branches.values()) * 1e6:.1f} uA high, {sum(low.branches.values()) * 1e6:.1f} uA "
          f"low), settle bench {measured * 1e6:.1f} uA, {100 * (model / measured - 1):+.1f} %")
    assert model == pytest.approx(measured, rel=SUPPLY_AGREEMENT)


def test_share_high_of_a_square_tail():
    time = np.linspace(0, 200e-9, 2001)
    current = np.where(time < 50e-9, 140e-6, 70e-6)
    trajectory = settling.Trajectory("tt_27", time, current, 140e-6, 70e-6, 180e-9)
    share = trajectory.share_high(200e-9)
    print(f"settling: a tail high for 50 of 200 ns gives a share of {share:.4f}")
    assert share == pytest.approx(0.25, abs=1e-3)


def test_unsettled_output_fails(tt, monkeypatch):
    circuit, ideal, trajectory, _ = tt

    def unsettled(time, wave, start, end, band):
        raise waveform.WaveformError("the wave is outside the 1 mV band at the end of the window")

    monkeypatch.setattr(waveform, "settling_time", unsettled)
    with pytest.raises(settling.SettlingError, match="the output does not settle: the wave is outside"):
        settling.simulate(ideal, trajectory)


@pytest.mark.parametrize("weight, passes", [(1.2499, True), (1.2501, False), (-0.2499, True), (-0.2501, False)])
def test_tail_just_past_the_operating_points(tt, weight, passes):
    circuit = tt[0]
    high, low = circuit.ends
    tail = low.tail + weight * (high.tail - low.tail)
    print(f"settling: a tail of {tail * 1e6:.3f} uA, at {weight:+.4f} of the way from the low to the high end")
    if passes:
        assert circuit.weight(tail) == pytest.approx(weight)
    else:
        with pytest.raises(settling.SettlingError, match="too far outside"):
            circuit.weight(tail)


def test_settled_move_follows_the_amplifier_gain(tt, design, sizing):
    circuit, _, trajectory, _ = tt
    run = settling.simulate(circuit, trajectory)
    op = amplifier.operating_point(sizing, sizing["amplifier"], design["conditions"], "tt_27", "low")
    gain = amplifier.gain(op, sizing["amplifier"])
    low = circuit.ends[1]
    feedback = circuit.c2 / (circuit.c1 + circuit.c2 + low.cs + low.cgd1)
    expected = settling.STEP / (1 + 1 / (gain * feedback))
    moved = run.final + settling.STEP / 2
    print(f"settling: the model moves {moved:.5f} V; a gain of {gain:.1f} V/V with a feedback factor of "
          f"{feedback:.5f} gives {expected:.5f} V; the model settles in {run.settle * 1e9:.2f} ns")
    assert 1 - moved == pytest.approx(1 - expected, rel=0.15)


# Output common mode

def decay_time(circuit, tail, move=5e-3, stop=60e-9):
    """Return the time (s) in which a common-mode move of the outputs falls to 1/e, the tail held."""
    state = circuit.held(0.0, tail)
    weight = circuit.weight(tail)
    matrix = circuit.matrix(weight)

    # Move the outputs' common mode with the charge that the capacitors carry with it
    kick = np.zeros(len(state))
    kick[8] = 1.0
    free = [7, 9]
    kick[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, [8])] @ [1.0])
    start = state + move * kick
    solution = solve_ivp(lambda time, values: np.linalg.solve(matrix, circuit.currents(values, tail, weight)),
                         (0.0, stop), start, method="LSODA", t_eval=np.linspace(0.0, stop, 6001), rtol=1e-9,
                         atol=1e-12)
    common = solution.y[8] - solution.y[8, -1]
    below = np.flatnonzero(np.abs(common) < abs(common[0]) / math.e)
    return float(solution.t[below[0]])


def test_common_mode_time_constant_against_hand(tt, design, sizing):
    circuit = dataclasses.replace(tt[0], resistance=1.0)
    op = amplifier.operating_point(sizing, sizing["amplifier"], design["conditions"], "tt_27", "low")
    values = {name: op.devices[name].values for name in ("M5", "M10", "MCM", "MP")}

    # Capacitors from the sizing at the typical corner, devices from the tables
    unit = sizing["integrator"]["unit_capacitance"]
    c1, c2 = sizing["integrator"]["c1_units"] * unit, sizing["integrator"]["c2_units"] * unit
    side = varsource.cmim_side(sizing["amplifier"]["refresh_cap"])
    bank = varsource.cmim(side, side, "typ")
    sense = bank + values["MCM"]["cgd"]
    division = sense / (sense + values["MCM"]["cgg"] - values["MCM"]["cgd"])
    junctions = values["M5"]["cdd"] + values["M10"]["cdd"] + values["MCM"]["cdd"] - values["MCM"]["cgd"] \
        + values["MP"]["cdd"]
    capacitance = design["conditions"]["cload"] + c2 * c1 / (c1 + c2) + sense * (1 - division) + junctions
    conductance = division * values["MCM"]["gm"] + sum(values[name]["gds"] for name in values)
    hand = capacitance / conductance

    tau, _, _ = settling.common_mode_loop(circuit, "low")
    decay = decay_time(circuit, circuit.ends[1].tail)
    print(f"settling: at tt_27, low bias, division {division:.4f}, C {capacitance * 1e15:.1f} fF, "
          f"G {conductance * 1e6:.1f} uS, hand {hand * 1e9:.3f} ns, model {tau * 1e9:.3f} ns, "
          f"1/e decay of a 5 mV move {decay * 1e9:.3f} ns")
    assert tau == pytest.approx(hand, rel=CM_AGREEMENT)
    assert decay == pytest.approx(hand, rel=CM_AGREEMENT)


def test_outputs_take_the_common_mode(tt):
    circuit, _, trajectory, _ = tt
    run = settling.simulate(circuit, trajectory)
    slower = max(waveform.settling_time(run.time, run.common + sign * run.output, 0.0, run.time[-1], settling.BAND)
                 for sign in (1, -1))
    print(f"settling: differential {run.differential * 1e9:.2f} ns, slower output {run.settle * 1e9:.2f} ns, "
          f"common mode peak {run.common_peak * 1e3:.2f} mV")
    assert run.settle == slower
    assert run.settle >= run.differential
    assert run.common_peak > 0


def test_common_mode_without_a_level_of_oc_fails(tt):
    circuit = tt[0]
    devices = dataclasses.replace(circuit.devices, common=lambda gate, drain: 0.0)
    broken = dataclasses.replace(circuit, devices=devices)
    with pytest.raises(settling.SettlingError, match="no level of oc"):
        broken.held(-0.5, circuit.ends[1].tail)


def test_common_mode_loop_of_the_wrong_sign_fails(tt):
    circuit = tt[0]
    quiescent = circuit.ends[1].gate_cm
    original = circuit.devices.common
    devices = dataclasses.replace(circuit.devices,
                                  common=lambda gate, drain: original(2 * quiescent - gate, drain))
    broken = dataclasses.replace(circuit, devices=devices)
    with pytest.raises(settling.SettlingError, match="no restoring conductance"):
        settling.common_mode_loop(broken, "low")


@pytest.mark.parametrize("file, line, change, words", [
    (SIZING, "refresh_cap = 1e-13\n", "", "amplifier.refresh_cap must be a positive number, not None"),
    (SIZING, "refresh_cap = 1e-13\n", "refresh_cap = -1e-13\n", "amplifier.refresh_cap must be a positive number"),
    (SIZING, "refresh_cap = 1e-13\n", "refresh_cap = \"100f\"\n", "amplifier.refresh_cap must be a positive number"),
    (DESIGN, "cload = 1e-12 ", "cload = -1e-12 ", "cload"),
    (DESIGN, "cload = 1e-12 ", "cload = 'a' ", "cload"),
])
def test_missing_or_garbled_common_mode_input_fails(tmp_path, capsys, file, line, change, words):
    text = Path(file).read_text()
    assert line in text
    broken = tmp_path / Path(file).name
    broken.write_text(text.replace(line, change))
    option = "--sizing" if file == SIZING else "--design"
    status = settling.main([option, str(broken), "--store", str(tmp_path / "store"), "--points", "tt_27"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert words in error


# Inputs

def copy_store(tmp_path):
    store = tmp_path / "schematic"
    store.mkdir()
    for file in STORE.glob("varsource*"):
        shutil.copy(file, store / file.name)
    return store


def test_missing_varsource_prediction_fails(tmp_path, sizing):
    with pytest.raises(settling.SettlingError, match="does not exist; run `embsizer predict varsource`"):
        settling.read_trajectory("tt_27", sizing["varsource"], 200e-9, tmp_path)


def test_point_without_a_tail_prediction_fails(tmp_path, sizing):
    store = copy_store(tmp_path)
    text = (store / "varsource.toml").read_text()
    (store / "varsource.toml").write_text(text.replace("[tt_27]", "[tt_28]"))
    with pytest.raises(settling.SettlingError, match=r"has no section \[tt_27\]"):
        settling.read_trajectory("tt_27", sizing["varsource"], 200e-9, store)


def test_missing_waveform_fails(tmp_path, sizing):
    store = copy_store(tmp_path)
    (store / "varsource_ss_85.csv").unlink()
    with pytest.raises(settling.SettlingError, match="varsource_ss_85.csv does not exist"):
        settling.read_trajectory("ss_85", sizing["varsource"], 200e-9, store)


def replace_sample(lines, text):
    time = lines[5].split(",")[0]
    return lines[:5] + [text.format(time=time)] + lines[6:]


@pytest.mark.parametrize("change, words", [
    (lambda lines: replace_sample(lines, "{time},nan"), "not finite"),
    (lambda lines: replace_sample(lines, "{time}"), "is not two numbers"),
    (lambda lines: replace_sample(lines, "{time},1e-4,1e-4"), "is not two numbers"),
    (lambda lines: replace_sample(lines, "{time},a"), "is not two numbers"),
    (lambda lines: replace_sample(lines, "{time},-1e-6"), "not positive"),
    (lambda lines: ["time,i13"] + lines[1:], "columns time_s,i13_a"),
    (lambda lines: lines[:1000], "must rise from 0 to the period"),
    (lambda lines: lines[:6], "too few"),
])
def test_garbled_waveform_fails(tmp_path, sizing, change, words):
    store = copy_store(tmp_path)
    waveform = store / "varsource_tt_27.csv"
    waveform.write_text("\n".join(change(waveform.read_text().splitlines())) + "\n")
    with pytest.raises(settling.SettlingError, match=words):
        settling.read_trajectory("tt_27", sizing["varsource"], 200e-9, store)


def test_missing_sizing_section_fails(tmp_path, capsys):
    text = Path(SIZING).read_text()
    start = text.index("[integrator]")
    broken = tmp_path / "sizing.toml"
    broken.write_text(text[:start] + text[text.index("[integrator_devices]"):])
    status = settling.main(["--sizing", str(broken), "--store", str(tmp_path / "store")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert r"section [integrator] is missing" in error


def test_settle_section_keeps_the_others(tmp_path):
    predictions.write("schematic", TT, "openloop", {"gain_high": 900.0, "gain_low": 910.0}, tmp_path)
    predictions.write("schematic", TT, "settle", {"settle_ns": 57.0}, tmp_path)
    predictions.write("schematic", TT, "settle", {"settle_ns": 58.0}, tmp_path)
    print((tmp_path / "schematic/tt_27C_3.3V_res-typ_cap-typ.toml").read_text())
    assert predictions.read("schematic", TT, "openloop", tmp_path) == {"gain_high": 900.0, "gain_low": 910.0}
    assert predictions.read("schematic", TT, "settle", tmp_path) == {"settle_ns": 58.0}
