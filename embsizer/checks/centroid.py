# Common-centroid check

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from embsizer.checks.guard_ring import find_groups
from embsizer.checks.nets import LayoutError, Nets, open_nets, parse_arguments, read_layout

NAME = "centroid"
GRID = 0.005
OPEN = "?"

# Allow a little float noise on top of the grid step, so an offset of
# exactly one step still passes.
LIMIT = GRID + 1e-9


class ArgumentError(ValueError):
    """The devices given cannot describe a ratio group."""


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    drain: str


@dataclass
class Result:
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    rows: int = 0
    total: int = 0
    scope: str = ""
    centre: tuple = None


def fail(text):
    return f"{NAME}: FAIL {text}"


def listing(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def weighted_centre(gates):
    area = sum(gate.area for gate in gates)
    x = sum(gate.x * gate.area for gate in gates) / area
    y = sum(gate.y * gate.area for gate in gates) / area
    return x, y


def group_rows(gates):
    """Group gates into rows, joining gates whose y spans overlap."""
    rows = []
    for gate in sorted(gates, key=lambda gate: gate.box.bottom):
        if rows and gate.box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.box.top)
        else:
            rows.append({"gates": [gate], "top": gate.box.top})
    return [row["gates"] for row in rows]


def row_ends(gates, dummy):
    """Return the rows of gates and a failure for every row end that is not a dummy."""
    rows = group_rows(gates)
    failures = []
    for number, row in enumerate(rows, start=1):
        left = min(row, key=lambda gate: gate.box.left)
        right = max(row, key=lambda gate: gate.box.right)
        for side, gate in (("leftmost", left), ("rightmost", right)):
            if gate.net != dummy:
                failures.append(fail(
                    f"row {number} (y {gate.y:.3f}) {side} finger is on {gate.net or 'no net'}, "
                    f"not the dummy net {dummy}"))
    return rows, failures


def evaluate(gds, cell, matched, dummy="vss"):
    """Check the gate fingers of the two matched nets; raise LayoutError on unusable input."""
    first, second = matched
    result = Result()
    if len({first, second, dummy}) < 3:
        result.failures.append(fail(f"the nets {first}, {second} and {dummy} must be three different nets"))
        return result
    gates = open_nets(gds, cell).gates()
    result.total = len(gates)

    # Sort fingers by gate net
    members = {first: [], second: [], dummy: []}
    strangers = {}
    for gate in gates:
        if gate.net in members:
            members[gate.net].append(gate)
        else:
            strangers.setdefault(gate.net, []).append(gate)
    for net, found in strangers.items():
        result.failures.append(fail(
            f"{len(found)} gate fingers on net {net or '(none)'}, none of {first}, {second}, {dummy}, "
            f"the first at ({found[0].x:.3f}, {found[0].y:.3f})"))
    result.counts = {net: len(found) for net, found in members.items()}
    for net, found in members.items():
        if not found:
            result.failures.append(fail(f"no gate fingers on net {net} in {cell}"))

    # Compare the centroids
    if members[first] and members[second]:
        for net in (first, second):
            result.centroids[net] = weighted_centre(members[net])
        (x1, y1), (x2, y2) = result.centroids[first], result.centroids[second]
        if abs(x1 - x2) > LIMIT or abs(y1 - y2) > LIMIT:
            result.failures.append(fail(
                f"centroids differ by ({x1 - x2:+.4f}, {y1 - y2:+.4f}) um, "
                f"{first} at ({x1:.4f}, {y1:.4f}), {second} at ({x2:.4f}, {y2:.4f}), "
                f"limit {GRID} um"))

    # Check the row ends
    rows, failures = row_ends(gates, dummy)
    result.rows = len(rows)
    result.failures += failures
    return result


def check(gds, cell, matched, dummy="vss"):
    """Return the failure lines; an empty list means the check passed."""
    try:
        return evaluate(gds, cell, matched, dummy).failures
    except LayoutError as error:
        return [fail(str(error))]


def validate(devices, dummy):
    """Raise ArgumentError unless every device has its own name and its own gate and drain nets."""
    if dummy == OPEN:
        raise ArgumentError(f"the dummy net must be a labelled net, not {OPEN}")
    if len(devices) < 2:
        raise ArgumentError(f"a ratio group needs at least two devices, not {len(devices)}")
    names = set()
    signatures = {}
    for device in devices:
        if device.name in names:
            raise ArgumentError(f"device {device.name} is given twice")
        names.add(device.name)
        if device.gate == dummy:
            raise ArgumentError(f"the gate net of {device.name} is the dummy net {dummy}")
        signature = (device.gate, device.drain)
        if signature in signatures:
            raise ArgumentError(
                f"{signatures[signature]} and {device.name} both have gate {device.gate} and drain "
                f"{device.drain}, so their fingers cannot be told apart")
        signatures[signature] = device.name


def matches(wanted, net):
    """Compare a net with a device's terminal; ? accepts any net without a label."""
    if wanted == OPEN:
        return net.startswith("$")
    return net == wanted


def diffusion_sides(nets, gate):
    """Return the nets of the diffusion next to a gate finger, probed just outside each edge."""
    box = gate.polygon.bbox()
    middle = box.center()
    probes = [
        db.Point(box.left - 1, middle.y),
        db.Point(box.right + 1, middle.y),
        db.Point(middle.x, box.bottom - 1),
        db.Point(middle.x, box.top + 1),
    ]
    sides = []
    for point in probes:
        for layer in ("ndiff", "pdiff"):
            net = nets.net_at(layer, point)
            if net is not None:
                sides.append(net)
                break
    return sides


def open_group(gds, cell):
    """Return the flat nets of cell and the gates of its matched groups, or every gate when there is none."""
    layout, top = read_layout(gds, cell)
    groups = find_groups(layout, top)

    # Flatten before extracting. A hierarchical extraction names an unlabelled net inside a
    # subcell alike in every placement, so ? would accept gates that are not joined.
    top.flatten(-1, True)
    nets = Nets(layout, top)
    gates = nets.gates()
    if not groups:
        return nets, gates, cell
    region = db.Region()
    for group in groups:
        region += group.gates
    inside = [gate for gate in gates if not (db.Region(gate.polygon) & region).is_empty()]
    return nets, inside, listing(group.name for group in groups)


def describe(gate, sides):
    where = f"finger at ({gate.x:.3f}, {gate.y:.3f}) um"
    return f"{where} on gate net {gate.net or 'no net'} with diffusion on {', '.join(sides) or 'no net'}"


def evaluate_group(gds, cell, devices, dummy="vss"):
    """Check a ratio group given as (name, gate, drain) devices; raise on unusable input."""
    devices = [Device(*device) for device in devices]
    validate(devices, dummy)
    nets, gates, scope = open_group(gds, cell)
    result = Result(total=len(gates), scope=scope)

    # Assign every finger to exactly one device
    members = {device.name: [] for device in devices}
    active = []
    dummies = 0
    for gate in gates:
        if gate.net == dummy:
            dummies += 1
            continue
        active.append(gate)
        sides = diffusion_sides(nets, gate)
        found = [device.name for device in devices
                 if matches(device.gate, gate.net) and any(matches(device.drain, side) for side in sides)]
        if len(found) == 1:
            members[found[0]].append((gate, sides))
        elif found:
            result.failures.append(fail(f"{describe(gate, sides)} matches {listing(found)}, not exactly one device"))
        else:
            others = [device.name for device in devices] + [f"the dummy net {dummy}"]
            result.failures.append(fail(f"{describe(gate, sides)} matches none of {listing(others)}"))
    result.counts = {name: len(found) for name, found in members.items()}
    result.counts["dummy"] = dummies

    # Hold every device on the group centre
    if active:
        result.centre = weighted_centre(active)
    for device in devices:
        found = members[device.name]
        if not found:
            result.failures.append(fail(
                f"{device.name} (gate {device.gate}, drain {device.drain}) has no fingers in {scope}"))
            continue

        # Resolve each wildcard to one net
        if device.gate == OPEN:
            seen = sorted({gate.net for gate, _ in found})
            if len(seen) > 1:
                result.failures.append(fail(
                    f"the gates of {device.name} lie on {len(seen)} unlabelled nets ({', '.join(seen)}), not one"))
        if device.drain == OPEN:
            shared = set.intersection(*({side for side in sides if matches(OPEN, side)} for _, sides in found))
            if not shared:
                result.failures.append(fail(f"the fingers of {device.name} share no unlabelled drain net"))

        x, y = weighted_centre([gate for gate, _ in found])
        result.centroids[device.name] = (x, y)
        centre_x, centre_y = result.centre
        dx, dy = x - centre_x, y - centre_y
        if abs(dx) > LIMIT or abs(dy) > LIMIT:
            result.failures.append(fail(
                f"{device.name} centroid at ({x:.4f}, {y:.4f}) um lies ({dx:+.4f}, {dy:+.4f}) um "
                f"from the group centre ({centre_x:.4f}, {centre_y:.4f}), limit {GRID} um"))

    # Check the row ends
    rows, failures = row_ends(gates, dummy)
    result.rows = len(rows)
    result.failures += failures
    return result


def check_group(gds, cell, devices, dummy="vss"):
    """Return the failure lines of a ratio group; an empty list means the check passed."""
    try:
        return evaluate_group(gds, cell, devices, dummy).failures
    except (ArgumentError, LayoutError) as error:
        return [fail(str(error))]


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.checks.centroid",
        description="Check that matched devices share their group's centroid and that every row ends in dummies.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", required=True, help="cell that holds the matched devices")
    devices = parser.add_mutually_exclusive_group(required=True)
    devices.add_argument("--nets", nargs=2, metavar=("NET1", "NET2"),
                         help="gate nets of two matched devices, whose centroids must coincide")
    devices.add_argument("--device", action="append", nargs=3, metavar=("NAME", "GATE", "DRAIN"),
                         help="one device of a ratio group, told apart by its gate and drain nets; "
                              f"{OPEN} stands for a net without a label (repeat for every device)")
    parser.add_argument("--dummy", default="vss", help="gate net of the dummy fingers (default vss)")
    return parse_arguments(parser, argv)


def main_pair(args):
    print(f"{NAME}: checking {args.nets[0]} and {args.nets[1]} in cell {args.cell} of {args.gds}")
    try:
        result = evaluate(args.gds, args.cell, args.nets, args.dummy)
    except LayoutError as error:
        print(fail(str(error)))
        return 2

    if result.counts:
        counts = ", ".join(f"{net} {count}" for net, count in result.counts.items())
        print(f"{NAME}: {result.total} gate fingers in {result.rows} rows ({counts})")
    for line in result.failures:
        print(line)
    if result.failures:
        return 1
    text = ", ".join(f"{net} at ({x:.4f}, {y:.4f}) um" for net, (x, y) in result.centroids.items())
    print(f"{NAME}: PASS {text}")
    return 0


def main_group(args):
    print(f"{NAME}: checking {listing(device[0] for device in args.device)} in cell {args.cell} of {args.gds}")
    try:
        result = evaluate_group(args.gds, args.cell, args.device, args.dummy)
    except (ArgumentError, LayoutError) as error:
        print(fail(str(error)))
        return 2

    counts = ", ".join(f"{name} {count}" for name, count in result.counts.items())
    print(f"{NAME}: {result.total} gate fingers in {result.rows} rows of {result.scope} ({counts})")
    for line in result.failures:
        print(line)
    if result.failures:
        return 1
    text = ", ".join(f"{name} {result.counts[name]} fingers at ({x:.4f}, {y:.4f}) um"
                     for name, (x, y) in result.centroids.items())
    centre_x, centre_y = result.centre
    print(f"{NAME}: PASS {text}, group centre ({centre_x:.4f}, {centre_y:.4f}) um")
    return 0


def main(argv=None):
    args = parse(argv)
    if args is None:
        print(fail("bad arguments"))
        return 2
    if args.nets:
        return main_pair(args)
    return main_group(args)


if __name__ == "__main__":
    sys.exit(main())
