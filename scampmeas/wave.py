import argparse
import os
import re
import sys

import numpy as np

SCALES = ("time", "frequency")
_NUM = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"  # one way to match each number
NUM_RE = re.compile(_NUM)
_ROW_RE = re.compile(r"\s*(?:%s\s+)*%s\s*" % (_NUM, _NUM))


class MeasError(ValueError):
    """A measurement that cannot be made: bad input or an undecided result."""


class Table(dict):
    """Columns by name; names are matched case-insensitively and a missing
    name raises MeasError naming the column and the file."""

    path = "<table>"

    def __getitem__(self, name):
        try:
            return dict.__getitem__(self, name.lower())
        except KeyError:
            raise MeasError(f"{self.path}: no column '{name}'") from None

    def __contains__(self, name):
        return dict.__contains__(self, name.lower())


def read_lines(path):
    """The lines of a text file; a missing, unreadable or binary file is a
    MeasError."""
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None


def read_columns(path):
    """Read a table that ngspice's wrdata writes with wr_singlescale and
    wr_vecnames: a header line of names, then rows of numbers. Returns (names,
    data): names in header order, lower-cased, the scale (time or frequency)
    first; data with one column per name. Names other than the scale may
    repeat. Rows whose scale value repeats the previous row exactly are
    dropped; any other non-increase of the scale is an error."""
    path = str(path)
    lines = read_lines(path)
    numbered = [(i + 1, s) for i, s in enumerate(lines) if s.strip()]
    if not numbered:
        raise MeasError(f"{path}: empty file")
    names = numbered[0][1].lower().split()
    if _ROW_RE.fullmatch(numbered[0][1]):
        raise MeasError(f"{path}: no header line of names")
    if names[0] not in SCALES:
        raise MeasError(f"{path}: header starts with '{names[0]}', not time or frequency")
    rows = numbered[1:]
    if not rows:
        raise MeasError(f"{path}: no data rows")
    ncol = len(rows[0][1].split())
    for lineno, s in rows:
        if not _ROW_RE.fullmatch(s):
            bad = next((w for w in s.split() if not NUM_RE.fullmatch(w)), s.strip())
            raise MeasError(f"{path}:{lineno}: not a finite number: '{bad}'")
        if len(s.split()) != ncol:
            raise MeasError(f"{path}:{lineno}: {len(s.split())} values, expected {ncol}")
    data = np.array([s.split() for _, s in rows], dtype=float)
    if not np.all(np.isfinite(data)):
        lineno = rows[int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])][0]
        raise MeasError(f"{path}:{lineno}: value out of floating-point range")
    # the scale may be named twice over one column, or written twice in the
    # data (as `wrdata FILE all` does) with both copies equal
    if len(names) == ncol + 1 and names[1] == names[0]:
        names = names[1:]
    elif len(names) == ncol and ncol >= 2 and names[1] == names[0]:
        if not np.array_equal(data[:, 0], data[:, 1]):
            raise MeasError(f"{path}: two '{names[0]}' columns that differ")
        names, data = names[1:], data[:, 1:]
    if len(names) != data.shape[1]:
        raise MeasError(f"{path}: header has {len(names)} names for {data.shape[1]} data columns")
    if names.count(names[0]) > 1:
        raise MeasError(f"{path}: scale '{names[0]}' named again among the columns")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        lineno = rows[int(np.nonzero(step < 0)[0][0]) + 1][0]
        raise MeasError(f"{path}:{lineno}: {names[0]} decreases")
    data = data[np.concatenate(([True], step > 0))]
    if len(data) < 2:
        raise MeasError(f"{path}: fewer than two distinct {names[0]} points")
    return names, data


def read_table(path):
    """Read a wrdata table into a Table: name -> numpy array, the scale under
    'time' or 'frequency'. Repeated names are an error here."""
    names, data = read_columns(path)
    tab = Table()
    tab.path = str(path)
    for i, n in enumerate(names):
        if n in tab:
            raise MeasError(f"{path}: column '{n}' appears twice")
        dict.__setitem__(tab, n, data[:, i])
    return tab


def check_record(t, v):
    """t and v as float arrays, checked: same 1-D shape, at least two points,
    finite, t strictly increasing."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError(f"scale and signal differ in shape: {t.shape} vs {v.shape}")
    if len(t) < 2:
        raise MeasError("record shorter than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("record holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasError("scale is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples.
    edge='rise': from below to at-or-above; edge='fall': from above to
    at-or-below."""
    t, v = check_record(t, v)
    if edge == "rise":
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def value_at(t, v, tq):
    """v linearly interpolated at tq (scalar or array); error if any tq lies
    outside the record."""
    t, v = check_record(t, v)
    q = np.asarray(tq, dtype=float)
    if not np.all(np.isfinite(q)) or np.any(q < t[0]) or np.any(q > t[-1]):
        raise MeasError(f"instant {tq} outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    return np.interp(q, t, v)


# ---- command-line plumbing shared by the measurement modules


def parser(prog, description, filename, epilog=None):
    """Argument parser with the optional DIR argument (default $SIGNOFF_DIR);
    its usage errors raise MeasError so that they end as one line."""
    p = argparse.ArgumentParser(prog=prog, description=description, epilog=epilog)
    p.add_argument("dir", nargs="?", default=None,
                   help=f"folder holding {filename} (default: $SIGNOFF_DIR)")

    def fail(msg):
        raise MeasError(msg)

    p.error = fail
    return p


def signoff_dir(arg):
    d = arg if arg is not None else os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("no folder given and SIGNOFF_DIR is not set")
    return d


def figure(name, value):
    """One figure line, 'name = value'."""
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not np.isfinite(value):
        raise MeasError(f"figure {name} is not a finite number")
    return f"{name} = {float(value):.6g}"


def run_cli(prog, body, argv):
    """Run body(argv) -> list of output lines. On success print them and
    return 0; on failure print one line on stderr, nothing on stdout, and
    return 1."""
    try:
        lines = body(argv)
    except (MeasError, OSError, ValueError) as e:
        msg = " ".join(str(e).split()) or type(e).__name__
        print(f"{prog}: error: {msg}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
