# Variable current source sizing and prediction tests

import copy
import math

import numpy as np
import pytest

from embsizer import lookup, netlist, topology, varsource
from embsizer import sizing as sizing_file

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"


@pytest.fixture(scope="module")
def design():
    return varsource.load_design(DESIGN)


@pytest.fixture(scope="module")
def size():
    return sizing_file.load_sizing(SIZING)


@pytest.fixture(scope="module")
def levels(design, size):
    return sizing_file.sized_tail_levels(size, design)


@pytest.fixture(scope="module")
def corners(design, size, levels):
    print("varsource: predicting the sized cell at tt_27, ss_85 and ff_m40")
    return {item.point: item for item in varsource.predict_points(list(varsource.CORNERS), design,
                                                                  size["varsource"], levels)}


def test_sizing_meets_both_tails_at_tt(design, levels):
    size, figures, failures = varsource.size_source(design, levels)
    print(f"varsource: {size['tail_units']}:{size['diode_units']}:{size['switched_units']} units, "
          f"high {figures['high'] * 1e6:.1f} uA, low {figures['low'] * 1e6:.1f} uA")
    assert failures == []
    assert size["tail_units"] % 2 == 0 and size["diode_units"] == size["switched_units"]
    assert figures["high"] == pytest.approx(140e-6, rel=0.05)
    assert figures["low"] == pytest.approx(70e-6, rel=0.05)


def test_committed_sizing_is_the_sized_cell(design, levels, size):
    rebuilt, _, _ = varsource.size_source(design, levels)
    print("varsource: committed sizing against a fresh one")
    for key, value in rebuilt.items():
        assert size["varsource"][key] == pytest.approx(value, rel=1e-3), key


@pytest.mark.parametrize("high, low, failing", [
    (146.99e-6, 73.49e-6, []),
    (147.01e-6, 73.49e-6, ["high"]),
    (140.0e-6, 66.49e-6, ["low"]),
    (133.01e-6, 66.51e-6, []),
    (132.99e-6, 73.51e-6, ["high", "low"]),
])
def test_tails_just_past_the_tolerance(high, low, failing):
    print(f"varsource: tails {high * 1e6:.2f} and {low * 1e6:.2f} uA against 5 %")
    failures = varsource.check_tails({"high": high, "low": low}, {"tail_high": 140e-6, "tail_low": 70e-6}, 0.05)
    assert [failure.split()[1] for failure in failures] == failing


def test_cell_returns_within_one_percent_at_every_corner(corners):
    for point, item in corners.items():
        print(f"varsource: {point} returns in {item.return_time * 1e9:.1f} ns, starts phi2 at "
              f"{100 * item.start / item.high:.2f} % of {item.high * 1e6:.1f} uA")
        assert item.returned and item.start >= 0.99 * item.high
    assert varsource.check_return(list(corners.values())) == []


@pytest.mark.parametrize("iref, ratio, gm_id, length", [
    (5e-6, 28, 25.0, 0.45e-6),  # the plan's first cut, M13 at the pair's gm/ID
    (5e-6, 28, 8.0, 1e-6),      # the same ratio with the sized unit's gm/ID and length
])
def test_first_cut_misses_the_return(design, size, levels, iref, ratio, gm_id, length):
    planned = copy.deepcopy(design)
    planned["varsource"].update(iref=iref, diode_gm_id=gm_id, length=length)
    table = lookup.find("tt_27", "sg13_hv_nmos")
    cut = dict(size["varsource"], iref=iref, length=length * 1e6, width=varsource.unit_width(table, planned["varsource"]),
               tail_units=ratio * size["varsource"]["diode_units"])
    points = list(varsource.CORNERS) if gm_id > 20 else ["tt_27"]
    predictions = varsource.predict_points(points, planned, cut, levels)
    for item in predictions:
        print(f"varsource: first cut ({iref * 1e6:g} uA, ratio {ratio}, gm/ID {gm_id:g}) at {item.point} starts phi2 at "
              f"{100 * item.start / item.high:.2f} % and needs {item.return_time * 1e9:.1f} ns")
        assert not item.returned
    assert len(varsource.check_return(predictions)) == len(points)


def test_return_just_past_the_window():
    grid = np.arange(2001) * 0.1e-9
    low = (grid >= 20e-9) & (grid < 199.9e-9)
    early = np.where(low, 70e-6, 140e-6)
    late = np.where(low | (grid < 0.1e-9) | (grid >= 199.9e-9), 70e-6, 140e-6)
    late[(grid >= 0.1e-9) & (grid < 20e-9)] = 140e-6
    for current, returned in ((early, True), (late, False)):
        time = varsource.return_time(grid, current, 140e-6, 0.01, 200e-9, 20e-9, 20e-9)
        print(f"varsource: back to the high tail {time * 1e9:.2f} ns after phics opens")
        assert (time < 20e-9) == returned
        assert time == pytest.approx(19.9e-9 if returned else 20.1e-9)


def test_return_that_never_comes_is_infinite():
    grid = np.arange(2001) * 0.1e-9
    assert varsource.return_time(grid, np.full(grid.size, 100e-6), 140e-6, 0.01, 200e-9, 20e-9, 20e-9) == math.inf


def test_fall_time_constant_against_hand_calculation(corners):
    item = corners["tt_27"]
    hand = 2 * item.closed_cap / item.gm_closed
    fitted = item.fall_tau["square law"]
    print(f"varsource: fall tau {fitted * 1e9:.2f} ns fitted, C_G / ((k14 + k15) V_f) = {hand * 1e9:.2f} ns "
          f"with C_G {item.closed_cap * 1e15:.0f} fF")
    assert fitted == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("form, direction", [("square law", "rise"), ("square law", "fall"),
                                             ("logistic", "rise"), ("logistic", "fall")])
def test_closed_forms_recover_their_time_constant(form, direction):
    time = np.linspace(0, 40e-9, 401)
    final, first = 100e-6, (50e-6 if direction == "rise" else 180e-6)
    waveform = varsource.FORMS[form](time, 3e-9, final, first)
    tau, error = varsource.fit_edge(time, waveform, final, form)
    print(f"varsource: {form} {direction} gives tau {tau * 1e9:.4f} ns")
    assert tau == pytest.approx(3e-9, rel=1e-4) and error < 1e-9


def test_capacitor_against_hand_calculation():
    typical = varsource.cmim(5.72, 5.72)
    print(f"varsource: cap_cmim 5.72 um square is {typical * 1e15:.2f} fF")
    assert typical == pytest.approx(1.5e-15 * 5.72 ** 2 + 40e-18 * 4 * 5.72, rel=1e-6)
    assert varsource.cmim(5.72, 5.72, "wcs") > typical > varsource.cmim(5.72, 5.72, "bcs")
    assert varsource.cmim(varsource.cmim_side(50e-15), varsource.cmim_side(50e-15)) == pytest.approx(50e-15, rel=0.01)


def test_unknown_kit_fails():
    print("varsource: capacitor constants of the kit nokit")
    with pytest.raises(varsource.SourceError, match="nokit"):
        varsource.cmim_constants(kit="nokit")


def test_unknown_passives_corner_fails():
    with pytest.raises(varsource.SourceError, match="cap_hot"):
        varsource.cmim_constants("hot")


@pytest.mark.parametrize("close_delay, open_lead, gap", [(0.4e-9, 20e-9, 1e-9), (20e-9, 0.5e-9, 1e-9),
                                                         (20e-9, 179.6e-9, 1e-9), (20e-9, 20e-9, 0.4e-9)])
def test_clock_that_does_not_fit_fails(close_delay, open_lead, gap):
    print(f"varsource: phics closing at {close_delay * 1e9:g} ns and opening {open_lead * 1e9:g} ns early")
    with pytest.raises(varsource.SourceError):
        varsource.Clock(200e-9, close_delay, open_lead, gap, 0.5e-9, 3.3)


def test_clock_edges_and_complement():
    clock = varsource.Clock(200e-9, 20e-9, 20e-9, 1e-9, 0.5e-9, 3.3)
    print("varsource: phics and phics_b around both edges")
    assert clock.phics(10e-9)[0] == 0 and clock.phics(100e-9)[0] == 3.3 and clock.phics(190e-9)[0] == 0
    assert clock.phics(20e-9)[0] == pytest.approx(1.65) and clock.phics(180e-9)[0] == pytest.approx(1.65)
    assert clock.phics_b(19e-9)[0] == pytest.approx(1.65) and clock.phics_b(181e-9)[0] == pytest.approx(1.65)
    assert clock.phics_b(19.9e-9)[0] == 0 and clock.phics_b(180.1e-9)[0] == 0 and clock.phics_b(182e-9)[0] == 3.3


def test_missing_design_section_fails(tmp_path):
    whole = open(DESIGN).read()
    text = whole.split("[varsource]")[0] + "[modulator]" + whole.split("[modulator]")[1]
    path = tmp_path / "design.toml"
    path.write_text(text)
    print("varsource: design file without [varsource]")
    with pytest.raises(ValueError, match="varsource"):
        varsource.load_design(path)


def test_netlist_holds_every_unit_and_no_multiplier():
    text = netlist.render("varsource", SIZING)
    cell = topology.varsource(sizing_file.load_sizing(SIZING))
    print(f"varsource: {len(cell.devices)} devices and {len(cell.capacitors)} capacitor in the netlist")
    assert " m=" not in text
    counts = {prefix: sum(line.startswith(f"X{prefix}_") for line in text.splitlines()) for prefix in ("M13", "M14", "M15")}
    assert counts == {"M13": 30, "M14": 2, "M15": 2}
    assert "XC_CS iref vss cap_cmim" in text


@pytest.mark.parametrize("counts", [{"B": 1, "C": 2, "A": 30}, {"B": 2, "C": 2, "A": 29}])
def test_odd_unit_counts_fail(counts):
    with pytest.raises(ValueError, match="even number"):
        topology.ratio_rows(counts, 1)


def test_ratio_rows_are_point_symmetric():
    rows = topology.ratio_rows({"B": 2, "C": 2, "A": 30}, 1)
    print("varsource: rows", rows)
    for column, letter in enumerate(rows[0]):
        assert rows[1][len(rows[1]) - 1 - column] == letter


def static_design(design, units, tail_high):
    changed = copy.deepcopy(design)
    changed["varsource"]["static_units"] = units
    changed["first_stage"]["tail_high"] = tail_high
    return changed


def test_static_twin_takes_its_own_units(design, levels):
    print("varsource: a static twin of 16 units at 75 uA, whose low tail is never reached")
    size, figures, failures = varsource.size_source(static_design(design, 16, 75e-6), levels)
    assert size["tail_units"] == 16 and failures == []
    assert figures["high"] == pytest.approx(75e-6, rel=0.05)


def test_static_twin_checks_its_high_tail(design, levels):
    print("varsource: a static twin of 16 units asked for 140 uA")
    _, _, failures = varsource.size_source(static_design(design, 16, 140e-6), levels)
    assert len(failures) == 1 and "high tail" in failures[0]


@pytest.mark.parametrize("units", [15, 0, True, "16", 16.0])
def test_garbled_static_units_fail(design, levels, units):
    with pytest.raises(varsource.SourceError, match="static_units"):
        varsource.size_source(static_design(design, units, 75e-6), levels)
