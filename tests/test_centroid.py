# Common-centroid check tests

import pytest

from embsizer.checks import centroid
from match_layout import build, draw_inpair, garbled

GOOD = ("DABBAD", "DBAABD")


def run(path, cell="inpair"):
    return centroid.check(path, cell, ("g1", "g2"), "vss")


def test_good_pattern_passes(tmp_path, capsys):
    print("centroid: good pattern", GOOD)
    path = build(tmp_path / "good.gds", rows=GOOD)
    assert run(path) == []
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2", "--dummy", "vss"]) == 0
    assert "centroid: PASS" in capsys.readouterr().out


def test_swapped_units_fail(tmp_path, capsys):
    print("centroid: two units swapped")
    path = build(tmp_path / "swapped.gds", rows=("DBABAD", "DBAABD"))
    failures = run(path)
    assert len(failures) == 1 and "centroids differ" in failures[0]
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2"]) == 1
    assert "centroid: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("rows", [
    ("DBABAD", "DBAABD"),
    ("DABABD", "DABBAD"),
    ("DAAAAD", "DBBBBD"),
    ("DBBBBD", "DAAAAD"),
])
def test_unequal_centroids_in_both_orders(tmp_path, rows):
    print("centroid: unequal centroids", rows)
    failures = run(build(tmp_path / "unequal.gds", rows=rows))
    assert len(failures) == 1 and failures[0].startswith("centroid: FAIL centroids differ")


# Moving one unit (4 of 16 fingers) moves its device's centroid by a quarter of the shift
@pytest.mark.parametrize("column, shift, passes", [
    (1, (0.020, 0.0), True),
    (1, (0.024, 0.0), False),
    (2, (0.024, 0.0), False),
    (2, (0.0, -0.020), True),
    (1, (0.0, -0.024), False),
    (2, (0.0, -0.024), False),
])
def test_centroid_limit_is_one_grid_step(tmp_path, column, shift, passes):
    print(f"centroid: unit in column {column} moved by {shift}")
    path = build(tmp_path / "shifted.gds", rows=GOOD, offsets={(0, column): shift})
    failures = run(path)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "centroids differ" in failures[0]


@pytest.mark.parametrize("rows, ends", [
    (("ADBBAD", "DABBDA"), ["row 1 (y 5.000) leftmost", "row 2 (y 17.000) rightmost"]),
    (("DABBDA", "ADBBAD"), ["row 1 (y 5.000) rightmost", "row 2 (y 17.000) leftmost"]),
])
def test_row_ending_in_active_unit_fails(tmp_path, rows, ends):
    print("centroid: row ends", rows)
    failures = run(build(tmp_path / "ends.gds", rows=rows))
    assert len(failures) == 2
    for failure, end in zip(failures, ends):
        assert failure.startswith(f"centroid: FAIL {end} finger is on g")


def test_foreign_gate_net_fails(tmp_path):
    print("centroid: a unit on g3")
    failures = run(build(tmp_path / "foreign.gds", rows=("DABBAD", "DBACBD")))
    assert any("4 gate fingers on net g3" in failure for failure in failures)


def test_net_without_fingers_fails(tmp_path):
    print("centroid: no g2 units")
    failures = run(build(tmp_path / "lonely.gds", rows=("DAAAAD",)))
    assert failures == ["centroid: FAIL no gate fingers on net g2 in inpair"]


def test_same_net_twice_fails(tmp_path):
    print("centroid: g1 given twice")
    path = build(tmp_path / "good.gds", rows=GOOD)
    assert centroid.check(path, "inpair", ("g1", "g1"), "vss")


def test_missing_gds_fails(tmp_path):
    print("centroid: missing GDS")
    path = tmp_path / "absent.gds"
    failures = run(path)
    assert len(failures) == 1 and failures[0].startswith("centroid: FAIL") and "does not exist" in failures[0]
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2"]) == 2


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, kind):
    print("centroid: garbled GDS,", kind)
    path = garbled(tmp_path, kind)
    failures = run(path)
    assert len(failures) == 1 and "cannot be read" in failures[0]
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2"]) == 2


def test_missing_cell_fails(tmp_path):
    print("centroid: GDS without the cell")
    path = build(tmp_path / "other.gds", top_name="outpair")
    assert run(path) == [f"centroid: FAIL {path} has no cell inpair"]
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2"]) == 2


def test_bad_arguments_fail(tmp_path):
    print("centroid: one net given")
    assert centroid.main([str(tmp_path / "any.gds"), "--cell", "inpair", "--nets", "g1"]) == 2


def test_drawn_inpair(tmp_path):
    print("centroid: drawn inpair cell")
    path = draw_inpair(tmp_path)
    assert centroid.main([str(path), "--cell", "inpair", "--nets", "g1", "g2", "--dummy", "vss"]) == 0
