# embsizer command line

import argparse
import importlib
import sys
from pathlib import Path

from . import design as design_file

SIZING = "design/integrator.sizing.toml"

# Commands whose modules parse their own arguments
OWN_PARSERS = {
    "tables": ("embsizer.tables", "build the gm/ID tables from ngspice sweeps"),
    "size": ("embsizer.sizing", "size the first stage and the variable current source from the tables"),
    "lookup": ("embsizer.lookup", "size a device from the tables by gm/ID"),
    "charts": ("embsizer.charts", "draw the design charts from the tables"),
    "noise-split": ("embsizer.noise_split", "compare the first stage's noise split with equation (2)"),
    "predict varsource": ("embsizer.predict_varsource", "predict the tail current of the variable current source"),
    "check tanh": ("embsizer.tanh_check", "hold the predicted tail current against a transient"),
    "check centroid": ("embsizer.checks.centroid", "check the common centroid of a matched pair or ratio group"),
    "check rings": ("embsizer.checks.guard_ring", "check the guard rings of matched groups"),
    "check cm-loop": ("embsizer.cm_loop", "measure the phase margin of both common-mode loops"),
    "check settle": ("embsizer.settle_check", "judge settling and hold in the settle bench's own settings"),
    "check static": ("embsizer.static_check", "judge the loop and noise benches' own rows"),
    "check startup": ("embsizer.startup", "hold the oc level against its servo and start oc at both rails"),
    "check modulator": ("embsizer.modulator", "check the first integrator's swing, moves and SQNR in the modulator"),
    "predict amplifier": ("embsizer.predict_amplifier", "predict the amplifier's open-loop gain at the three corners"),
    "predict settle": ("embsizer.settling", "predict the settling time of the amplifying phase at the three corners"),
    "predict loop": ("embsizer.loop_model", "predict the integrator's loop-gain margin in both phases at the three corners"),
    "predict noise": ("embsizer.integrator_noise", "predict the integrator's noise held on C1 at the three corners"),
    "search": ("embsizer.search", "search the output stage, the feedback, the high tail and the phics edges with the benches in the loop"),
}


def _netlist(arguments):
    from . import netlist
    output = Path(arguments.output or f"build/netlist/{arguments.cell}.spice")
    if arguments.variant:
        output = Path(arguments.output or f"build/netlist/{arguments.cell}_{arguments.variant}.spice")
    netlist.write(arguments.cell, arguments.sizing, output, variant=arguments.variant)
    print(f"netlist: wrote {output}")
    return 0


def _layout(arguments):
    from .layout import inpair, varsource
    cells = {"inpair": inpair.draw, "varsource": varsource.draw}
    if arguments.cell not in cells:
        raise ValueError(f"no layout generator for cell {arguments.cell}; known cells: {', '.join(cells)}")
    output = Path(arguments.output or f"build/gds/{arguments.cell}.gds")
    cells[arguments.cell](arguments.sizing, output)
    print(f"layout: wrote {output}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # Hand every argument after the command's name to its own parser
    for name, (module, _) in OWN_PARSERS.items():
        words = name.split()
        if argv[:len(words)] == words:
            return importlib.import_module(module).main(argv[len(words):])

    parser = argparse.ArgumentParser(
        prog="embsizer", description="Size, draw and check the SC integrator on IHP SG13G2.",
        epilog="Also: " + "; ".join(f"{name} ({text})" for name, (_, text) in OWN_PARSERS.items())
               + ". Each takes --help.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, text in [("netlist", _netlist, "render a cell's netlist from its template"),
                            ("layout", _layout, "draw a cell's layout")]:
        command = commands.add_parser(name, help=text)
        command.add_argument("cell")
        command.add_argument("--sizing", default=SIZING)
        command.add_argument("-o", "--output")
        if name == "netlist":
            command.add_argument("--variant", help="a test variant of the cell's template (dynamp: cmbreak; integrator: ccon)")
        command.set_defaults(run=run)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (design_file.DesignError, ValueError, RuntimeError) as error:
        print(f"embsizer {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
