# ============================================================================
# spectrum.py : jitter integrator, spur finder and jitter transfer
# ============================================================================
import numpy as np


class SpectrumError(ValueError):
    pass


def _series(samples, name="samples", least=16):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise SpectrumError("%s must be one-dimensional" % name)
    if values.size < least:
        raise SpectrumError("%s holds %d values, at least %d needed" % (name, values.size, least))
    if not np.all(np.isfinite(values)):
        raise SpectrumError("%s holds a value that is not finite" % name)
    return values


def _rate(rate_hz):
    if not np.isfinite(rate_hz) or rate_hz <= 0:
        raise SpectrumError("sample rate must be positive, not %r" % (rate_hz,))
    return float(rate_hz)


# ----------------------------------------------------------------------------
# Power spectral density
# ----------------------------------------------------------------------------
def psd(samples, rate_hz, segment):
    """One-sided Welch PSD (units squared per Hz) with a Hann window and half overlap.

    Each segment's mean is removed. Returns (frequencies, density).
    """
    values = _series(samples)
    rate_hz = _rate(rate_hz)
    if segment < 16 or segment & (segment - 1):
        raise SpectrumError("segment must be a power of two of 16 or more, not %r" % (segment,))
    if values.size < segment:
        raise SpectrumError("%d samples are fewer than one segment of %d" % (values.size, segment))

    window = np.hanning(segment + 1)[:-1]
    scale = 1.0 / (rate_hz * np.sum(window ** 2))
    starts = range(0, values.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        total += np.abs(spectrum) ** 2
    density = total * scale / len(starts)
    density[1:-1] *= 2.0
    return np.fft.rfftfreq(segment, 1.0 / rate_hz), density


def integrated_rms(frequencies, density, low_hz, high_hz):
    """Root of the PSD summed over the bins whose centres lie in [low_hz, high_hz]."""
    frequencies = _series(frequencies, "frequencies", least=2)
    density = _series(density, "density", least=2)
    if frequencies.size != density.size:
        raise SpectrumError("frequencies and density differ in length")
    if np.any(density < 0):
        raise SpectrumError("density is negative")
    if not 0 <= low_hz < high_hz:
        raise SpectrumError("band [%g, %g] Hz is empty" % (low_hz, high_hz))
    resolution = frequencies[1] - frequencies[0]
    if low_hz < frequencies[1] - resolution / 2 or high_hz > frequencies[-1] + resolution / 2:
        raise SpectrumError("band [%g, %g] Hz lies outside the resolved range %g to %g Hz"
                            % (low_hz, high_hz, frequencies[1], frequencies[-1]))
    inside = (frequencies >= low_hz - resolution / 2) & (frequencies <= high_hz + resolution / 2)
    return float(np.sqrt(np.sum(density[inside]) * resolution))


def jitter_rms(time_error_s, rate_hz, low_hz, high_hz, segment):
    """rms of a sampled time error between low_hz and high_hz, in seconds."""
    frequencies, density = psd(time_error_s, rate_hz, segment)
    return integrated_rms(frequencies, density, low_hz, high_hz)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------
# A flat-top window keeps a tone's amplitude within 0.02 dB wherever it falls
# between bins, at the cost of a main lobe five bins wide.
FLAT_TOP = [0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368]
LOBE_BINS = 5
FLOOR_BINS = 64


def _flat_top(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum(((-1) ** order) * weight * np.cos(order * phase) for order, weight in enumerate(FLAT_TOP))


def spurs(time_error_s, rate_hz, carrier_hz, threshold_db=15.0):
    """Tones in a sampled time error, as (frequency in Hz, level in dBc) sorted loudest first.

    A tone x(t) = A sin(2 pi f t) is phase modulation of 2 pi carrier A radians, whose
    sidebands sit at 20 log10(pi carrier A) dBc. A bin counts as a tone when it is the
    largest within its main lobe and stands threshold_db above the median of the bins
    around it. Also returns the detection limit: the level that the loudest undetected
    tone could have, from the highest local floor plus the threshold.
    """
    values = _series(time_error_s, least=4 * FLOOR_BINS)
    rate_hz = _rate(rate_hz)
    if not np.isfinite(carrier_hz) or carrier_hz <= 0:
        raise SpectrumError("carrier must be positive, not %r" % (carrier_hz,))

    window = _flat_top(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    amplitude = 2.0 * np.abs(spectrum) / np.sum(window)
    power = amplitude ** 2
    frequencies = np.fft.rfftfreq(values.size, 1.0 / rate_hz)

    # running median of the bins around each bin
    padded = np.pad(power, FLOOR_BINS, mode="reflect")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * FLOOR_BINS + 1)
    floor = np.median(windows, axis=1)
    peaks = np.lib.stride_tricks.sliding_window_view(np.pad(power, LOBE_BINS), 2 * LOBE_BINS + 1).max(axis=1)

    inside = np.arange(power.size)
    inside = (inside >= LOBE_BINS) & (inside < power.size - LOBE_BINS)
    tones = inside & (power >= peaks) & (power > floor * 10 ** (threshold_db / 10))
    found = [(float(frequencies[index]), _dbc(amplitude[index], carrier_hz)) for index in np.nonzero(tones)[0]]
    worst_floor = float(np.max(floor[inside]))
    found.sort(key=lambda tone: -tone[1])
    limit = _dbc(np.sqrt(worst_floor * 10 ** (threshold_db / 10)), carrier_hz)
    return found, limit


def _dbc(amplitude_s, carrier_hz):
    phase = np.pi * carrier_hz * amplitude_s
    return float(20 * np.log10(max(phase, 1e-300)))


def largest_spur_dbc(time_error_s, rate_hz, carrier_hz, threshold_db=15.0):
    """Level of the loudest tone, or the detection limit when none is found, with a flag."""
    found, limit = spurs(time_error_s, rate_hz, carrier_hz, threshold_db)
    if found:
        return found[0][1], found[0][0], True
    return limit, None, False


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------
def transfer_at_bins(stimulus, response, bins):
    """Complex response over stimulus at whole-record bins, with no window.

    The stimulus must be tones on exact bins of the record, so each bin holds one
    tone and nothing leaks.
    """
    stimulus = _series(stimulus, "stimulus")
    response = _series(response, "response")
    if stimulus.size != response.size:
        raise SpectrumError("stimulus and response differ in length")
    bins = np.asarray(bins, dtype=int)
    if bins.size == 0 or np.any(bins < 1) or np.any(bins >= stimulus.size // 2):
        raise SpectrumError("tone bins must lie between 1 and %d" % (stimulus.size // 2 - 1))
    drive = np.fft.rfft(stimulus)[bins]
    if np.any(np.abs(drive) < 1e-3 * stimulus.size * np.std(stimulus)):
        raise SpectrumError("stimulus has no tone at some of the bins")
    return np.fft.rfft(response)[bins] / drive


def bandwidth_and_peaking(frequencies, gain):
    """-3 dB bandwidth (Hz) and peaking (dB) of a low-pass transfer sampled at rising frequencies.

    The bandwidth is where the magnitude first falls below -3.01 dB, interpolated in
    dB against log frequency. Peaking is the largest gain in dB, or 0 if none exceeds 1.
    """
    frequencies = _series(frequencies, "frequencies", least=3)
    magnitude = np.abs(np.asarray(gain))
    if magnitude.shape != frequencies.shape or not np.all(np.isfinite(magnitude)):
        raise SpectrumError("gain must match the frequencies and be finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise SpectrumError("frequencies must be positive and rise")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300))
    if decibels[0] < -1.0:
        raise SpectrumError("gain at the lowest tone is %.2f dB, not a low-pass transfer" % decibels[0])
    below = np.nonzero(decibels < -3.0103)[0]
    if below.size == 0:
        raise SpectrumError("gain never falls below -3 dB up to %g Hz" % frequencies[-1])
    index = below[0]
    x0, x1 = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    y0, y1 = decibels[index - 1], decibels[index]
    bandwidth = 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    return float(bandwidth), float(max(0.0, decibels.max()))


def tone_bins(length, low_hz, high_hz, count, rate_hz):
    """count distinct whole bins of a length-sample record, spaced evenly in log frequency."""
    rate_hz = _rate(rate_hz)
    if count < 3 or not 0 < low_hz < high_hz < rate_hz / 2:
        raise SpectrumError("tones need 0 < low < high < rate/2 and three tones or more")
    wanted = np.geomspace(low_hz, high_hz, count) * length / rate_hz
    bins = np.unique(np.maximum(1, np.round(wanted).astype(int)))
    if bins.size != count:
        raise SpectrumError("record of %d samples cannot hold %d distinct tones from %g Hz"
                            % (length, count, low_hz))
    return bins


# ----------------------------------------------------------------------------
# Linearised jitter transfer
# ----------------------------------------------------------------------------
def linear_jitter_transfer(frequencies, sigma_s, prop_hz, integral_hz, delay_cycles, rate_hz, carrier_hz,
                           integral_path=None):
    """Reference-to-output jitter transfer of the bang-bang loop, linearised at the BBPD.

    The open loop is A(z) = K z^-D (prop + integral G(z) / (1 - z^-1)) (T / f0) / (z - 1)
    with K = sqrt(2 / pi) / sigma, where PROP_HZ and INTEGRAL_HZ are the frequency
    moves of one decision and G(z) is INTEGRAL_PATH, the integral's per-cycle response
    through the DAC (1 when None).
    """
    frequencies = _series(frequencies, "frequencies", least=3)
    rate_hz = _rate(rate_hz)
    for name, value in (("sigma_s", sigma_s), ("prop_hz", prop_hz), ("carrier_hz", carrier_hz)):
        if not np.isfinite(value) or value <= 0:
            raise SpectrumError("%s must be positive, not %r" % (name, value))
    if not np.isfinite(integral_hz) or integral_hz < 0:
        raise SpectrumError("integral_hz must not be negative, not %r" % (integral_hz,))
    if delay_cycles != int(delay_cycles) or delay_cycles < 0:
        raise SpectrumError("delay_cycles must be a whole number of cycles, not %r" % (delay_cycles,))
    if np.any(frequencies <= 0) or np.any(frequencies >= rate_hz / 2):
        raise SpectrumError("frequencies must lie between 0 and half the rate")
    z = np.exp(2j * np.pi * frequencies / rate_hz)
    path = np.ones_like(z) if integral_path is None else integral_path(z)
    gain = np.sqrt(2 / np.pi) / sigma_s
    open_loop = (gain * z ** -int(delay_cycles) * (prop_hz + integral_hz * path / (1 - 1 / z))
                 / (rate_hz * carrier_hz) / (z - 1))
    return open_loop / (1 + open_loop)


def step_means(delay, tau, period, cycles):
    """Per-cycle means of a unit step through DELAY and a pole of time constant TAU.

    DELAY and TAU may be arrays of the same shape; the cycles are the last axis.
    """
    delay = np.asarray(delay, dtype=float)[..., None]
    tau = np.asarray(tau, dtype=float)[..., None]
    low = np.maximum(np.arange(cycles) * period, delay)
    high = np.maximum(np.arange(1, cycles + 1) * period, delay)
    area = (high - low) - tau * (np.exp(-(low - delay) / tau) - np.exp(-(high - delay) / tau))
    return area / period


def step_response_path(means):
    """G(z) of a path whose per-cycle mean response to a unit step is MEANS, settled at 1 after them."""
    means = _series(means, "means", least=1)
    steps = np.diff(np.concatenate(([0.0], means, [1.0])))

    def path(z):
        powers = np.power.outer(1 / z, np.arange(steps.size))
        return powers @ steps
    return path


def linear_bandwidth_and_peaking(sigma_s, prop_hz, integral_hz, delay_cycles, rate_hz, carrier_hz,
                                 integral_path=None, low_hz=1e3, points=2000):
    """-3 dB bandwidth (Hz) and peaking (dB) of linear_jitter_transfer on a dense log grid."""
    frequencies = np.geomspace(low_hz, rate_hz / 2 * 0.999, points)
    transfer = linear_jitter_transfer(frequencies, sigma_s, prop_hz, integral_hz, delay_cycles, rate_hz,
                                      carrier_hz, integral_path)
    return bandwidth_and_peaking(frequencies, transfer)
