"""Reader for ngspice `wrdata` files and the shared pieces of the post scripts.

Format (ngspice 45, `set wr_singlescale` and `set wr_vecnames`):
one header line of names, the scale (time or frequency) first, then one row per
point. A real vector takes one column; a complex vector takes two adjacent
columns under the same name, real part then imaginary part. Without
`wr_singlescale` the scale repeats before every vector; that file is refused.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class PostError(Exception):
    """A file or a measure that cannot give a figure."""


def run_path(name):
    """A file named on the command line, relative to SIGNOFF_DIR when set."""
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / path


class Waves:
    """Columns of one wrdata file, by name; complex vectors as complex arrays."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    @property
    def names(self):
        return list(self.columns)

    def __contains__(self, name):
        return name in self.columns

    def column(self, name):
        if name not in self.columns:
            raise PostError(f"{self.path}: no column '{name}' (has: {', '.join(self.names)})")
        return self.columns[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise PostError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise PostError(f"{self.path}: column '{name}' is real, a complex vector is needed")
        return values


def read(name):
    path = run_path(name)
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PostError(f"{path}: not a text file") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise PostError(f"{path}: empty file")

    header = lines[0].split()
    if len(header) < 2:
        raise PostError(f"{path}: header has no vector names (wr_vecnames not set?)")
    if _is_number(header[0]):
        raise PostError(f"{path}: first line is numbers, not names (wr_vecnames not set?)")

    # (name, first field, is complex)
    fields = []
    index = 1
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        fields.append((name, index, pair))
        index += 2 if pair else 1
    seen = {header[0]}
    for name, _, _ in fields:
        if name in seen:
            raise PostError(f"{path}: name '{name}' appears twice (wr_singlescale not set?)")
        seen.add(name)

    rows = lines[1:]
    if not rows:
        raise PostError(f"{path}: no data rows")
    data = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, start=2):
        values = line.split()
        if len(values) != len(header):
            raise PostError(
                f"{path}: line {number} has {len(values)} fields, header has {len(header)}")
        try:
            data[number - 2] = [float(value) for value in values]
        except ValueError:
            raise PostError(f"{path}: line {number} is not all numbers") from None
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: holds nan or inf")

    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise PostError(f"{path}: scale '{header[0]}' goes backwards")
    # The scale is printed with 9 digits; steps shorter than that print as
    # repeats. Keep the last row of each repeat.
    keep = np.append(np.diff(scale) > 0, True)

    columns = {}
    for name, first, pair in fields:
        if pair:
            columns[name] = data[keep, first] + 1j * data[keep, first + 1]
        else:
            columns[name] = data[keep, first]
    return Waves(path, header[0], scale[keep], columns)


def write(name, scale_name, scale, columns):
    """Write columns as ngspice wrdata does; complex arrays take two columns."""
    names = [scale_name]
    blocks = [np.asarray(scale, dtype=float)]
    for key, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [key, key]
            blocks += [values.real, values.imag]
        else:
            names.append(key)
            blocks.append(values.astype(float))
    lines = [" " + " ".join(f"{key:<15}" for key in names)]
    for row in np.column_stack(blocks):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(name).write_text("\n".join(lines) + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def resample(waves, name, start, stop, count, fit_from=None, fit_to=None):
    """Column `name` at `count` even points start + k (stop - start) / count.

    A cubic spline through the simulator points: piecewise-linear
    interpolation of a tone on an uneven grid makes spurious harmonics near
    -60 dBc at 64 points a period; the spline keeps them below -120 dBc.
    Only points in [fit_from, fit_to] are used, so a step edge outside the
    window cannot ring into it.
    """
    time = waves.scale
    values = waves.real(name)
    fit_from = time[0] if fit_from is None else fit_from
    fit_to = time[-1] if fit_to is None else fit_to
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise PostError(
            f"{waves.path}: record {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
            f"{start:.6g} s to {stop:.6g} s")
    inside = (time >= fit_from - slack) & (time <= fit_to + slack)
    if np.count_nonzero(inside) < 4:
        raise PostError(
            f"{waves.path}: fewer than 4 points between {fit_from:.6g} s and {fit_to:.6g} s")
    spline = CubicSpline(time[inside], values[inside])
    return spline(start + (stop - start) * np.arange(count) / count)


def phasor(samples, periods, order=1):
    """Peak amplitude and phase of harmonic `order` of even samples over whole periods."""
    count = len(samples)
    turns = order * periods * np.arange(count) / count
    return 2.0 * np.sum(samples * np.exp(-2j * np.pi * turns)) / count


def whole_periods(span, f0):
    """Number of whole periods of f0 in span, forgiving print rounding."""
    return int(math.floor(span * f0 + 1e-6))


def db20(ratio):
    return 20.0 * math.log10(ratio)


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def figure_lines(figures, notes=()):
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise PostError(f"{name} is {value}: cannot be measured")
        lines.append(f"{name} = {value:.6g}")
    for note in notes:
        if "=" in note:
            raise ValueError(f"note holds '=': {note}")
        lines.append(note)
    return lines


def main_wrapper(script, measure, argv):
    """Run measure(argv) -> (figures, notes); print all figures or none.

    Returns the exit status: 0, or 1 with the reason on stderr.
    """
    try:
        figures, notes = measure(argv)
        lines = figure_lines(figures, notes)
    except PostError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
