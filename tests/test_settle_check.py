# Settle check tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from embsizer import bench, settle_check, waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/settle"
DECK = ROOT / "benches/settle.spice"
LIMITS = ROOT / "signoff/integrator.limits.toml"
STANDIN = CASES / "integrator_standin.spice"

# Times of the fixture log (s)
START, END, HELD = 5e-7, 1.4985e-6, 1.5985e-6


# Ends of the two settled amplifying phases in the fixture log (s)
FIRST, SECOND = 1.985e-7, 3.985e-7


def write_run(folder, settle_ns=(40.0, 50.0), hold_mv=(0.2, -0.4), kick_mv=(30.0, 60.0), step=1.0, supply_ua=150.0,
              cm_change_mv=0.0, cm_offset_mv=0.0):
    """Write the fixture log and synthetic settle waveforms into folder, with the given figure of each output.

    Each output rises exponentially from the start of the stepped phase, so that
    it leaves the 1 mV band exactly settle_ns after it, and after the phase a
    bump of kick_mv decays to a hold of hold_mv by the end of the sampling phase.
    Both outputs carry a common term that sits cm_offset_mv off vcmo from the
    middle of the two settled periods on, and cm_change_mv lower before.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "run.log", folder / f"{settle_check.LOG}.log")
    time = np.arange(6420) * 0.25e-9
    columns = [time]
    for sign, settle, hold, kick in zip((1, -1), settle_ns, hold_mv, kick_mv):
        tau = settle * 1e-9 / math.log(step / bench.BAND)
        rise = np.where(time > START, 1 - np.exp(-(time - START) / tau), 0.0)
        wave = 1.65 - sign * step / 2 + sign * step * rise
        final = np.interp(END, time, wave)
        after = np.clip((time - END) / (HELD - END), 0, 1)
        bump = np.where(time > END, 4 * after * (1 - after), 0.0)
        wave = np.where(time > END, final + sign * (1e-3 * kick * bump + 1e-3 * hold * after), wave)
        common = np.where(time < (FIRST + SECOND) / 2, cm_offset_mv - cm_change_mv, cm_offset_mv)
        columns.append(wave + 1e-3 * common)
    columns.append(np.full_like(time, 1e-6 * supply_ua))
    lines = [" ".join(bench.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T]
    (folder / bench.WAVEFORMS).write_text("\n".join(lines) + "\n")
    return folder


def figures(settle_ns=(40.0, 50.0), hold_mv=(0.2, 0.4), kick_mv=(30.0, 60.0), cm_change_mv=0.1, cm_offset_mv=-2.0):
    return settle_check.Figures(dict(zip(bench.SIDES, settle_ns)), dict(zip(bench.SIDES, hold_mv)),
                                dict(zip(bench.SIDES, kick_mv)), 150.0, cm_change_mv, cm_offset_mv)


# Corners

def test_corners_come_from_the_limits_file():
    print("settle check: corners of the locked limits file")
    corners = settle_check.read_corners(LIMITS)
    assert set(corners) >= {"tt", "ss_hot", "ff_cold"}
    hot = corners["ss_hot"]
    assert (hot.process, hot.temp, hot.vdd, hot.res, hot.cap) == ("ss", 85, 3.3, "wcs", "wcs")
    assert corners["tt"].res == "typ" and corners["tt"].cap == "typ"
    assert corners["ff_cold"].params["cload"] == pytest.approx(1e-12)


def test_missing_limits_file_fails(tmp_path):
    print("settle check: a limits file that does not exist")
    with pytest.raises(settle_check.CheckError, match="does not exist"):
        settle_check.read_corners(tmp_path / "none.toml")


def test_corner_without_a_parameter_fails():
    print("settle check: a corner without cload")
    with pytest.raises(settle_check.CheckError, match="ss_hot has no number params.cload"):
        settle_check.read_corners(CASES / "limits_two_corners.toml")


def test_garbled_limits_file_fails(tmp_path):
    print("settle check: a limits file that is not TOML")
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(settle_check.CheckError, match="cannot be read"):
        settle_check.read_corners(path)


# Rendering

def test_render_puts_the_corner_after_the_title():
    print("settle check: the ss_hot deck of the switched setting")
    corner = settle_check.read_corners(LIMITS)["ss_hot"]
    text = settle_check.render(DECK.read_text(), corner, settle_check.SETTINGS["switched"].values, ["a.spice"])
    lines = text.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    for wanted in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                   ".temp 85", ".param vdd=3.3 tclk=2e-07 tamp=1e-07 cload=1e-12"):
        assert wanted in lines[:8]
    assert f".include {Path('a.spice').resolve()}" in lines
    assert ".param load_switched=1" in lines
    assert lines.index(".param load_switched=1") > lines.index(".temp 85")


@pytest.mark.parametrize("setting, line", [
    ("cm_high", ".param incm=1.75 refcm=1.65 vcmi=1.2 vcmo=1.65"),
    ("cm_low", ".param incm=1.55 refcm=1.65 vcmi=1.2 vcmo=1.65"),
    ("locked", ".param incm=1.65 refcm=1.65 vcmi=1.2 vcmo=1.65"),
])
def test_common_mode_settings(setting, line):
    print(f"settle check: the common-mode line of {setting}")
    text = settle_check.override(DECK.read_text(), settle_check.SETTINGS[setting].values)
    assert line in text.splitlines()
    assert ".param load_switched=0" in text.splitlines()
    assert "v(sump)={vcmi + refcm - incm}" in text


def test_missing_setting_line_fails():
    print("settle check: a deck without the load_switched line")
    deck = "\n".join(line for line in DECK.read_text().splitlines() if "load_switched=" not in line)
    with pytest.raises(settle_check.CheckError, match="sets load_switched on no .param line"):
        settle_check.override(deck, {"load_switched": 1})


def test_setting_on_two_lines_fails():
    print("settle check: a deck that sets incm twice")
    with pytest.raises(settle_check.CheckError, match="sets incm on 2 .param lines"):
        settle_check.override(DECK.read_text() + ".param incm=1.7\n", {"incm": 1.75})


def test_name_inside_another_is_not_a_setting_line():
    print("settle check: refcm is not found inside xrefcm")
    with pytest.raises(settle_check.CheckError, match="no .param line"):
        settle_check.override("* title\n.param xrefcm=1\n", {"refcm": 1.65})


def test_ccon_renames_the_instance():
    print("settle check: the ccon deck instantiates integrator_ccon")
    corner = settle_check.read_corners(LIMITS)["tt"]
    text = settle_check.render(DECK.read_text(), corner, {}, ["a.spice"], "integrator_ccon")
    instances = [line for line in text.splitlines() if line.startswith("xdut")]
    assert len(instances) == 1 and instances[0].split()[-1] == "integrator_ccon"


def test_empty_deck_fails():
    print("settle check: an empty deck")
    with pytest.raises(settle_check.CheckError, match="empty"):
        settle_check.render("\n", settle_check.read_corners(LIMITS)["tt"], {}, [])


# Planning

def test_default_plan_runs_twelve_decks(tmp_path):
    print("settle check: the default settings and their corners")
    tasks = settle_check.plan(settle_check.DEFAULT, deck=DECK, limits=LIMITS, folder=tmp_path,
                              netlists={None: [STANDIN]})
    assert [(task.setting, task.corner) for task in tasks] == [
        (setting, corner) for setting in ("switched", "cm_high", "cm_low", "locked")
        for corner in ("tt", "ss_hot", "ff_cold")
    ]
    assert len({task.folder for task in tasks}) == len(tasks)


def test_ccon_brings_the_clean_run(tmp_path):
    print("settle check: ccon runs beside the locked setting")
    tasks = settle_check.plan(["ccon"], deck=DECK, limits=LIMITS, folder=tmp_path,
                              netlists={None: [STANDIN], "ccon": [STANDIN]})
    assert [(task.setting, task.corner) for task in tasks] == [("ccon", "tt"), ("locked", "tt")]
    tasks = settle_check.plan(["locked", "ccon"], ["tt"], deck=DECK, limits=LIMITS, folder=tmp_path,
                              netlists={None: [STANDIN], "ccon": [STANDIN]})
    assert [(task.setting, task.corner) for task in tasks] == [("locked", "tt"), ("ccon", "tt")]


@pytest.mark.parametrize("settings, corners, words", [
    (["loose"], None, "unknown settings loose"),
    (["switched"], ["nokit_hot"], "unknown corners nokit_hot"),
    (["ccon"], ["ss_hot"], "no run left"),
])
def test_unknown_setting_or_corner_fails(tmp_path, settings, corners, words):
    print(f"settle check: {settings} at {corners}")
    with pytest.raises(settle_check.CheckError, match=words):
        settle_check.plan(settings, corners, deck=DECK, limits=LIMITS, folder=tmp_path, netlists={None: [STANDIN]})


def test_corner_that_the_limits_lack_fails(tmp_path):
    print("settle check: switched runs at ff_cold, which the test limits lack")
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits_two_corners.toml").read_text().replace(
        "tamp = 100e-9}", "tamp = 100e-9, cload = 1e-12}"))
    with pytest.raises(settle_check.CheckError, match="runs at ff_cold, which the limits file"):
        settle_check.plan(["switched"], deck=DECK, limits=limits, folder=tmp_path, netlists={None: [STANDIN]})


def test_missing_netlist_or_deck_fails(tmp_path):
    print("settle check: a netlist and a deck that do not exist")
    with pytest.raises(settle_check.CheckError, match="do not exist"):
        settle_check.plan(["locked"], deck=DECK, limits=LIMITS, folder=tmp_path, netlists={None: [tmp_path / "x"]})
    with pytest.raises(settle_check.CheckError, match="variant ccon"):
        settle_check.plan(["ccon"], deck=DECK, limits=LIMITS, folder=tmp_path,
                          netlists={None: [STANDIN], "ccon": [tmp_path / "x"]})
    with pytest.raises(settle_check.CheckError, match="settle deck"):
        settle_check.plan(["locked"], deck=tmp_path / "x", limits=LIMITS, folder=tmp_path,
                          netlists={None: [STANDIN]})


# Judging

LIMITS_OF_ROWS = {"settle_ns": 80.0, "hold_mv": 1.0}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("name, value, passes", [
    ("settle_ns", 80.01, False), ("settle_ns", 79.99, True), ("settle_ns", 80.0, True),
    ("hold_mv", 1.001, False), ("hold_mv", 0.999, True), ("hold_mv", 1.0, True),
])
def test_figure_near_its_limit(name, value, passes, order):
    other = {"settle_ns": 30.0, "hold_mv": 0.1}[name]
    pair = (value, other) if order == 0 else (other, value)
    print(f"settle check: {name} {pair} against {LIMITS_OF_ROWS[name]:g}")
    values = {"settle_ns": (40.0, 45.0), "hold_mv": (0.2, 0.3), name: pair}
    failures = settle_check.judge(figures(values["settle_ns"], values["hold_mv"]), LIMITS_OF_ROWS)
    assert (not failures) == passes
    if not passes:
        assert failures == [f"{name} {value:.4g} at {bench.SIDES[order]} over {LIMITS_OF_ROWS[name]:g}"]


@pytest.mark.parametrize("pair", [(math.nan, 10.0), (10.0, math.nan)])
def test_figure_that_is_not_a_number_fails(pair):
    print(f"settle check: settle_ns {pair}")
    assert settle_check.judge(figures(settle_ns=pair), LIMITS_OF_ROWS) == ["settle_ns is not a number"]


@pytest.mark.parametrize("pair, side", [((60.0, 70.0), "outn"), ((70.0, 60.0), "outp")])
def test_worst_output_in_either_order(pair, side):
    print(f"settle check: the worse of {pair}")
    assert settle_check.worst(figures(settle_ns=pair), "settle_ns") == (70.0, side)


def test_locked_judges_the_hold_and_the_common_mode():
    print("settle check: the locked setting ignores settling")
    assert settle_check.judge(figures(settle_ns=(145.0, 150.0)), settle_check.SETTINGS["locked"].limits) == []
    assert settle_check.judge(figures(hold_mv=(0.5, 1.5)), settle_check.SETTINGS["locked"].limits)


@pytest.mark.parametrize("name, value, passes", [
    ("cm_change_mv", 0.999, True), ("cm_change_mv", -0.999, True),
    ("cm_change_mv", 1.001, False), ("cm_change_mv", -1.001, False),
    ("cm_offset_mv", 9.99, True), ("cm_offset_mv", -9.99, True),
    ("cm_offset_mv", 10.01, False), ("cm_offset_mv", -10.01, False),
    ("cm_change_mv", math.nan, False), ("cm_offset_mv", math.nan, False),
])
def test_common_mode_near_its_limit(name, value, passes):
    print(f"settle check: {name} = {value} in the locked setting")
    failures = settle_check.judge(figures(**{name: value}), settle_check.SETTINGS["locked"].limits)
    assert (failures == []) == passes, failures


@pytest.mark.parametrize("setting", ["switched", "cm_high", "cm_low", "locked"])
def test_every_judged_setting_holds_the_change(setting):
    print(f"settle check: {setting} fails a common mode that still moves")
    assert settle_check.judge(figures(cm_change_mv=1.2), settle_check.SETTINGS[setting].limits)
    assert "cm_offset_mv" not in settle_check.SETTINGS["switched"].limits


def test_review_run_is_not_judged():
    print("settle check: ccon is not judged, not even on its common mode")
    assert settle_check.judge(figures(cm_change_mv=5.0, cm_offset_mv=50.0), settle_check.SETTINGS["ccon"].limits) == []


# Measuring

def test_measure_reads_the_hand_figures(tmp_path):
    print("settle check: figures of the synthetic run")
    result = settle_check.measure(write_run(tmp_path / "run"))
    assert result.settle_ns["outp"] == pytest.approx(40.0, abs=0.3)
    assert result.settle_ns["outn"] == pytest.approx(50.0, abs=0.3)
    assert result.hold_mv == pytest.approx({"outp": 0.2, "outn": 0.4}, abs=1e-6)
    assert result.kick_mv["outp"] == pytest.approx(30.0, rel=0.02)
    assert result.kick_mv["outn"] == pytest.approx(60.0, rel=0.02)
    assert result.supply_ua == pytest.approx(150.0)
    assert result.cm_change_mv == pytest.approx(0.0, abs=1e-9)
    assert result.cm_offset_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change, offset", [(0.6, -4.0), (-0.6, 4.0)])
def test_measure_reads_the_common_mode(tmp_path, change, offset):
    print(f"settle check: a common mode that moves {change} mV and settles {offset} mV off vcmo")
    result = settle_check.measure(write_run(tmp_path / "run", cm_change_mv=change, cm_offset_mv=offset))
    assert result.cm_change_mv == pytest.approx(change, abs=1e-6)
    assert result.cm_offset_mv == pytest.approx(offset, abs=1e-6)
    assert result.settle_ns["outp"] == pytest.approx(40.0, abs=0.3)


def test_measure_agrees_with_the_post_script(tmp_path, capsys):
    print("settle check: the same figures as embsizer.bench settle")
    folder = write_run(tmp_path / "run")
    result = settle_check.measure(folder)

    # A mismatch sample leaves out the prediction, which the fixture has none of
    environ = {"SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder)}
    assert bench.main(["settle"], environ) == 0
    printed = capsys.readouterr().out
    lines = [line.split("=") for line in printed.splitlines() if "=" in line and ":" not in line]
    for name in settle_check.FIGURES:
        values = [float(value) for key, value in lines if key.strip() == name]
        assert values == pytest.approx([getattr(result, name)[side] for side in bench.SIDES], rel=1e-5)
    supply = [float(value) for key, value in lines if key.strip() == "supply_ua"]
    assert supply == pytest.approx([result.supply_ua], rel=1e-5)
    for name in ("cm_change_mv", "cm_offset_mv"):
        values = [float(value) for key, value in lines if key.strip() == name]
        assert values == pytest.approx([getattr(result, name)], abs=1e-6)


@pytest.mark.parametrize("change, code", [(0.999, 0), (-0.999, 0), (1.001, 1), (-1.001, 1)])
def test_post_script_fails_a_moving_common_mode(tmp_path, capsys, change, code):
    print(f"settle check: the post script on a common mode that moves {change} mV between the settled periods")
    folder = write_run(tmp_path / "run", cm_change_mv=change)
    assert bench.main(["settle"], {"SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder)}) == code
    output = capsys.readouterr()
    print(output.out + output.err)
    if code:
        assert "the refresh has not reached its periodic level" in output.err


@pytest.mark.parametrize("missing", [f"{settle_check.LOG}.log", bench.WAVEFORMS])
def test_missing_output_fails(tmp_path, missing):
    print(f"settle check: a run without {missing}")
    folder = write_run(tmp_path / "run")
    (folder / missing).unlink()
    with pytest.raises(settle_check.CheckError, match="does not exist"):
        settle_check.measure(folder)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("time_amplify        =  5.00000e-07\n", ""), "no line 'time_amplify = number'"),
    (lambda text: text.replace("level_vcmo          =  1.65000e+00\n", ""), "no line 'level_vcmo = number'"),
    (lambda text: text.replace("3.98500e-07", "1.98400e-07"), "in order"),
    (lambda text: text.replace("5.00000e-07", "five"), "cannot be read"),
    (lambda text: text.replace("5.00000e-07", "1.60000e-06"), "out of order"),
])
def test_garbled_log_fails(tmp_path, change, words):
    print(f"settle check: a garbled log ({words})")
    folder = write_run(tmp_path / "run")
    log = folder / f"{settle_check.LOG}.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(settle_check.CheckError, match=words):
        settle_check.measure(folder)


def test_garbled_waveforms_fail(tmp_path):
    print("settle check: waveforms with a word among the numbers")
    folder = write_run(tmp_path / "run")
    waves = folder / bench.WAVEFORMS
    lines = waves.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[1], "nan?")
    waves.write_text("\n".join(lines) + "\n")
    with pytest.raises(settle_check.CheckError, match="not numbers"):
        settle_check.measure(folder)


def unsettled(time, wave, start, end, band):
    raise waveform.WaveformError("the wave is outside the 1 mV band at the end of the window")


def test_unsettled_output_fails_in_both_callers(tmp_path, monkeypatch, capsys):
    print("settle check: an output outside the band at the end fails the check and the post script")
    folder = write_run(tmp_path / "run")
    monkeypatch.setattr(waveform, "settling_time", unsettled)
    with pytest.raises(settle_check.CheckError, match="outp does not settle: the wave is outside"):
        settle_check.measure(folder)
    assert bench.main(["settle"], {"SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder)}) == 1
    assert "outp does not settle: the wave is outside" in capsys.readouterr().err


def test_short_step_fails(tmp_path):
    print("settle check: outputs that move 0.8 V")
    with pytest.raises(settle_check.CheckError, match="moves \\+0.8000 V, not 1 V"):
        settle_check.measure(write_run(tmp_path / "run", step=0.8))


def test_run_without_output_fails_despite_an_old_one(tmp_path, monkeypatch):
    print("settle check: a run that writes nothing after one that did")
    folder = write_run(tmp_path / "run")

    def nothing(deck, folder, name, kit):
        return ""

    monkeypatch.setattr(settle_check.spice, "run", nothing)
    result = settle_check.simulate(settle_check.Task("locked", "tt", "* deck\n", str(folder), "ihp-sg13g2"))
    assert result.figures is None and "does not exist" in result.failures[0]
    assert "not judged" in settle_check.line(result)


def test_unjudged_run_fails_the_check(tmp_path, monkeypatch, capsys):
    print("settle check: the command fails on a run that can't be judged")
    unjudged = settle_check.Result("locked", "tt", None, ["the run stops early"])

    def run(tasks, jobs, report):
        report(unjudged)
        return [unjudged]

    monkeypatch.setattr(settle_check, "run", run)
    code = settle_check.main(["--setting", "locked", "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and output.splitlines()[-1] == "settle check: FAIL"
    assert "settle: locked at tt: FAIL, not judged: the run stops early" in output


def test_set_up_failure_fails_the_check(tmp_path, capsys):
    print("settle check: the command fails on a missing deck")
    code = settle_check.main(["--deck", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and "does not exist" in output and output.splitlines()[-1] == "settle check: FAIL"


def test_beside_line_compares_the_worse_outputs():
    print("settle check: the ccon line beside the clean run")
    results = [settle_check.Result("ccon", "tt", figures(settle_ns=(90.0, 95.0))),
               settle_check.Result("locked", "tt", figures(settle_ns=(62.0, 60.0)))]
    assert settle_check.beside_lines(results) == [
        "settle: ccon at tt settles in 95 ns (outn) against 62 ns (outp) for locked, +33 ns"]
    results[1] = settle_check.Result("locked", "tt", None, ["failed"])
    assert "no settling to compare" in settle_check.beside_lines(results)[0]


# Stand-in in ngspice

def test_standin_settles_and_holds(tmp_path):
    print("settle check: the ideal stand-in in the switched and locked settings at tt")
    tasks = settle_check.plan(["switched", "locked"], ["tt"], deck=DECK, limits=LIMITS, folder=tmp_path,
                              netlists={None: [STANDIN]})
    results = settle_check.run(tasks, 2)
    for result in results:
        print(settle_check.line(result))
        assert result.failures == []
        assert 5 < min(result.figures.settle_ns.values()) < 40
        assert max(result.figures.hold_mv.values()) < 0.01
    switched, locked = results
    assert min(switched.figures.kick_mv.values()) > 100 > max(locked.figures.kick_mv.values())


def test_ngspice_error_fails_the_run(tmp_path):
    print("settle check: a stand-in with a broken line")
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace(".ends integrator", "xbroken tp bp standin_missing\n.ends integrator"))
    tasks = settle_check.plan(["locked"], ["tt"], deck=DECK, limits=LIMITS, folder=tmp_path,
                              netlists={None: [broken]})
    result, = settle_check.run(tasks, 1)
    print(settle_check.line(result))
    assert result.figures is None and "ngspice failed" in result.failures[0]


# Misses listed in signoff/pending

def test_listed_miss_passes_and_unlisted_fails():
    code, lines = settle_check.verdict(ran={"switched", "locked"}, failed=["switched"], listed={"switched"})
    print(f"settle check: listed miss gives {code}: {lines[-1]}")
    assert code == 0 and lines[-1].startswith("settle check: FAIL, listed")
    code, lines = settle_check.verdict(ran={"switched", "locked"}, failed=["locked"], listed={"switched"})
    print(f"settle check: unlisted miss gives {code}: {lines}")
    assert code == 1 and lines[-1] == "settle check: FAIL"


def test_listed_setting_that_passes_fails():
    code, lines = settle_check.verdict(ran={"switched"}, failed=[], listed={"switched"})
    print(f"settle check: stale row gives {code}: {lines}")
    assert code == 1 and "must leave" in lines[0]


def test_clean_run_passes():
    code, lines = settle_check.verdict(ran={"switched"}, failed=[], listed=set())
    assert code == 0 and lines == ["settle check: PASS"]


def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("integrator:spec:settling   missed\nembsizer:settle:cm_low   missed\nembsizer:settle:locked   x\n")
    assert settle_check.listed_settings(pending) == {"cm_low", "locked"}


def test_pending_with_unknown_setting_or_missing_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("embsizer:settle:nosetting   missed\n")
    with pytest.raises(settle_check.CheckError, match="no setting"):
        settle_check.listed_settings(pending)
    with pytest.raises(settle_check.CheckError, match="does not exist"):
        settle_check.listed_settings(tmp_path / "absent")


def test_setting_run_at_some_corners_is_not_stale():
    print("settle: locked run at tt only, beside ccon, passes there while its row is listed")
    passed = settle_check.Result("locked", "tt", None)
    beside = settle_check.Result("ccon", "tt", None)
    assert settle_check.complete([passed, beside]) == {"ccon"}
    code, lines = settle_check.verdict(settle_check.complete([passed, beside]), [], {"locked"})
    assert code == 0 and lines[-1] == "settle check: PASS"


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "tt", "ss_hot")])
def test_setting_run_at_every_corner_can_be_stale(order):
    results = [settle_check.Result("locked", corner, None) for corner in order]
    assert settle_check.complete(results) == {"locked"}
    code, lines = settle_check.verdict(settle_check.complete(results), [], {"locked"})
    assert code == 1 and "must leave" in lines[0]
