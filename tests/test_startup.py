# Start-up check tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from embsizer import startup
from embsizer.settle_check import read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/startup"
DECK = ROOT / "sim/startup.spice"
OPENLOOP = ROOT / "benches/openloop.spice"
LIMITS = ROOT / "signoff/integrator.limits.toml"
DYNAMP = CASES / "dynamp_standin.spice"
INTEGRATOR = CASES / "integrator_standin.spice"
NETLISTS = {"openloop": [DYNAMP], "transient": [INTEGRATOR, DYNAMP]}
CORNERS = read_corners(LIMITS)
TT = CORNERS["tt"]

# Times of the fixture log (s)
PERIOD, AMPLIFY_END = 200e-9, 198.5e-9

# Values of the dynamp stand-in
GATE = 0.75e-12              # F, on oc
BANK = 100e-15               # F, each refresh bank
LEVEL_CLOSED = 2.55          # V, output common mode plus oc with phics closed
LEVEL_OPEN = 2.65            # V, the same with phics open
OCR, VCMO = 0.9, 1.65


def write_run(folder, common_mode, oc, spikes=None, periods=20, stop=None):
    """Write the fixture log and synthetic waveforms with the given common mode and oc in each amplifying phase.

    Each sampling phase holds other levels, so that a figure read at the wrong
    edge misses, and the outputs sit 0.25 V either side of their common mode.
    spikes sets one sample of an output to a value, as (output, value) pairs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "run.log", folder / f"{startup.LOG}.log")
    time = np.arange(round(periods * PERIOD / 0.5e-9) + 1) * 0.5e-9
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    amplifying = (time - index * PERIOD) >= PERIOD / 2
    levels = np.where(amplifying, np.asarray(common_mode)[index], np.asarray(common_mode)[index] + 0.2)
    gate = np.where(amplifying, np.asarray(oc)[index], np.asarray(oc)[index] - 0.1)
    waves = {"outp": levels + 0.25, "outn": levels - 0.25}
    for count, (side, value) in enumerate(spikes or []):
        waves[side][1000 + 17 * count] = value
    if stop is not None:
        keep = time <= stop
        time, gate = time[keep], gate[keep]
        waves = {side: wave[keep] for side, wave in waves.items()}
    rows = np.array([time, waves["outp"], waves["outn"], gate]).T
    lines = [" " + "  ".join(f"{name:<16}" for name in startup.COLUMNS)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / startup.WAVEFORMS).write_text("\n".join(lines) + "\n")
    return folder


def ramp(first, step, periods=20):
    return [first + step * index for index in range(periods)]


def transient(common_mode, oc=None, lowest=1.0, highest=2.0):
    oc = oc if oc is not None else [0.6] * len(common_mode)
    return startup.Transient(list(common_mode), list(oc), lowest, highest)


# Decks

def test_deck_runs_twenty_periods_by_default():
    print("startup check: the deck's own count of periods and its start of oc")
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* startup:")
    assert ".param periods=20" in lines and ".param oc_start=-1" in lines
    assert startup.PERIODS == 20


def test_plan_renders_four_runs_per_corner(tmp_path):
    print("startup check: the runs of every corner and what each deck includes")
    tasks, corners = startup.plan(deck=DECK, openloop=OPENLOOP, limits=LIMITS, folder=tmp_path, netlists=NETLISTS)
    assert set(corners) == {"tt", "ss_hot", "ff_cold"}
    assert [(task.run, task.corner) for task in tasks] == [
        (run, corner) for corner in ("tt", "ss_hot", "ff_cold") for run in startup.RUNS]
    assert len({task.folder for task in tasks}) == len(tasks)
    found = {(task.run, task.corner): task.deck for task in tasks}

    # Check the corner lines follow each title
    hot = found[("start_high", "ss_hot")].splitlines()
    assert hot[0] == DECK.read_text().splitlines()[0]
    for wanted in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp 85",
                   ".param vdd=3.3 tclk=2e-07 tamp=1e-07 cload=1e-12"):
        assert wanted in hot[:8]
    assert found[("openloop", "ff_cold")].splitlines()[0] == OPENLOOP.read_text().splitlines()[0]

    # Check the starts and the netlists of each deck
    for run, start in (("reference", "-1"), ("start_low", "0"), ("start_high", "3.3")):
        lines = found[(run, "tt")].splitlines()
        assert f".param oc_start={start}" in lines and ".param periods=20" in lines
        assert f".include {INTEGRATOR.resolve()}" in lines and f".include {DYNAMP.resolve()}" in lines
    openloop = found[("openloop", "tt")].splitlines()
    assert f".include {DYNAMP.resolve()}" in openloop and f".include {INTEGRATOR.resolve()}" not in openloop
    assert "loc oc ocservo 1G" in openloop


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".param oc_start=-1\n", ""), "sets oc_start on no .param line"),
    (lambda text: text + ".param periods=5\n", "sets periods on 2 .param lines"),
])
def test_deck_without_one_setting_line_fails(change, words):
    print(f"startup check: a deck that {words}")
    with pytest.raises(startup.CheckError, match=words):
        startup.render(change(DECK.read_text()), TT, [], {"periods": 20, "oc_start": 0})


def test_empty_deck_fails():
    print("startup check: an empty deck")
    with pytest.raises(startup.CheckError, match="empty"):
        startup.render("\n", TT, [])


@pytest.mark.parametrize("which", ["deck", "openloop"])
def test_missing_deck_fails(tmp_path, which):
    print(f"startup check: a missing {which} deck")
    decks = {"deck": DECK, "openloop": OPENLOOP, which: tmp_path / "none.spice"}
    with pytest.raises(startup.CheckError, match="does not exist"):
        startup.plan(["tt"], decks["deck"], decks["openloop"], LIMITS, tmp_path, NETLISTS)


def test_missing_netlist_or_corner_fails(tmp_path):
    print("startup check: a missing netlist and an unknown corner")
    with pytest.raises(startup.CheckError, match="run make netlist"):
        startup.plan(["tt"], DECK, OPENLOOP, LIMITS, tmp_path, {"openloop": [DYNAMP], "transient": [tmp_path / "x"]})
    with pytest.raises(startup.CheckError, match="unknown corners nokit_hot"):
        startup.plan(["nokit_hot"], DECK, OPENLOOP, LIMITS, tmp_path, NETLISTS)


def test_set_up_failure_fails_the_command(tmp_path, capsys):
    print("startup check: the command fails on a missing deck")
    code = startup.main(["--deck", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and "does not exist" in output and output.splitlines()[-1] == "startup check: FAIL"


# Measuring the transient

def test_measure_reads_the_amplifying_phase_ends(tmp_path):
    print("startup check: common mode, oc and extremes of the synthetic run")
    common_mode, oc = ramp(1.7, -0.003), ramp(0.55, 0.004)
    figures = startup.measure_transient(write_run(tmp_path / "run", common_mode, oc))
    assert figures.common_mode == pytest.approx(common_mode, abs=1e-9)
    assert figures.oc == pytest.approx(oc, abs=1e-9)

    # Check the extremes: outn in the last amplifying phase, outp in the first sampling phase
    assert figures.lowest == pytest.approx(min(common_mode) - 0.25, abs=1e-9)
    assert figures.highest == pytest.approx(max(common_mode) + 0.2 + 0.25, abs=1e-9)


@pytest.mark.parametrize("spikes, lowest, highest, fails", [
    ([("outp", -1e-4), ("outn", 3.2)], -1e-4, 3.2, "down to -0.0001 V"),
    ([("outn", -1e-4), ("outp", 3.2)], -1e-4, 3.2, "down to -0.0001 V"),
    ([("outp", 0.0), ("outn", 3.2)], 0.0, 3.2, None),
    ([("outn", 0.0), ("outp", 3.3001)], 0.0, 3.3001, "up to 3.3001 V"),
    ([("outp", 0.1), ("outn", 3.3001)], 0.1, 3.3001, "up to 3.3001 V"),
    ([("outn", 0.1), ("outp", 3.3)], 0.1, 3.3, None),
])
def test_outputs_near_the_rails(tmp_path, spikes, lowest, highest, fails):
    print(f"startup check: outputs spiking to {spikes}")
    figures = startup.measure_transient(write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20, spikes))
    assert (figures.lowest, figures.highest) == pytest.approx((lowest, highest), abs=1e-12)
    reason = startup.outside_rails(figures, 3.3)
    if fails:
        assert fails in reason and "leave 0 V to 3.3 V" in reason
    else:
        assert reason is None


@pytest.mark.parametrize("missing", [f"{startup.LOG}.log", startup.WAVEFORMS])
def test_missing_output_fails(tmp_path, missing):
    print(f"startup check: a run without {missing}")
    folder = write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20)
    (folder / missing).unlink()
    with pytest.raises(startup.CheckError, match="does not exist"):
        startup.measure_transient(folder)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("time_period         =  2.00000e-07\n", ""), "no line 'time_period = number'"),
    (lambda text: text.replace("1.98500e-07", "late"), "cannot be read"),
    (lambda text: text.replace("2.00000e+01", "1.90000e+01"), "19 periods, not the check's 20"),
    (lambda text: text.replace("1.98500e-07", "2.01000e-07"), "outside the first period"),
    (lambda text: text + "count_periods       =  2.00000e+01\n", "prints count_periods 2 times"),
])
def test_garbled_log_fails(tmp_path, change, words):
    print(f"startup check: a garbled log ({words})")
    folder = write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20)
    log = folder / f"{startup.LOG}.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(startup.CheckError, match=words):
        startup.measure_transient(folder)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[2], "nan?")] + lines[6:], "not numbers"),
    (lambda lines: [lines[0].replace("v(oc)", "v(ocr)")] + lines[1:], "has the columns"),
    (lambda lines: lines[:4], "too few"),
    (lambda lines: [], "is empty"),
    (lambda lines: lines[:10] + [lines[8]] + lines[10:], "time does not rise"),
])
def test_garbled_waveforms_fail(tmp_path, change, words):
    print(f"startup check: garbled waveforms ({words})")
    folder = write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20)
    waves = folder / startup.WAVEFORMS
    waves.write_text("".join(f"{text}\n" for text in change(waves.read_text().splitlines())))
    with pytest.raises(startup.CheckError, match=words):
        startup.measure_transient(folder)


def test_run_that_stops_early_fails(tmp_path):
    print("startup check: waveforms that stop before the last amplifying phase ends")
    folder = write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20, stop=19 * PERIOD + AMPLIFY_END - 1e-9)
    with pytest.raises(startup.CheckError, match="before the end of amplifying phase 20"):
        startup.measure_transient(folder)


# Measuring the servo

def openloop_folder(folder, change=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / "openloop.log").read_text()
    (folder / f"{startup.LOG}.log").write_text(change(text) if change else text)
    return folder


def test_servo_is_read_at_the_low_end(tmp_path):
    print("startup check: oc of the fixture openloop log with the tail low")
    servo = startup.measure_openloop(openloop_folder(tmp_path))
    assert servo.oc == pytest.approx(0.612, abs=1e-9)
    assert servo.common_mode == pytest.approx((1.6504 + 1.6498) / 2, abs=1e-9)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("low_oc = 6.120000e-01\n", ""), "no line 'low_oc = number'"),
    (lambda text: text.replace("6.120000e-01", "low"), "cannot be read"),
    (lambda text: text.replace("vcmo = 1.650000e+00\n", ""), "no line 'vcmo = number'"),
])
def test_garbled_openloop_log_fails(tmp_path, change, words):
    print(f"startup check: a garbled openloop log ({words})")
    with pytest.raises(startup.CheckError, match=words):
        startup.measure_openloop(openloop_folder(tmp_path, change))


def test_missing_openloop_log_fails(tmp_path):
    print("startup check: an openloop run without a log")
    with pytest.raises(startup.CheckError, match="does not exist"):
        startup.measure_openloop(tmp_path)


@pytest.mark.parametrize("offset, passes", [(1.001e-3, False), (0.999e-3, True), (-1.001e-3, False),
                                            (-0.999e-3, True)])
def test_servo_common_mode_near_its_band(tmp_path, offset, passes):
    print(f"startup check: the servo holds the common mode {1e3 * offset:+.3f} mV from vcmo")

    def change(text):
        return (text.replace("low_outp = 1.650400e+00", f"low_outp = {1.65 + offset + 0.0003:.9e}")
                .replace("low_outn = 1.649800e+00", f"low_outn = {1.65 + offset - 0.0003:.9e}"))

    folder = openloop_folder(tmp_path, change)
    if passes:
        assert startup.measure_openloop(folder).common_mode == pytest.approx(1.65 + offset, abs=1e-9)
    else:
        with pytest.raises(startup.CheckError, match="beyond 1 mV"):
            startup.measure_openloop(folder)


def test_run_without_output_fails_despite_an_old_one(tmp_path, monkeypatch):
    print("startup check: a run that writes nothing after one that did")
    folder = write_run(tmp_path / "run", [1.65] * 20, [0.6] * 20)

    def nothing(deck, folder, name, kit):
        return ""

    monkeypatch.setattr(startup.spice, "run", nothing)
    result = startup.simulate(startup.Task("start_low", "tt", "* deck\n", str(folder), "ihp-sg13g2"))
    assert result.figures is None and "does not exist" in result.failures[0]
    assert "FAIL, not judged" in startup.line(result)


# Judging the oc level

@pytest.mark.parametrize("difference, passes", [(5.001e-3, False), (4.999e-3, True), (-5.001e-3, False),
                                                (-4.999e-3, True), (5e-3, True)])
def test_oc_level_near_its_limit(difference, passes):
    print(f"startup check: the transient's oc {1e3 * difference:+.3f} mV from the servo's")
    servo = startup.Servo(0.6, 1.65)
    item = startup.judge_level(TT, servo, transient([1.65] * 20, [0.7] * 19 + [0.6 + difference]))
    assert (not item.failures) == passes and item.judged
    assert f"difference {1e3 * difference:+.3f} mV" in item.lines[0]
    assert item.lines[0].endswith("pass (within 5 mV)") if passes else "FAIL difference beyond 5 mV" in item.lines[0]


def test_oc_level_fails_on_a_reference_off_the_rails():
    print("startup check: the reference run's outputs leave the rails")
    item = startup.judge_level(TT, startup.Servo(0.6, 1.65), transient([1.65] * 20, [0.6] * 20, lowest=-0.01))
    assert item.failures == ["in the reference run the outputs leave 0 V to 3.3 V, down to -0.0100 V"]


@pytest.mark.parametrize("servo, reference, words", [
    (None, transient([1.65] * 20), "the openloop run failed"),
    (startup.Servo(0.6, 1.65), None, "the reference run failed"),
])
def test_oc_level_without_a_run_is_not_judged(servo, reference, words):
    print(f"startup check: oc level when {words}")
    item = startup.judge_level(TT, servo, reference)
    assert not item.judged and words in item.lines[0]


# Judging a start

@pytest.mark.parametrize("differences, first", [
    ([0.3, 0.1, 0.02, 0.0012, 0.0009] + [0.0] * 15, 5),
    ([-0.3, -0.1, -0.02, -0.0012, -0.0009] + [0.0] * 15, 5),
    ([0.3, 0.0005, 0.0005, 0.001001] + [0.0005] * 16, 5),
    ([-0.3, 0.0005, -0.001001, -0.0005] + [0.0005] * 16, 4),
    ([0.3] + [0.000999] * 19, 2),
    ([0.001] * 20, 1),
    ([0.0] * 19 + [0.001001], None),
    ([0.0] * 19 + [-0.001001], None),
])
def test_first_period_within_the_band(differences, first):
    print(f"startup check: the first period within 1 mV of {differences[:5]} ...")
    reference = ramp(1.6, 0.001)
    start = [level + difference for level, difference in zip(reference, differences)]
    assert startup.first_within(start, reference) == first


def test_start_item_lines():
    print("startup check: a start that comes in, one that never does, and one off the rails")
    reference = transient(ramp(1.6, 0.001))
    good = transient([level + 0.5 * 0.5 ** index for index, level in enumerate(reference.common_mode)])
    item = startup.judge_start("start_low", TT, good, reference)
    assert item.name == "start_low:tt" and not item.failures
    assert "from period 10, +0.001 mV off at period 20" in item.lines[0] and item.lines[0].endswith(": pass")

    late = transient([level - 0.002 for level in reference.common_mode])
    item = startup.judge_start("start_high", TT, late, reference)
    assert item.failures == ["never within 1 mV of the reference run"]
    assert "-2.000 mV off at period 20" in item.lines[0]

    high = transient(reference.common_mode, highest=3.31)
    item = startup.judge_start("start_high", TT, high, reference)
    assert item.failures == ["in this run the outputs leave 0 V to 3.3 V, up to 3.3100 V"]
    item = startup.judge_start("start_low", TT, reference, high)
    assert item.failures == ["in the reference run the outputs leave 0 V to 3.3 V, up to 3.3100 V"]


def test_start_without_a_run_is_not_judged():
    print("startup check: a start whose run failed")
    item = startup.judge_start("start_low", TT, None, transient([1.65] * 20))
    assert not item.judged and "the start_low run failed" in item.lines[0]


# Stand-in in ngspice

def standin_periods(start, periods=20):
    """Return the stand-in's common mode and oc at the end of each amplifying phase, and its extreme outputs.

    oc meets only capacitors, so its charge holds within a phase, and each bank
    swap hands it a fresh pair of banks charged to vcmo less ocr. The outputs
    follow the level less oc at once, so oc is the charge plus twice a bank
    times the level, over the gate and four banks. oc is held at its start
    while the outputs settle, then phics opens 20 ns before each swap into the
    amplifying phase and closes 20 ns after it.
    """
    total = GATE + 4 * BANK

    def gate(charge, level):
        return (charge + 2 * BANK * level) / total

    fresh = -2 * BANK * (VCMO - OCR)
    charge = GATE * start + 2 * BANK * (start - (LEVEL_CLOSED - start))
    outputs = [VCMO, LEVEL_CLOSED - start]
    common_mode, oc = [], []
    for _ in range(periods):
        outputs.append(LEVEL_OPEN - gate(charge, LEVEL_OPEN))
        charge = GATE * gate(charge, LEVEL_OPEN) + fresh
        outputs += [LEVEL_OPEN - gate(charge, LEVEL_OPEN), LEVEL_CLOSED - gate(charge, LEVEL_CLOSED)]
        common_mode.append(LEVEL_CLOSED - gate(charge, LEVEL_CLOSED))
        oc.append(gate(charge, LEVEL_CLOSED))
        charge = GATE * gate(charge, LEVEL_CLOSED) + fresh
        outputs.append(LEVEL_CLOSED - gate(charge, LEVEL_CLOSED))
    return np.array(common_mode), np.array(oc), min(outputs), max(outputs)


def standin_servo():
    """Return the oc at which the openloop bench's servo balances the stand-in with phics closed."""
    low, high = 0.3, 1.1
    for _ in range(60):
        middle = (low + high) / 2
        if 0.7 + 0.4 * math.tanh(1000 * (LEVEL_CLOSED - middle - VCMO)) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_standin_against_the_hand_figures(tmp_path):
    print("startup check: the ideal stand-in at tt against the charge-sharing figures")
    tasks, corners = startup.plan(["tt"], DECK, OPENLOOP, LIMITS, tmp_path, NETLISTS)
    results = startup.run(tasks, 2, report=lambda result: print(startup.line(result)))
    figures = {result.run: result.figures for result in results}
    assert all(result.failures == [] for result in results)
    hand = {run: standin_periods(start) for run, start in (("reference", OCR), ("start_low", 0.0),
                                                           ("start_high", 3.3))}

    # Check the servo's level with the tail low, which lies 100 mV under that with the tail high.
    # ngspice ends its Newton steps within its reltol of 0.1 %, and the level has come out up to
    # 50 uV off the hand figure, so it is held to 0.5 mV
    servo = standin_servo()
    print(f"startup check: servo {figures['openloop'].oc:.6f} V against {servo:.6f} V by hand")
    assert figures["openloop"].oc == pytest.approx(servo, abs=5e-4)
    assert figures["openloop"].common_mode == pytest.approx(LEVEL_CLOSED - servo, abs=5e-4)

    # Check the reference run in every period
    reference = figures["reference"]
    assert reference.common_mode == pytest.approx(list(hand["reference"][0]), abs=2e-4)
    assert reference.oc == pytest.approx(list(hand["reference"][1]), abs=2e-4)
    assert (reference.lowest, reference.highest) == pytest.approx(hand["reference"][2:], abs=1e-3)

    # Check each start's distance from the reference. The outputs move while the
    # start switch opens, which leaves about 1 % of the first distance on oc, so
    # the distances of the first periods and the extremes are held to 2.5 %
    for run in startup.STARTS:
        distance = figures[run].common_mode[0] - reference.common_mode[0]
        expected = hand[run][0][0] - hand["reference"][0][0]
        print(f"startup check: {run} starts {1e3 * distance:+.2f} mV from the reference, {1e3 * expected:+.2f} mV "
              "by hand")
        for period in range(6):
            distance = figures[run].common_mode[period] - reference.common_mode[period]
            expected = hand[run][0][period] - hand["reference"][0][period]
            assert distance == pytest.approx(expected, rel=0.025, abs=2e-4)
    assert figures["start_high"].lowest - VCMO == pytest.approx(hand["start_high"][2] - VCMO, rel=0.025)
    assert figures["start_low"].highest - VCMO == pytest.approx(hand["start_low"][3] - VCMO, rel=0.025)

    # Check the items: the first periods come from the hand figures, 9 and 10
    lines, items = startup.judge(corners["tt"], figures)
    for text in lines + [text for item in items for text in item.lines]:
        print(text)
    first = {run: startup.first_within(hand[run][0], hand["reference"][0]) for run in startup.STARTS}
    assert first == {"start_low": 9, "start_high": 10}
    level, low, high = items
    difference = reference.oc[-1] - figures["openloop"].oc
    assert difference == pytest.approx(hand["reference"][1][-1] - servo, abs=2.5e-4)
    assert f"difference {1e3 * difference:+.3f} mV" in level.lines[0]
    assert level.failures == ["difference beyond 5 mV"]
    assert low.failures == [] and f"from period {first['start_low']}," in low.lines[0]
    assert f"from period {first['start_high']}," in high.lines[0]
    assert high.failures and "down to -0.7" in high.failures[0]
    for run in startup.STARTS:
        assert abs(figures[run].common_mode[-1] - reference.common_mode[-1]) < 1e-5
    assert len(lines) == 22 and lines[2].split()[0] == "1" and lines[-1].split()[0] == "20"


def test_ngspice_error_fails_the_run(tmp_path):
    print("startup check: a stand-in with a broken line")
    broken = tmp_path / "broken.spice"
    broken.write_text(INTEGRATOR.read_text().replace(".ends integrator", "xbroken oc standin_missing\n.ends integrator"))
    netlists = {"openloop": [DYNAMP], "transient": [broken, DYNAMP]}
    tasks, _ = startup.plan(["tt"], DECK, OPENLOOP, LIMITS, tmp_path, netlists)
    result, = startup.run([task for task in tasks if task.run == "reference"], 1)
    print(startup.line(result))
    assert result.figures is None and "ngspice failed" in result.failures[0]


# Misses listed in signoff/pending

def test_listed_miss_passes_and_unlisted_fails():
    ran = {"oc_level:tt", "start_low:tt", "start_high:tt"}
    code, lines = startup.verdict(ran, failed=["start_high:tt"], listed={"start_high:tt"})
    print(f"startup check: listed miss gives {code}: {lines[-1]}")
    assert code == 0 and lines[-1] == ("startup check: FAIL, listed in signoff/pending "
                                       "(embsizer:startup:start_high:tt)")
    code, lines = startup.verdict(ran, failed=["oc_level:tt"], listed={"start_high:tt"})
    print(f"startup check: unlisted miss gives {code}: {lines}")
    assert code == 1 and lines[-1] == "startup check: FAIL"
    assert "oc_level:tt failed and is not listed" in lines[1] and "start_high:tt passes" in lines[0]


def test_listed_item_that_passes_fails():
    code, lines = startup.verdict({"oc_level:tt"}, failed=[], listed={"oc_level:tt"})
    print(f"startup check: stale row gives {code}: {lines}")
    assert code == 1 and "embsizer:startup:oc_level:tt must leave" in lines[0]


def test_listed_item_that_did_not_run_is_left_alone():
    code, lines = startup.verdict({"oc_level:tt"}, failed=[], listed={"oc_level:ss_hot"})
    print(f"startup check: a row of a corner not run gives {code}: {lines}")
    assert code == 0 and lines == ["startup check: PASS"]


def test_pending_rows_are_read(tmp_path):
    print("startup check: the start-up rows of a pending file")
    pending = tmp_path / "pending"
    pending.write_text("embsizer:settle:locked   missed\nembsizer:startup:oc_level:ff_cold   missed\n"
                       "embsizer:startup:start_high:tt   missed\n")
    assert startup.listed_items(pending, CORNERS) == {"oc_level:ff_cold", "start_high:tt"}


@pytest.mark.parametrize("row", ["embsizer:startup:start_mid:tt", "embsizer:startup:oc_level:nokit_hot",
                                 "embsizer:startup:oc_level"])
def test_pending_with_unknown_item_fails(tmp_path, row):
    print(f"startup check: a pending file that lists {row}")
    pending = tmp_path / "pending"
    pending.write_text(f"{row}   missed\n")
    with pytest.raises(startup.CheckError, match="no item of the check"):
        startup.listed_items(pending, CORNERS)


def test_missing_or_unreadable_pending_fails(tmp_path):
    print("startup check: a missing and an unreadable pending file")
    with pytest.raises(startup.CheckError, match="does not exist"):
        startup.listed_items(tmp_path / "absent", CORNERS)
    pending = tmp_path / "pending"
    pending.write_bytes(b"embsizer:startup:oc_level:tt \xff\xfe missed\n")
    with pytest.raises(startup.CheckError, match="cannot be read"):
        startup.listed_items(pending, CORNERS)


# The command

def fake_results(start_high_final=0.0, openloop=True):
    reference = transient(ramp(1.64, 0.0005), [0.61] * 20)
    runs = {
        "openloop": startup.Servo(0.612, 1.65) if openloop else None,
        "reference": reference,
        "start_low": transient([level + 0.3 * 0.4 ** index for index, level in enumerate(reference.common_mode)]),
        "start_high": transient(reference.common_mode[:19] + [reference.common_mode[19] + start_high_final]),
    }
    return [startup.Result(run, "tt", figures, [] if figures else ["ngspice failed"]) for run, figures in runs.items()]


def command(tmp_path, monkeypatch, capsys, results, pending_rows):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}   missed\n" for row in pending_rows))
    tasks = [startup.Task(result.run, "tt", "* deck\n", str(tmp_path / result.run), "ihp-sg13g2")
             for result in results]

    def plan(*arguments):
        return tasks, CORNERS

    def run(tasks, jobs, report):
        for result in results:
            report(result)
        return results

    monkeypatch.setattr(startup, "plan", plan)
    monkeypatch.setattr(startup, "run", run)
    code = startup.main(["--corner", "tt", "--folder", str(tmp_path), "--pending", str(pending)])
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


def test_command_passes_a_clean_corner(tmp_path, monkeypatch, capsys):
    code, lines = command(tmp_path, monkeypatch, capsys, fake_results(), [])
    assert code == 0 and lines[-1] == "startup check: PASS"
    assert "startup: oc_level:tt: servo 0.61200 V, transient 0.61000 V at the end of period 20, difference " \
           "-2.000 mV: pass (within 5 mV)" in lines
    assert any(line.startswith("startup: start_low:tt: within 1 mV of the reference run from period 8,")
               for line in lines)


def test_command_excuses_only_a_listed_miss(tmp_path, monkeypatch, capsys):
    results = fake_results(start_high_final=0.0011)
    code, lines = command(tmp_path, monkeypatch, capsys, results, ["embsizer:startup:start_high:tt"])
    assert code == 0 and lines[-1].startswith("startup check: FAIL, listed")
    code, lines = command(tmp_path, monkeypatch, capsys, results, [])
    assert code == 1 and lines[-1] == "startup check: FAIL"


def test_command_fails_on_a_run_it_cannot_judge(tmp_path, monkeypatch, capsys):
    code, lines = command(tmp_path, monkeypatch, capsys, fake_results(openloop=False),
                          ["embsizer:startup:oc_level:tt"])
    assert code == 1 and lines[-1] == "startup check: FAIL"
    assert "startup: openloop at tt: FAIL, not judged: ngspice failed" in lines
    assert "startup: oc_level:tt could not be judged, which no listed miss excuses" in lines
