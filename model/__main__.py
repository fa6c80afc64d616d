# ==============================================================================
# __main__.py  model rows of one measurements file
# ==============================================================================
import argparse
import sys

from .parameters import MeasurementError, Parameters
from .report import figures, sizing_lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Model rows from a measurements file.")
    parser.add_argument("measurements", help="measurements.json of one corner")
    parser.add_argument("--sizing", action="store_true", help="also print the ACC1 step and gating for the bandwidth aims")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.load(arguments.measurements)
        found = figures(parameters)
        lines = found.lines()
        if arguments.sizing:
            lines += [f"note: {line}" for line in sizing_lines(parameters)]
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"note: model rows of corner {parameters.corner} from {arguments.measurements}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
