"""Reading what ngspice writes: `wrdata` tables and `name = value` lines."""
import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_wrdata(path, names):
    """Reads a table written by ngspice `wrdata FILE v1 v2 ...` (with `set wr_singlescale`
    and `set wr_vecnames`, or without: then every vector brings its own time column).

    Returns {"time": array, name: array, ...} for the names given, in the order written.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    rows = []
    header = None
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            if header is None and not rows:
                header = fields
                continue
            raise MeasureError(f"{path}:{lineno}: not a number in {line!r}")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    width = {len(r) for r in rows}
    if len(width) != 1:
        raise MeasureError(f"{path}: rows of different widths {sorted(width)}")
    data = np.array(rows)
    ncol = data.shape[1]
    if ncol == len(names) + 1:          # wr_singlescale: time, then one column a vector
        cols = {"time": data[:, 0]}
        for k, name in enumerate(names):
            cols[name] = data[:, k + 1]
    elif ncol == 2 * len(names):        # a time column before each vector
        cols = {"time": data[:, 0]}
        for k, name in enumerate(names):
            if not np.array_equal(data[:, 2 * k], data[:, 0]):
                raise MeasureError(f"{path}: vectors on different time scales")
            cols[name] = data[:, 2 * k + 1]
    else:
        raise MeasureError(f"{path}: {ncol} columns for vectors {names}")
    for name, col in cols.items():
        if not np.all(np.isfinite(col)):
            raise MeasureError(f"{path}: {name} holds NaN or infinity")
    if np.any(np.diff(cols["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return cols


def parse_figures(text):
    """`name = value` lines from an ngspice log, as {name: [values]}.

    A measure that failed (ngspice prints 'failed' or a NaN) raises MeasureError.
    """
    figures = {}
    for line in text.splitlines():
        if "failed" in line.lower() and ("meas" in line.lower() or "=" in line):
            raise MeasureError(f"failed measure: {line.strip()}")
        m = _FIGURE.match(line)
        if not m:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {raw}")
        figures.setdefault(name, []).append(value)
    return figures


def one_figure(figures, name):
    """The single value printed under name; raises if it is missing or printed twice."""
    values = figures.get(name)
    if not values:
        raise MeasureError(f"no figure {name}")
    if len(values) != 1:
        raise MeasureError(f"figure {name} printed {len(values)} times")
    return values[0]
