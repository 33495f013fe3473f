# ------------------------------------------------------------------------------
# waveform.py : ngspice tables, edges, cycle windows and charge
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

STRICT_SCALES = ("time", "frequency")


def read_table(path, columns):
    """Read a wrdata table and return (scale, {name: array}) for the named columns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0][1]
    if any(is_number(name) for name in header):
        raise DataError(f"{path}: first line must hold the column names, found numbers")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise DataError(f"{path}, line {number}: expected {len(header)} fields, "
                            f"found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_number(field))
            raise DataError(f"{path}, line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}, line {number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: table has {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    scale = data[:, 0]
    check_scale(path, header[0], scale)
    return scale, {name: data[:, column_index(path, header, name)] for name in columns}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column_index(path, header, name):
    matches = [i for i, column in enumerate(header) if i > 0 and column == name]
    if not matches:
        matches = [i for i, column in enumerate(header)
                   if i > 0 and column.lower() == name.lower()]
    if not matches:
        raise DataError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
    # A complex vector is written as two columns of one name, so refuse to guess.
    if len(matches) > 1:
        raise DataError(f"{path}: column '{name}' appears {len(matches)} times")
    return matches[0]


def check_scale(path, name, scale):
    step = np.diff(scale)
    if name.lower() in STRICT_SCALES:
        bad = np.flatnonzero(step <= 0)
        if bad.size:
            raise DataError(f"{path}: scale '{name}' does not increase strictly "
                            f"at data row {bad[0] + 2}")
        return
    if np.all(step >= 0) or np.all(step <= 0):
        if scale[0] != scale[-1]:
            return
        raise DataError(f"{path}: sweep '{name}' does not move")
    raise DataError(f"{path}: sweep '{name}' is not monotonic")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times where value crosses level upward (or downward), linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    before, after = value[:-1], value[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midlevel(value):
    return 0.5 * (np.min(value) + np.max(value))


def rising_edges(time, value):
    return crossings(time, value, midlevel(value), rising=True)


def falling_edges(time, value):
    return crossings(time, value, midlevel(value), rising=False)


# ------------------------------------------------------------------------------
# Cycle windows
# ------------------------------------------------------------------------------

def period(edges, label="signal"):
    if len(edges) < 2:
        raise DataError(f"{label}: fewer than two rising edges of the reference")
    return float(np.median(np.diff(edges)))


def cycle_windows(time, ref, label="signal"):
    """(edge, start, end) of each REF cycle lying wholly inside the data."""
    edges = rising_edges(time, ref)
    half = 0.5 * period(edges, label)
    # Allow rounding at the ends, so a window that meets the data bounds is kept.
    slack = 1e-6 * half
    return [(edge, edge - half, edge + half) for edge in edges
            if edge - half >= time[0] - slack and edge + half <= time[-1] + slack]


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrate(time, value, start, end):
    """Trapezoidal integral of value over [start, end], end points interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean_over(time, value, start, end):
    return integrate(time, value, start, end) / (end - start)


def values_within(time, value, start, end):
    """Samples in [start, end] with the end points interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    inside = (time > start) & (time < end)
    return np.concatenate(([np.interp(start, time, value)], value[inside],
                           [np.interp(end, time, value)]))
