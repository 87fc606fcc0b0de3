# gm/ID table checks

import numpy as np
import pytest

from embsizer import lookup, spice, tables

DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
THERMAL = 1.380649e-23 / 1.602176634e-19  # V/K

# Bias of the second-simulation points: L = 1 um, vds = 1.55 V, vsb = 0.3 V
REGIONS = {"weak": 0.4125, "moderate": 0.79, "strong": 1.63}
REGION_GM_ID = {"weak": (20, 40), "moderate": (8, 20), "strong": (1, 8)}


def table(point, device):
    # Fail, never skip, when the tables were not built
    return lookup.find(point, device)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("region", REGIONS)
def test_lookup_against_single_point_op(tmp_path, device, region):
    # Compare a 30 um device from the 40 um tables with its own .op
    vgs = REGIONS[region]
    point = table("tt_27", device).at(1.0, vgs, 1.55, 0.3, width=30.0)
    low, high = REGION_GM_ID[region]
    assert low <= point["gm_id"] <= high, f"{region} point lies at gm/ID {point['gm_id']:.1f}"
    simulated = tables.operating_point("tt_27", device, 1.0, 30.0, vgs, 1.55, 0.3, tmp_path / "op")
    for name in ("ids", "gm", "gds"):
        error = point[name] / simulated[name] - 1
        print(f"tables: {device} {region} {name} lookup {point[name]:.4g}, .op {simulated[name]:.4g}, {100 * error:+.2f} %")
        assert abs(error) <= 0.02, f"{name} differs by {100 * error:+.2f} %"

    # Hold the gate capacitance against the gate current of an .ac run
    error = point["cgg"] / simulated["cgg_ac"] - 1
    print(f"tables: {device} {region} cgg lookup {point['cgg']:.4g}, .ac {simulated['cgg_ac']:.4g}, {100 * error:+.2f} %")
    assert abs(error) <= 0.05


def derivative_errors(point, device):
    """Return the worst relative error of gm and gds against the table's own current.

    gm is held against the slope of ln(ids) over vgs, and gds against a
    five-point slope of ids over vds, at vds = 1.55 V and vsb = 0.3 V. Points
    below 100 nA (2.5 nA/um) are left out, because there the drain leakage of
    the hot PMOS adds to gds but not to ids.
    """
    data = table(point, device)
    vgs, vds = data.axes["vgs"], data.axes["vds"]
    ids, gm, gds = (data.quantities[name] for name in ("ids", "gm", "gds"))
    row, bias = int(np.argmin(np.abs(vds - 1.55))), int(np.argmin(np.abs(data.axes["vsb"] - 0.3)))
    step = vds[row + 1] - vds[row]
    worst = {"gm": 0.0, "gds": 0.0}
    for length in range(len(data.axes["length"])):
        current = ids[length, bias, row]
        ratio = gm[length, bias, row] / current

        # Take one point per region
        for target in (25, 12, 5):
            usable = [index for index in range(1, len(vgs) - 1) if current[index] >= 1e-7]
            index = min(usable, key=lambda k: abs(ratio[k] - target))
            slope = np.log(ids[length, bias, row, index + 1] / ids[length, bias, row, index - 1])
            estimate = slope / (vgs[index + 1] - vgs[index - 1])
            worst["gm"] = max(worst["gm"], abs(estimate / ratio[index] - 1))
            near = ids[length, bias, row - 2:row + 3, index]
            estimate = (near[0] - 8 * near[1] + 8 * near[3] - near[4]) / (12 * step)
            worst["gds"] = max(worst["gds"], abs(estimate / gds[length, bias, row, index] - 1))
    return worst


@pytest.mark.parametrize("point", list(tables.POINTS))
@pytest.mark.parametrize("device", DEVICES)
def test_gm_and_gds_against_own_current(point, device):
    worst = derivative_errors(point, device)
    print(f"tables: {device} at {point}: gm within {100 * worst['gm']:.2f} %, gds within {100 * worst['gds']:.2f} %")
    assert worst["gm"] <= 0.02
    assert worst["gds"] <= 0.02


def test_swapped_columns_are_caught(monkeypatch):
    # Swap gm and gds in a loaded table, which the derivative check must see
    data = table("tt_27", "sg13_hv_nmos")
    swapped = dict(data.quantities, gm=data.quantities["gds"], gds=data.quantities["gm"])
    monkeypatch.setattr(data, "quantities", swapped)
    monkeypatch.setattr(lookup, "find", lambda point, device, folder="build/lut": data)
    worst = derivative_errors("tt_27", "sg13_hv_nmos")
    print(f"tables: swapped gm and gds give errors {worst}")
    assert worst["gm"] > 0.5 and worst["gds"] > 0.5


def weak_inversion_limit(point, device, length=2.0):
    data = table(point, device)
    return data.gm_id_range(length, 1.55, 0.0)[1], data.temp


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_slope_by_hand(device):
    # Compare the greatest gm/ID with 1/(n UT) for n from 1.2 to 1.6
    limit, temp = weak_inversion_limit("tt_27", device)
    slope = 1 / (limit * THERMAL * (temp + 273.15))
    print(f"tables: {device} at tt_27: greatest gm/ID {limit:.2f} S/A, n = {slope:.3f}")
    assert 1.2 <= slope <= 1.6


@pytest.mark.parametrize("process", ["ss", "ff"])
@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_scales_with_temperature(process, device):
    # Compare the cold-to-hot ratio of the gm/ID limit with the ratio of UT
    cold, cold_temp = weak_inversion_limit(f"{process}_m40", device)
    hot, hot_temp = weak_inversion_limit(f"{process}_85", device)
    expected = (hot_temp + 273.15) / (cold_temp + 273.15)
    print(f"tables: {device} {process}: gm/ID limit {cold:.2f} cold, {hot:.2f} hot, ratio {cold / hot:.3f}, UT ratio {expected:.3f}")
    assert cold / hot == pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("device", DEVICES)
def test_gamma_against_model_white_noise(device):
    # Hold the .noise gamma against the model's own channel noise
    # The .noise figure also holds the gate and series resistances, which add up
    # to about half of the channel noise at short lengths in strong inversion.
    data = np.load(f"build/lut/tt_27/{device}.npz")
    ratio = data["gamma"] / data["gamma_model"]
    inverted = data["noise_gm"] / data["noise_id"] >= 5
    print(f"tables: {device} gamma over the model's: {ratio.min():.3f} to {ratio.max():.3f}, "
          f"{ratio[inverted].max():.3f} at most where gm/ID >= 5")
    assert np.all(ratio >= 0.85) and np.all(ratio <= 1.6)
    assert np.all(ratio[inverted] <= 1.25)
    assert np.all((data["gamma"] > 0.3) & (data["gamma"] < 2.0))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        tables.build_point("tt_27", tmp_path / "lut", kit="nokit")


def test_missing_model_section_names_the_log(tmp_path, monkeypatch):
    monkeypatch.setitem(tables.POINTS, "nokit_27", ("nokit", 27))
    with pytest.raises(spice.SpiceError, match=r"tables\.log"):
        tables.build_point("nokit_27", tmp_path / "lut")


def test_unknown_point_fails(tmp_path):
    with pytest.raises(tables.TableBuildError, match="unknown table point"):
        tables.build(["nokit_27"], tmp_path / "lut")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "dc0.raw"
    path.write_bytes(b"Title: garbled\nNo. Variables: x\n\x00\x01")
    with pytest.raises(tables.TableBuildError, match="dc0.raw"):
        sweep = tables.read_sweep(path, tables.axis(*tables.VGS), tables.axis(*tables.VDS))
        sweep(tables.DEVICES[0], 0, "gm")


@pytest.mark.parametrize("text, word", [
    ("", "cannot read|does not run"),
    ("1e3 1e-12\n1e4 2e-12\n", "does not run"),
    ("1e3 1e-12\n3e3 x\n", "cannot read"),
    ("1e3 0\n3.16e3 1e-12\n1e4 1e-12\n3.16e4 1e-12\n1e5 1e-12\n", "not positive"),
])
def test_garbled_noise_spectrum_fails(tmp_path, text, word):
    path = tmp_path / "noise_n_0_0.dat"
    path.write_text(text)
    with pytest.raises(tables.TableBuildError, match=word):
        tables.thermal_density(path)


def test_noise_fit_by_hand(tmp_path):
    # Fit a spectrum made of 1/f, white and f^2 parts and recover the white part
    frequency = 1e3 * 10 ** (np.arange(13) / 2)
    density = 4e-18 / frequency ** 1.1 + 2e-23 + 1e-41 * frequency ** 2
    path = tmp_path / "noise_n_0_0.dat"
    np.savetxt(path, np.column_stack([frequency, np.sqrt(density)]))
    low, white = tables.thermal_density(path)
    print(f"tables: white part {white:.4g} against 2e-23")
    assert white == pytest.approx(2e-23, rel=0.03)
    assert low == pytest.approx(density[0], rel=1e-6)


# Known weaknesses, kept as strict expected failures and listed in signoff/pending
TRIODE = pytest.mark.xfail(strict=True, reason="KNOWN WEAKNESS: 0.25 V vds step, gds 25 % off near the triode edge")
LENGTH = pytest.mark.xfail(strict=True, reason="KNOWN WEAKNESS: lengths between grid points, gds up to 10 % off")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("length, vgs, vds, vsb", [
    (0.6, 0.6865, 1.34, 0.37),
    (0.7, 0.77, 1.0, 0.52),
    pytest.param(0.6, 1.5, 0.4, 0.07, marks=TRIODE),
    pytest.param(1.5, 0.9, 2.0, 0.9, marks=LENGTH),
])
def test_lookup_between_grid_points(tmp_path, device, length, vgs, vds, vsb):
    # Hold a lookup off the grid in vgs, vds and vsb against its own .op
    point = table("tt_27", device).at(length, vgs, vds, vsb, width=80.0)
    simulated = tables.operating_point("tt_27", device, length, 80.0, vgs, vds, vsb, tmp_path / "op")
    errors = {name: point[name] / simulated[name] - 1 for name in ("ids", "gm", "gds")}
    print(f"tables: {device} at L = {length} um, vgs {vgs}, vds {vds}, vsb {vsb}: "
          + ", ".join(f"{name} {100 * error:+.2f} %" for name, error in errors.items()))
    assert all(abs(error) <= 0.02 for error in errors.values())
