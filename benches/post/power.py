"""Average power drawn from the supplies over a window of a transient.

Each file holds v(SUPPLY) and i(vSUPPLY) pairs from wrdata; ngspice gives a
source's current flowing into its positive terminal, so a supply that
delivers power shows a negative current.
"""

import argparse
import re
import sys

import numpy as np

import waves
from waves import PostError

VOLTAGE = re.compile(r"v\((\w+)\)")


def average_power(table, t_from):
    time = table.scale
    window = time >= t_from
    if np.count_nonzero(window) < 2 or time[-1] - t_from <= 0:
        raise PostError(f"{table.path}: record ends before {t_from:.6g} s")
    supplies = [VOLTAGE.fullmatch(name).group(1) for name in table.names
                if VOLTAGE.fullmatch(name)]
    if not supplies:
        raise PostError(f"{table.path}: no v(SUPPLY) columns")
    total = np.zeros(np.count_nonzero(window))
    for supply in supplies:
        current = f"i(v{supply})"
        if current not in table:
            raise PostError(f"{table.path}: v({supply}) has no '{current}' column")
        total -= table.real(f"v({supply})")[window] * table.real(current)[window]
    span = time[window][-1] - time[window][0]
    return float(np.trapezoid(total, time[window]) / span)


def measure(argv):
    parser = argparse.ArgumentParser(prog="power.py", description=__doc__)
    parser.add_argument("--figure", nargs=2, action="append", metavar=("NAME", "FILE"),
                        required=True, help="print NAME in uW for the record FILE")
    parser.add_argument("--t-from", type=float, required=True)
    args = parser.parse_args(argv)

    figures = []
    for name, path in args.figure:
        figures.append((name, average_power(waves.read(path), args.t_from) * 1e6))
    return figures, []


def main(argv=None):
    return waves.main_wrapper("power.py", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
