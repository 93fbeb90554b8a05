"""Input 1 dB compression point from a stepped-power transient.

Step k runs from t0 + k tstep to t0 + (k + 1) tstep with available power
pstart + k pstep dBm. The fundamental at the 50 ohm load is taken over the
whole periods in the last half of each step.
"""

import argparse
import sys

import numpy as np

import waves
from waves import PostError

LOAD = 50.0
PER_PERIOD = 256


def step_gains(table, column, f0, t0, tstep, pstart, pstep, nsteps):
    periods = waves.whole_periods(tstep / 2, f0)
    if periods < 1:
        raise PostError(f"{table.path}: half a step ({tstep / 2:.6g} s) is shorter than a period")
    available = pstart + pstep * np.arange(nsteps)
    gains = np.empty(nsteps)
    for step in range(nsteps):
        step_start = t0 + step * tstep
        step_end = step_start + tstep
        start = step_end - periods / f0
        samples = waves.resample(table, column, start, step_end, periods * PER_PERIOD,
                                 fit_from=step_start, fit_to=step_end)
        amplitude = abs(waves.phasor(samples, periods))
        if amplitude <= 0:
            raise PostError(f"{table.path}: no tone at {f0:.6g} Hz in step {step}")
        gains[step] = waves.dbm(amplitude**2 / (2 * LOAD)) - available[step]
    return available, gains


def one_db_point(available, gains):
    """Available power where the gain first falls 1 dB below the first step's, or None."""
    target = gains[0] - 1.0
    for step in range(1, len(gains)):
        if gains[step] <= target:
            fraction = (gains[step - 1] - target) / (gains[step - 1] - gains[step])
            return available[step - 1] + fraction * (available[step] - available[step - 1])
    return None


def measure(argv):
    parser = argparse.ArgumentParser(prog="compression.py", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--tstep", type=float, required=True)
    parser.add_argument("--pstart", type=float, required=True)
    parser.add_argument("--pstep", type=float, required=True)
    parser.add_argument("--nsteps", type=int, required=True)
    parser.add_argument("--column", help="load voltage column (default: the first after the scale)")
    parser.add_argument("--name", default="ip1db_dbm")
    args = parser.parse_args(argv)
    if args.f0 <= 0 or args.tstep <= 0 or args.pstep <= 0 or args.nsteps < 2:
        raise PostError("need f0 > 0, tstep > 0, pstep > 0 and nsteps >= 2")

    table = waves.read(args.file)
    column = args.column
    if column is None:
        if not table.names:
            raise PostError(f"{table.path}: no column after the scale")
        column = table.names[0]

    available, gains = step_gains(table, column, args.f0, args.t0, args.tstep,
                                  args.pstart, args.pstep, args.nsteps)
    point = one_db_point(available, gains)
    notes = []
    if point is None:
        point = available[-1]
        notes.append(f"{args.name} is a lower bound: no 1 dB compression up to "
                     f"{point:.6g} dBm")
    figures = [(args.name, float(point)), (f"{args.name}_gain_db", float(gains[0]))]
    return figures, notes


def main(argv=None):
    return waves.main_wrapper("compression.py", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
