# embsizer command line

import argparse
import sys
from pathlib import Path

from . import design as design_file

SIZING = "design/integrator.sizing.toml"


def _netlist(arguments):
    from . import netlist
    output = Path(arguments.output or f"build/netlist/{arguments.cell}.spice")
    netlist.write(arguments.cell, arguments.sizing, output)
    print(f"netlist: wrote {output}")
    return 0


def _layout(arguments):
    from .layout import inpair
    cells = {"inpair": inpair.draw}
    if arguments.cell not in cells:
        raise ValueError(f"no layout generator for cell {arguments.cell}; known cells: {', '.join(cells)}")
    output = Path(arguments.output or f"build/gds/{arguments.cell}.gds")
    cells[arguments.cell](arguments.sizing, output)
    print(f"layout: wrote {output}")
    return 0


def _tables(arguments):
    from . import tables
    return tables.main(arguments.rest)


def _size(arguments):
    from . import sizing
    return sizing.main(arguments.rest)


def _noise_split(arguments):
    from . import noise_split
    return noise_split.main(arguments.rest)


def _lookup(arguments):
    from . import lookup
    return lookup.main(arguments.rest)


def _charts(arguments):
    from . import charts
    return charts.main(arguments.rest)


def _check(arguments):
    if arguments.name == "centroid":
        from .checks import centroid
        return centroid.main(arguments.rest)
    from .checks import guard_ring
    return guard_ring.main(arguments.rest)


PASSED_ON = {}


def _check_passed(arguments):
    if not arguments.rest or arguments.rest[0] not in ("centroid", "rings"):
        print("embsizer check: error: name centroid or rings", file=sys.stderr)
        return 2
    return _check(argparse.Namespace(name=arguments.rest[0], rest=arguments.rest[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer", description="Size, draw and check the SC integrator on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render a cell's netlist from its template")
    netlist.add_argument("cell")
    netlist.add_argument("--sizing", default=SIZING)
    netlist.add_argument("-o", "--output")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw a cell's layout")
    layout.add_argument("cell")
    layout.add_argument("--sizing", default=SIZING)
    layout.add_argument("-o", "--output")
    layout.set_defaults(run=_layout)

    for name, run, text in [("tables", _tables, "build the gm/ID tables from ngspice sweeps"),
                            ("size", _size, "size the first stage from the design file and the tables"),
                            ("lookup", _lookup, "size a device from the tables by gm/ID"),
                            ("charts", _charts, "draw the design charts from the tables"),
                            ("noise-split", _noise_split, "compare the first stage's noise split with equation (2)")]:
        command = commands.add_parser(name, help=text, add_help=False)
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(run=run)

    PASSED_ON.update({"tables": _tables, "size": _size, "lookup": _lookup, "charts": _charts,
                      "noise-split": _noise_split, "check": _check_passed})

    check = commands.add_parser("check", help="run a layout check of the project's own")
    check.add_argument("name", choices=["centroid", "rings"])
    check.add_argument("rest", nargs=argparse.REMAINDER)
    check.set_defaults(run=_check)

    # Hand the commands with their own parsers every argument after the name
    argv = sys.argv[1:] if argv is None else list(argv)
    for name, run in PASSED_ON.items():
        if argv[:1] == [name]:
            return run(argparse.Namespace(rest=argv[1:]))

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (design_file.DesignError, ValueError, RuntimeError) as error:
        print(f"embsizer {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
