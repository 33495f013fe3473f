# ------------------------------------------------------------------------------
# vco.py : frequency table and figures of the ring with its divider
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from walltowall.loop import VcoTable
from walltowall.waveform import DataError, crossings, mean_over, read_table

MEGA = 1e6
MILLI = 1e3
LOCK_FREQUENCY = 160e6
RATIO = 8
LOW_POINT, HIGH_POINT, TOP_POINT = 1, 7, 8
WINDOW_EDGE = 0.8


# ------------------------------------------------------------------------------
# One held VCP point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vcp: float
    frequency: float
    duty: float
    supply: float
    ratios: tuple


def edges(time, value, level, rising, label):
    found = crossings(time, value, level, rising=rising)
    if found.size < 3:
        raise DataError(f"{label}: {found.size} {'rising' if rising else 'falling'} "
                        f"edges, at least 3 needed")
    return found


def divider_ratios(clk_rising, fb_rising):
    """CLK rising edges in each whole FB period of the window."""
    return tuple(int(np.count_nonzero((clk_rising > start) & (clk_rising <= end)))
                 for start, end in zip(fb_rising[:-1], fb_rising[1:]))


def measure(time, vcp, clk, fb, idd, vdd, label):
    """Frequency, duty, supply and divider ratios over one measurement window."""
    level = 0.5 * vdd
    rising = edges(time, clk, level, True, f"{label} CLK")
    falling = edges(time, clk, level, False, f"{label} CLK")
    span = rising[-1] - rising[0]
    frequency = (rising.size - 1) / span

    # high time of each whole cycle between the first and last rising edge
    ends = falling[(falling > rising[0]) & (falling < rising[-1])]
    if ends.size != rising.size - 1:
        raise DataError(f"{label}: {rising.size} rising and {ends.size} falling CLK edges "
                        f"do not alternate")
    duty = float(np.mean((ends - rising[:-1]) / np.diff(rising)))

    supply = mean_over(time, idd, rising[0], rising[-1])
    mean_vcp = mean_over(time, vcp, rising[0], rising[-1])

    fb_rising = crossings(time, fb, level, rising=True)
    return Point(mean_vcp, float(frequency), duty, supply, divider_ratios(rising, fb_rising))


def window(time, mark, number):
    """Start and end of the longest stretch where the marker holds the number,
    so that the marker's ramps between other numbers do not count."""
    held = np.flatnonzero(np.abs(mark - number) < 1e-3)
    if held.size < 2:
        return None
    runs = np.split(held, np.flatnonzero(np.diff(held) > 1) + 1)
    longest = max(runs, key=len)
    return time[longest[0]], time[longest[-1]]


def read_points(path, vdd):
    """Every marked window of the vco deck's table, in order of its marker."""
    time, table = read_table(path, ["vcp", "clk", "fb", "idd", "mark"])
    points = []
    for number in range(1, TOP_POINT + 1):
        span = window(time, table["mark"], number)
        if span is None:
            raise DataError(f"{path}: no window marked {number}")
        inside = (time >= span[0]) & (time <= span[1])
        arrays = [table[name][inside] for name in ("vcp", "clk", "fb", "idd")]
        points.append(measure(time[inside], *arrays, vdd, f"{path} window {number}"))
    return points


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def table(points):
    """The model's table of the run, held at its end points beyond them: below
    0.5 V the control NMOS is off, and the top point lies within tens of mV of
    VDD."""
    return VcoTable.table([point.vcp for point in points], [point.frequency for point in points],
                          clamp=True)


def bracket(points, frequency):
    """Index of the first point above the frequency, and the share of the way to it."""
    f = np.array([point.frequency for point in points])
    index = int(np.searchsorted(f, frequency))
    if index == 0 or index == f.size:
        raise DataError(f"vco: {frequency / MEGA:.0f} MHz lies outside "
                        f"{f[0] / MEGA:.1f} to {f[-1] / MEGA:.1f} MHz")
    return index, (frequency - f[index - 1]) / (f[index] - f[index - 1])


def vco_figures(points, vdd):
    vco = table(points)
    v160, gain = vco.vcp_for(LOCK_FREQUENCY), vco.gain(LOCK_FREQUENCY)
    index, share = bracket(points, LOCK_FREQUENCY)
    below, above = points[index - 1], points[index]

    def at_lock(name):
        return getattr(below, name) + share * (getattr(above, name) - getattr(below, name))

    top = points[TOP_POINT - 1]
    if not top.ratios:
        raise DataError("vco: no whole FB period at the top point")
    worst = max(top.ratios, key=lambda ratio: abs(ratio - RATIO))
    return {
        "f_low_mhz":        points[LOW_POINT - 1].frequency / MEGA,
        "f_high_mhz":       points[HIGH_POINT - 1].frequency / MEGA,
        "f_top_mhz":        top.frequency / MEGA,
        "v160_v":           v160,
        "v160_margin_v":    min(v160 - WINDOW_EDGE, vdd - WINDOW_EDGE - v160),
        "gain_mhz_per_v":   gain / MEGA,
        "duty_pct":         100 * at_lock("duty"),
        "idd_ma":           at_lock("supply") * MILLI,
        "divider_ratio":    float(worst),
    }
