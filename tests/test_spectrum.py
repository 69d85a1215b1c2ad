# ============================================================================
# test_spectrum.py : known-answer tests of the jitter and spur measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.spectrum import (SpectrumError, bandwidth_and_peaking, integrated_rms,  # noqa: E402
                            jitter_rms, largest_spur_dbc, linear_bandwidth_and_peaking,
                            linear_jitter_transfer, psd, spurs, step_response_path, tone_bins,
                            transfer_at_bins)

RATE = 125e6
CARRIER = 4e9
LENGTH = 2 ** 16


def white(sigma, length=LENGTH, seed=1):
    return sigma * np.random.default_rng(seed).standard_normal(length)


def tone(amplitude, frequency, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / RATE)


# ----------------------------------------------------------------------------
# Jitter integrator
# ----------------------------------------------------------------------------
def test_white_noise_over_the_whole_band():
    rms = jitter_rms(white(100e-15), RATE, 10e3, RATE / 2, 2 ** 14)
    assert rms == pytest.approx(100e-15, rel=0.03)


def test_white_noise_over_half_the_band():
    rms = jitter_rms(white(100e-15), RATE, RATE / 4, RATE / 2, 2 ** 12)
    assert rms == pytest.approx(100e-15 / np.sqrt(2), rel=0.03)


def test_a_tone_inside_the_band():
    rms = jitter_rms(tone(1e-12, 1e6), RATE, 10e3, RATE / 2, 2 ** 14)
    assert rms == pytest.approx(1e-12 / np.sqrt(2), rel=0.01)


def test_a_tone_outside_the_band_is_left_out():
    rms = jitter_rms(tone(1e-12, 1e6) + white(10e-15), RATE, 5e6, RATE / 2, 2 ** 14)
    assert rms < 20e-15


def test_density_units():
    frequencies, density = psd(white(1.0), RATE, 2 ** 10)
    assert np.mean(density[1:-1]) == pytest.approx(2.0 / RATE, rel=0.05)
    assert frequencies[-1] == pytest.approx(RATE / 2)


@pytest.mark.parametrize("samples", [
    [1.0] * 10,
    np.concatenate((white(1.0, 4096), [np.nan])),
    np.zeros((64, 64)),
])
def test_garbled_samples_fail(samples):
    with pytest.raises(SpectrumError):
        jitter_rms(samples, RATE, 10e3, RATE / 2, 2 ** 10)


def test_band_outside_the_spectrum_fails():
    frequencies, density = psd(white(1.0, 4096), RATE, 2 ** 10)
    with pytest.raises(SpectrumError):
        integrated_rms(frequencies, density, 10e3, RATE)
    with pytest.raises(SpectrumError):
        integrated_rms(frequencies, density, 1e3, 1e6)
    with pytest.raises(SpectrumError):
        integrated_rms(frequencies, density, 2e6, 1e6)


def test_bad_segment_or_rate_fails():
    with pytest.raises(SpectrumError):
        psd(white(1.0, 4096), RATE, 1000)
    with pytest.raises(SpectrumError):
        psd(white(1.0, 4096), 0.0, 1024)


# ----------------------------------------------------------------------------
# Spur finder
# ----------------------------------------------------------------------------
def expected_dbc(amplitude):
    return 20 * np.log10(np.pi * CARRIER * amplitude)


def test_tone_level_in_dbc():
    amplitude = 40e-15
    level, frequency, found = largest_spur_dbc(tone(amplitude, 3.9e6) + white(5e-15), RATE, CARRIER)
    assert found
    assert level == pytest.approx(expected_dbc(amplitude), abs=0.2)
    assert frequency == pytest.approx(3.9e6, abs=2 * RATE / LENGTH)


def test_loudest_tone_wins_in_either_order():
    low, high = 20e-15, 60e-15
    for first, second in [(low, high), (high, low)]:
        signal = tone(first, 2.1e6) + tone(second, 7.3e6) + white(5e-15)
        level, frequency, found = largest_spur_dbc(signal, RATE, CARRIER)
        loud = 2.1e6 if first > second else 7.3e6
        assert found
        assert frequency == pytest.approx(loud, abs=2 * RATE / LENGTH)
        assert level == pytest.approx(expected_dbc(max(first, second)), abs=0.2)
        found_tones, _ = spurs(signal, RATE, CARRIER)
        assert len(found_tones) == 2


def test_noise_alone_has_no_spur_and_a_limit():
    level, frequency, found = largest_spur_dbc(white(100e-15), RATE, CARRIER)
    assert not found and frequency is None
    mean_bin = expected_dbc(100e-15 * np.sqrt(4 * 3.77 / LENGTH))
    assert mean_bin + 12 < level < mean_bin + 20


def test_spur_finder_rejects_garbled_input():
    with pytest.raises(SpectrumError):
        spurs(white(1e-15, 100), RATE, CARRIER)
    with pytest.raises(SpectrumError):
        spurs(white(1e-15), RATE, -1.0)
    with pytest.raises(SpectrumError):
        spurs(np.full(LENGTH, np.inf), RATE, CARRIER)


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------
def second_order(stimulus, bandwidth_hz):
    """Critically damped two-pole low-pass, bilinear, unity at DC."""
    omega = 2 * np.pi * bandwidth_hz / np.sqrt(np.sqrt(2) - 1)
    warped = 2 * RATE * np.tan(omega / (2 * RATE))
    k = warped / (2 * RATE)
    pole = (1 - k) / (1 + k)
    once = np.zeros_like(stimulus)
    twice = np.zeros_like(stimulus)
    for index in range(1, stimulus.size):
        once[index] = pole * once[index - 1] + (1 - pole) / 2 * (stimulus[index] + stimulus[index - 1])
        twice[index] = pole * twice[index - 1] + (1 - pole) / 2 * (once[index] + once[index - 1])
    return twice


def multitone(bins, length=LENGTH):
    time = np.arange(length)
    return sum(10e-15 * np.sin(2 * np.pi * b * time / length + np.pi * n * n / len(bins))
               for n, b in enumerate(bins))


def test_known_low_pass_bandwidth():
    bins = tone_bins(LENGTH, 100e3, 20e6, 24, RATE)
    stimulus = np.tile(multitone(bins), 2)
    response = second_order(stimulus, 1.2e6)[LENGTH:]
    gain = transfer_at_bins(stimulus[LENGTH:], response, bins)
    bandwidth, peaking = bandwidth_and_peaking(bins * RATE / LENGTH, gain)
    assert bandwidth == pytest.approx(1.2e6, rel=0.03)
    assert peaking < 0.05


def test_peaking_of_a_resonant_transfer():
    frequencies = np.geomspace(100e3, 20e6, 40)
    natural = 1e6
    gain = natural ** 2 / (natural ** 2 - frequencies ** 2 + 1j * 2 * 0.3 * natural * frequencies)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, gain)
    resonance = 1 / (2 * 0.3 * np.sqrt(1 - 0.3 ** 2))
    assert peaking == pytest.approx(20 * np.log10(resonance), abs=0.1)
    assert 1.3e6 < bandwidth < 1.6e6


def test_swapped_stimulus_and_response_fails():
    bins = tone_bins(LENGTH, 100e3, 20e6, 24, RATE)
    stimulus = np.tile(multitone(bins), 2)
    response = second_order(stimulus, 1.2e6)[LENGTH:]
    inverse = transfer_at_bins(response, stimulus[LENGTH:], bins)
    with pytest.raises(SpectrumError):
        bandwidth_and_peaking(bins * RATE / LENGTH, inverse)


def test_transfer_rejects_garbled_input():
    bins = tone_bins(LENGTH, 100e3, 20e6, 24, RATE)
    stimulus = multitone(bins)
    with pytest.raises(SpectrumError):
        transfer_at_bins(stimulus, stimulus[:-1], bins)
    with pytest.raises(SpectrumError):
        transfer_at_bins(stimulus, stimulus, [0, 5])
    with pytest.raises(SpectrumError):
        transfer_at_bins(stimulus, stimulus, [bins[0] + 1])
    with pytest.raises(SpectrumError):
        bandwidth_and_peaking([1e5, 2e5, 3e5], [1.0, 0.9, 0.8])


# ----------------------------------------------------------------------------
# Linearised jitter transfer
# ----------------------------------------------------------------------------
def proportional_loop_gain(sigma, prop):
    return np.sqrt(2 / np.pi) / sigma * prop / (RATE * CARRIER)


def test_proportional_loop_known_answer():
    # With no delay and no integral H = g / (z - 1 + g), whose -3 dB point solves
    # |exp(jw) - (1 - g)| = g sqrt(2).
    sigma, prop = 0.3e-12, 40e3
    g = proportional_loop_gain(sigma, prop)
    w = np.arccos((1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g)))
    bandwidth, peaking = linear_bandwidth_and_peaking(sigma, prop, 0.0, 0, RATE, CARRIER)
    assert bandwidth == pytest.approx(w / (2 * np.pi) * RATE, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_transfer_is_one_at_low_frequency_and_delay_adds_peaking():
    frequencies = np.geomspace(1e3, 60e6, 500)
    quick = linear_jitter_transfer(frequencies, 0.3e-12, 7e3, 7e3 / 128, 0, RATE, CARRIER)
    assert abs(quick[0]) == pytest.approx(1.0, abs=1e-3)
    _, flat = linear_bandwidth_and_peaking(0.3e-12, 7e3, 7e3 / 128, 0, RATE, CARRIER)
    _, delayed = linear_bandwidth_and_peaking(0.3e-12, 7e3, 7e3 / 128, 2, RATE, CARRIER)
    assert delayed > flat


def test_a_path_that_settles_at_once_changes_nothing():
    frequencies = np.geomspace(1e4, 50e6, 50)
    bare = linear_jitter_transfer(frequencies, 0.3e-12, 7e3, 50.0, 1, RATE, CARRIER)
    path = linear_jitter_transfer(frequencies, 0.3e-12, 7e3, 50.0, 1, RATE, CARRIER, step_response_path([1.0]))
    assert path == pytest.approx(bare)
    # a path one cycle late is the integral term times z^-1
    late = step_response_path([0.0, 1.0])
    z = np.exp(2j * np.pi * frequencies / RATE)
    assert late(z) == pytest.approx(1 / z)


@pytest.mark.parametrize("arguments", [(0.0, 7e3, 50.0, 1), (np.nan, 7e3, 50.0, 1), (0.3e-12, -7e3, 50.0, 1),
                                       (0.3e-12, 7e3, -1.0, 1), (0.3e-12, 7e3, 50.0, 1.5),
                                       (0.3e-12, 7e3, np.nan, 1)])
def test_missing_or_garbled_loop_inputs_fail(arguments):
    with pytest.raises(SpectrumError):
        linear_bandwidth_and_peaking(*arguments, RATE, CARRIER)
