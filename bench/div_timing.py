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

# Each retiming flop: its data and its clock
HOPS = (("o1", "o3n", "o1"), ("o0", "r2n", "o0"), ("ck", "r1n", "ckd"))

TANK_HZ = 4.0e9
FB_PERIOD = 32 / TANK_HZ
CK_PERIOD = 2 / TANK_HZ
RIPPLE_HZ = 10e6
RIPPLE_START = 2e-9
RIPPLE_EDGES = 25          # two ripple periods of fb edges, after the first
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
def tone_fit(time, value, tone_hz=RIPPLE_HZ):
    """Peak-to-peak of VALUE's component at TONE_HZ and the fit's rms residual.

    The regulators still settle slowly during the run, so a parabola is fitted
    beside the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 or time.shape != value.shape:
        raise MeasureError("the tone fit needs eight or more samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the tone fit was given a value that is not finite")
    span = time[-1] - time[0]
    if span * tone_hz < 1.9:
        raise MeasureError("samples span %.2f ripple periods, two are needed" % (span * tone_hz))
    phase = 2 * np.pi * tone_hz * time
    middle = (time - 0.5 * (time[0] + time[-1])) / span
    basis = np.column_stack([np.ones_like(time), middle, middle ** 2, np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, value, rcond=None)
    residual = float(np.std(value - basis @ fit))
    return 2 * float(np.hypot(fit[3], fit[4])), residual


def grid_delay(edges, period):
    """Each edge's offset from a grid of PERIOD through the first edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the delay modulation needs eight or more rising edges in order")
    counts = np.round((edges - edges[0]) / period)
    if np.any(np.diff(counts) != 1):
        raise MeasureError("edges are not one period of %.4g s apart" % period)
    return edges - edges[0] - counts * period


def ripple_modulation(edges, period, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak at the ripple frequency of the edges' delay from the ideal tank's grid,
    and the fit's rms residual."""
    return tone_fit(edges, grid_delay(edges, period), ripple_hz)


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
    level = 0.5 * float(np.mean(waves["vddc"]))
    # The first fb edge after the release lands a few ps off the others, so
    # it is skipped.
    edges = crossings(waves["time"], waves["fb"], level, "rise", RIPPLE_START)
    if edges.size < RIPPLE_EDGES + 1:
        raise MeasureError("fewer than %d fb edges after %g ns" % (RIPPLE_EDGES + 1, RIPPLE_START * 1e9))
    edges = edges[1:RIPPLE_EDGES + 1]
    tone_pp, residual = ripple_modulation(edges, FB_PERIOD)

    ck_edges = crossings(waves["time"], waves["ck"], level, "rise", edges[0])
    ck_pp, _ = ripple_modulation(ck_edges[ck_edges <= edges[-1]], CK_PERIOD)

    window = (waves["time"] >= edges[0]) & (waves["time"] <= edges[-1])
    vddc_pp, _ = tone_fit(waves["time"][window], waves["vddc"][window])
    print("fb_ripple_pp_ps = %.3f" % (tone_pp * 1e12))
    print("fb_fit_residual_ps = %.3f" % (residual * 1e12))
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
