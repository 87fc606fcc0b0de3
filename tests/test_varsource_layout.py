# Variable current source layout tests

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from embsizer import cli, topology
from embsizer import sizing as sizing_file
from embsizer.checks import guard_ring
from embsizer.layout import kit, varsource

SIZING = Path(__file__).resolve().parents[1] / "design" / "integrator.sizing.toml"
CELL = "varsource"
GROUP = "varsource_match_mirror"
GRID = 5  # nm


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    print(f"varsource layout: drawing from {SIZING.name}")
    return varsource.draw(SIZING, tmp_path_factory.mktemp("varsource") / "varsource.gds")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(CELL)


def gates(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.GATPOLY)))
    return (region & db.Region(cell.begin_shapes_rec(layout.layer(*kit.ACTIV)))).merged()


def test_generator_draws_the_cell(drawn):
    description = topology.varsource(sizing_file.load_sizing(SIZING))
    layout, top = read(drawn)
    assert top is not None, f"{drawn.name} has no cell {CELL}"

    # Count the devices of the topology
    group = layout.cell(GROUP)
    in_rows = sum(len(row) for row in description.rows)
    print(f"varsource layout: {gates(layout, group).count()} gates in {GROUP}, {in_rows} in the topology's rows")
    assert gates(layout, group).count() == in_rows
    assert gates(layout, top).count() == len(description.devices)
    mim = db.Region(top.begin_shapes_rec(layout.layer(*kit.MIM))).merged()
    side = round(description.capacitors[0].width * 1000)
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())] == [(side, side)]

    # Find every port once among the labels, and otherwise only nets of the topology
    texts = [shape for shape in top.shapes(layout.layer(*kit.METAL1_TEXT)).each() if shape.is_text()]
    labels = sorted(shape.text_string for shape in texts)
    nets = {net for device in description.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    print(f"varsource layout: labels {labels}")
    assert all(labels.count(port) == 1 for port in description.ports)
    assert set(labels) <= nets | set(description.ports)

    # Check that every label lies over the top cell's own Metal1
    metal = db.Region(top.shapes(layout.layer(*kit.METAL1))).merged()
    for shape in texts:
        spot = shape.text_pos
        assert metal.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).count() == 1, \
            f"label {shape.text_string} is not over Metal1 of {CELL}"

    # Check that every shape is on the 5 nm grid
    off_grid = []
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if any(point.x % GRID or point.y % GRID for point in polygon.each_point_hull()):
                off_grid.append((layout.get_info(index).to_s(), polygon.bbox()))
    print(f"varsource layout: {len(off_grid)} shapes off the {GRID} nm grid")
    assert off_grid == []


def test_guard_ring_passes(drawn, capsys):
    status = guard_ring.main([str(drawn), "--cell", CELL])
    output = capsys.readouterr().out
    print(f"varsource layout: guard-ring rule on the drawn cell gives {output.splitlines()[-1]}")
    assert status == 0
    assert f"guard ring: PASS {GROUP}" in output


def test_missing_sizing_file_fails(tmp_path, capsys):
    absent = tmp_path / "absent.sizing.toml"
    print(f"varsource layout: sizing file {absent.name} that does not exist")
    with pytest.raises(sizing_file.SizingError, match="does not exist"):
        varsource.draw(absent, tmp_path / "varsource.gds")
    assert cli.main(["layout", CELL, "--sizing", str(absent), "-o", str(tmp_path / "varsource.gds")]) == 1
    error = capsys.readouterr().err
    print(f"varsource layout: the command says {error.strip()}")
    assert f"sizing file {absent} does not exist" in error
    assert not (tmp_path / "varsource.gds").exists()


def test_removed_ring_fails(drawn, tmp_path):
    print("varsource layout: ptap1 ring and its Metal1 taken out of a copy")
    copy = shutil.copy(drawn, tmp_path / "bare.gds")
    layout, top = read(copy)
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith("ptap1"):
            instance.delete()
    metal = top.shapes(layout.layer(*kit.METAL1))
    for shape in list(metal.each()):
        if shape.is_polygon() and shape.polygon.holes():
            metal.erase(shape)
    layout.write(str(copy))
    assert guard_ring.check(copy, CELL) == [f"guard ring: FAIL {GROUP}: no closed ptap ring around the group"]
    assert guard_ring.main([str(copy), "--cell", CELL]) == 1
