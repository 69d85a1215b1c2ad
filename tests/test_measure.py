# ============================================================================
# test_measure.py : known-answer tests of the measurement code
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, count_between, crossings, cycles_per_period, frequency, integral_spread,
                     judge_lock, lock_window, mean_power, phase_errors, read_wrdata, worst_abs)

CASES = Path(__file__).resolve().parent / "cases"
F_DCO = 4.0e9
T_REF = 8e-9


def sine(freq, stop, step=0.5e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * freq * (time - delay))


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------
def test_rising_edges_of_a_sine():
    time, value = sine(F_DCO, 5e-9)
    edges = crossings(time, value, 0.0, "rise")
    assert edges.size == 20
    assert np.allclose(edges, np.arange(20) / F_DCO, atol=1e-15)


def test_falling_edges_are_half_a_period_later():
    time, value = sine(F_DCO, 5e-9)
    falls = crossings(time, value, 0.0, "fall")
    assert np.allclose(falls[:5], (np.arange(5) + 0.5) / F_DCO, atol=1e-15)


def test_frequency_of_a_sine():
    time, value = sine(F_DCO, 10e-9)
    assert frequency(crossings(time, value, 0.0)) == pytest.approx(F_DCO, rel=1e-7)


def test_frequency_over_last_cycles():
    edges = np.concatenate((np.arange(10) * 1e-9, 9e-9 + np.arange(1, 11) * 0.5e-9))
    assert frequency(edges, cycles=10) == pytest.approx(2e9)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        frequency([1e-9])
    with pytest.raises(MeasureError):
        frequency(np.arange(5) * 1e-9, cycles=10)


def test_bad_edge_name_fails():
    time, value = sine(F_DCO, 1e-9)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.0, "rising")


def test_garbled_waveform_fails():
    time, value = sine(F_DCO, 1e-9)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, value, 0.0)
    with pytest.raises(MeasureError):
        crossings(time[::-1], value, 0.0)
    with pytest.raises(MeasureError):
        crossings(time[:-1], value, 0.0)


def test_count_of_tank_cycles_in_one_feedback_period():
    time, value = sine(F_DCO, 20e-9)
    edges = crossings(time, value, 0.0)
    assert count_between(edges, 4e-9 + 1e-12, 12e-9 + 1e-12) == 32


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------
def test_late_feedback_is_positive():
    ref = np.arange(1, 6) * T_REF
    assert np.allclose(phase_errors(ref, ref + 3e-12, T_REF), 3e-12)
    assert np.allclose(phase_errors(ref, ref - 3e-12, T_REF), -3e-12)


def test_slipped_cycle_fails():
    ref = np.arange(1, 6) * T_REF
    with pytest.raises(MeasureError):
        phase_errors(ref, ref[:2], T_REF)


def test_no_edges_fail():
    with pytest.raises(MeasureError):
        phase_errors([], [1e-9], T_REF)


def test_worst_in_both_orders():
    assert worst_abs([2e-12, -7e-12, 1e-12]) == pytest.approx(7e-12)
    assert worst_abs([-7e-12, 2e-12, 1e-12]) == pytest.approx(7e-12)
    assert worst_abs([1e-12, 2e-12, 7e-12]) == pytest.approx(7e-12)
    with pytest.raises(MeasureError):
        worst_abs([])


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def test_mean_power_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    voltage = np.full_like(time, 1.2)
    current = np.linspace(0, 2e-3, 1001)
    assert mean_power(time, voltage, current, 0, 1e-6) == pytest.approx(1.2e-3, rel=1e-9)
    assert mean_power(time, voltage, current, 0.5e-6, 1e-6) == pytest.approx(1.8e-3, rel=1e-9)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        mean_power(time, time, time, 0, 2e-6)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def test_wrdata_reads_pairs():
    waves = read_wrdata(CASES / "wrdata_two_vectors.txt", ["a", "b"])
    assert list(waves["time"]) == [0, 1e-9]
    assert list(waves["a"]) == [1, 3]
    assert list(waves["b"]) == [2, 4]


@pytest.mark.parametrize("case, names", [
    ("wrdata_not_a_number.txt", ["a"]),
    ("wrdata_short_line.txt", ["a"]),
    ("wrdata_two_time_axes.txt", ["a", "b"]),
    ("wrdata_two_vectors.txt", ["a"]),
    ("missing.txt", ["a"]),
])
def test_wrdata_missing_or_garbled_fails(case, names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, names)


# ----------------------------------------------------------------------------
# Lock windows
# ----------------------------------------------------------------------------
def locked_window(cycles=64):
    ref = 10e-9 + T_REF * np.arange(cycles)
    fb = ref + 3e-12
    decisions = np.arange(cycles) % 2
    codes = np.where(np.arange(cycles) % 4 == 0, 201, 200)
    return decisions, codes, fb, ref


def test_dithered_code_has_no_spread():
    codes = np.where(np.arange(64) % 4 == 0, 201, 200)
    assert integral_spread(codes, 16) == pytest.approx(0.0)


def test_ramp_spread_in_both_orders():
    ramp = np.repeat(np.arange(200, 204), 16)
    assert integral_spread(ramp, 16) == pytest.approx(3.0)
    assert integral_spread(ramp[::-1], 16) == pytest.approx(3.0)


def test_spread_of_too_few_codes_fails():
    with pytest.raises(MeasureError):
        integral_spread([200] * 8, 16)
    with pytest.raises(MeasureError):
        integral_spread([200] * 15 + [np.nan], 16)


def test_window_counts_decisions_and_feedback_edges():
    window = lock_window(*locked_window(), T_REF, 16)
    assert (window["early"], window["late"]) == (32, 32)
    assert window["fb_count"] == 64 and window["cycles"] == 64
    assert window["spread"] == pytest.approx(0.0)


def test_window_sees_a_missing_feedback_edge():
    decisions, codes, fb, ref = locked_window()
    assert lock_window(decisions, codes, np.delete(fb, 30), ref, T_REF, 16)["fb_count"] == 63


def test_garbled_decisions_fail():
    decisions, codes, fb, ref = locked_window()
    with pytest.raises(MeasureError):
        lock_window(decisions[:-1], codes, fb, ref, T_REF, 16)
    decisions[5] = 2
    with pytest.raises(MeasureError):
        lock_window(decisions, codes, fb, ref, T_REF, 16)


def test_lock_needs_every_window():
    good = lock_window(*locked_window(), T_REF, 16)
    assert judge_lock([good] * 4, 4, 0.375, 64)
    one_sided = dict(good, early=64, late=0)
    assert not judge_lock([good, good, one_sided, good], 4, 0.375, 64)
    assert not judge_lock([one_sided, good, good, good], 4, 0.375, 64)
    moving = dict(good, spread=0.5)
    assert not judge_lock([good, good, good, moving], 4, 0.375, 64)
    slipped = dict(good, fb_count=63)
    assert not judge_lock([slipped, good, good, good], 4, 0.375, 64)
    with pytest.raises(MeasureError):
        judge_lock([good] * 3, 4, 0.375, 64)


def test_lock_needs_balanced_decisions():
    good = lock_window(*locked_window(), T_REF, 16)
    slewing = dict(good, early=20, late=44, cycles=64, fb_count=64)
    assert not judge_lock([slewing] * 4, 4, 0.375, 64)
    assert not judge_lock([dict(slewing, early=44, late=20)] * 4, 4, 0.375, 64)
    # 40 late over the four windows passes, 65 either way does not
    mixed = [dict(slewing, early=22, late=42), dict(slewing, early=42, late=22),
             dict(slewing, early=27, late=37), dict(slewing, early=37, late=27)]
    assert judge_lock(mixed, 4, 0.375, 64)
    edge = [dict(slewing, early=16, late=48), dict(slewing, early=32, late=32),
            dict(slewing, early=32, late=32), dict(slewing, early=31, late=33)]
    assert judge_lock(edge, 4, 0.375, 34) and not judge_lock(edge, 4, 0.375, 33)
    assert judge_lock([dict(e, early=e["late"], late=e["early"]) for e in edge], 4, 0.375, 34)


# ----------------------------------------------------------------------------
# Fast cycles per divided period
# ----------------------------------------------------------------------------
def divided_marks(periods, ratio=32, jitter=1.5e-12, offset=0.2e-12, slip_at=None):
    """Marks RATIO fast edges apart, close to a fast edge, with alternating delay noise."""
    fast = np.arange(periods * ratio + 3 * ratio) / F_DCO
    positions = ratio + ratio * np.arange(periods + 1)
    if slip_at is not None:
        positions[slip_at:] -= 1
    noise = jitter * (-1.0) ** np.arange(periods + 1)
    return fast, fast[positions] + offset + noise


def test_cycles_steady_near_an_edge():
    fast, marks = divided_marks(12)
    assert count_between(fast, marks[0], marks[1]) != 32 or count_between(fast, marks[1], marks[2]) != 32
    assert cycles_per_period(fast, marks) == [32] * 12


def test_cycles_show_a_real_slip():
    fast, marks = divided_marks(12, slip_at=5)
    counts = cycles_per_period(fast, marks)
    assert counts.count(31) == 1 and counts.count(32) == 11
    assert counts[4] == 31


def test_cycles_show_an_extra_cycle():
    fast = np.arange(20 * 32) / F_DCO
    positions = 32 + 32 * np.arange(11)
    positions[6:] += 1
    counts = cycles_per_period(fast, fast[positions] + 100e-12)
    assert counts[5] == 33 and counts.count(32) == 9


def test_cycles_reject_bad_input():
    fast, marks = divided_marks(4)
    with pytest.raises(MeasureError):
        cycles_per_period(fast, marks[:1])
    with pytest.raises(MeasureError):
        cycles_per_period(fast, marks[::-1])
    with pytest.raises(MeasureError):
        cycles_per_period(fast[40:], marks)
