# Variable current source layout

import klayout.db as db

from .. import sizing as sizing_file
from .. import topology
from . import drawing, kit
from .drawing import BAR_METAL, RING_WIDTH, VIA_PAD

# Mirror group, in nm
UNIT_GAP = 600                  # diffusion gap between unit devices
ROW_SPACE = 3060                # from the top of the first row to the bottom of the second
GATE_TRACKS = (900, 2100)       # Metal2 gate tracks, above the first row
ROW_TRACKS = (400, 1440)        # Metal2 drain tracks, from each row's outer diffusion edge
TRACK = 400                     # Metal2 track width
RING_CLEARANCE = 600            # from the thick-oxide edge to the ring
METAL1_SPACE = 180
METAL1_AREA = 90000             # nm2, M1.d

# Straps right of the ring
STRAP = 400
STRAP_PITCH = 1000
STRAP_CLEARANCE = 600           # from the ring to the first strap

# Switch row right of the straps
SWITCH_CLEARANCE = 800          # from the last strap to the first switch
SWITCH_GAP = 700                # diffusion gap between NMOS switches
DRAIN_TRACK = 500               # from the switch diffusion's bottom edge
SOURCE_TRACKS = (1250, 550)     # below the lowest one, which sits on the ring's bottom side
TGO_MARGIN = 400                # thick oxide beyond the switch gate bars

# Supply rail below the cell
RAIL = 800
RAIL_SPACE = 600

# C_CS and its via stacks
MIM_METAL5 = 600                # bottom plate beyond MIM, MIM.c
METAL5_SPACE = 600
TOP_VIA = 420
TOP_VIA_METAL5 = 100            # TV1.c
TOP_METAL = 1640                # TopMetal1 minimum width, TM1.a
CAP_PLATE_INSET = 340           # the PCell's TopMetal1 plate inside MIM
STACK_LEVELS = 4                # Via1 to Via4


GRID = round(topology.GRID * 1000)


def _on_grid(value):
    return int(round(value / GRID)) * GRID


def _unique(values):
    return list(dict.fromkeys(values))


def _is_dummy(device):
    return device.drain == device.gate == device.source


class Router:
    """Collects the Metal2 tracks that end on each strap so that the straps can be sized last."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.strap_x = {}
        self.strap_span = {}

    def track(self, net, y, left, right, strap=True):
        drawing.box(self.layout, self.top, kit.METAL2, left, y - TRACK // 2, right, y + TRACK // 2)
        if strap:
            drawing.via1(self.layout, self.top, self.strap_x[net], y)
            self.reach(net, y - VIA_PAD // 2, y + VIA_PAD // 2)

    def reach(self, net, low, high):
        span = self.strap_span.setdefault(net, [low, high])
        span[0], span[1] = min(span[0], low), max(span[1], high)


def _mirror(layout, top, description, devices_by_name):
    """Place the unit devices in the topology's rows inside one matched group and return the placement."""
    group_devices = [devices_by_name[name] for row in description.rows for name in row]
    first = next(device for device in group_devices if not _is_dummy(device))
    for device in group_devices:
        if (device.model, device.width, device.length, device.fingers) != (
                first.model, first.width, first.length, first.fingers):
            raise ValueError(f"{device.name} differs in size from {first.name}; the group needs one unit device")
    group = layout.create_cell(f"{description.name}_match_mirror")
    unit, active, strips = drawing.gated_unit(layout, f"{description.name}_unit", first)
    width, height = active.width(), active.height()
    pitch = width + UNIT_GAP
    second_bottom = height + ROW_SPACE

    # Place the units, the second row turned by 180 degrees
    placed = drawing.place_rows(layout, group, unit, description.rows, devices_by_name, pitch, ROW_SPACE, height, width)

    # Cover the group with one thick-oxide area
    oxide = db.Box()
    for _, _, _, trans in placed:
        for found in drawing.merged_boxes(layout, unit, kit.THICKGATEOX):
            oxide += trans * found
    drawing.box(layout, group, kit.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    top.insert(db.CellInstArray(group.cell_index(), db.Trans()))
    return placed, unit, strips, width, height, second_bottom, oxide


def build(sizing, rows=None):
    """Return the layout and top cell of varsource."""
    description = topology.varsource(sizing, rows=rows)
    devices_by_name = {device.name: device for device in description.devices}
    in_rows = {name for row in description.rows for name in row}
    switches = [device for device in description.devices if device.name not in in_rows]
    layout = kit.new_layout()
    top = layout.create_cell(description.name)
    router = Router(layout, top)

    placed, unit, strips, width, height, second_bottom, oxide = _mirror(layout, top, description, devices_by_name)
    active_units = [item for item in placed if not _is_dummy(item[2])]
    ring_nets = _unique(item[2].bulk for item in placed)
    if len(ring_nets) != 1:
        raise ValueError(f"the group's devices have the bulks {ring_nets}; one ring needs one supply")
    ring_net = ring_nets[0]
    for _, _, device, _ in active_units:
        if device.source != ring_net:
            raise ValueError(f"{device.name} has its source on {device.source}; the group's sources go to the ring")

    # Assign the Metal2 tracks
    drain_nets = _unique(item[2].drain for item in active_units)
    gate_nets = _unique(item[2].gate for item in active_units)
    if len(drain_nets) > len(ROW_TRACKS) or len(gate_nets) > len(GATE_TRACKS):
        raise ValueError(f"the group has drains on {drain_nets} and gates on {gate_nets}; "
                         f"only {len(ROW_TRACKS)} drain and {len(GATE_TRACKS)} gate tracks fit")
    row_track_y = {
        0: {net: ROW_TRACKS[index] for index, net in enumerate(drain_nets)},
        1: {net: second_bottom + height - ROW_TRACKS[index] for index, net in enumerate(drain_nets)},
    }
    gate_track_y = {net: height + GATE_TRACKS[index] for index, net in enumerate(gate_nets)}

    # Draw the guard ring of ptap1 cells around the group
    inner = oxide.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = drawing.tap_ring(layout, top, inner)
    ring_x = outer.right - RING_WIDTH // 2
    drawing.label(layout, top, ring_net, outer.left + RING_WIDTH // 2, outer.center().y)

    # Place one strap per net that leaves the group
    strap_nets = [net for net in _unique(drain_nets + gate_nets) if net != ring_net]
    for index, net in enumerate(strap_nets):
        router.strap_x[net] = outer.right + STRAP_CLEARANCE + STRAP // 2 + index * STRAP_PITCH

    # Tie sources and dummies to the ring
    ring_low, ring_high = inner.bottom - RING_WIDTH // 2, inner.top + RING_WIDTH // 2
    for row_index, column, device, trans in placed:
        x0 = column * (width + UNIT_GAP)
        if _is_dummy(device):
            if row_index == 0:
                low, high = ring_low, height + BAR_METAL[1]
            else:
                low, high = second_bottom - BAR_METAL[1], ring_high
            drawing.box(layout, top, kit.METAL1, x0, low, x0 + width, high)
            continue
        for index, strip in enumerate(strips):
            if index % 2:
                continue
            placed_strip = trans * strip
            if row_index == 0:
                low, high = ring_low, placed_strip.top
            else:
                low, high = placed_strip.bottom, ring_high
            drawing.box(layout, top, kit.METAL1, placed_strip.left, low, placed_strip.right, high)

    # Drop vias from the row tracks to the drains
    track_left = {}
    for row_index, column, device, trans in active_units:
        for index, strip in enumerate(strips):
            if not index % 2:
                continue
            x = (trans * strip).center().x
            y = row_track_y[row_index][device.drain]
            drawing.via1(layout, top, x, y)
            key = (row_index, device.drain)
            track_left[key] = min(track_left.get(key, x), x)
    for (row_index, net), left in track_left.items():
        y = row_track_y[row_index][net]
        router.track(net, y, left - VIA_PAD // 2, router.strap_x[net] + VIA_PAD // 2)

    # Bring the gates to the tracks between the rows
    bar = drawing.gate_bar(layout, unit)
    if width - 2 * bar.left - 2 * VIA_PAD < METAL1_SPACE:
        raise ValueError(f"a unit {width} nm wide leaves no room for the gate tabs of both rows")
    for row_index, column, device, trans in active_units:
        x0 = column * (width + UNIT_GAP)
        y = gate_track_y[device.gate]
        if row_index == 0:
            x = x0 + bar.left + VIA_PAD // 2
            low, high = height + BAR_METAL[0], y + VIA_PAD // 2
        else:
            x = x0 + width - bar.left - VIA_PAD // 2
            low, high = y - VIA_PAD // 2, second_bottom - BAR_METAL[0]
        drawing.box(layout, top, kit.METAL1, x - VIA_PAD // 2, low, x + VIA_PAD // 2, high)
        drawing.via1(layout, top, x, y)
        track_left[("gate", device.gate)] = min(track_left.get(("gate", device.gate), x), x)
    for net in gate_nets:
        left = track_left[("gate", net)]
        router.track(net, gate_track_y[net], left - VIA_PAD // 2, router.strap_x[net] + VIA_PAD // 2)

    switch_top = _switches(layout, top, router, description, switches, outer, ring_net, ring_x)
    _capacitor(layout, top, router, description, outer, ring_net, ring_x, row_track_y, gate_track_y, switch_top)

    # Draw the straps and label their nets
    # Internal nets such as g15 are labelled too, so that the project's own checks can name them.
    # The extracted netlist keeps them internal.
    for net, x in router.strap_x.items():
        low, high = router.strap_span[net]
        drawing.box(layout, top, kit.METAL1, x - STRAP // 2, low, x + STRAP // 2, high)
        drawing.label(layout, top, net, x, (low + high) // 2)

    # Carry the ports that no device uses as rails below the cell, for the level above
    used = {net for device in description.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    used |= {net for capacitor in description.capacitors for net in (capacitor.plus, capacitor.minus)}
    extent = top.bbox()
    for net in [port for port in description.ports if port not in used]:
        high = extent.bottom - RAIL_SPACE
        drawing.box(layout, top, kit.METAL1, extent.left, high - RAIL, extent.right, high)
        drawing.label(layout, top, net, extent.center().x, high - RAIL // 2)
        extent = top.bbox()
    return layout, top


def _switches(layout, top, router, description, switches, outer, ring_net, ring_x):
    """Draw the switch row right of the straps and return the top of its gate bars."""
    if not switches:
        return outer.bottom
    order = list(switches)
    strangers = [device.name for device in order if device.model != "sg13_hv_nmos" or device.bulk != ring_net]
    if strangers:
        raise ValueError(f"the switches {', '.join(strangers)} are not NMOS on {ring_net}; the switch row has no NWell")
    drains = _unique(device.drain for device in order)
    if len(drains) != 1 or drains[0] not in router.strap_x:
        raise ValueError(f"the switches drain into {drains}; the switch row needs one drain net from the group")
    source_nets = _unique(device.source for device in order)
    if len(source_nets) > len(SOURCE_TRACKS):
        raise ValueError(f"the switches have sources on {source_nets}; only {len(SOURCE_TRACKS)} tracks fit")

    # Measure one unit per switch size
    units = {}
    for device in order:
        key = (device.model, device.width, device.length, device.fingers)
        if key not in units:
            name = f"{description.name}_switch_{kit.PCELLS[device.model]}_{len(units) + 1}"
            units[key] = drawing.gated_unit(layout, name, device)

    # Put the lowest source track on the ring's bottom side
    lowest = outer.bottom + RING_WIDTH // 2
    source_y = {net: lowest + SOURCE_TRACKS[0] - SOURCE_TRACKS[index] for index, net in enumerate(source_nets)}
    bottom = lowest + SOURCE_TRACKS[0]
    x = max(router.strap_x.values()) + STRAP // 2 + SWITCH_CLEARANCE

    # Place the switches left to right
    placed = []
    previous = None
    for device in order:
        unit, active, strips = units[(device.model, device.width, device.length, device.fingers)]
        if previous is not None:
            x += SWITCH_GAP
        trans = db.Trans(x, bottom - active.bottom)
        top.insert(db.CellInstArray(unit.cell_index(), trans))
        placed.append((device, unit, trans * active, [trans * strip for strip in strips], trans))
        x += active.width()
        previous = device

    # Cover the switches with one thick-oxide area
    oxide = db.Box()
    active_top = max(active.top for _, _, active, _, _ in placed)
    for device, unit, active, strips, trans in placed:
        for found in drawing.merged_boxes(layout, unit, kit.THICKGATEOX):
            oxide += trans * found
    oxide.top = max(oxide.top, active_top + drawing.BAR_POLY[1] + TGO_MARGIN)
    drawing.box(layout, top, kit.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

    # Join the drains on one track over the diffusion, at its middle where the diffusion is narrow
    drain_y = bottom + min(DRAIN_TRACK, min(active.height() for _, _, active, _, _ in placed) // 2)
    right = 0
    for device, unit, active, strips, trans in placed:
        for strip in strips[1::2]:
            drawing.via1(layout, top, strip.center().x, drain_y)
            x, high = strip.center().x, max(strip.top, drain_y + VIA_PAD // 2)
            low = min(strip.bottom, drain_y - VIA_PAD // 2, high - _on_grid(-(-METAL1_AREA // VIA_PAD) + GRID))
            drawing.box(layout, top, kit.METAL1, x - VIA_PAD // 2, low, x + VIA_PAD // 2, high)
            right = max(right, strip.center().x)
    router.track(drains[0], drain_y, router.strap_x[drains[0]] - VIA_PAD // 2, right + VIA_PAD // 2)

    # Run the sources down to their tracks
    extent = {}
    for device, unit, active, strips, trans in placed:
        y = source_y[device.source]
        for strip in strips[0::2]:
            drawing.box(layout, top, kit.METAL1, strip.left, y - VIA_PAD // 2, strip.right, strip.top)
            drawing.via1(layout, top, strip.center().x, y)
            extent[device.source] = max(extent.get(device.source, 0), strip.center().x)
    for net, right in extent.items():
        y = source_y[net]
        if net == ring_net:
            drawing.via1(layout, top, ring_x, y)
            router.track(net, y, ring_x - VIA_PAD // 2, right + VIA_PAD // 2, strap=False)
        elif net in router.strap_x:
            router.track(net, y, router.strap_x[net] - VIA_PAD // 2, right + VIA_PAD // 2)
        else:
            raise ValueError(f"a switch source is on {net}, which neither the ring nor a strap carries")

    # Join the gate bars of neighbours on one net and label them
    runs = []
    for device, unit, active, strips, trans in placed:
        bar = trans * drawing.gate_bar(layout, unit)
        if runs and runs[-1][0] == device.gate:
            runs[-1][1] += bar
        else:
            if any(net == device.gate for net, _ in runs):
                raise ValueError(f"the switches on gate {device.gate} are not neighbours in the row")
            runs.append([device.gate, bar])
    for net, bar in runs:
        drawing.box(layout, top, kit.METAL1, bar.left, bar.bottom, bar.right, bar.top)
        if net in description.ports:
            drawing.label(layout, top, net, bar.center().x, bar.center().y)
    return active_top + BAR_METAL[1]


def _capacitor(layout, top, router, description, outer, ring_net, ring_x, row_track_y, gate_track_y, switch_top):
    """Place C_CS above the switch row with its top plate on a strap and its bottom plate on the ring."""
    for capacitor in description.capacitors:
        if capacitor.plus not in router.strap_x or capacitor.minus != ring_net:
            raise ValueError(f"{capacitor.name} needs its top plate on a strap and its bottom plate on "
                             f"{ring_net}, not {capacitor.plus} and {capacitor.minus}")
        side = round(capacitor.length * 1000)
        cap = kit.pcell(layout, kit.PCELLS[capacitor.model], w=f"{capacitor.width:g}u", l=f"{capacitor.length:g}u")

        # Land the top plate on the highest Metal2 track of its net, right over the track's strap via
        x = router.strap_x[capacitor.plus]
        tracks = [y for rows in row_track_y.values() for net, y in rows.items() if net == capacitor.plus]
        tracks += [y for net, y in gate_track_y.items() if net == capacitor.plus]
        y = max(tracks)
        island = drawing.via_stack(layout, top, x, y, STACK_LEVELS, first=1)
        island = max(island, TOP_VIA // 2 + TOP_VIA_METAL5)
        drawing.box(layout, top, kit.METAL5, x - island, y - island, x + island, y + island)
        drawing.box(layout, top, kit.TOPVIA1, x - TOP_VIA // 2, y - TOP_VIA // 2, x + TOP_VIA // 2, y + TOP_VIA // 2)
        router.reach(capacitor.plus, y - island, y + island)

        # Place the MIM clear of the island, centred on the landing
        left = _on_grid(x + island + METAL5_SPACE + MIM_METAL5)
        bottom = _on_grid(y - side / 2)
        if bottom - MIM_METAL5 < switch_top + METAL1_SPACE:
            raise ValueError(f"{capacitor.name} is {capacitor.length:g} um high and would cover the switches")
        top.insert(db.CellInstArray(cap.cell_index(), db.Trans(left, bottom)))
        drawing.box(layout, top, kit.TOPMETAL1, x - TOP_METAL // 2, y - TOP_METAL // 2,
                    left + CAP_PLATE_INSET + TOP_METAL, y + TOP_METAL // 2)

        # Run the bottom plate over to a stack on the ring's corner
        corner_y = outer.top - RING_WIDTH // 2
        plate_bottom, plate_top = bottom - MIM_METAL5, bottom + side + MIM_METAL5
        half = drawing.via_stack(layout, top, ring_x, corner_y, STACK_LEVELS)
        if corner_y - half < plate_bottom or corner_y + half > plate_top:
            raise ValueError(f"{capacitor.name}'s bottom plate does not reach the ring's corner")
        drawing.box(layout, top, kit.METAL5, ring_x - half, corner_y - half, left, corner_y + half)


def draw(sizing_path, gds_path, rows=None):
    """Draw varsource from a sizing file into a GDS file."""
    layout, _ = build(sizing_file.load_sizing(sizing_path), rows=rows)
    return drawing.write(layout, gds_path)
