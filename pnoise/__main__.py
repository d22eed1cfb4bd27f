import argparse
import sys

from .errors import MeasurementError
from .frequency import CROSSINGS, frequency, rising_crossings
from .readers import read_table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pnoise", description="phase-noise figures from ngspice output")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("frequency", help="frequency fitted over the last rising crossings of a wrdata vector")
    fit.add_argument("table", help="wrdata table (wr_singlescale, wr_vecnames)")
    fit.add_argument("vector", help="vector name in the header, such as v(dp,dn)")
    fit.add_argument("--crossings", type=int, default=CROSSINGS)
    fit.add_argument("--name", default="freq_hz", help="name printed before the value")

    times = commands.add_parser("crossings", help="rising crossing times of a wrdata vector, one a line")
    times.add_argument("table")
    times.add_argument("vector")

    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, [args.vector])
        scale = next(iter(table.values()))
        volts = table[args.vector]
        label = f"{args.table} {args.vector}"
        if args.command == "frequency":
            print(f"{args.name} = {frequency(scale, volts, args.crossings, label):.10e}")
        else:
            for time in rising_crossings(scale, volts, label):
                print(f"{time:.15e}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
