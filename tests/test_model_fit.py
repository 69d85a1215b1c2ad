# ============================================================================
# test_model_fit.py : known-answer tests of the plant fits
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
from model.fit import (FitError, bank_shares, dac_line, decision_threshold,  # noqa: E402
                       fine_offsets, first_order_tau, pole_frequency)


# ----------------------------------------------------------------------------
# DCO
# ----------------------------------------------------------------------------
def frequency_at(share, base=4e9):
    return base / math.sqrt(1 + share)


def test_bank_share_from_two_codes():
    share = 0.026
    low, high = frequency_at(-4 * share), frequency_at(4 * share)
    assert bank_shares(4e9, low, high, 8) == pytest.approx(share, rel=1e-9)


def test_swapped_bank_codes_fail():
    share = 0.026
    with pytest.raises(FitError):
        bank_shares(4e9, frequency_at(4 * share), frequency_at(-4 * share), 8)


def test_fine_offsets_rise():
    frequencies = 4e9 + np.linspace(-20e6, 20e6, 9)
    offsets = fine_offsets(4e9, frequencies)
    assert offsets[0] == pytest.approx(-20e6)
    assert offsets[8] == pytest.approx(20e6)
    with pytest.raises(FitError):
        fine_offsets(4e9, frequencies[::-1])
    with pytest.raises(FitError):
        fine_offsets(4e9, frequencies[:8])


# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------
def test_dac_line():
    codes = np.arange(512)
    gain, offset = dac_line(codes, 0.002 + 0.97 * codes / 512)
    assert gain == pytest.approx(0.97)
    assert offset == pytest.approx(0.002)
    with pytest.raises(FitError):
        dac_line(codes, 1 - codes / 512)
    with pytest.raises(FitError):
        dac_line(codes, np.full(512, np.nan))


def test_pole_of_a_first_order_low_pass():
    frequencies = np.geomspace(1e4, 1e9, 400)
    for pole in (7.7e6, 0.77e6):
        magnitude = 1 / np.abs(1 + 1j * frequencies / pole)
        assert pole_frequency(frequencies, magnitude) == pytest.approx(pole, rel=0.005)


def test_pole_missing_fails():
    frequencies = np.geomspace(1e4, 1e6, 50)
    with pytest.raises(FitError):
        pole_frequency(frequencies, np.ones(50))


# ----------------------------------------------------------------------------
# BBPD
# ----------------------------------------------------------------------------
def test_threshold_between_early_and_late():
    skews = np.linspace(-10e-12, 4e-12, 15)
    decisions = (skews < -4.5e-12).astype(int)
    assert decision_threshold(skews, decisions) == pytest.approx(-4.5e-12, abs=0.51e-12)


def test_threshold_order_does_not_matter():
    skews = np.array([-8e-12, 2e-12, -6e-12, 0.0, -5e-12, -3e-12])
    decisions = (skews < -4e-12).astype(int)
    forward = decision_threshold(skews, decisions)
    backward = decision_threshold(skews[::-1], decisions[::-1])
    assert forward == backward == pytest.approx(-4e-12)


def test_inverted_or_one_sided_decisions_fail():
    skews = np.linspace(-10e-12, 4e-12, 15)
    with pytest.raises(FitError):
        decision_threshold(skews, (skews > -4.5e-12).astype(int))
    with pytest.raises(FitError):
        decision_threshold(skews, np.ones(15, dtype=int))


# ----------------------------------------------------------------------------
# Regulator start
# ----------------------------------------------------------------------------
def test_first_order_rise():
    time = np.linspace(0, 3e-6, 3001)
    start, tau = 10e-9, 0.4e-6
    value = np.where(time > start, 1.0 * (1 - np.exp(-(time - start) / tau)), 0.0)
    assert first_order_tau(time, value, start, 1.0) == pytest.approx(tau, rel=0.01)
    with pytest.raises(FitError):
        first_order_tau(time, 0.5 * value, start, 1.0)


def test_fine_table_from_a_ramped_curve():
    from model.fit import fine_table
    volts = np.linspace(0.05, 0.95, 50)
    offsets = fine_table(1.0, 3880.0, 3920.0, volts, 3880.0 + 40.0 * volts)
    assert offsets[4] == 0.0
    assert offsets[0] == pytest.approx(-20e6, rel=1e-6)
    assert offsets[8] == pytest.approx(20e6, rel=1e-6)
    assert offsets[2] == pytest.approx(-10e6, rel=1e-6)
    with pytest.raises(FitError):
        fine_table(1.0, 3880.0, 3920.0, volts[::-1], 3880.0 + 40.0 * volts)

