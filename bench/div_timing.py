# ============================================================================
# div_timing.py : retimer slack and fb delay under supply ripple
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, read_wrdata

WAVES = "div_ideal.txt"
NAMES = ("flag", "vddc", "fb", "o3n", "o1", "r2n", "o0", "r1n", "ckd", "ck")
FLAT = "div_flat.txt"
FLAT_NAMES = ("vddc", "fb", "ck")

# Each retiming flop: its data and its clock
HOPS = (("o1", "o3n", "o1"), ("o0", "r2n", "o0"), ("ck", "r1n", "ckd"))

TANK_HZ = 4.0e9
FB_PERIOD = 32 / TANK_HZ
RIPPLE_HZ = 10e6
RIPPLE_START = 9e-9
RIPPLE_EDGES = 25          # two ripple periods of fb edges
SETTLE = 2e-9              # after the divider's release


# ----------------------------------------------------------------------------
# Retimer
# ----------------------------------------------------------------------------
def hop_margins(data_edges, clock_edges):
    """Smallest distance of a data change to the clock edge after it and to the one before it.

    Every data change must lie between two clock edges.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.size == 0:
        raise MeasureError("no data change to time")
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("the clock needs two or more rising edges in order")
    after = np.searchsorted(clock_edges, data_edges)
    if np.any(after == 0) or np.any(after == clock_edges.size):
        raise MeasureError("a data change lies outside the clock's edges")
    setup = clock_edges[after] - data_edges
    hold = data_edges - clock_edges[after - 1]
    return float(setup.min()), float(hold.min())


def retimer_slack(waves, start=SETTLE):
    """Setup and hold sides of every hop, from changes after START that have clock edges both sides."""
    level = 0.5 * float(np.mean(waves["vddc"]))
    result = {}
    for hop, data, clock in HOPS:
        time = waves["time"]
        changes = np.sort(np.concatenate([crossings(time, waves[data], level, "rise", start),
                                          crossings(time, waves[data], level, "fall", start)]))
        edges = crossings(time, waves[clock], level, "rise", start)
        if edges.size < 2:
            raise MeasureError("clock %s has no edges" % clock)
        inside = changes[(changes > edges[0]) & (changes < edges[-1])]
        if inside.size < 2:
            raise MeasureError("fewer than two changes of %s between clock edges" % data)
        result[hop] = hop_margins(inside, edges)
    return result


# ----------------------------------------------------------------------------
# fb delay against the ideal tank
# ----------------------------------------------------------------------------
def ripple_modulation(edges, flat_edges, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak of the edges' delay at the ripple frequency, and of the delay itself.

    The delay is each edge's offset from the same edge of the run without
    ripple. The tone is fitted by least squares with an offset and a slope.
    """
    edges = np.asarray(edges, dtype=float)
    flat_edges = np.asarray(flat_edges, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the delay modulation needs eight or more rising edges in order")
    if flat_edges.shape != edges.shape:
        raise MeasureError("%d edges with ripple against %d without" % (edges.size, flat_edges.size))
    delay = edges - flat_edges
    if np.any(np.abs(delay) > 0.1 * np.min(np.diff(edges))):
        raise MeasureError("the runs with and without ripple do not share their edges")
    span = edges[-1] - edges[0]
    if span * ripple_hz < 1.9:
        raise MeasureError("edges span %.2f ripple periods, two are needed" % (span * ripple_hz))
    phase = 2 * np.pi * ripple_hz * edges
    basis = np.column_stack([np.ones_like(edges), edges - edges[0], np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, delay, rcond=None)
    tone_pp = 2 * float(np.hypot(fit[2], fit[3]))
    return tone_pp, float(delay.max() - delay.min())


def nearest(candidates, edges):
    """The candidate edge nearest to each of EDGES."""
    candidates = np.asarray(candidates, dtype=float)
    if candidates.size < 2:
        raise MeasureError("no edges to match")
    index = np.clip(np.searchsorted(candidates, edges), 1, candidates.size - 1)
    left, right = candidates[index - 1], candidates[index]
    return np.where(np.abs(edges - left) <= np.abs(right - edges), left, right)


def tone_amplitude(time, value, tone_hz=RIPPLE_HZ):
    """Peak-to-peak of VALUE's component at TONE_HZ, fitted with an offset and a slope."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 or time.shape != value.shape:
        raise MeasureError("the tone fit needs eight or more samples")
    phase = 2 * np.pi * tone_hz * time
    basis = np.column_stack([np.ones_like(time), time - time[0], np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return 2 * float(np.hypot(fit[2], fit[3]))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(folder):
    waves = read_wrdata(Path(folder) / WAVES, NAMES)
    slack = retimer_slack(waves)
    worst = min(min(sides) for sides in slack.values())
    for hop, (setup, hold) in slack.items():
        print("retime_%s_setup_ps = %.1f" % (hop, setup * 1e12))
        print("retime_%s_hold_ps = %.1f" % (hop, hold * 1e12))
    print("retime_slack_ps = %.1f" % (worst * 1e12))

    if waves["flag"][0] > 0.5:
        return 0
    flat = read_wrdata(Path(folder) / FLAT, FLAT_NAMES)
    level = 0.5 * float(np.mean(waves["vddc"]))
    edges = crossings(waves["time"], waves["fb"], level, "rise", RIPPLE_START)
    flat_edges = crossings(flat["time"], flat["fb"], level, "rise", RIPPLE_START)
    if min(edges.size, flat_edges.size) < RIPPLE_EDGES:
        raise MeasureError("fewer than %d fb edges after %g ns" % (RIPPLE_EDGES, RIPPLE_START * 1e9))
    edges, flat_edges = edges[:RIPPLE_EDGES], flat_edges[:RIPPLE_EDGES]
    tone_pp, spread_pp = ripple_modulation(edges, flat_edges)

    ck_edges = crossings(waves["time"], waves["ck"], level, "rise", edges[0])
    ck_edges = ck_edges[ck_edges <= edges[-1]]
    ck_pp, _ = ripple_modulation(ck_edges, nearest(crossings(flat["time"], flat["ck"], level, "rise"), ck_edges))

    window = (waves["time"] >= edges[0]) & (waves["time"] <= edges[-1])
    vddc_flat = np.interp(waves["time"][window], flat["time"], flat["vddc"])
    vddc_pp = tone_amplitude(waves["time"][window], waves["vddc"][window] - vddc_flat)
    print("fb_ripple_pp_ps = %.3f" % (tone_pp * 1e12))
    print("fb_delay_spread_ps = %.3f" % (spread_pp * 1e12))
    print("ck_ripple_pp_ps = %.3f" % (ck_pp * 1e12))
    print("vddc_ripple_mv = %.3f" % (vddc_pp * 1e3))
    return 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("div_timing: SIGNOFF_DIR is not set")
    try:
        sys.exit(main(folder))
    except MeasureError as error:
        sys.exit("div_timing: %s" % error)
