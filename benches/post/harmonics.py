"""Second and third harmonic relative to the fundamental, over whole periods after t-from."""

import argparse
import sys

import waves
from waves import PostError

PER_PERIOD = 256


def measure(argv):
    parser = argparse.ArgumentParser(prog="harmonics.py", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--t-from", type=float, required=True)
    parser.add_argument("--column", help="signal column (default: the first after the scale)")
    args = parser.parse_args(argv)
    if args.f0 <= 0:
        raise PostError("need f0 > 0")

    table = waves.read(args.file)
    column = args.column
    if column is None:
        if not table.names:
            raise PostError(f"{table.path}: no column after the scale")
        column = table.names[0]

    periods = waves.whole_periods(table.scale[-1] - args.t_from, args.f0)
    if periods < 1:
        raise PostError(f"{table.path}: less than one period after {args.t_from:.6g} s")
    stop = args.t_from + periods / args.f0
    samples = waves.resample(table, column, args.t_from, stop, periods * PER_PERIOD,
                             fit_from=args.t_from, fit_to=stop)
    fundamental = abs(waves.phasor(samples, periods, 1))
    if fundamental <= 0:
        raise PostError(f"{table.path}: no tone at {args.f0:.6g} Hz")
    figures = []
    for order in (2, 3):
        harmonic = abs(waves.phasor(samples, periods, order))
        if harmonic <= 0:
            raise PostError(f"{table.path}: harmonic {order} is exactly zero")
        figures.append((f"h{order}_dbc", waves.db20(harmonic / fundamental)))
    return figures, []


def main(argv=None):
    return waves.main_wrapper("harmonics.py", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
