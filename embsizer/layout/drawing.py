# Shared drawing steps

from pathlib import Path

import klayout.db as db

from . import kit

# Drawing rules in nm, taken from the kit's rule values
CONT = 160
POLY_ENDCAP = 180
VIA = 190
VIA_SPACE = 220
VIA_PAD = 290          # Metal1 pad under a Via1, 50 nm endcap on every side
VIA_ENCLOSURE = 50
RING_WIDTH = 780       # ptap1 minimum width
RING_METAL = 500

# Gate contact bar beyond the diffusion, relative to its edge
BAR_POLY = (POLY_ENDCAP, POLY_ENDCAP + 300)
BAR_METAL = (200, 460)

# Metal stack from Metal1 up to Metal5
METALS = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5]
VIAS = [kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4]


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(int(left), int(bottom), int(right), int(top)))


def label(layout, cell, text, x, y):
    cell.shapes(layout.layer(*kit.METAL1_TEXT)).insert(db.Text(text, db.Trans(int(x), int(y))))


def merged_boxes(layout, cell, layer):
    """Return the merged shapes of a layer below cell as boxes, left to right."""
    return sorted(
        (shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().each()),
        key=lambda found: (found.left, found.bottom),
    )


def gated_unit(layout, name, device):
    """One device with a contacted poly bar across its fingers above the diffusion.

    The kit's MOS PCells draw no gate contact, so the bar is added here.
    Returns the cell, the diffusion box and the source and drain strips left to right.
    """
    unit = layout.create_cell(name)
    mos = kit.pcell(layout, kit.PCELLS[device.model], w=f"{device.width:g}u", l=f"{device.length:g}u",
                    ng=device.fingers)
    unit.insert(db.CellInstArray(mos.cell_index(), db.Trans()))

    # Measure the PCell
    active = merged_boxes(layout, mos, kit.ACTIV)[0]
    fingers = merged_boxes(layout, mos, kit.GATPOLY)
    strips = merged_boxes(layout, mos, kit.METAL1)
    top = active.top

    # Draw the poly bar, contacts and Metal1 bar
    left, right = fingers[0].left, fingers[-1].right
    box(layout, unit, kit.GATPOLY, left, top + BAR_POLY[0], right, top + BAR_POLY[1])
    middle = top + (BAR_POLY[0] + BAR_POLY[1]) // 2
    for finger in fingers:
        x = finger.center().x
        box(layout, unit, kit.CONT, x - CONT // 2, middle - CONT // 2, x + CONT // 2, middle + CONT // 2)
    box(layout, unit, kit.METAL1, left, top + BAR_METAL[0], right, top + BAR_METAL[1])
    return unit, active, strips


def gate_bar(layout, unit):
    """Return the Metal1 bar of a unit that gated_unit drew."""
    active = merged_boxes(layout, unit, kit.ACTIV)[0]
    return next(found for found in merged_boxes(layout, unit, kit.METAL1) if found.bottom >= active.top)


def via1(layout, cell, x, y):
    """Via1 with a Metal1 pad. The Metal2 above is drawn by the caller."""
    half = VIA_PAD // 2
    box(layout, cell, kit.METAL1, x - half, y - half, x + half, y + half)
    box(layout, cell, kit.VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def via_stack(layout, cell, x, y, levels, columns=2, first=0):
    """Square via arrays from METALS[first] up to METALS[levels], with a pad on every metal.

    Returns the half width of the pads.
    """
    span = columns * VIA + (columns - 1) * VIA_SPACE
    half = span // 2 + VIA_ENCLOSURE
    for metal in METALS[first:levels + 1]:
        box(layout, cell, metal, x - half, y - half, x + half, y + half)
    for via in VIAS[first:levels]:
        for row in range(columns):
            for column in range(columns):
                left = x - span // 2 + column * (VIA + VIA_SPACE)
                bottom = y - span // 2 + row * (VIA + VIA_SPACE)
                box(layout, cell, via, left, bottom, left + VIA, bottom + VIA)
    return half


def tap_ring(layout, cell, inner, tap="ptap1", width=RING_WIDTH, metal=RING_METAL):
    """Draw a closed ring of tap cells around the box inner with a Metal1 ring on top, and return its outer box."""
    outer = inner.enlarged(width, width)
    across = outer.width()
    up = inner.height()
    horizontal = kit.pcell(layout, tap, w=f"{across / 1000:g}u", l=f"{width / 1000:g}u")
    vertical = kit.pcell(layout, tap, w=f"{width / 1000:g}u", l=f"{up / 1000:g}u")
    for trans in (db.Trans(outer.left, outer.bottom), db.Trans(outer.left, inner.top)):
        cell.insert(db.CellInstArray(horizontal.cell_index(), trans))
    for trans in (db.Trans(outer.left, inner.bottom), db.Trans(inner.right, inner.bottom)):
        cell.insert(db.CellInstArray(vertical.cell_index(), trans))

    # Cover the taps' contacts with one Metal1 ring
    inset = (width - metal) // 2
    ring_metal = db.Region(outer.enlarged(-inset, -inset)) - db.Region(inner.enlarged(inset, inset))
    cell.shapes(layout.layer(*kit.METAL1)).insert(ring_metal)
    return outer


def place_rows(layout, group, unit, rows, devices, pitch, row_space, height, width):
    """Place one unit per name of two rows, the second turned by 180 degrees above the first.

    Returns (row, column, device, transformation) for every unit.
    """
    placed = []
    second_bottom = height + row_space
    for row_index, row in enumerate(rows):
        for column, name in enumerate(row):
            x = column * pitch
            if row_index == 0:
                trans = db.Trans(db.Trans.R0, x, 0)
            else:
                trans = db.Trans(db.Trans.R180, x + width, second_bottom + height)
            group.insert(db.CellInstArray(unit.cell_index(), trans))
            placed.append((row_index, column, devices[name], trans))
    return placed


def write(layout, gds_path):
    """Write a layout to a GDS file, making its folder."""
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return gds_path
