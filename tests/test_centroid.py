# Common-centroid check tests

import pytest

from embsizer.checks import centroid
from embsizer.topology import ratio_rows
from match_layout import RATIO, build, draw_inpair, draw_varsource, garbled, varsource_rows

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


# Ratio groups with the letters of topology.varsource, A for M13, B for M14 and C for M15
RATIO_ROWS = ("DACBAAD", "DAABCAD")
DEVICES = [("M13", "iref", "tail"), ("M14", "iref", "iref"), ("M15", "?", "iref")]
DRAWN = ["--device", "M13", "iref", "tail", "--device", "M14", "iref", "iref", "--device", "M15", "g15", "iref"]
ARGUMENTS = ["--device", "M13", "iref", "tail", "--device", "M14", "iref", "iref", "--device", "M15", "?", "iref"]


def ratio(path, rows=RATIO_ROWS, **options):
    options.setdefault("nets", RATIO)
    return build(path, rows=rows, top_name="varsource", group="varsource_match_mirror", **options)


def run_group(path, devices=DEVICES, cell="varsource"):
    return centroid.check_group(path, cell, devices, "vss")


def failing_devices(failures):
    return [line.split()[2] for line in failures if " centroid at " in line]


def test_ratio_rows_are_the_topology_order():
    print("centroid: ratio rows from topology.ratio_rows")
    assert tuple(ratio_rows({"B": 2, "C": 2, "A": 6}, 1)) == RATIO_ROWS


def test_good_ratio_group_passes(tmp_path, capsys):
    print("centroid: good ratio group", RATIO_ROWS)
    path = ratio(tmp_path / "good.gds")
    assert run_group(path) == []
    assert centroid.main([str(path), "--cell", "varsource", *ARGUMENTS, "--dummy", "vss"]) == 0
    out = capsys.readouterr().out
    assert "centroid: PASS M13 24 fingers at (" in out
    assert "M14 8 fingers at (" in out and "M15 8 fingers at (" in out


def test_swapped_ratio_unit_fails(tmp_path, capsys):
    print("centroid: M15 and M13 units swapped in row 1")
    path = ratio(tmp_path / "swapped.gds", rows=("DCABAAD", "DAABCAD"))
    failures = run_group(path)
    assert failing_devices(failures) == ["M13", "M15"] and len(failures) == 2
    assert centroid.main([str(path), "--cell", "varsource", *ARGUMENTS]) == 1
    out = capsys.readouterr().out
    assert "centroid: FAIL M13 centroid" in out and "centroid: FAIL M15 centroid" in out


@pytest.mark.parametrize("rows, end", [
    ((".ACBAAD", "DAABCAD"), "row 1 (y 5.000) leftmost"),
    (("DACBAAD", "DAABCA."), "row 2 (y 17.000) rightmost"),
])
def test_ratio_row_without_end_dummy_fails(tmp_path, rows, end):
    print("centroid: ratio row lost its end dummy", rows)
    failures = run_group(ratio(tmp_path / "ends.gds", rows=rows))
    assert failures == [f"centroid: FAIL {end} finger is on iref, not the dummy net vss"]


# Moving one unit of M14 or M15 (4 of 8 fingers, 4 of 40 in the group) puts that
# device 0.4 times the shift off the group centre, and the others 0.1 times.
@pytest.mark.parametrize("place, shift, device", [
    ((0, 3), (0.012, 0.0), None),
    ((0, 3), (0.013, 0.0), "M14"),
    ((1, 3), (-0.012, 0.0), None),
    ((1, 3), (-0.013, 0.0), "M14"),
    ((0, 2), (0.0, 0.012), None),
    ((0, 2), (0.0, 0.013), "M15"),
    ((1, 4), (0.0, -0.012), None),
    ((1, 4), (0.0, -0.013), "M15"),
])
def test_ratio_limit_is_one_grid_step(tmp_path, place, shift, device):
    print(f"centroid: ratio unit at {place} moved by {shift}")
    failures = run_group(ratio(tmp_path / "shifted.gds", offsets={place: shift}))
    if device is None:
        assert failures == []
    else:
        assert failing_devices(failures) == [device] and len(failures) == 1


# M14 and M15 units moved apart by unequal amounts, the larger on either device
@pytest.mark.parametrize("shifts, offsets", [
    ((0.05, -0.03), ("+0.0230", "-0.0170")),
    ((0.03, -0.05), ("+0.0170", "-0.0230")),
])
def test_every_off_centre_device_is_reported_in_order(tmp_path, shifts, offsets):
    print("centroid: M14 and M15 moved by", shifts)
    path = ratio(tmp_path / "apart.gds", offsets={(0, 3): (shifts[0], 0.0), (0, 2): (shifts[1], 0.0)})
    failures = run_group(path)
    assert failing_devices(failures) == ["M14", "M15"]
    assert f"lies ({offsets[0]}, +0.0000) um" in failures[0]
    assert f"lies ({offsets[1]}, +0.0000) um" in failures[1]
    assert failing_devices(run_group(path, devices=DEVICES[::-1])) == ["M15", "M14"]


def test_fingers_on_foreign_nets_fail(tmp_path):
    print("centroid: one unit on gate g3, one on drain out")
    failures = run_group(ratio(tmp_path / "foreign.gds", rows=("DECBAAD", "DAABCFD")))
    assert len(failures) == 8
    assert failures[0].startswith("centroid: FAIL finger at (6.140, 5.000) um on gate net g3 with diffusion on vss, iref")
    assert failures[4].startswith("centroid: FAIL finger at (28.140, 17.000) um on gate net iref")
    assert all("matches none of M13, M14, M15 and the dummy net vss" in line for line in failures)
    assert all("out" in line for line in failures[4:])


def test_finger_matching_two_devices_fails(tmp_path):
    print("centroid: units with diffusion on tail and iref")
    failures = run_group(ratio(tmp_path / "both.gds", rows=("DGCBAAD", "DAABCGD")))
    assert len(failures) == 8
    assert all(line.endswith("matches M13 and M14, not exactly one device") for line in failures)


def test_wildcard_rejects_a_labelled_gate(tmp_path):
    print("centroid: M15 gate labelled g15")
    path = ratio(tmp_path / "labelled.gds", rows=("DALBAAD", "DAABLAD"))
    failures = run_group(path)
    assert len(failures) == 9
    assert all("on gate net g15" in line for line in failures[:8])
    assert failures[8] == "centroid: FAIL M15 (gate ?, drain iref) has no fingers in varsource_match_mirror"
    assert run_group(path, devices=DEVICES[:2] + [("M15", "g15", "iref")]) == []


def test_wildcard_gate_must_be_one_net(tmp_path):
    print("centroid: M15 gates not joined")
    failures = run_group(ratio(tmp_path / "split.gds", bus=False))
    assert len(failures) == 1 and failures[0].startswith("centroid: FAIL the gates of M15 lie on 2 unlabelled nets")


@pytest.mark.parametrize("bus", [True, False])
def test_wildcard_drain(tmp_path, bus):
    print("centroid: M13 drain unlabelled, joined", bus)
    path = ratio(tmp_path / "drain.gds", nets={**RATIO, "A": ("iref", None)}, bus=bus)
    failures = run_group(path, devices=[("M13", "iref", "?")] + DEVICES[1:])
    if bus:
        assert failures == []
    else:
        assert failures[0] == "centroid: FAIL the fingers of M13 share no unlabelled drain net"
        assert len(failures) == 2 and "the gates of M15" in failures[1]


@pytest.mark.parametrize("group, passes", [("varsource_match_mirror", True), ("varsource_mirror", False)])
def test_fingers_outside_the_matched_group(tmp_path, group, passes):
    print("centroid: a switch unit beside the group in", group)
    path = build(tmp_path / "loose.gds", rows=RATIO_ROWS, nets=RATIO, top_name="varsource", group=group,
                 loose=(("S", 50.0, 0.0),))
    failures = run_group(path)
    if passes:
        assert failures == []
    else:
        assert any("on gate net phics" in line for line in failures)


def test_device_without_fingers_fails(tmp_path, capsys):
    print("centroid: M16 is not drawn")
    path = ratio(tmp_path / "good.gds")
    failures = run_group(path, devices=DEVICES + [("M16", "g3", "iref")])
    assert failures == ["centroid: FAIL M16 (gate g3, drain iref) has no fingers in varsource_match_mirror"]
    assert centroid.main([str(path), "--cell", "varsource", *ARGUMENTS, "--device", "M16", "g3", "iref"]) == 1


@pytest.mark.parametrize("devices, reason", [
    ([("M13", "iref", "tail"), ("M13", "iref", "iref")], "device M13 is given twice"),
    ([("M13", "iref", "tail"), ("M14", "iref", "tail")], "M13 and M14 both have gate iref and drain tail"),
    ([("M15", "?", "iref"), ("M16", "?", "iref")], "M15 and M16 both have gate ? and drain iref"),
    ([("M13", "iref", "tail"), ("M16", "vss", "iref")], "the gate net of M16 is the dummy net vss"),
    ([("M13", "iref", "tail")], "a ratio group needs at least two devices, not 1"),
])
def test_unusable_devices_fail(tmp_path, capsys, devices, reason):
    print("centroid: unusable devices,", reason)
    path = ratio(tmp_path / "good.gds")
    failures = run_group(path, devices=devices)
    assert len(failures) == 1 and failures[0].startswith(f"centroid: FAIL {reason}")
    words = [word for device in devices for word in ("--device", *device)]
    assert centroid.main([str(path), "--cell", "varsource", *words]) == 2
    assert "centroid: FAIL" in capsys.readouterr().out


def test_dummy_net_wildcard_fails(tmp_path):
    print("centroid: dummy net given as ?")
    failures = centroid.check_group(ratio(tmp_path / "good.gds"), "varsource", DEVICES, "?")
    assert failures == ["centroid: FAIL the dummy net must be a labelled net, not ?"]


@pytest.mark.parametrize("words", [
    ["--device", "M13", "iref"],
    ["--device", "M13", "iref", "tail", "--nets", "g1", "g2"],
    [],
])
def test_bad_device_arguments_fail(tmp_path, words):
    print("centroid: bad arguments", words)
    assert centroid.main([str(tmp_path / "any.gds"), "--cell", "varsource", *words]) == 2


def test_ratio_missing_gds_fails(tmp_path):
    print("centroid: ratio group, missing GDS")
    path = tmp_path / "absent.gds"
    failures = run_group(path)
    assert len(failures) == 1 and "does not exist" in failures[0]
    assert centroid.main([str(path), "--cell", "varsource", *ARGUMENTS]) == 2


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_ratio_garbled_gds_fails(tmp_path, kind):
    print("centroid: ratio group, garbled GDS,", kind)
    path = garbled(tmp_path, kind)
    failures = run_group(path)
    assert len(failures) == 1 and "cannot be read" in failures[0]
    assert centroid.main([str(path), "--cell", "varsource", *ARGUMENTS]) == 2


def test_ratio_missing_cell_fails(tmp_path):
    print("centroid: ratio group, GDS without varsource")
    path = ratio(tmp_path / "good.gds")
    assert run_group(path, cell="isource") == [f"centroid: FAIL {path} has no cell isource"]
    assert centroid.main([str(path), "--cell", "isource", *ARGUMENTS]) == 2


# Drawn varsource cell, from the generator and the committed sizing file
def swap(rows, row, first, second):
    letters = list(rows[row])
    letters[first], letters[second] = letters[second], letters[first]
    return [*rows[:row], "".join(letters), *rows[row + 1:]]


def check_drawn(path):
    return centroid.main([str(path), "--cell", "varsource", *DRAWN, "--dummy", "vss"])


def test_drawn_varsource(tmp_path):
    print("centroid: drawn varsource cell")
    assert check_drawn(draw_varsource(tmp_path)) == 0


def test_drawn_varsource_with_exchanged_units_fails(tmp_path, capsys):
    rows = varsource_rows()
    switched = rows[0].index("C")
    tail = min((index for index, letter in enumerate(rows[0]) if letter == "A"), key=lambda index: abs(index - switched))
    print(f"centroid: drawn varsource, M15 and M13 units exchanged in row 1 at {switched} and {tail}")
    assert check_drawn(draw_varsource(tmp_path, rows=swap(rows, 0, switched, tail))) == 1
    out = capsys.readouterr().out
    assert "centroid: FAIL M15 centroid" in out and "centroid: FAIL M13 centroid" in out


def test_drawn_varsource_with_active_end_fails(tmp_path, capsys):
    rows = varsource_rows()
    print("centroid: drawn varsource, left end dummy of row 1 exchanged with its M13 neighbour")
    assert rows[0][:2] == "DA"
    assert check_drawn(draw_varsource(tmp_path, rows=swap(rows, 0, 0, 1))) == 1
    assert "centroid: FAIL row 1 " in capsys.readouterr().out
