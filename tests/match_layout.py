# Synthetic matched pairs for the layout check tests

import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from embsizer.layout import kit

SIZING = Path(__file__).resolve().parents[1] / "design" / "integrator.sizing.toml"

NETS = {"D": "vss", "A": "g1", "B": "g2", "C": "g3"}

# Ratio group letters as (gate, drain) over sources on vss, or (gate, drain, source).
# None leaves a gate or drain unlabelled and joins it to the unlabelled bus of its kind.
RATIO = {
    "D": ("vss", "vss"),
    "A": ("iref", "tail"),
    "B": ("iref", "iref"),
    "C": (None, "iref"),
    "E": ("g3", "iref"),
    "F": ("iref", "out"),
    "G": ("iref", "iref", "tail"),
    "L": ("g15", "iref"),
    "S": ("phics", "iref"),
}
UNIT = dict(w="40u", l="0.6u", ng="4")
PITCH_X = 5.5
PITCH_Y = 12.0
MARGIN = 1.5
TAP = 0.78
GATE_CONTACT = db.DPoint(2.11, 10.43)


def unit_cell(layout, device, gate, cache, diffusions=None):
    """Return a unit of four fingers with its gate bar, contact and labelled Metal1.

    gate None leaves the gate unlabelled and puts a Via1 on its bar for the bus. diffusions is
    (drain, source) for the strips, a drain of None treated like the gate, or None to leave the
    strips as the PCell draws them.
    """
    key = (device, gate, diffusions)
    if key in cache:
        return cache[key]
    name = "_".join(str(part) for part in (device, gate or "open") + tuple(diffusions or ()))
    cell = layout.create_cell(f"unit_{name}")
    mos = kit.pcell(layout, device, **UNIT)
    cell.insert(db.CellInstArray(mos.cell_index(), db.Trans()))

    # Join the fingers above Activ and bring the gate up to Metal1
    cell.shapes(layout.layer(*kit.GATPOLY)).insert(db.DBox(0.34, 10.08, 3.88, 10.68))
    cell.shapes(layout.layer(*kit.CONT)).insert(db.DBox(2.03, 10.35, 2.19, 10.51))
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.DBox(1.90, 10.28, 2.32, 10.58))
    mark(layout, cell, gate, GATE_CONTACT)

    # Label the source and drain strips, sources first from the left
    if diffusions:
        drain, source = diffusions
        strips = db.Region(mos.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
        centres = sorted((box.center() for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in strips.each())),
                         key=lambda point: point.x)
        for index, point in enumerate(centres):
            mark(layout, cell, drain if index % 2 else source, point)
    cache[key] = cell
    return cell


def mark(layout, cell, net, point):
    """Label Metal1 at point, or put a Via1 there for the bus when the net is unlabelled."""
    if net is None:
        cell.shapes(layout.layer(*kit.VIA1)).insert(db.DBox(point, point).enlarged(0.095, 0.095))
    else:
        cell.shapes(layout.layer(*kit.METAL1_TEXT)).insert(db.DText(net, db.DTrans(point.x, point.y)))


def buses(layout, top, group, vias):
    """Join the unlabelled gates on a Metal2 bus right of the group and the drains on one to its left."""
    box = group.dbbox()
    metal2 = top.shapes(layout.layer(*kit.METAL2))
    for kind, x in (("gate", box.right + 1.0), ("drain", box.left - 1.0)):
        points = vias[kind]
        if not points:
            continue
        for point in points:
            metal2.insert(db.DBox(min(point.x, x), point.y - 0.15, max(point.x, x), point.y + 0.15))
        low = min(point.y for point in points)
        high = max(point.y for point in points)
        metal2.insert(db.DBox(x - 0.15, low - 0.15, x + 0.15, high + 0.15))


def tap_ring(layout, top, inner, tap="ptap1", gap=0.0):
    """Place four abutting taps around inner; gap lifts the right side to open its lower corner."""
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    across = kit.pcell(layout, tap, w=f"{x1 - x0 + 2 * TAP:.3f}u", l=f"{TAP}u")
    upward = kit.pcell(layout, tap, w=f"{y1 - y0:.3f}u", l=f"{TAP}u")
    placements = [
        (across, db.DTrans(x0 - TAP, y0 - TAP)),
        (across, db.DTrans(x0 - TAP, y1)),
        (upward, db.DTrans(db.DTrans.R90, db.DVector(x0, y0))),
        (upward, db.DTrans(db.DTrans.R90, db.DVector(x1 + TAP, y0 + gap))),
    ]
    for cell, trans in placements:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # Close the Metal1 ring over the tap contacts
    outer = inner.enlarged(TAP - 0.09, TAP - 0.09)
    metal = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.enlarged(0.09, 0.09).to_itype(layout.dbu))
    top.shapes(layout.layer(*kit.METAL1)).insert(metal)


def build(path, rows=("DABBAD", "DBAABD"), device="nmosHV", ring="ptap1", ring_label="vss", gap=0.0,
          group="inpair_match_pair", top_name="inpair", offsets=None, nwell=False, nets=None, bus=True,
          loose=()):
    """Write a matched group, one letter per unit, bottom row first, and "." for an empty place.

    nets maps letters to gate nets (NETS: D dummy, A on g1, B on g2, C on g3) or to terminals
    (RATIO). ring_label is one label or several for the ring's Metal1. offsets moves single units
    by (row, column) -> (dx, dy) in um. nwell draws one NWell over the group and its ring. bus
    False leaves every unlabelled gate and drain a net of its own. loose places (letter, x, y)
    units in the top cell, outside the group.
    """
    nets = nets or NETS
    offsets = offsets or {}
    layout = kit.new_layout()
    top = layout.create_cell(top_name)
    pair = layout.create_cell(group)
    cache = {}

    def unit_for(letter):
        entry = nets[letter]
        if isinstance(entry, str):
            return unit_cell(layout, device, entry, cache)
        gate, drain, *source = entry
        return unit_cell(layout, device, gate, cache, (drain, source[0] if source else "vss"))

    # Place the units and note their bus vias
    vias = {"gate": [], "drain": []}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            if letter == ".":
                continue
            unit = unit_for(letter)
            dx, dy = offsets.get((row, column), (0.0, 0.0))
            place = db.DTrans(column * PITCH_X + dx, row * PITCH_Y + dy)
            pair.insert(db.DCellInstArray(unit.cell_index(), place))
            for via in unit.each_shape(layout.layer(*kit.VIA1)):
                centre = via.dbbox().center()
                vias["gate" if centre == GATE_CONTACT else "drain"].append(place * centre)
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    if bus:
        buses(layout, top, pair, vias)
    for letter, x, y in loose:
        top.insert(db.DCellInstArray(unit_for(letter).cell_index(), db.DTrans(x, y)))

    # Put the ring on a 0.01 um grid around the group
    box = pair.dbbox()
    inner = db.DBox(
        math.floor((box.left - MARGIN) * 100) / 100,
        math.floor((box.bottom - MARGIN) * 100) / 100,
        math.ceil((box.right + MARGIN) * 100) / 100,
        math.ceil((box.top + MARGIN) * 100) / 100,
    )
    if ring:
        tap_ring(layout, top, inner, ring, gap)
        labels = [ring_label] if isinstance(ring_label, str) else ring_label or []
        for number, label in enumerate(labels):
            spot = db.DTrans(inner.center().x + 2.0 * number, inner.bottom - TAP / 2)
            top.shapes(layout.layer(*kit.METAL1_TEXT)).insert(db.DText(label, spot))
    if nwell:
        top.shapes(layout.layer(*kit.NWELL)).insert(inner.enlarged(TAP + 0.5, TAP + 0.5))

    layout.write(str(path))
    return path


def garbled(tmp_path, kind):
    """Write an unusable GDS: plain text, or a good GDS cut in half."""
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("this is not a GDS stream\n")
    else:
        whole = build(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    return path


def edit(path, change):
    """Read a GDS, let change(layout, top) draw into it, and write it back."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))
    return path


def draw_inpair(tmp_path):
    """Draw the generator's inpair cell into tmp_path; fail when the generator is not there."""
    if importlib.util.find_spec("embsizer.layout.inpair") is None:
        pytest.fail("embsizer.layout.inpair does not exist, so the drawn inpair cell cannot be checked; "
                    "the generator must provide draw(sizing_path, gds_path)")
    from embsizer.layout import inpair

    gds = tmp_path / "inpair.gds"
    inpair.draw(SIZING, gds)
    if not gds.is_file():
        pytest.fail(f"embsizer.layout.inpair.draw wrote no {gds.name}")
    return gds


def varsource_rows():
    """Return the placement rows of varsource from the sizing file."""
    from embsizer import sizing, topology

    size = sizing.load_sizing(SIZING)["varsource"]
    counts = {"B": int(size["diode_units"]), "C": int(size["switched_units"]), "A": int(size["tail_units"])}
    return topology.ratio_rows(counts, int(size["dummies"]))


def draw_varsource(tmp_path, rows=None):
    """Draw the generator's varsource cell into tmp_path; fail when the generator is not there."""
    if importlib.util.find_spec("embsizer.layout.varsource") is None:
        pytest.fail("embsizer.layout.varsource does not exist, so the drawn varsource cell cannot be checked; "
                    "the generator must provide draw(sizing_path, gds_path, rows=None)")
    from embsizer.layout import varsource

    gds = tmp_path / "varsource.gds"
    varsource.draw(SIZING, gds, rows=rows)
    if not gds.is_file():
        pytest.fail(f"embsizer.layout.varsource.draw wrote no {gds.name}")
    return gds
