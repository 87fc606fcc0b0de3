# Input pair layout

import klayout.db as db

from .. import sizing as sizing_file
from .. import topology
from . import kit
from .drawing import BAR_METAL, POLY_ENDCAP, VIA_PAD
from .drawing import box as _box, label as _label, via1 as _via, gated_unit, place_rows, write

# Drawing rules in nm, taken from the kit's rule values
TRACK = 400            # Metal2 track width
STRAP = 400            # Metal1 strap width
UNIT_GAP = 1000        # diffusion gap between unit devices
RING_WIDTH = 780       # ptap1 minimum width
RING_METAL = 500
RING_CLEARANCE = 1500  # from the thick-oxide edge to the ring
TGO_MARGIN = 400       # thick oxide beyond the group's poly

# Metal2 gate tracks between the rows, relative to the top of the first row
GATE_TRACKS = {"g1": 1100, "g2": 1900}
ROW_SPACE = 3060       # from the top of the first row to the bottom of the second

# Metal2 tracks over each row, relative to the row's outer diffusion edge
ROW_TRACKS = {"tail": 2000, "d1": 5000, "d2": 8000}
STRAP_ORDER = ["tail", "d1", "d2"]


def build(sizing, rows=None):
    """Return the layout and top cell of inpair."""
    cell_description = topology.inpair(sizing, rows=rows)
    devices = {device.name: device for device in cell_description.devices}
    layout = kit.new_layout()
    top = layout.create_cell(cell_description.name)
    group = layout.create_cell(f"{cell_description.name}_match_pair")
    unit, active, strips = gated_unit(layout, f"{cell_description.name}_unit", cell_description.devices[0])

    width, height = active.width(), active.height()
    pitch = width + UNIT_GAP
    second_bottom = height + ROW_SPACE

    # Place the units, the second row turned by 180 degrees
    placed = place_rows(layout, group, unit, cell_description.rows, devices, pitch, ROW_SPACE, height, width)
    columns = max(len(row) for row in cell_description.rows)
    right_edge = (columns - 1) * pitch + width

    # Cover the group with one thick-oxide area
    poly_low = -POLY_ENDCAP - TGO_MARGIN
    poly_high = second_bottom + height + POLY_ENDCAP + TGO_MARGIN
    _box(layout, group, kit.THICKGATEOX, -TGO_MARGIN - 300, poly_low, right_edge + TGO_MARGIN + 300, poly_high)
    top.insert(db.CellInstArray(group.cell_index(), db.Trans()))

    # Place the Metal1 straps left of the group
    strap_x = {}
    for index, net in enumerate(STRAP_ORDER):
        strap_x[net] = -UNIT_GAP - STRAP // 2 - index * (STRAP + 600)
    row_track_y = {
        0: {net: offset for net, offset in ROW_TRACKS.items()},
        1: {net: second_bottom + height - offset for net, offset in ROW_TRACKS.items()},
    }
    strap_low = min(row_track_y[0].values()) - VIA_PAD
    strap_high = max(row_track_y[1].values()) + VIA_PAD
    for net, x in strap_x.items():
        _box(layout, top, kit.METAL1, x - STRAP // 2, strap_low, x + STRAP // 2, strap_high)
        _label(layout, top, net, x, (strap_low + strap_high) // 2)

    # Route the row tracks to the straps
    for row_index, tracks in row_track_y.items():
        for net, y in tracks.items():
            units = [item for item in placed if item[0] == row_index and net in (item[2].drain, item[2].source)]
            if not units:
                continue
            far = max(item[1] for item in units) * pitch + width
            left = strap_x[net] - STRAP // 2
            _box(layout, top, kit.METAL2, left, y - TRACK // 2, far, y + TRACK // 2)
            _via(layout, top, strap_x[net], y)

    # Drop vias from the tracks to the source and drain strips
    for row_index, column, device, trans in placed:
        if device.gate == "vss":
            continue
        xs = sorted((trans * box).center().x for box in strips)
        for index, x in enumerate(xs):
            net = device.source if index % 2 == 0 else device.drain
            _via(layout, top, x, row_track_y[row_index][net])

    # Route the gates to the tracks between the rows
    gate_y = {net: height + offset for net, offset in GATE_TRACKS.items()}
    tab_span = {}
    for row_index, column, device, trans in placed:
        if device.gate == "vss":
            continue
        x0 = column * pitch
        if row_index == 0:
            x = x0 + 600 + VIA_PAD // 2
            bar_edge = height + BAR_METAL[0]
            low, high = bar_edge, gate_y[device.gate] + VIA_PAD // 2
        else:
            x = x0 + width - 600 - VIA_PAD // 2
            bar_edge = second_bottom - BAR_METAL[0]
            low, high = gate_y[device.gate] - VIA_PAD // 2, bar_edge
        _box(layout, top, kit.METAL1, x - VIA_PAD // 2, low, x + VIA_PAD // 2, high)
        _via(layout, top, x, gate_y[device.gate])
        span = tab_span.setdefault(device.gate, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        if span == [x, x]:
            _label(layout, top, device.gate, x, gate_y[device.gate])
    for net, (low, high) in tab_span.items():
        y = gate_y[net]
        _box(layout, top, kit.METAL2, low - VIA_PAD // 2, y - TRACK // 2, high + VIA_PAD // 2, y + TRACK // 2)

    # Draw the guard ring of ptap1 cells with a Metal1 ring on top
    inner_left = min(strap_x.values()) - STRAP // 2 - RING_CLEARANCE
    inner_right = right_edge + TGO_MARGIN + 300 + RING_CLEARANCE
    inner_bottom = poly_low - RING_CLEARANCE
    inner_top = poly_high + RING_CLEARANCE
    outer = db.Box(inner_left - RING_WIDTH, inner_bottom - RING_WIDTH, inner_right + RING_WIDTH, inner_top + RING_WIDTH)
    across = outer.width()
    up = inner_top - inner_bottom
    horizontal = kit.pcell(layout, "ptap1", w=f"{across / 1000:g}u", l=f"{RING_WIDTH / 1000:g}u")
    vertical = kit.pcell(layout, "ptap1", w=f"{RING_WIDTH / 1000:g}u", l=f"{up / 1000:g}u")
    for trans in (db.Trans(outer.left, outer.bottom), db.Trans(outer.left, inner_top)):
        top.insert(db.CellInstArray(horizontal.cell_index(), trans))
    for trans in (db.Trans(outer.left, inner_bottom), db.Trans(inner_right, inner_bottom)):
        top.insert(db.CellInstArray(vertical.cell_index(), trans))
    inset = (RING_WIDTH - RING_METAL) // 2
    ring_metal = db.Region(db.Box(outer.left + inset, outer.bottom + inset, outer.right - inset, outer.top - inset))
    ring_metal -= db.Region(db.Box(inner_left - inset, inner_bottom - inset, inner_right + inset, inner_top + inset))
    top.shapes(layout.layer(*kit.METAL1)).insert(ring_metal)
    _label(layout, top, "vss", outer.left + RING_WIDTH // 2, (outer.bottom + outer.top) // 2)

    # Tie the dummies to the ring with Metal1 plates
    for row_index, column, device, trans in placed:
        if device.gate != "vss":
            continue
        x0 = column * pitch
        if row_index == 0:
            low, high = inner_bottom - RING_WIDTH // 2, height + BAR_METAL[1]
        else:
            low, high = second_bottom - BAR_METAL[1], inner_top + RING_WIDTH // 2
        _box(layout, top, kit.METAL1, x0, low, x0 + width, high)
    return layout, top


def draw(sizing_path, gds_path, rows=None):
    """Draw inpair from a sizing file into a GDS file."""
    layout, _ = build(sizing_file.load_sizing(sizing_path), rows=rows)
    return write(layout, gds_path)
