import argparse
import math
import os
import re
import sys

import numpy as np

# A plain decimal or e-notation number, as ngspice writes them.  Python's
# float() alone would also take "nan", "inf" and "1_0".
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_NONFINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


class MeasureError(Exception):
    """A reason for a measurement to fail; its text is the one-line message."""


class _Parser(argparse.ArgumentParser):
    """Argument errors fail like every other check (status 1, one line)."""

    def error(self, message):
        raise MeasureError(f"bad arguments: {message}")


def parser(name):
    """An argument parser with the optional FILE every script takes."""
    p = _Parser(prog=f"{name}.py", description=name)
    p.add_argument("file", nargs="?", metavar="FILE",
                   help=f"wrdata table (default $SIGNOFF_DIR/{name}.dat)")
    return p


def data_path(name, given):
    """FILE if given, else $SIGNOFF_DIR/NAME.dat."""
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(folder, f"{name}.dat")


class Table:
    """Columns of one wrdata table, by name; `scale` is the first column."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self._data = data
        self.scale_name = names[0]
        self.scale = data[:, 0]

    def __len__(self):
        return self._data.shape[0]

    def __getitem__(self, name):
        return self._data[:, self.names.index(name)]

    def complex(self, name):
        return self[f"{name}_re"] + 1j * self[f"{name}_im"]


def read_table(path, columns, min_points=2):
    """Read a wrdata table and check that it holds `columns` with finite values."""
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc.strerror}") from None

    numbered = [(i + 1, ln) for i, ln in enumerate(lines) if ln.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    head_no, head = numbered[0]
    names = head.split()
    if any(_NUMBER.match(n) for n in names):
        raise MeasureError(f"{path}:{head_no}: no header line of column names "
                           "(the deck must `set wr_vecnames`)")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise MeasureError(f"{path}: column name repeated: {', '.join(dup)}")
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(has: {' '.join(names)})")

    rows = []
    for no, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{no}: {len(fields)} fields where the "
                               f"header names {len(names)}: {_clip(line)}")
        row = []
        for name, field in zip(names, fields):
            if _NONFINITE.match(field):
                raise MeasureError(f"{path}:{no}: {field} in column {name}")
            if not _NUMBER.match(field):
                raise MeasureError(f"{path}:{no}: unparsable line: {_clip(line)}")
            row.append(float(field))
        rows.append(row)
    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {min_points} "
                           "needed")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")
    return Table(path, names, data)


def _clip(line, width=60):
    line = line.strip()
    return repr(line if len(line) <= width else line[:width] + "...")


def require_increasing(table):
    """The scale (time, frequency) must rise strictly from point to point."""
    x = table.scale
    bad = np.nonzero(np.diff(x) <= 0)[0]
    if bad.size:
        k = int(bad[0])
        raise MeasureError(f"{table.path}: {table.scale_name} does not rise "
                           f"between points {k + 1} and {k + 2} "
                           f"({x[k]:.6g}, {x[k + 1]:.6g})")


def window_mean(t, y, t1, t2=None):
    """Time-weighted (trapezoidal) mean of y over the samples with t1 <= t <= t2
    (t2 None: to the end of the record)."""
    sel = t >= t1 if t2 is None else (t >= t1) & (t <= t2)
    where = (f"from {t1:.6g} s on" if t2 is None
             else f"between {t1:.6g} s and {t2:.6g} s")
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"fewer than 2 points {where} to average over")
    ts, ys = t[sel], y[sel]
    span = ts[-1] - ts[0]
    if span <= 0:
        raise MeasureError(f"no time span {where} to average over")
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / span)


def time_mean(t, y, t_from):
    """Time-weighted (trapezoidal) mean of y over t >= t_from."""
    return window_mean(t, y, t_from)


def format_figure(name, value):
    return f"{name} = {value:.6g}"


def run(name, measure):
    """Run measure() -> [(name, value), ...]; print the figures or fail.

    Nothing is printed on stdout until every figure is known and finite.
    """
    try:
        figures = measure()
        for fig, value in figures:
            if value is None or not math.isfinite(value):
                raise MeasureError(f"figure {fig} is not a finite number")
        text = "\n".join(format_figure(f, v) for f, v in figures)
    except MeasureError as exc:
        _fail(name, str(exc))
    except Exception as exc:  # a fault in the script fails the run too
        _fail(name, f"internal error: {type(exc).__name__}: {exc}")
    print(text)
    sys.stdout.flush()
    return 0


def _fail(name, message):
    message = " ".join(message.split())
    print(f"{name}: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def fraction_error(actual, expected):
    """|actual - expected| / |expected|."""
    return abs(actual - expected) / abs(expected)
