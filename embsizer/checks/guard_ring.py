# Guard-ring check for matched groups

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from embsizer.checks.nets import LayoutError, parse_arguments, inside_point, open_nets, split_names
from embsizer.layout import kit

NAME = "guard ring"
MARK = "_match_"


@dataclass
class Group:
    name: str
    gates: db.Region
    kind: str = ""


@dataclass
class Result:
    failures: list = field(default_factory=list)
    groups: list = field(default_factory=list)


def fail(text):
    return f"{NAME}: FAIL {text}"


def find_groups(layout, cell):
    """Return one group per placement of a cell marked _match_ below cell, gates in top coordinates."""
    marked = [index for index in cell.called_cells() if MARK in layout.cell(index).name]
    if not marked:
        return []

    activ = layout.layer(*kit.ACTIV)
    poly = layout.layer(*kit.GATPOLY)
    local = {}
    for index in marked:
        group_cell = layout.cell(index)
        gates = db.Region(group_cell.begin_shapes_rec(poly)) & db.Region(group_cell.begin_shapes_rec(activ))
        local[index] = gates.merged()

    placements = []
    found = db.RecursiveInstanceIterator(layout, cell)
    found.targets = marked
    while not found.at_end():
        index = found.inst_cell().cell_index()
        placement = found.trans() * found.inst_trans()
        placements.append((layout.cell(index).name, placement, local[index]))
        found.next()

    counts = {}
    for name, _, _ in placements:
        counts[name] = counts.get(name, 0) + 1
    groups = []
    for name, placement, gates in placements:
        if counts[name] > 1:
            origin = placement.disp * layout.dbu
            name = f"{name} at ({origin.x:.3f}, {origin.y:.3f})"
        groups.append(Group(name=name, gates=gates.transformed(placement)))
    return groups


def enclosing_rings(taps, gates):
    """Return the merged tap polygons with a hole that holds every gate."""
    rings = []
    for polygon in taps.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (gates - hole).is_empty():
                rings.append(polygon)
                break
    return rings


def device_kind(gates, nwell):
    outside = gates - nwell
    if outside.is_empty():
        return "PMOS"
    if (gates & nwell).is_empty():
        return "NMOS"
    return "mixed"


def check_group(nets, group, supplies):
    kind = device_kind(group.gates, nets.nwell)
    group.kind = kind
    if kind == "mixed":
        return [fail(f"{group.name}: mixes NMOS and PMOS devices, or a gate straddles the NWell edge")]

    tap, other = ("ptap", "ntap") if kind == "NMOS" else ("ntap", "ptap")
    supply = supplies[tap]
    rings = enclosing_rings(nets.region(tap).merged(), group.gates)
    if not rings:
        if enclosing_rings(nets.region(other).merged(), group.gates):
            return [fail(f"{group.name}: {other} ring around {kind} devices, a {tap} ring tied to {supply} is needed")]
        return [fail(f"{group.name}: no closed {tap} ring around the group")]

    # Accept the group when any enclosing ring is on the supply alone
    problems = []
    for ring in rings:
        net = nets.net_at(tap, inside_point(ring))
        names = split_names(net or "")
        if names == {supply}:
            return []
        if supply in names:
            others = ", ".join(sorted(names - {supply}))
            problems.append(fail(f"{group.name}: ring is tied to {supply} but shorted to {others}"))
        else:
            problems.append(fail(f"{group.name}: ring is not tied to {supply} (its net is {net})"))
    return problems[:1]


def evaluate(gds, cell, ptap_net="vss", ntap_net="vdd"):
    """Check every matched group below cell; raise LayoutError on unusable input."""
    result = Result()
    nets = open_nets(gds, cell)
    groups = find_groups(nets.layout, nets.cell)
    result.groups = groups
    if not groups:
        result.failures.append(fail(f"no matched group (a subcell named *{MARK}*) in {cell}"))
        return result

    supplies = {"ptap": ptap_net, "ntap": ntap_net}
    for group in groups:
        if group.gates.is_empty():
            result.failures.append(fail(f"{group.name}: no MOS devices in the group"))
            continue
        result.failures += check_group(nets, group, supplies)
    return result


def check(gds, cell, ptap_net="vss", ntap_net="vdd"):
    """Return the failure lines; an empty list means the check passed."""
    try:
        return evaluate(gds, cell, ptap_net, ntap_net).failures
    except LayoutError as error:
        return [fail(str(error))]


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.checks.guard_ring",
        description="Check that every matched group sits inside a closed tap ring tied to its supply.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", required=True, help="cell that holds the matched groups")
    parser.add_argument("--ptap-net", default="vss", help="supply of ptap rings around NMOS groups (default vss)")
    parser.add_argument("--ntap-net", default="vdd", help="supply of ntap rings around PMOS groups (default vdd)")
    return parse_arguments(parser, argv)


def main(argv=None):
    args = parse(argv)
    if args is None:
        print(fail("bad arguments"))
        return 2

    print(f"{NAME}: checking matched groups in cell {args.cell} of {args.gds}")
    try:
        result = evaluate(args.gds, args.cell, args.ptap_net, args.ntap_net)
    except LayoutError as error:
        print(fail(str(error)))
        return 2

    for group in result.groups:
        print(f"{NAME}: group {group.name}, {group.gates.count()} gates, {group.kind or 'no'} devices")
    for line in result.failures:
        print(line)
    if result.failures:
        return 1
    print(f"{NAME}: PASS {', '.join(group.name for group in result.groups)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
