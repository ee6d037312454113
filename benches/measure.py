# ==============================================================================
# measure.py    Waveform reading and timing measurements
# ==============================================================================
"""Reading of ngspice wrdata files and the timing figures taken from them."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the header's names (lower case).
    A missing file, an empty table, a ragged row or a missing name raises.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    width = len(header)
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: a row does not have {width} columns")

    table = np.array(rows)
    data = {name: table[:, index] for index, name in enumerate(header)}
    if "time" in data and np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    for name in names or []:
        if name.lower() not in data:
            raise MeasureError(f"{path}: no column {name}")
    return data


def read_figures(path):
    """Read `name = value` lines, as the decks print them, into a dict."""
    figures = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}: unparsed value for {name}") from error
    return figures


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation.

    edge is "rise" (from below to at or above level) or "fall".
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge="rise", after=-math.inf):
    """The first crossing after a given time; raises where there is none."""
    times = crossings(time, value, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level} after {after}")
    return float(times[0])


# ------------------------------------------------------------------------------
# Latch timing
# ------------------------------------------------------------------------------

def skew(time, in_a, in_b, vdd, after=-math.inf):
    """D = t(in_b rise) - t(in_a rise) at vdd/2, for the first edges after a time."""
    t_a = first_crossing(time, in_a, vdd / 2, "rise", after)
    t_b = first_crossing(time, in_b, vdd / 2, "rise", after)
    return t_b - t_a


def resolution_time(time, in_a, in_b, q, qb, vdd, after=-math.inf, until=math.inf):
    """Time from the later latch input crossing vdd/2 until |q - qb| passes 3/5 vdd.

    Returns inf where the outputs have not separated by `until`.
    """
    t_a = first_crossing(time, in_a, vdd / 2, "rise", after)
    t_b = first_crossing(time, in_b, vdd / 2, "rise", after)
    start = max(t_a, t_b)
    difference = np.abs(np.asarray(q) - np.asarray(qb))
    times = crossings(time, difference, 0.6 * vdd, "rise")
    times = times[(times > start) & (times <= until)]
    if times.size == 0:
        return math.inf
    return float(times[0] - start)


# ------------------------------------------------------------------------------
# Metastability peak
# ------------------------------------------------------------------------------

def fit_peak(d_values, t_values):
    """Fit t = t0 - tau * ln|d - d_peak| to points on both sides of the peak.

    d_values are the delay differences, t_values the resolution times, at
    least two points below and one above the peak or one below and two above.
    The side of each point is taken from the order of t: the peak lies
    between the two adjacent points of largest t. Returns (d_peak, tau, t0).
    """
    d = np.asarray(d_values, dtype=float)
    t = np.asarray(t_values, dtype=float)
    if d.size != t.size or d.size < 3:
        raise MeasureError("fit_peak needs three or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(d)):
        raise MeasureError("fit_peak needs finite resolution times")
    order = np.argsort(d)
    d, t = d[order], t[order]
    if np.any(np.diff(d) <= 0):
        raise MeasureError("fit_peak needs distinct delay differences")

    # bracket: the adjacent pair with the largest summed resolution time
    pair = int(np.argmax(t[:-1] + t[1:]))
    low, high = d[pair], d[pair + 1]

    def residual(d_peak):
        x = np.log(np.abs(d - d_peak))
        design = np.column_stack([np.ones_like(x), -x])
        solution, *_ = np.linalg.lstsq(design, t, rcond=None)
        error = t - design @ solution
        return float(error @ error), solution

    # golden-section search for d_peak inside the bracket
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    margin = 1e-6 * (high - low)
    a, b = a + margin, b - margin
    c, e = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(80):
        if residual(c)[0] < residual(e)[0]:
            b = e
        else:
            a = c
        c, e = b - ratio * (b - a), a + ratio * (b - a)
    d_peak = (a + b) / 2
    _, (t0, tau) = residual(d_peak)
    if tau <= 0:
        raise MeasureError("fit_peak found no regenerative curve (tau <= 0)")
    return float(d_peak), float(tau), float(t0)


def worst(values, key=max):
    """The worst of several figures; raises on an empty or non-finite set."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose the worst from")
    if not all(math.isfinite(value) for value in values):
        return math.inf if key is max else -math.inf
    return key(values)
