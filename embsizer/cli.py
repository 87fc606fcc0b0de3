# embsizer command line

import argparse
import sys
from pathlib import Path

from . import design as design_file

DESIGN = "design/integrator.toml"


def _netlist(arguments):
    from . import netlist
    output = Path(arguments.output or f"build/netlist/{arguments.cell}.spice")
    netlist.write(arguments.cell, arguments.design, output)
    print(f"netlist: wrote {output}")
    return 0


def _layout(arguments):
    from .layout import inpair
    cells = {"inpair": inpair.draw}
    if arguments.cell not in cells:
        raise ValueError(f"no layout generator for cell {arguments.cell}; known cells: {', '.join(cells)}")
    output = Path(arguments.output or f"build/gds/{arguments.cell}.gds")
    cells[arguments.cell](arguments.design, output)
    print(f"layout: wrote {output}")
    return 0


def _tables(arguments):
    from . import tables
    return tables.main(arguments.rest)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer", description="Size, draw and check the SC integrator on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render a cell's netlist from its template")
    netlist.add_argument("cell")
    netlist.add_argument("--design", default=DESIGN)
    netlist.add_argument("-o", "--output")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw a cell's layout")
    layout.add_argument("cell")
    layout.add_argument("--design", default=DESIGN)
    layout.add_argument("-o", "--output")
    layout.set_defaults(run=_layout)

    for name, run, text in [("tables", _tables, "build the gm/ID tables from ngspice sweeps"),
                            ("lookup", _lookup, "size a device from the tables by gm/ID"),
                            ("charts", _charts, "draw the design charts from the tables")]:
        command = commands.add_parser(name, help=text, add_help=False)
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(run=run)

    check = commands.add_parser("check", help="run a layout check of the project's own")
    check.add_argument("name", choices=["centroid", "rings"])
    check.add_argument("rest", nargs=argparse.REMAINDER)
    check.set_defaults(run=_check)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (design_file.DesignError, ValueError, RuntimeError) as error:
        print(f"embsizer {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
