# Guard-ring check tests

import klayout.db as db
import pytest

from embsizer.checks import guard_ring
from embsizer.layout import kit
from match_layout import build, draw_inpair, edit, garbled

GROUP = "inpair_match_pair"


def run(path, cell="inpair", **supplies):
    return guard_ring.check(path, cell, **supplies)


def test_closed_ring_passes(tmp_path, capsys):
    print("guard ring: closed ptap ring tied to vss")
    path = build(tmp_path / "closed.gds")
    assert run(path) == []
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 0
    assert f"guard ring: PASS {GROUP}" in capsys.readouterr().out


def test_ring_with_one_step_gap_fails(tmp_path, capsys):
    print("guard ring: ring open by 0.005 um")
    path = build(tmp_path / "gap.gds", gap=0.005)
    assert run(path) == [f"guard ring: FAIL {GROUP}: no closed ptap ring around the group"]
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 1
    assert "guard ring: FAIL" in capsys.readouterr().out


def test_removed_ring_fails(tmp_path):
    print("guard ring: no ring")
    path = build(tmp_path / "bare.gds", ring=None)
    assert run(path) == [f"guard ring: FAIL {GROUP}: no closed ptap ring around the group"]


def test_ntap_ring_around_nmos_fails(tmp_path):
    print("guard ring: ntap ring around NMOS")
    path = build(tmp_path / "ntap.gds", ring="ntap1", ring_label="vss")
    failures = run(path)
    assert len(failures) == 1
    assert failures[0].startswith(f"guard ring: FAIL {GROUP}: ntap ring around NMOS devices")


@pytest.mark.parametrize("label", [None, "vdd"])
def test_ring_not_tied_to_vss_fails(tmp_path, label):
    print("guard ring: ring label", label)
    path = build(tmp_path / "untied.gds", ring_label=label)
    failures = run(path)
    assert len(failures) == 1
    assert failures[0].startswith(f"guard ring: FAIL {GROUP}: ring is not tied to vss")


def test_ring_shorted_to_other_supply_fails(tmp_path):
    print("guard ring: ring carries vss and vdd")
    path = build(tmp_path / "shorted.gds", ring_label=("vss", "vdd"))
    assert run(path) == [f"guard ring: FAIL {GROUP}: ring is tied to vss but shorted to vdd"]


def test_supply_names_are_arguments(tmp_path):
    print("guard ring: ptap ring tied to agnd")
    path = build(tmp_path / "agnd.gds", ring_label="agnd")
    assert run(path, ptap_net="agnd") == []
    assert guard_ring.main([str(path), "--cell", "inpair", "--ptap-net", "agnd"]) == 0
    assert run(path) != []


def test_pmos_group_in_ntap_ring_passes(tmp_path):
    print("guard ring: PMOS in ntap ring tied to vdd")
    path = build(tmp_path / "pmos.gds", device="pmosHV", ring="ntap1", ring_label="vdd", nwell=True)
    assert run(path) == []
    assert run(path, ntap_net="vcc") == [f"guard ring: FAIL {GROUP}: ring is not tied to vcc (its net is vdd)"]


def test_mixed_group_fails(tmp_path):
    print("guard ring: NWell over one row of NMOS")
    path = build(tmp_path / "mixed.gds")

    def upper_well(layout, top):
        top.shapes(layout.layer(*kit.NWELL)).insert(db.DBox(-1.0, 11.0, 35.0, 23.0))

    edit(path, upper_well)
    failures = run(path)
    assert len(failures) == 1 and "mixes NMOS and PMOS" in failures[0]


def test_missing_gds_fails(tmp_path):
    print("guard ring: missing GDS")
    path = tmp_path / "absent.gds"
    failures = run(path)
    assert len(failures) == 1 and failures[0].startswith("guard ring: FAIL") and "does not exist" in failures[0]
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 2


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_unreadable_gds_fails(tmp_path, kind):
    print("guard ring: unreadable GDS,", kind)
    path = garbled(tmp_path, kind)
    failures = run(path)
    assert len(failures) == 1 and "cannot be read" in failures[0]
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 2


def test_missing_cell_fails(tmp_path):
    print("guard ring: GDS without the cell")
    path = build(tmp_path / "other.gds", top_name="outpair")
    assert run(path) == [f"guard ring: FAIL {path} has no cell inpair"]


def test_no_marked_group_fails(tmp_path):
    print("guard ring: group cell without _match_")
    path = build(tmp_path / "unmarked.gds", group="inpair_pair")
    assert run(path) == ["guard ring: FAIL no matched group (a subcell named *_match_*) in inpair"]
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 1


def test_drawn_inpair(tmp_path):
    print("guard ring: drawn inpair cell")
    path = draw_inpair(tmp_path)
    assert guard_ring.main([str(path), "--cell", "inpair"]) == 0
