"""Reading what ngspice writes: `wrdata` tables and `name = value` lines."""
import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_wrdata(path, columns):
    """Reads a table written by ngspice `wrdata FILE VEC ...` with `set wr_singlescale`
    and `set wr_vecnames`: a header line `time VEC ...`, then one row a time point.

    columns maps each key the caller wants to the vector's name as ngspice writes it in
    the header (e.g. {"fout": "v(fout)"}); the header must name exactly time and those
    vectors, in that order, so that a table written with other or swapped columns is
    refused rather than read by position. Returns {"time": array, key: array, ...}.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    want = ["time"] + [name.lower() for name in columns.values()]
    rows = []
    header = None
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = [f.lower() for f in fields]
            if header != want:
                raise MeasureError(f"{path}: columns {header}, expected {want}")
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: not a number in {line!r}") from None
    if header is None:
        raise MeasureError(f"{path}: empty file")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    width = {len(r) for r in rows}
    if width != {len(want)}:
        raise MeasureError(f"{path}: rows of widths {sorted(width)} under {len(want)} column names")
    data = np.array(rows)
    cols = {"time": data[:, 0]}
    for k, key in enumerate(columns):
        cols[key] = data[:, k + 1]
    for name, col in cols.items():
        if not np.all(np.isfinite(col)):
            raise MeasureError(f"{path}: {name} holds NaN or infinity")
    if np.any(np.diff(cols["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return cols


def check_log(text):
    """Raises when ngspice fell back on its transient operating point: the values it
    then prints are a snapshot of a transient, not an operating point."""
    for line in text.splitlines():
        low = line.lower()
        if "transient op started" in low:
            raise MeasureError("ngspice fell back on a transient operating point"
                               f" ({line.strip()!r}): an operating point failed")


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
