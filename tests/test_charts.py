# gm/ID design chart tests

import copy
import shutil
import struct
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from embsizer import charts, lookup
from embsizer.charts import ChartError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "lut"
POINT = "tt_27"
SIGNATURE = b"\x89PNG\r\n\x1a\n"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def tables():
    # The real tables must exist: a missing one fails here, it is never skipped
    result = {device: lookup.find(POINT, device, FOLDER) for device in charts.DEVICES}
    print(f"charts: loaded {', '.join(str(table.path.name) for table in result.values())} at {POINT}")
    return result


def fake(vsb, vds):
    return SimpleNamespace(axes={"vsb": np.array(vsb, dtype=float), "vds": np.array(vds, dtype=float)},
                           path=Path("nokit.npz"))


def garble(table, name, change):
    """Return a copy of a table with one quantity changed on the charted slice."""
    zero, nearest = charts.bias(table)
    broken = copy.copy(table)
    broken.quantities = dict(table.quantities)
    broken.quantities[name] = table.quantities[name].copy()
    change(broken.quantities[name][:, zero, nearest])
    return broken


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == SIGNATURE, f"{path.name} has no PNG signature"
    return struct.unpack(">II", data[16:24])


# Write the six charts from the real tables
def test_real_point_writes_six_charts(tables, tmp_path, capsys):
    output = tmp_path / "charts"
    assert charts.main(["--point", POINT, "--folder", str(FOLDER), "--output", str(output)]) == 0
    print(capsys.readouterr().out)

    expected = sorted(f"{device}_{chart['name']}.png" for device in charts.DEVICES for chart in charts.CHARTS)
    assert sorted(path.name for path in output.iterdir()) == expected
    for name in expected:
        path = output / name
        size = path.stat().st_size
        print(f"charts: {name} holds {size} bytes, {png_size(path)} px")
        assert 0 < size < 100_000
        assert png_size(path) == (640, 480)


# Refuse a missing or damaged table
def test_missing_folder_fails(tmp_path, capsys):
    folder = tmp_path / "none"
    output = tmp_path / "charts"
    assert charts.main(["--folder", str(folder), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    print(f"charts: {error.strip()}")
    assert str(folder / POINT / "sg13_hv_nmos.npz") in error
    assert not output.exists()


@pytest.mark.parametrize("damage", ["garbage", "truncated"])
def test_garbled_table_fails(tmp_path, capsys, damage):
    source = FOLDER / POINT / "sg13_hv_nmos.npz"
    path = tmp_path / "lut" / POINT / "sg13_hv_nmos.npz"
    path.parent.mkdir(parents=True)
    path.write_bytes(b"nokit table\n" * 40 if damage == "garbage" else source.read_bytes()[:4096])
    shutil.copy(FOLDER / POINT / "sg13_hv_pmos.npz", path.parent)

    output = tmp_path / "charts"
    assert charts.main(["--folder", str(tmp_path / "lut"), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    print(f"charts: {damage}: {error.strip()}")
    assert str(path) in error
    assert not output.exists()


def test_bad_second_table_leaves_no_charts(tmp_path, capsys):
    folder = tmp_path / "lut" / POINT
    folder.mkdir(parents=True)
    shutil.copy(FOLDER / POINT / "sg13_hv_nmos.npz", folder)
    with np.load(FOLDER / POINT / "sg13_hv_pmos.npz") as archive:
        arrays = {key: archive[key] for key in archive.files}
    arrays["kit_version"] = np.array("nokit")
    np.savez(folder / "sg13_hv_pmos.npz", **arrays)

    output = tmp_path / "charts"
    assert charts.main(["--folder", str(tmp_path / "lut"), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    print(f"charts: {error.strip()}")
    assert "sg13_hv_pmos.npz" in error and "model-file hash" in error
    assert not output.exists()


# Check the plotted data by hand
@pytest.mark.parametrize("device", charts.DEVICES)
def test_weak_inversion_gm_id_near_limit(tables, device):
    table = tables[device]
    curve = next(curve for curve in charts.curves(table)["curves"] if curve["length"] == 2.0)
    thermal = BOLTZMANN * (table.temp + 273.15) / CHARGE
    peak = int(np.argmax(curve["gm_id"]))
    slope = 1 / (curve["gm_id"][peak] * thermal)
    print(f"charts: {device} L = 2 um, greatest gm/ID {curve['gm_id'][peak]:.2f} S/A "
          f"at ID/W {curve['id_w'][peak]:.3g} A/um, n = {slope:.3f}")
    assert curve["id_w"][peak] < 1e-8
    assert 1.2 <= slope <= 1.6


@pytest.mark.parametrize("device", charts.DEVICES)
def test_ends_of_each_curve(tables, device):
    for curve in charts.curves(tables[device])["curves"]:
        weak, strong = int(np.argmax(curve["gm_id"])), int(np.argmin(curve["gm_id"]))
        print(f"charts: {device} L = {curve['length']:g} um, fT {curve['ft'][weak]:.3g} GHz at gm/ID "
              f"{curve['gm_id'][weak]:.1f}, {curve['ft'][strong]:.3g} GHz at {curve['gm_id'][strong]:.2f}")
        assert curve["ft"][strong] > 100 * curve["ft"][weak]
        assert curve["id_w"][strong] > 1e3 * curve["id_w"][weak]
        assert np.all(np.diff(curve["id_w"]) > 0)


@pytest.mark.parametrize("chart", charts.CHARTS, ids=[chart["name"] for chart in charts.CHARTS])
def test_drawn_lines_are_the_data(tables, chart):
    table = tables["sg13_hv_nmos"]
    data = charts.curves(table)
    figure = charts.draw(table, data, chart)
    axes = figure.axes[0]
    print(f"charts: {chart['name']} draws {len(axes.lines)} lines, x {axes.get_xscale()}, y {axes.get_yscale()}")

    assert len(axes.lines) == len(table.axes["length"])
    for line, curve in zip(axes.lines, data["curves"]):
        assert line.get_label() == f"{curve['length']:g} um"
        np.testing.assert_array_equal(line.get_xdata(), curve[chart["x"]])
        np.testing.assert_array_equal(line.get_ydata(), curve[chart["y"]])
    assert axes.get_xscale() == ("log" if chart["xlog"] else "linear")
    assert axes.get_yscale() == ("log" if chart["ylog"] else "linear")
    assert "(" in axes.get_xlabel() and axes.get_ylabel()
    assert len(axes.get_legend().get_texts()) == len(table.axes["length"])

    # Name the point, the bias and the run, and no machine path
    simulator, kit = charts.provenance(table)
    words = axes.get_title() + " ".join(text.get_text() for text in figure.texts)
    for word in (POINT, "vds = 1.55 V", "vsb = 0 V", "27 °C", "embsizer charts", "embsizer tables", simulator, kit):
        assert word in words, word
    assert str(FOLDER) not in words and "/" not in kit


# Pick the bias
@pytest.mark.parametrize("vds, index", [
    ([0.05, 1.55, 1.8, 3.3], 1),
    ([0.05, 1.5, 1.7, 3.3], 2),
    ([1.36, 2.5], 0),
    ([0.05, 1.94], 1),
])
def test_nearest_vds(vds, index):
    print(f"charts: vds axis {vds} picks {vds[index]}")
    assert charts.bias(fake([0.0, 0.5], vds)) == (0, index)


@pytest.mark.parametrize("vds", [[0.05, 1.34, 2.5], [0.05, 1.96]])
def test_vds_too_far_fails(vds):
    with pytest.raises(ChartError, match=r"nokit\.npz.*no point within 0\.3 V of 1\.65 V"):
        charts.bias(fake([0.0], vds))


@pytest.mark.parametrize("vsb, fails", [([0.0, 0.5], False), ([1e-9, 0.5], False), ([2e-9, 0.5], True),
                                        ([-2e-9, 0.5], True), ([0.3, 0.6], True)])
def test_vsb_must_hold_zero(vsb, fails):
    print(f"charts: vsb axis {vsb}")
    if fails:
        with pytest.raises(ChartError, match=r"nokit\.npz.*no point at 0 V"):
            charts.bias(fake(vsb, [1.55]))
    else:
        assert charts.bias(fake(vsb, [1.55]))[0] == 0


# Refuse values the charts cannot draw
@pytest.mark.parametrize("name", ["gm", "gds", "cgg"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_non_positive_value_fails(tables, name, value):
    def change(block):
        block[3, 40] = value

    broken = garble(tables["sg13_hv_nmos"], name, change)
    with pytest.raises(ChartError, match=rf"sg13_hv_nmos\.npz: {name} is not positive at 1 .*L = 0\.7 um"):
        charts.curves(broken)


def test_points_without_current_are_left_out(tables):
    table = tables["sg13_hv_nmos"]

    def change(block):
        block[2, :5] = 0.0

    curve = charts.curves(garble(table, "ids", change))["curves"][2]
    print(f"charts: {len(curve['vgs'])} of {len(table.axes['vgs'])} vgs points kept")
    assert len(curve["vgs"]) == len(table.axes["vgs"]) - 5
    assert curve["vgs"][0] == table.axes["vgs"][5]


@pytest.mark.parametrize("kept, fails", [(2, False), (1, True)])
def test_too_few_points_with_current(tables, kept, fails):
    def change(block):
        block[0, kept:] = 0.0

    broken = garble(tables["sg13_hv_nmos"], "ids", change)
    if fails:
        with pytest.raises(ChartError, match=r"fewer than two vgs points carry current at L = 0\.45 um"):
            charts.curves(broken)
    else:
        assert len(charts.curves(broken)["curves"][0]["vgs"]) == kept


# Shorten the run's versions
def test_provenance_is_short():
    table = SimpleNamespace(path=Path("nokit.npz"), ngspice_version="ngspice-45 : Circuit level simulation program",
                            kit_version="nokit first.lib sha256:0123456789abcdef, second.lib sha256:fedcba9876543210")
    assert charts.provenance(table) == ("ngspice-45", "nokit first.lib sha256:0123456789abcdef")


@pytest.mark.parametrize("field, value, message", [
    ("ngspice_version", "ngspice, version unknown", "names no ngspice release"),
    ("ngspice_version", "", "names no ngspice release"),
    ("kit_version", "nokit", "holds no model-file hash"),
    ("kit_version", "nokit first.lib sha256:0123456", "holds no model-file hash"),
])
def test_garbled_provenance_fails(field, value, message):
    table = SimpleNamespace(path=Path("nokit.npz"), ngspice_version="ngspice-45",
                            kit_version="nokit first.lib sha256:01234567")
    setattr(table, field, value)
    with pytest.raises(ChartError, match=rf"nokit\.npz: {field} .*{message}"):
        charts.provenance(table)
