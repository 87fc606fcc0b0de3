# Tail current prediction command

import argparse
import sys

from . import design as design_file
from . import lookup, varsource
from . import sizing as sizing_file
from .tables import POINTS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer predict varsource",
                                     description="Predict the tail current of varsource through the clock period.")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--folder", default="build/lut")
    parser.add_argument("--output", default="build/predict/schematic")
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    arguments = parser.parse_args(argv)

    print(f"predict: varsource from {arguments.sizing} at {', '.join(arguments.points)}")
    try:
        design = varsource.load_design(arguments.design)
        size = sizing_file.load_sizing(arguments.sizing)
        levels = sizing_file.sized_tail_levels(size, design, arguments.folder)
        predictions = varsource.predict_points(arguments.points, design, size["varsource"], levels, arguments.folder)
    except (varsource.SourceError, design_file.DesignError, lookup.TableError, sizing_file.SizingError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    print(varsource.format_predictions(predictions))
    path = varsource.write_predictions(predictions, arguments.output)
    print(f"predict: wrote {path} and one waveform per point beside it")
    failures = varsource.check_return(predictions)
    for failure in failures:
        print(f"predict: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
