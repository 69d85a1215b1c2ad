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
from model.fit import (FitError, band_fit, bank_shares, bit_paths, code_step_means,  # noqa: E402
                       cycle_means, dac_line, decision_threshold, delay_and_pole, divider_delay, fine_offsets,
                       first_fb_time, first_order_tau, pole_frequency, start_fit, tank_phase, trim_choice)
from model.spectrum import step_means  # noqa: E402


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



# ----------------------------------------------------------------------------
# Lock point: trim, band and start
# ----------------------------------------------------------------------------
def test_trim_code_nearest_the_target():
    values = 0.952 + 0.01 * np.arange(8)
    code, vdco, step = trim_choice(values)
    assert code == 3 and vdco == pytest.approx(0.982) and step == pytest.approx(0.01 / 0.982)
    assert trim_choice(values, target=0.951)[0] == 0


@pytest.mark.parametrize("values", [np.linspace(0.9, 1.0, 7), np.r_[np.linspace(0.9, 1.0, 7), 0.95],
                                    np.r_[np.linspace(0.9, 1.0, 7), np.nan]])
def test_short_falling_or_garbled_trim_fails(values):
    with pytest.raises(FitError):
        trim_choice(values)


def test_band_nearest_the_target_and_its_shares():
    base, per_coarse, per_medium = 1 / 4.6e9 ** 2, 1.6e-21, 1.3e-22
    def frequency(coarse, medium):
        return (base + per_coarse * coarse + per_medium * medium) ** -0.5
    points = [(c, m, frequency(c, m)) for c, m in ((8, 8), (12, 8), (8, 15))]
    coarse, medium, coarse_rel, medium_rel = band_fit(points)
    codes = [(c, m) for c in range(16) for m in range(16)]
    assert (coarse, medium) == min(codes, key=lambda code: abs(frequency(*code) - 4e9))
    reference = base + per_coarse * coarse + per_medium * medium
    assert coarse_rel == pytest.approx(per_coarse / reference)
    assert medium_rel == pytest.approx(per_medium / reference)


def test_start_rate_without_boost():
    assert start_fit(10e-9, 40e-9, 60e-9) == pytest.approx((10e-9, 0.25))
    # a core that has not started without boost starts only on boost
    assert start_fit(10e-9, None, 60e-9) == (10e-9, 0.0)
    with pytest.raises(FitError):
        start_fit(None, 40e-9, 60e-9)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
def fb_edges(delay, offset=0.3, count=5):
    time = np.linspace(0, 60e-9, 600001)
    phase = tank_phase(time)
    return np.array([np.interp(32 * m + offset, phase, time) for m in range(1, count + 1)]) + delay


@pytest.mark.parametrize("delay", [0.0, 0.41e-9, 1.37e-9])
def test_divider_delay_known_answer(delay):
    assert divider_delay(fb_edges(delay)) == pytest.approx(delay, abs=0.5e-12)


def test_divider_delay_from_garbled_edges_fails():
    edges = fb_edges(1e-9)
    with pytest.raises(FitError):
        divider_delay(edges[:3])
    with pytest.raises(FitError):
        divider_delay(np.delete(edges, 2))
    with pytest.raises(FitError):
        divider_delay(np.r_[edges[:-1], np.nan])


def test_first_fb_time_referred_to_the_target():
    # 30 cycles of a 3.9 GHz tank from the release, then 0.7 ns from the clock edge
    release, delay = 2.02e-9, 0.7e-9
    edges = [release + 30 / 3.9e9 + delay, 20e-9]
    expected = delay + 30 / 4.0e9
    assert first_fb_time(edges, delay, release, 18e-9, 3.9e9, 4.0e9) == pytest.approx(expected, abs=1e-15)
    assert first_fb_time(edges, delay, release, 18e-9, 4.0e9, 3.9e9) > first_fb_time(edges, delay, release, 18e-9)


@pytest.mark.parametrize("edges", [[], [np.nan], [2.5e-9], [19e-9]])
def test_first_fb_time_without_a_first_edge_in_the_window_fails(edges):
    with pytest.raises(FitError):
        first_fb_time(edges, 0.7e-9, 2.02e-9, 18e-9)


# ----------------------------------------------------------------------------
# DAC step
# ----------------------------------------------------------------------------
def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 40e-9, 401)
    means = cycle_means(time, time / 8e-9, 0.0, 8e-9, 4)
    assert means == pytest.approx([0.5, 1.5, 2.5, 3.5])
    with pytest.raises(FitError):
        cycle_means(time, time, 0.0, 8e-9, 6)


def test_step_means_of_a_bare_pole():
    tau, period = 20e-9, 8e-9
    expected = [1 - tau / period * (math.exp(-k * period / tau) - math.exp(-(k + 1) * period / tau))
                for k in range(3)]
    assert step_means(0.0, tau, period, 3) == pytest.approx(expected)


@pytest.mark.parametrize("delay, pole", [(4.05e-9, 6.4e6), (0.0, 9.5e6), (1.2e-9, 0.65e6)])
def test_delay_and_pole_known_answer(delay, pole):
    means = step_means(delay, 1 / (2 * np.pi * pole), 8e-9, 12)
    found_delay, found_pole = delay_and_pole(means, 8e-9)
    assert found_delay == pytest.approx(delay, abs=0.2e-9)
    assert found_pole == pytest.approx(pole, rel=0.03)


@pytest.mark.parametrize("means", [[0.1, 0.2], [0.1, np.nan, 0.3], [0.0, 0.0, 0.001]])
def test_garbled_dac_step_fails(means):
    with pytest.raises(FitError):
        delay_and_pole(means, 8e-9)


def test_bit_paths_between_the_stepped_bits():
    paths = bit_paths({8: (0.0, 6e6), 6: (2e-9, 7e6), 0: (8e-9, 8e6)})
    assert len(paths) == 9
    assert paths[7] == pytest.approx((1e-9, 6.5e6))
    assert paths[3] == pytest.approx((5e-9, 7.5e6))
    with pytest.raises(FitError):
        bit_paths({4: (1e-9, 7e6)})


def test_a_code_step_is_the_weighted_sum_of_its_bits():
    fast, slow = (0.0, 8e6), (4e-9, 6e6)
    paths = [slow] * 8 + [fast]
    # 255 to 256 moves the MSB up by 256 and the rest down by 255
    means = code_step_means(paths, 255, 256, 6)
    expected = 256 * step_means(0.0, 1 / (2 * np.pi * 8e6), 8e-9, 6) \
        - 255 * step_means(4e-9, 1 / (2 * np.pi * 6e6), 8e-9, 6)
    assert means == pytest.approx(expected)
    assert code_step_means([slow] * 9, 315, 293, 6) == pytest.approx(step_means(4e-9, 1 / (2 * np.pi * 6e6), 8e-9, 6))
    with pytest.raises(FitError):
        code_step_means(paths, 300, 300, 6)


def test_simulation_tables_are_checked(tmp_path):
    from model.fit import DAC_STEPS, FitError, _columns, _step_columns
    good = tmp_path / "good.txt"
    good.write_text("".join("%g %g\n" % (index, 2.0 * index) for index in range(5)))
    time, value = _columns(good, 5)
    assert list(value) == [0.0, 2.0, 4.0, 6.0, 8.0]
    with pytest.raises(FitError, match="5 rows of 2 columns, 6 of 2 expected"):
        _columns(good, 6)
    with pytest.raises(FitError, match="missing"):
        _columns(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 nan\n")
    with pytest.raises(FitError):
        _columns(garbled, 2)
    wide = 2 * len(DAC_STEPS)
    steps = tmp_path / "steps.txt"
    steps.write_text("".join(" ".join(["%g" % index] * (wide + 2)) + "\n" for index in range(200)))
    with pytest.raises(FitError, match="columns"):
        _step_columns(steps)
    steps.write_text("".join(" ".join(["%g" % index] * wide) + "\n" for index in range(200)))
    time, columns = _step_columns(steps)
    assert sorted(columns) == sorted(DAC_STEPS) and len(time) == 200


# ----------------------------------------------------------------------------
# Divider delay under supply ripple
# ----------------------------------------------------------------------------
def rippled_edges(amplitude, phase, count=30, tank=4e9, frequency=10e6, offset=7.3e-9, drift=0.0):
    """fb's rising edges 32 tank cycles apart, each moved by the delay at its own time."""
    nominal = offset + np.arange(count) * 32 / tank
    edges = nominal.copy()
    for _ in range(4):
        edges = nominal + drift * (edges - nominal[0]) + amplitude * np.sin(2 * np.pi * frequency * edges + phase)
    return edges


@pytest.mark.parametrize("amplitude, phase", [(2.5e-12, 0.0), (0.4e-12, 2.1), (6e-12, -1.3)])
def test_supply_delay_known_answer(amplitude, phase):
    from model.fit import supply_delay
    moved, found, residual, drift = supply_delay(rippled_edges(amplitude, phase), 4e9)
    assert moved == pytest.approx(amplitude, rel=1e-3)
    assert math.remainder(found - phase, 2 * math.pi) == pytest.approx(0.0, abs=1e-3)
    assert residual < 1e-15 and abs(drift) < 1e-15


def test_supply_delay_beside_a_slow_drift():
    from model.fit import supply_delay
    edges = rippled_edges(1.5e-12, 0.8, drift=2e-5)
    moved, found, _, drift = supply_delay(edges, 4e9)
    assert moved == pytest.approx(1.5e-12, rel=0.01)
    assert found == pytest.approx(0.8, abs=0.01)
    assert drift == pytest.approx(2e-5 * (edges[-1] - edges[0]), rel=0.01)


def test_supply_delay_from_garbled_edges_fails():
    from model.fit import supply_delay
    edges = rippled_edges(1e-12, 0.0)
    with pytest.raises(FitError):
        supply_delay(edges[:7], 4e9)
    with pytest.raises(FitError):
        supply_delay(np.delete(edges, 5), 4e9)
    with pytest.raises(FitError):
        supply_delay(edges[:15], 4e9)
    with pytest.raises(FitError):
        supply_delay(np.r_[edges[:-1], np.nan], 4e9)


def test_tone_fit_of_a_sampled_rail():
    from model.fit import tone_fit
    time = np.linspace(40e-9, 240e-9, 2001)
    rail = 0.99 + 1.2e-3 * np.sin(2 * np.pi * 10e6 * time - 0.6)
    amplitude, phase, residual, _ = tone_fit(time, rail, 10e6)
    assert amplitude == pytest.approx(1.2e-3, rel=1e-6)
    assert phase == pytest.approx(-0.6, abs=1e-6)
    assert residual < 1e-9


def test_clock_load_at_the_target_frequency():
    from model.fit import DIV_SWITCH, clock_load
    time = np.linspace(0, 34e-9, 6801)
    current = np.where(time < DIV_SWITCH, 3.9e-4, 4.1e-4) * (1 + 0.5 * np.sin(2 * np.pi * 2e9 * time))
    assert clock_load(time, current) == pytest.approx(4.0e-4, rel=2e-3)
    with pytest.raises(FitError):
        clock_load(time, -current)


def test_divider_waves_are_checked(tmp_path):
    from model.fit import _div_waves
    path = tmp_path / "div.txt"
    path.write_text("".join("%g 0.5 %g 1.0\n" % (index * 1e-11, index * 1e-11) for index in range(1200)))
    with pytest.raises(FitError, match="columns"):
        _div_waves(path)
    path.write_text("".join("%g %g %g 1.0 %g -2e-4\n" % (t, 1.0 if (t % 8e-9) > 4e-9 else 0.0, t, t)
                            for t in np.arange(1200) * 2e-11))
    edges, time, rail, current = _div_waves(path)
    assert edges == pytest.approx([4.01e-9, 12.01e-9, 20.01e-9], abs=2e-11)
    assert np.all(current == 2e-4) and np.all(rail == 1.0)


def test_clock_regulator_follows_the_top_level():
    from model.fit import clock_regulator_line
    top = "* supply\nXldo   VDD VDCO VSS vref en_b vgood ldo\nXldoc  VDD VDDC VSS vref en_b vgoodc ldo\n"
    assert clock_regulator_line(top) == "Xldoc vdd vddl 0 vref en vgoodc ldo"
    assert clock_regulator_line(top.replace("vgoodc ldo", "vgoodc ldo_clock")).endswith("vgoodc ldo_clock")
    for broken in (top.replace("Xldoc", "Xldo2"), top + top.splitlines()[2] + "\n",
                   top.replace("VDDC VSS vref", "VDDC VSS vrefc"), top.replace("vgoodc ldo", "vgoodc ldo m=2")):
        with pytest.raises(FitError):
            clock_regulator_line(broken)
