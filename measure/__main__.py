# ----------------------------------------------------------------------------
# __main__.py  command line for record inspection
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .errors import MeasureError
from .record import read_record
from .report import print_figures
from .tones import tone


def _vectors(arguments):
    record = read_record(arguments.file)
    scale = record.scale
    print(f"{record.scale_name}  {scale.size} points  "
          f"{scale[0]:.9g} to {scale[-1]:.9g}")
    for name, values in record.vectors.items():
        kind = "complex" if np.iscomplexobj(values) else "real"
        print(f"{name}  {kind}")


def _tone(arguments):
    record = read_record(arguments.file).transient()
    if arguments.negative:
        value = record.difference(arguments.positive, arguments.negative)
    else:
        value = record.vector(arguments.positive)
    amplitude = tone(record.scale, value, arguments.frequency,
                     arguments.start, arguments.window)
    print_figures({"amplitude": abs(amplitude),
                   "phase_deg": np.degrees(np.angle(amplitude))})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    listing = commands.add_parser("vectors", help="list the vectors of a record")
    listing.add_argument("file")
    listing.set_defaults(action=_vectors)

    single = commands.add_parser("tone", help="peak amplitude of one tone")
    single.add_argument("file")
    single.add_argument("positive")
    single.add_argument("negative", nargs="?")
    single.add_argument("--frequency", type=float, required=True)
    single.add_argument("--start", type=float, required=True)
    single.add_argument("--window", type=float, required=True)
    single.set_defaults(action=_tone)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
