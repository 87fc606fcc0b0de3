# Static twin bench tests

import os
import stat
from pathlib import Path

import pytest

from embsizer import bench, settle_check, twin
from test_settle_check import STANDIN, figures, write_run

HEADER = ".temp 27\n.param vdd=3.3 tclk=200n tamp=100n cload=1p\n"
EMPTY_CELL = "* {cell}: left empty, because the stand-in integrator needs none\n"

# Loads on vdd added to the stand-in: one through a switch that phics closes, one fixed
PHICS_LOAD = "sphics vdd xl phics vss standin_switch\nrphics xl vss 100k\n"
FIXED_LOAD = "rfixed vdd vss 330k\n"


def with_loads(text, loads):
    return text.replace(".ends integrator", loads + ".ends integrator")


def signoff_folder(tmp_path, dynamic=None, twin_integrator=None, skip=()):
    """Write what signoff hands a bench command, and the twin's netlists; return the environment and the twin folder."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(dynamic if dynamic is not None else STANDIN.read_text())
    cells = tmp_path / "twin"
    cells.mkdir()
    for cell in twin.TWIN_CELLS:
        if cell in skip:
            continue
        text = EMPTY_CELL.format(cell=cell)
        if cell == "integrator":
            text = twin_integrator if twin_integrator is not None else STANDIN.read_text()
        (cells / f"{cell}.spice").write_text(text)
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt"}
    return environ, cells


def fake_runs(monkeypatch, supplies, garble=None):
    """Replace ngspice with the settle fixture, with a supply by run and optionally a garbled log."""
    def run(deck, folder, name="run", kit="ihp-sg13g2"):
        run_name = Path(folder).name
        write_run(folder, supply_ua=supplies[run_name])
        if garble == run_name:
            (Path(folder) / f"{name}.log").write_text("time_period = two hundred ns\n")
        return ""

    monkeypatch.setattr(twin.spice, "run", run)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# Saving and the slower output

@pytest.mark.parametrize("dynamic, static, saving", [(150.0, 200.0, 25.0), (200.0, 150.0, -100 / 3)])
def test_saving_in_both_orders(dynamic, static, saving):
    print(f"twin: dynamic {dynamic} uA against twin {static} uA")
    first, second = figures(), figures()
    first.supply_ua, second.supply_ua = dynamic, static
    values = twin.compare(first, second)
    assert values["dynamic_supply_ua"] == dynamic and values["twin_supply_ua"] == static
    assert values["saving_pct"] == pytest.approx(saving)


@pytest.mark.parametrize("supplies, saving", [({"dynamic": 150.0, "twin": 200.0}, "25"),
                                               ({"dynamic": 200.0, "twin": 150.0}, "-33.3333")])
def test_saving_is_printed_with_its_sign(tmp_path, monkeypatch, capsys, supplies, saving):
    print(f"twin: the whole bench on the settle fixture, supplies {supplies}")
    environ, cells = signoff_folder(tmp_path)
    fake_runs(monkeypatch, supplies)
    assert twin.main(["--twin", str(cells)], environ) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"saving_pct = {saving}\n" in output
    assert printed(output)["dynamic_supply_ua"] == pytest.approx(supplies["dynamic"])


@pytest.mark.parametrize("pair", [(40.0, 50.0), (50.0, 40.0)])
def test_slower_output_in_either_order(pair):
    print(f"twin: outputs settling in {pair} ns")
    values = twin.compare(figures(settle_ns=pair), figures(settle_ns=pair[::-1], hold_mv=pair))
    assert values["dynamic_settle_ns"] == 50.0
    assert values["twin_settle_ns"] == 50.0
    assert values["twin_hold_mv"] == 50.0


def test_supply_that_is_not_positive_fails():
    print("twin: a twin that draws no current")
    static = figures()
    static.supply_ua = 0.0
    with pytest.raises(twin.TwinError, match="twin_supply_ua"):
        twin.compare(figures(), static)


def test_figure_that_is_not_a_number_fails():
    print("twin: a settling time that is not a number")
    with pytest.raises(twin.TwinError, match="twin_settle_ns"):
        twin.compare(figures(), figures(settle_ns=(float("nan"), 40.0)))


# Decks

def test_each_deck_holds_its_own_cells(tmp_path):
    print("twin: the dynamic deck includes the signoff netlist, the twin deck the twin's netlists")
    environ, cells = signoff_folder(tmp_path)
    decks = twin.render(environ, twin_folder=cells)
    dynamic, static = decks["dynamic"], decks["twin"]
    header = f".include {Path(environ['SIGNOFF_HEADER']).resolve()}"
    assert header in dynamic and header in static
    assert environ["SIGNOFF_NETLIST"] in dynamic and environ["SIGNOFF_NETLIST"] not in static
    for cell in twin.TWIN_CELLS:
        assert str(cells / f"{cell}.spice") in static and str(cells / f"{cell}.spice") not in dynamic
    assert ".param static_tail=0" in dynamic and ".param static_tail=1" in static


def test_missing_twin_netlist_fails_with_its_name(tmp_path, capsys):
    print("twin: the twin's varsource netlist is missing")
    environ, cells = signoff_folder(tmp_path, skip=("varsource",))
    assert twin.main(["--twin", str(cells)], environ) == 1
    error = capsys.readouterr().err
    print(error)
    assert "varsource.spice" in error and "does not exist" in error


def test_missing_signoff_variable_fails(tmp_path, capsys):
    print("twin: run outside signoff, without SIGNOFF_HEADER")
    environ, cells = signoff_folder(tmp_path)
    del environ["SIGNOFF_HEADER"]
    assert twin.main(["--twin", str(cells)], environ) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_subcircuit_defined_twice_fails(tmp_path):
    print("twin: a header that brings its own integrator")
    environ, cells = signoff_folder(tmp_path)
    Path(environ["SIGNOFF_HEADER"]).write_text(HEADER + STANDIN.read_text())
    with pytest.raises(twin.TwinError, match="integrator is defined in"):
        twin.render(environ, twin_folder=cells)


def test_twin_without_integrator_fails(tmp_path):
    print("twin: twin netlists that define no integrator")
    environ, cells = signoff_folder(tmp_path, twin_integrator=EMPTY_CELL.format(cell="integrator"))
    with pytest.raises(twin.TwinError, match="twin run's netlists .* define no integrator"):
        twin.render(environ, twin_folder=cells)


# Runs that fail

def test_garbled_run_log_fails(tmp_path, monkeypatch, capsys):
    print("twin: the twin run's log is garbled")
    environ, cells = signoff_folder(tmp_path)
    fake_runs(monkeypatch, {"dynamic": 150.0, "twin": 200.0}, garble="twin")
    assert twin.main(["--twin", str(cells)], environ) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "time_period" in captured.err and "saving_pct" not in captured.out


def test_moving_common_mode_fails(tmp_path, monkeypatch, capsys):
    print("twin: a run whose output common mode moves 1.5 mV between the settled periods")

    def run(deck, folder, name="run", kit="ihp-sg13g2"):
        write_run(folder, cm_change_mv=1.5)
        return ""

    environ, cells = signoff_folder(tmp_path)
    monkeypatch.setattr(twin.spice, "run", run)
    assert twin.main(["--twin", str(cells)], environ) == 1
    assert "cm_change_mv" in capsys.readouterr().err


def test_run_that_exits_non_zero_fails(tmp_path, monkeypatch, capsys):
    print("twin: an ngspice that exits 3")
    environ, cells = signoff_folder(tmp_path)
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    assert twin.main(["--twin", str(cells)], environ) == 1
    error = capsys.readouterr().err
    print(error)
    assert "ngspice failed" in error and "exit code 3" in error


def test_run_without_output_fails_despite_an_old_one(tmp_path, monkeypatch, capsys):
    print("twin: runs that write nothing after runs that did")
    environ, cells = signoff_folder(tmp_path)
    for run in twin.RUNS:
        write_run(Path(environ["SIGNOFF_DIR"]) / run)
    monkeypatch.setattr(twin.spice, "run", lambda deck, folder, name="run", kit="ihp-sg13g2": "")
    assert twin.main(["--twin", str(cells)], environ) == 1
    assert "does not exist" in capsys.readouterr().err


# Stand-in through ngspice

def test_standin_runs_with_the_tail_static(tmp_path, capsys):
    print("twin: the stand-in through ngspice at tt, with a load that phics switches")
    text = with_loads(STANDIN.read_text(), PHICS_LOAD)
    environ, cells = signoff_folder(tmp_path, dynamic=text, twin_integrator=with_loads(text, FIXED_LOAD))
    assert twin.main(["--twin", str(cells)], environ) == 0
    output = capsys.readouterr().out
    print(output)
    values = printed(output)

    # The stand-in draws iref alone. The twin adds its fixed 10 uA load and never closes phics, and the
    # dynamic run closes it for about 160 ns of every 200 ns period
    iref = 10.0
    assert values["twin_supply_ua"] == pytest.approx(iref + 10.0, abs=0.5)
    assert values["dynamic_supply_ua"] == pytest.approx(iref + 33.0 * 160 / 200, abs=1.5)
    assert values["saving_pct"] < 0
    assert 5 < values["twin_settle_ns"] < 40 and 5 < values["dynamic_settle_ns"] < 40
