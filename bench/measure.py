# ============================================================================
# measure.py : edge, phase, frequency and power measurements
# ============================================================================
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs per vector) into a dict of arrays.

    NAMES gives the vectors in the order they were written. Every vector must share the
    first column's time axis, which must rise strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError("waveform file missing: %s" % path)
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError("%s line %d: %d fields, expected %d"
                                   % (path, number, len(fields), 2 * len(names)))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError("%s line %d: not a number" % (path, number)) from None
    if len(rows) < 2:
        raise MeasureError("%s holds fewer than two samples" % path)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds a value that is not finite" % path)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError("%s: vectors on different time axes" % path)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("%s: time does not rise strictly" % path)
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time, value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, value, level, edge="rise", after=None):
    """Times at which VALUE crosses LEVEL, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be 'rise' or 'fall', not %r" % (edge,))
    time, value = _check_wave(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if after is not None:
        times = times[times > after]
    return times


def frequency(edges, cycles=None):
    """Mean frequency over the last CYCLES periods of a list of rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = edges.size - 1
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError("need %s periods, have %d edges" % (cycles, edges.size))
    span = edges[-1] - edges[-1 - cycles]
    if span <= 0:
        raise MeasureError("edges do not rise in time")
    return cycles / span


def count_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasureError("empty window")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def cycles_per_period(edges, marks):
    """Edges of a fast clock in each interval between slow MARKS, with every window moved so
    that its ends fall half a fast period from the fast edges on average.

    A divided clock's edge can sit within a few ps of a fast edge, and then solver noise in its
    delay moves a fast edge across a window's end and reads 31 and 33 for a steady 32. Only a
    delay change of half a fast period, a real slip, moves the count here.
    """
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("need at least two rising marks")
    if edges.size < 2 or edges[0] > marks[0] or edges[-1] < marks[-1]:
        raise MeasureError("the fast edges do not cover the marks")
    index = np.searchsorted(edges, marks, side="right") - 1
    index = np.clip(index, 0, edges.size - 2)
    period = edges[index + 1] - edges[index]
    phase = 2 * np.pi * (marks - edges[index]) / period
    mean_phase = np.angle(np.mean(np.exp(1j * phase))) % (2 * np.pi)
    shift = (mean_phase / (2 * np.pi) - 0.5) * np.median(period)
    starts = marks - shift
    return [count_between(edges, start, stop) for start, stop in zip(starts[:-1], starts[1:])]


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref edge time for each reference edge, positive when fb is late.

    Each reference edge is paired with the nearest feedback edge, which must lie within half
    a reference period, so a slipped cycle is an error rather than a small number.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        error = nearest - edge
        if abs(error) >= period / 2:
            raise MeasureError("no feedback edge within half a period of %.4g s" % edge)
        errors.append(error)
    return np.array(errors)


def worst_abs(values):
    """Largest magnitude of a non-empty sequence."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], trapezoidal over uneven steps.

    CURRENT is the current delivered by the supply (positive when it supplies power).
    """
    time, voltage = _check_wave(time, voltage)
    _, current = _check_wave(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window [%g, %g] outside the waveform" % (start, stop))
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))



# ----------------------------------------------------------------------------
# Lock windows
# ----------------------------------------------------------------------------
def integral_spread(codes, average):
    """Spread of the AVERAGE-cycle means of a modulated DAC code, in LSB."""
    codes = np.asarray(codes, dtype=float)
    if average < 1 or codes.size < average or not np.all(np.isfinite(codes)):
        raise MeasureError("need %d finite codes or more, have %d" % (average, codes.size))
    means = np.convolve(codes, np.ones(average) / average, mode="valid")
    return float(means.max() - means.min())


def lock_window(decisions, codes, fb_edges, ref_edges, period, average):
    """Decision counts, integral spread and fb count over the reference edges of one window.

    DECISIONS holds 1 for early and 0 for late, one a reference edge. The fb count takes the
    feedback edges within half a period of the window's first and last reference edges.
    """
    decisions = np.asarray(decisions)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if decisions.size != ref_edges.size or np.any((decisions != 0) & (decisions != 1)):
        raise MeasureError("one decision of 0 or 1 is needed for each reference edge")
    count = count_between(fb_edges, ref_edges[0] - period / 2, ref_edges[-1] + period / 2)
    return {"early": int(np.count_nonzero(decisions == 1)), "late": int(np.count_nonzero(decisions == 0)),
            "spread": integral_spread(codes, average), "fb_count": count, "cycles": int(ref_edges.size)}


def judge_lock(windows, count, band, balance):
    """Lock: COUNT windows, each with both decision signs, a spread within BAND and an exact count,
    and early minus late decisions over all of them within BALANCE either way."""
    if len(windows) != count:
        raise MeasureError("lock needs %d windows, have %d" % (count, len(windows)))
    total = sum(window["early"] - window["late"] for window in windows)
    return abs(total) <= balance and all(
        window["early"] > 0 and window["late"] > 0 and window["spread"] <= band
        and window["fb_count"] == window["cycles"] for window in windows)
