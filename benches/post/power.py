"""Average power drawn from the supplies over whole clock periods of a transient.

Each file holds v(SUPPLY) and i(vSUPPLY) pairs from wrdata; ngspice gives a
source's current flowing into its positive terminal, so a supply that
delivers power shows a negative current. The window starts at --t-from and
spans --periods clock periods exactly; its ends are interpolated, so the
figure does not depend on where the simulator put its points.
"""

import argparse
import re
import sys

import numpy as np

import waves
from waves import PostError

VOLTAGE = re.compile(r"v\((\w+)\)")


def average_power(table, t_from, period, periods, supplies=None):
    if not period > 0:
        raise PostError(f"clock period {period:.6g} s is not positive")
    if periods < 1:
        raise PostError(f"{periods} clock periods: the window needs at least one")
    t_to = t_from + periods * period
    time = table.scale
    if time[0] > t_from or time[-1] < t_to - 1e-6 * period:
        raise PostError(f"{table.path}: record {time[0]:.6g} to {time[-1]:.6g} s does not cover"
                        f" {periods} periods from {t_from:.6g} s (to {t_to:.6g} s)")

    found = [VOLTAGE.fullmatch(name).group(1) for name in table.names if VOLTAGE.fullmatch(name)]
    if not found:
        raise PostError(f"{table.path}: no v(SUPPLY) columns")
    for supply in supplies or []:
        if supply not in found:
            raise PostError(f"{table.path}: no v({supply}) column")
    power = np.zeros_like(time)
    for supply in supplies or found:
        current = f"i(v{supply})"
        if current not in table:
            raise PostError(f"{table.path}: v({supply}) has no '{current}' column")
        power -= table.real(f"v({supply})") * table.real(current)

    # window ends interpolated
    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate([[t_from], time[inside], [t_to]])
    values = np.interp(grid, time, power)
    return float(np.trapezoid(values, grid) / (t_to - t_from))


def measure(argv):
    parser = argparse.ArgumentParser(prog="power.py", description=__doc__)
    parser.add_argument("--figure", nargs=2, action="append", default=[],
                        metavar=("NAME", "FILE"), help="print NAME in uW, every supply in FILE")
    parser.add_argument("--supply-figure", nargs=3, action="append", default=[],
                        metavar=("NAME", "FILE", "SUPPLY"), help="print NAME in uW, SUPPLY alone")
    parser.add_argument("--t-from", type=float, required=True, help="window start (s)")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--periods", type=int, required=True, help="whole periods averaged")
    args = parser.parse_args(argv)
    if not args.figure and not args.supply_figure:
        raise PostError("no --figure or --supply-figure asked for")

    figures = []
    for name, path in args.figure:
        power = average_power(waves.read(path), args.t_from, args.period, args.periods)
        figures.append((name, power * 1e6))
    for name, path, supply in args.supply_figure:
        power = average_power(waves.read(path), args.t_from, args.period, args.periods, [supply])
        figures.append((name, power * 1e6))
    return figures, []


def main(argv=None):
    return waves.main_wrapper("power.py", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
