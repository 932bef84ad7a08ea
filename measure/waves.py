# ==============================================================================
# waves.py    Reader for ngspice wrdata tables
# ==============================================================================

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns=()):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return table


def add_record_argument(parser, name):
    """The optional record argument of a measurement, which defaults to name in $SIGNOFF_DIR."""
    parser.add_argument("record", nargs="?", help=f"wrdata table (default: $SIGNOFF_DIR/{name})")


def record_path(given, name):
    return given or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name}={value!r} is not a number") from None


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(compute):
    """Print the figures that compute() returns, or the error; the exit status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0
