# gm/ID table lookup tests

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from embsizer import lookup
from embsizer.lookup import TableError

SCRIPT = Path(__file__).resolve().parent / "cases" / "make_synthetic_table.py"
NMOS = "sg13_hv_nmos"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_synthetic_table", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


synthetic = load_generator()


def write_table(folder, content=None, point="tt_27", device=NMOS):
    return synthetic.write(Path(folder) / point / f"{device}.npz", content or synthetic.arrays(point, device))


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    path = write_table(tmp_path_factory.mktemp("lut"))
    print(f"lookup: synthetic table {path.name}")
    return lookup.load(path)


def named(path):
    return re.escape(str(path))


# Interpolate on and off the grid
def test_grid_points_return_stored_values(table):
    axes = table.axes
    for index in [(0, 0, 0, 0), (1, 2, 5, 20), (3, 1, 11, 59), (2, 0, 7, 8)]:
        length, vsb, vds, vgs = (axes[name][position] for name, position in zip(lookup.AXES, index))
        print(f"lookup: grid point L = {length:g}, vsb = {vsb:g}, vds = {vds:.3f}, vgs = {vgs:.3f}")
        result = table.at(length, vgs, vds, vsb)
        for name in lookup.QUANTITIES:
            assert result[name] == pytest.approx(table.quantities[name][index], rel=1e-12, abs=1e-30), name


# Known weaknesses on the coarse synthetic grid, kept as strict expected failures and
# listed in signoff/pending. Interpolation between vsb points 0.6 V apart is off by up
# to 7 % near gm/ID 24, and gm in strong inversion between L = 0.45 and 0.9 um by 1.1 %.
VSB_STEP = pytest.mark.xfail(strict=True, reason="KNOWN WEAKNESS: 0.6 V vsb step, 7 % near gm/ID 24")
LENGTH_STEP = pytest.mark.xfail(strict=True, reason="KNOWN WEAKNESS: gm 1.1 % off between L = 0.45 and 0.9 um")


@pytest.mark.parametrize("region, cell, length, vds, vsb", [
    ("weak", 6, 0.6, 1.34, 0.31),
    ("weak", 9, 3.0, 2.1, 0.9),
    pytest.param("strong", 25, 0.6, 2.5, 0.31, marks=LENGTH_STEP),
    ("strong", 45, 3.0, 3.0, 1.0),
    ("moderate", 13, 1.3, 1.0, 0.0),
    pytest.param("moderate", 12, 0.6, 1.34, 0.31, marks=VSB_STEP),
])
def test_between_grid_points_matches_model(table, region, cell, length, vds, vsb):
    # Take vgs in the middle of a cell, where a linear current would be off by far more than 1 %
    vgs = (synthetic.VGS[cell] + synthetic.VGS[cell + 1]) / 2
    result = table.at(length, vgs, vds, vsb)
    model = synthetic.model(length, vgs, vds, vsb)
    print(f"lookup: {region} inversion, vgs = {vgs:.3f} V, gm/ID = {result['gm_id']:.2f} S/A, "
          f"ids error {result['ids'] / model['ids'] - 1:+.2e}, gm error {result['gm'] / model['gm'] - 1:+.2e}")
    assert result["ids"] == pytest.approx(float(model["ids"]), rel=0.01)
    assert result["gm"] == pytest.approx(float(model["gm"]), rel=0.01)
    assert result["gm_id"] == pytest.approx(float(model["gm"] / model["ids"]), rel=0.01)


def test_vds_is_interpolated_in_value(table):
    axes, quantities = table.axes, table.quantities
    vds = axes["vds"][1] / 2
    result = table.at(axes["length"][1], axes["vgs"][30], vds, axes["vsb"][1])
    expected = (quantities["ids"][1, 1, 0, 30] + quantities["ids"][1, 1, 1, 30]) / 2
    print(f"lookup: ids at vds = {vds:.3f} V is {result['ids']:.4g} A, mean of its neighbours {expected:.4g} A")
    assert result["ids"] == pytest.approx(expected, rel=1e-12)


def test_log_falls_back_to_linear(tmp_path):
    content = synthetic.arrays()
    content["gm"][:, :, :, 0] = -1e-18
    table = lookup.load(write_table(tmp_path, content))
    vgs = synthetic.VGS[1] / 2
    result = table.at(synthetic.LENGTHS[1], vgs, synthetic.VDS[5], synthetic.VSB[0])
    gm = (-1e-18 + content["gm"][1, 0, 5, 1]) / 2
    ids = math.sqrt(content["ids"][1, 0, 5, 0] * content["ids"][1, 0, 5, 1])
    print(f"lookup: gm = {result['gm']:.4g} S (linear {gm:.4g}), ids = {result['ids']:.4g} A (log {ids:.4g})")
    assert result["gm"] == pytest.approx(gm, rel=1e-12)
    assert result["ids"] == pytest.approx(ids, rel=1e-12)


def test_width_scales_exactly(table):
    reference = table.at(0.6, 0.8, 1.34, 0.31)
    wide = table.at(0.6, 0.8, 1.34, 0.31, width=25.0)
    print(f"lookup: width 25 um against {table.width:g} um, ids {reference['ids']:.4g} -> {wide['ids']:.4g} A")
    assert wide["width"] == 25.0
    for name in lookup.SCALED:
        assert wide[name] == pytest.approx(reference[name] * 2.5, rel=1e-12), name
    for name in ("vth", "gm_id", "gm_gds", "ft"):
        assert wide[name] == pytest.approx(reference[name], rel=1e-12), name


@pytest.mark.parametrize("width", [0.0, -10.0, math.nan, "wide"])
def test_bad_width_fails(table, width):
    print(f"lookup: width {width!r}")
    with pytest.raises(TableError, match="width must be a positive number"):
        table.at(0.6, 0.8, 1.34, 0.31, width=width)


# Step just outside the grid
@pytest.mark.parametrize("axis, value", [
    ("length", 0.45 * (1 - 1e-3)), ("length", 5.0 * (1 + 1e-3)),
    ("vsb", -1e-3), ("vsb", 1.2 + 1e-3),
    ("vds", -1e-3), ("vds", 3.3 + 1e-3),
    ("vgs", -1e-3), ("vgs", 3.3 + 1e-3),
])
def test_just_outside_each_axis_fails(table, axis, value):
    point = dict(L=0.6, vgs=0.8, vds=1.34, vsb=0.31)
    point["L" if axis == "length" else axis] = value
    print(f"lookup: {axis} = {value:g} is outside")
    with pytest.raises(TableError, match=rf"{axis} = {value:g} .*outside the table's grid, -?[0-9.]+ to [0-9.]+"):
        table.at(**point)


@pytest.mark.parametrize("axis, inside, outside, end", [
    ("length", 5.0 * (1 + 5e-10), 5.0 * (1 + 2e-9), 5.0),
    ("vsb", -5e-10, -2e-9, 0.0),
])
def test_rounding_slack_at_grid_end(table, axis, inside, outside, end):
    point = dict(L=0.6, vgs=0.8, vds=1.34, vsb=0.31)
    key = "L" if axis == "length" else axis
    print(f"lookup: {axis} = {inside!r} is taken as {end}, {outside!r} is outside")
    assert table.at(**dict(point, **{key: inside}))["ids"] == table.at(**dict(point, **{key: end}))["ids"]
    with pytest.raises(TableError, match=f"{axis} = .* is outside"):
        table.at(**dict(point, **{key: outside}))


@pytest.mark.parametrize("value", [math.nan, math.inf, "fast", None])
def test_not_a_number_fails(table, value):
    print(f"lookup: vgs = {value!r}")
    with pytest.raises(TableError, match="vgs must be a"):
        table.at(0.6, value, 1.34, 0.31)


# Size by gm/ID
@pytest.mark.parametrize("gm_id, current, length, vds, vsb", [
    (24.5, 25e-6, 0.6, 1.34, 0.31),
    (15.0, 10e-6, 1.3, 1.0, 0.0),
    (8.0, 100e-6, 3.0, 2.0, 0.9),
    (3.0, 1e-3, 0.45, 3.3, 1.2),
])
def test_size_meets_target(table, gm_id, current, length, vds, vsb):
    result = table.size(gm_id, current, length, vds, vsb)
    check = table.at(length, result["vgs"], vds, vsb, width=result["width"])
    print(f"lookup: gm/ID {gm_id} at {current * 1e6:g} uA gives W = {result['width']:.4g} um, "
          f"vgs = {result['vgs']:.4f} V, gamma = {result['gamma']:.3f}")
    assert check["gm_id"] == pytest.approx(gm_id, rel=0.005)
    assert check["ids"] == pytest.approx(current, rel=0.005)
    assert result["id"] == pytest.approx(current, rel=1e-9)
    assert (result["gm_id"], result["current"], result["length"], result["vds"], result["vsb"]) == \
        (gm_id, current, length, vds, vsb)
    for name in ("gm", "gds", "gm_gds", "ft", "cgg"):
        assert result[name] == pytest.approx(check[name], rel=1e-9), name
    assert 0.5 < result["gamma"] < 1.0


@pytest.mark.parametrize("gm_id, current, length, vds, vsb", [
    (27.0, 25e-6, 0.6, 1.34, 0.0),
    (15.0, 10e-6, 1.3, 1.0, 0.0),
    (3.0, 1e-3, 0.45, 3.3, 1.2),
    pytest.param(24.5, 25e-6, 0.6, 1.34, 0.31, marks=VSB_STEP),
])
def test_size_matches_model(table, gm_id, current, length, vds, vsb):
    result = table.size(gm_id, current, length, vds, vsb)
    model = synthetic.model(length, result["vgs"], vds, vsb, width=result["width"])
    print(f"lookup: model at vgs = {result['vgs']:.4f} V and W = {result['width']:.4g} um gives "
          f"gm/ID {float(model['gm'] / model['ids']):.3f} S/A and {float(model['ids']) * 1e6:.3f} uA")
    assert float(model["gm"] / model["ids"]) == pytest.approx(gm_id, rel=0.01)
    assert float(model["ids"]) == pytest.approx(current, rel=0.02)


def test_size_just_past_each_end_of_range(table):
    low, high = table.gm_id_range(0.45, 1.65, 0.0)
    print(f"lookup: reachable gm/ID {low:.4f} to {high:.4f} S/A")
    reachable = re.escape(f"reachable range is {low:.4g} to {high:.4g}")
    with pytest.raises(TableError, match=r"above the weak-inversion limit.*" + reachable):
        table.size(high * 1.001, 25e-6, 0.45, 1.65, 0.0)
    with pytest.raises(TableError, match=r"below the least gm/ID.*" + reachable):
        table.size(low * 0.999, 25e-6, 0.45, 1.65, 0.0)

    # Stay just inside both ends
    for target in (high * 0.9999, low * 1.001):
        result = table.size(target, 25e-6, 0.45, 1.65, 0.0)
        check = table.at(0.45, result["vgs"], 1.65, 0.0)
        print(f"lookup: gm/ID {target:.4f} at vgs = {result['vgs']:.4f} V")
        assert check["gm_id"] == pytest.approx(target, rel=0.005)


def test_size_near_weak_inversion_limit_has_gamma(table):
    # Take gamma at the weak-inversion end even where the noise grid's own maximum lies lower
    low, high = table.gm_id_range(5.0, 1.65, 0.0)
    target = high * 0.99995
    print(f"lookup: gm/ID {target:.4f} S/A at L = 5 um, curve maximum {high:.4f} S/A")
    result = table.size(target, 25e-6, 5.0, 1.65, 0.0)
    assert result["gamma"] == pytest.approx(table.gamma(5.0, table.noise_limit(5.0)), rel=0.02)


def test_gamma_at_other_body_bias_uses_inversion_level(table):
    # Compare gamma at a vsb whose gm/ID limit lies above the noise grid's
    low, high = table.gm_id_range(0.6, 1.34, 0.6)
    print(f"lookup: gm/ID limit {high:.3f} S/A at vsb = 0.6 V")
    assert table.gamma(0.6, high * 0.999, vds=1.34, vsb=0.6) == pytest.approx(
        table.gamma(0.6, table.noise_limit(0.6) * 0.999), rel=1e-6)
    with pytest.raises(TableError, match="above the weak-inversion limit"):
        table.gamma(0.6, high * 1.01, vds=1.34, vsb=0.6)
    with pytest.raises(TableError, match="both vds and vsb"):
        table.gamma(0.6, high * 0.9, vds=1.34)


@pytest.mark.parametrize("gm_id, current", [(0.0, 25e-6), (-5.0, 25e-6), (20.0, 0.0), (20.0, math.nan)])
def test_size_bad_request_fails(table, gm_id, current):
    print(f"lookup: size with gm/ID {gm_id} and current {current}")
    with pytest.raises(TableError, match="must be a positive number"):
        table.size(gm_id, current, 0.6, 1.34, 0.31)


def test_size_outside_grid_fails(table):
    print("lookup: size at L = 6 um")
    with pytest.raises(TableError, match="length = 6 um is outside"):
        table.size(20.0, 25e-6, 6.0, 1.34, 0.31)


# Pick the greatest and least values
@pytest.mark.parametrize("values, index", [
    ([5.0, 4.0, 3.0], 0),
    ([3.0, 4.0, 5.0], 2),
    ([1.0, 5.0, 2.0], 1),
    ([math.nan, 2.0, 7.0, 1.0], 2),
])
def test_falling_branch_starts_at_greatest(values, index):
    print(f"lookup: falling branch of {values} starts at {index}")
    assert lookup.falling_branch(values) == index


@pytest.mark.parametrize("values", [[], [math.nan, math.nan]])
def test_falling_branch_without_values_fails(values):
    print(f"lookup: falling branch of {values}")
    with pytest.raises(TableError, match="no usable value"):
        lookup.falling_branch(values)


@pytest.mark.parametrize("curve, expected", [
    ([1.0, 5.0, 4.0, 3.0], (3.0, 5.0)),     # least last
    ([1.0, 5.0, 3.0, 4.0], (3.0, 5.0)),     # least inside the branch
    ([5.0, 4.0, 3.0], (3.0, 5.0)),          # greatest first
    ([3.0, 4.0, 5.0], (5.0, 5.0)),          # greatest last
])
def test_range_picks_least_and_greatest(table, monkeypatch, curve, expected):
    vgs = np.linspace(0.5, 1.0, len(curve))
    monkeypatch.setattr(table, "gm_id_curve", lambda L, vds, vsb: (vgs, np.array(curve)))
    print(f"lookup: range of {curve} is {expected}")
    assert table.gm_id_range(0.6, 1.34, 0.31) == expected


def test_range_with_undefined_branch_fails(table, monkeypatch):
    vgs = np.linspace(0.5, 1.0, 4)
    monkeypatch.setattr(table, "gm_id_curve", lambda L, vds, vsb: (vgs, np.array([1.0, 5.0, math.nan, 3.0])))
    print("lookup: gm/ID curve with a gap after its maximum")
    with pytest.raises(TableError, match="undefined on part of its falling branch"):
        table.gm_id_range(0.6, 1.34, 0.31)


def test_range_without_values_names_file(table, monkeypatch):
    vgs = np.linspace(0.5, 1.0, 3)
    monkeypatch.setattr(table, "gm_id_curve", lambda L, vds, vsb: (vgs, np.full(3, math.nan)))
    print("lookup: gm/ID curve without a value")
    with pytest.raises(TableError, match=named(table.path) + r".*no usable value at L = 0.6 um"):
        table.size(20.0, 25e-6, 0.6, 1.34, 0.31)


# Look up gamma
def test_gamma_at_noise_grid_point(table):
    row, column = 1, 10
    gm_id = table.noise["noise_gm"][row, column] / table.noise["noise_id"][row, column]
    result = table.gamma(synthetic.LENGTHS[row], gm_id)
    print(f"lookup: gamma {result:.4f} at gm/ID {gm_id:.3f} S/A")
    assert result == pytest.approx(table.noise["gamma"][row, column], rel=1e-9)


@pytest.mark.parametrize("length, vgs", [(0.6, 0.55), (1.3, 0.9), (3.0, 2.2)])
def test_gamma_between_points_matches_model(table, length, vgs):
    noise = synthetic.noise_model(length, vgs)
    gm_id = float(noise["noise_gm"] / noise["noise_id"])
    result = table.gamma(length, gm_id)
    print(f"lookup: gamma {result:.4f} against {float(noise['gamma']):.4f} at gm/ID {gm_id:.3f} S/A")
    assert result == pytest.approx(float(noise["gamma"]), rel=0.01)


def test_gamma_skips_row_of_zero_weight(table):
    # Row 0 reaches 29.725 S/A and row 1 only 29.718 S/A
    print("lookup: gamma at gm/ID 29.72 S/A on and off the first noise length")
    assert 0.6 < table.gamma(0.45, 29.72) < 0.7
    with pytest.raises(TableError, match="outside the noise grid at L = 0.9 um"):
        table.gamma(0.6, 29.72)


@pytest.mark.parametrize("length, gm_id, message", [
    (0.6, 29.8, "outside the noise grid"),
    (0.6, 0.5, "outside the noise grid"),
    (0.45 * (1 - 1e-3), 10.0, "length = 0.44955 um is outside"),
    (5.0 * (1 + 1e-3), 10.0, "length = 5.005 um is outside"),
    (0.6, 0.0, "must be a positive number"),
])
def test_gamma_outside_fails(table, length, gm_id, message):
    print(f"lookup: gamma at L = {length:g} um, gm/ID = {gm_id:g} S/A")
    with pytest.raises(TableError, match=message):
        table.gamma(length, gm_id)


def test_gamma_on_garbled_noise_grid_fails(tmp_path):
    content = synthetic.arrays()
    content["noise_gm"][2, 20] *= 3
    table = lookup.load(write_table(tmp_path, content))
    print("lookup: noise gm/ID with a bump at L = 2 um")
    with pytest.raises(TableError, match="does not fall steadily with vgs at L = 2 um"):
        table.gamma(2.0, 10.0)

    content["noise_id"][2, 0] = 0.0
    path = write_table(tmp_path, content)
    print("lookup: noise_id of 0 A at L = 2 um")
    with pytest.raises(TableError, match=named(path) + ": noise_id holds 1 values that are not positive"):
        lookup.load(path)


# Reject broken table files
def test_missing_file_fails(tmp_path):
    path = tmp_path / "tt_27" / f"{NMOS}.npz"
    print(f"lookup: loading missing {path.name}")
    with pytest.raises(TableError, match=named(path) + " does not exist"):
        lookup.load(path)


def test_truncated_file_fails(tmp_path):
    path = write_table(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    print(f"lookup: first {len(data) // 2} of {len(data)} bytes")
    with pytest.raises(TableError, match=named(path) + " cannot be read"):
        lookup.load(path)


@pytest.mark.parametrize("data", [b"", b"not a table\n" * 40, bytes(range(256)) * 4])
def test_garbage_file_fails(tmp_path, data):
    path = tmp_path / f"{NMOS}.npz"
    path.write_bytes(data)
    print(f"lookup: garbage of {len(data)} bytes")
    with pytest.raises(TableError, match=named(path)):
        lookup.load(path)


def test_plain_array_file_fails(tmp_path):
    path = tmp_path / f"{NMOS}.npz"
    with open(path, "wb") as stream:
        np.save(stream, np.arange(4.0))
    print("lookup: a single .npy array under an .npz name")
    with pytest.raises(TableError, match=named(path) + " is not an npz archive"):
        lookup.load(path)


def test_pickled_array_fails(tmp_path):
    content = synthetic.arrays()
    content["device"] = np.array([NMOS, {"kind": "object"}], dtype=object)
    path = write_table(tmp_path, content)
    print("lookup: object array in the table")
    with pytest.raises(TableError, match=named(path) + " cannot be read"):
        lookup.load(path)


@pytest.mark.parametrize("key", ["gm", "vgs", "kit_version", "width", "noise_vds", "gamma", "noise_length"])
def test_missing_key_fails(tmp_path, key):
    content = synthetic.arrays()
    del content[key]
    path = write_table(tmp_path, content)
    print(f"lookup: table without {key}")
    with pytest.raises(TableError, match=named(path) + f" has no key '{key}'"):
        lookup.load(path)


@pytest.mark.parametrize("key, shape", [("gm", (4, 3, 12, 59)), ("cdd", (3, 4, 12, 60)), ("sid_1k", (4, 33))])
def test_wrong_shape_fails(tmp_path, key, shape):
    content = synthetic.arrays()
    content[key] = np.ones(shape)
    path = write_table(tmp_path, content)
    print(f"lookup: {key} with shape {shape}")
    with pytest.raises(TableError, match=named(path) + f": {key} has shape"):
        lookup.load(path)


@pytest.mark.parametrize("key, change", [
    ("length", lambda axis: axis[[1, 0, 2, 3]]),
    ("vds", lambda axis: np.append(axis[:-1], axis[-2])),
    ("vgs", lambda axis: axis[::-1]),
    ("noise_vgs", lambda axis: np.append(axis[:-1], axis[-3])),
])
def test_axis_not_ascending_fails(tmp_path, key, change):
    content = synthetic.arrays()
    content[key] = change(content[key])
    path = write_table(tmp_path, content)
    print(f"lookup: axis {key} out of order")
    with pytest.raises(TableError, match=named(path) + f": axis {key} is not strictly ascending"):
        lookup.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("ids", math.nan, "ids holds 1 values that are not finite"),
    ("ids", -1e-12, "ids holds 1 values that are not positive"),
    ("cgg", 0.0, "cgg holds 1 values that are not positive"),
    ("width", 0.0, "width must be positive"),
    ("temp", math.nan, "temp must be a single finite number"),
    ("point", 27, "point must be a single string"),
])
def test_garbled_value_fails(tmp_path, key, value, message):
    content = synthetic.arrays()
    if content[key].ndim:
        content[key][0, 0, 0, 0] = value
    else:
        content[key] = np.array(value)
    path = write_table(tmp_path, content)
    print(f"lookup: {key} set to {value!r}")
    with pytest.raises(TableError, match=named(path) + f": {message}"):
        lookup.load(path)


def test_non_positive_length_fails(tmp_path):
    content = synthetic.arrays()
    content["noise_length"] = np.array([0.0, 0.9, 2.0, 5.0])
    path = write_table(tmp_path, content)
    print("lookup: noise length axis from 0 um")
    with pytest.raises(TableError, match=named(path) + ": axis noise_length must be positive"):
        lookup.load(path)


# Find tables by point
def test_find_loads_table(tmp_path):
    write_table(tmp_path)
    table = lookup.find("tt_27", NMOS, tmp_path)
    print(f"lookup: found {table}")
    assert (table.point, table.device, table.width, table.temp) == ("tt_27", NMOS, 10.0, 27.0)


def test_find_unknown_point_fails(tmp_path):
    write_table(tmp_path)
    print("lookup: find nokit_27")
    with pytest.raises(TableError, match=r"no table for sg13_hv_nmos at nokit_27 .*run `embsizer tables`.*tt_27"):
        lookup.find("nokit_27", NMOS, tmp_path)


def test_find_mislabelled_table_fails(tmp_path):
    path = synthetic.write(tmp_path / "ss_85" / f"{NMOS}.npz", synthetic.arrays("tt_27"))
    print("lookup: tt_27 table filed under ss_85")
    with pytest.raises(TableError, match=named(path) + " holds sg13_hv_nmos at tt_27"):
        lookup.find("ss_85", NMOS, tmp_path)


# Run the command line
def test_main_prints_size(tmp_path, capsys):
    write_table(tmp_path)
    status = lookup.main(["tt_27", NMOS, "--gm-id", "24.5", "--id", "25e-6", "--length", "0.6",
                          "--vds", "1.34", "--vsb", "0.31", "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    rows = dict(line.split(None, 1) for line in output.splitlines()[2:])
    assert rows["gm/ID"].split() == ["24.5", "S/A"]
    assert rows["ID"].split() == ["25", "uA"]
    assert rows["W"].split()[1] == "um"
    assert rows["fT"].split()[1] == "GHz"
    assert set(rows) >= {"L", "VDS", "VSB", "VGS", "gm", "gds", "gm/gds", "Cgg", "gamma"}


@pytest.mark.parametrize("point, gm_id, message", [
    ("nokit_27", "20", "no table for sg13_hv_nmos at nokit_27"),
    ("tt_27", "35", "above the weak-inversion limit"),
])
def test_main_fails_with_error(tmp_path, capsys, point, gm_id, message):
    write_table(tmp_path)
    status = lookup.main([point, NMOS, "--gm-id", gm_id, "--id", "25e-6", "--length", "0.6",
                          "--vds", "1.34", "--vsb", "0.31", "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error.startswith("embsizer lookup: error:") and message in error


def test_bias_skips_overflowing_far_subthreshold_samples():
    # The log-current blend at ss_m40 overflows far below threshold at vsb 1.5 V
    table = lookup.find("ss_m40", "sg13_hv_nmos")
    point = table.bias(1.9e-6, 2.0, 1.0, 0.8178, 1.5)
    print(f"lookup: 1.9 uA in 2 um at ss_m40, vsb 1.5 V, needs vgs {point['vgs']:.4f} V")
    assert 0.5 < point["vgs"] < 1.5
    assert point["ids"] == pytest.approx(1.9e-6, rel=1e-6)
