# Open-loop gain prediction command

import argparse
import math
import sys

from . import amplifier, lookup, varsource
from . import sizing as sizing_file
from .design import DesignError
from .predictions import PredictionError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer predict amplifier",
                                     description="Predict the open-loop gain of dynamp at the three corners.")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--folder", default="build/lut")
    parser.add_argument("--store", default="build/predict")
    arguments = parser.parse_args(argv)
    print(f"predict: open-loop gain of dynamp from {arguments.sizing} and the tables")
    try:
        conditions = varsource.load_design(arguments.design)["conditions"]
        sizing = sizing_file.load_sizing(arguments.sizing)
        written = amplifier.predict_gain(sizing, sizing["amplifier"], conditions, arguments.folder, arguments.store)
    except (amplifier.AmplifierError, DesignError, PredictionError, sizing_file.SizingError,
            lookup.TableError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    for point, values, path in written:
        print(f"predict: {point} gain {20 * math.log10(values['gain_high']):.2f} dB high, "
              f"{20 * math.log10(values['gain_low']):.2f} dB low; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
