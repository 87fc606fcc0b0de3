# Common-centroid check

import argparse
import sys
from dataclasses import dataclass, field

from embsizer.checks.nets import LayoutError, parse_arguments, open_nets

NAME = "centroid"
GRID = 0.005


@dataclass
class Result:
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    rows: int = 0
    total: int = 0


def fail(text):
    return f"{NAME}: FAIL {text}"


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
        # Allow a little float noise on top of the grid step, so an offset of
        # exactly one step still passes.
        limit = GRID + 1e-9
        if abs(x1 - x2) > limit or abs(y1 - y2) > limit:
            result.failures.append(fail(
                f"centroids differ by ({x1 - x2:+.4f}, {y1 - y2:+.4f}) um, "
                f"{first} at ({x1:.4f}, {y1:.4f}), {second} at ({x2:.4f}, {y2:.4f}), "
                f"limit {GRID} um"))

    # Check the row ends
    rows = group_rows(gates)
    result.rows = len(rows)
    for number, row in enumerate(rows, start=1):
        left = min(row, key=lambda gate: gate.box.left)
        right = max(row, key=lambda gate: gate.box.right)
        for side, gate in (("leftmost", left), ("rightmost", right)):
            if gate.net != dummy:
                result.failures.append(fail(
                    f"row {number} (y {gate.y:.3f}) {side} finger is on {gate.net or 'no net'}, "
                    f"not the dummy net {dummy}"))
    return result


def check(gds, cell, matched, dummy="vss"):
    """Return the failure lines; an empty list means the check passed."""
    try:
        return evaluate(gds, cell, matched, dummy).failures
    except LayoutError as error:
        return [fail(str(error))]


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m embsizer.checks.centroid",
        description="Check that two matched devices share a common centroid and that every row ends in dummies.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", required=True, help="cell that holds the matched devices")
    parser.add_argument("--nets", nargs=2, required=True, metavar=("NET1", "NET2"),
                        help="gate nets of the two matched devices")
    parser.add_argument("--dummy", default="vss", help="gate net of the dummy fingers (default vss)")
    return parse_arguments(parser, argv)


def main(argv=None):
    args = parse(argv)
    if args is None:
        print(fail("bad arguments"))
        return 2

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


if __name__ == "__main__":
    sys.exit(main())
