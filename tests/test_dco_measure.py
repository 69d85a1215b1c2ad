# ============================================================================
# test_dco_measure.py : known-answer tests of the dco bench's measurements
# ============================================================================
from functools import partial

import numpy as np
import pytest

import dco
import spicerun
from dco import (band_overlap, frequency, frequency_track, nearest_band, run_queue, start_time, steepest_slope,
                 stress)

STEP = 5e-12


def tank(freq, stop, amplitude=0.4):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * freq * time + 0.3)


def test_frequency_of_a_sine_on_the_bench_grid():
    time, value = tank(4.0e9, 30e-9)
    assert frequency(time, value, 5e-9, 30e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_frequency_tells_apart_a_factor_of_two():
    time, value = tank(2.0e9, 30e-9)
    assert frequency(time, value, 5e-9, 30e-9) == pytest.approx(2.0e9, rel=1e-6)


def test_too_few_cycles_fail():
    time, value = tank(4.0e9, 30e-9)
    with pytest.raises(spicerun.SpiceError):
        frequency(time, value, 5e-9, 7e-9)


def test_stress_is_the_largest_difference_in_both_orders():
    time = np.linspace(0, 1e-9, 101)
    waves = {"time": time, "v(a)": 1.0 + 0.4 * np.sin(2e10 * time), "v(b)": np.full_like(time, 0.2)}
    for devices in ([("M1", ["a", "b"]), ("M2", ["a", "0"])], [("M2", ["a", "0"]), ("M1", ["a", "b"])]):
        worst, where = stress(waves, devices, 0.0)
        assert worst == pytest.approx(float(np.max(waves["v(a)"])), rel=1e-9)
        assert where == "M2"


def test_a_dead_tank_fails():
    time = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(spicerun.SpiceError):
        frequency(time, np.zeros_like(time), 5e-9, 30e-9)


def chirp(start_freq, rate, stop, amplitude=0.4):
    """Sine whose frequency rises by RATE Hz a second from START_FREQ."""
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * (start_freq * time + 0.5 * rate * time ** 2) + 0.3)


def test_frequency_track_follows_a_chirp():
    rate = 40e6 / 100e-9
    time, value = chirp(3.9e9, rate, 120e-9)
    centres, freqs = frequency_track(time, value, 10e-9, 110e-9)
    assert freqs == pytest.approx(3.9e9 + rate * centres, rel=2e-6)


def test_frequency_track_tells_apart_a_falling_chirp():
    rate = 40e6 / 100e-9
    time, value = chirp(3.95e9, -rate, 120e-9)
    centres, freqs = frequency_track(time, value, 10e-9, 110e-9)
    assert np.all(np.diff(freqs) < 0)


def test_frequency_track_needs_enough_cycles():
    time, value = chirp(3.9e9, 0.0, 30e-9)
    with pytest.raises(spicerun.SpiceError):
        frequency_track(time, value, 5e-9, 15e-9)


def test_steepest_slope_in_both_orders():
    volts = np.linspace(0.0, 1.0, 11)
    gentle = 10.0 * volts
    steep = gentle + np.where(volts > 0.65, 8.0, 0.0)
    early = gentle + np.where(volts > 0.25, 3.0, 0.0)
    for curve, slope, where in ((steep + early - gentle, 90.0, 0.65), (early + steep - gentle, 90.0, 0.65)):
        found, at = steepest_slope(volts, curve)
        assert found == pytest.approx(slope)
        assert at == pytest.approx(where)
    found, at = steepest_slope(volts, early)
    assert found == pytest.approx(40.0)
    assert at == pytest.approx(0.25)


def test_steepest_slope_rejects_a_garbled_curve():
    with pytest.raises(spicerun.SpiceError):
        steepest_slope([0.0, 0.5], [1.0, 2.0])
    with pytest.raises(spicerun.SpiceError):
        steepest_slope([0.0, 0.5, 0.4], [1.0, 2.0, 3.0])
    with pytest.raises(spicerun.SpiceError):
        steepest_slope([0.0, 0.5, 1.0], [1.0, float("nan"), 3.0])


def test_start_time_of_a_growing_tank():
    time = np.arange(0.0, 60e-9, STEP)
    envelope = 0.5 * (1 - np.exp(-time / 5e-9))
    value = envelope * np.sin(2 * np.pi * 4e9 * time)
    when, final = start_time(time, value)
    assert final == pytest.approx(0.5, rel=1e-2)
    assert when == pytest.approx(5e-9 * np.log(10), abs=0.3e-9)


def test_start_time_of_a_dead_tank_fails():
    time = np.arange(0.0, 60e-9, STEP)
    value = 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(spicerun.SpiceError):
        start_time(time, value)


def band_frequency(coarse, medium):
    """1/f^2 linear in the codes, 3.6 to 4.45 GHz over the banks."""
    return (1 / 4.45e9 ** 2 + coarse * 2.6e-21 + medium * 0.26e-21) ** -0.5


def test_nearest_band_finds_the_code_nearest_the_target():
    points = [(8, 0, band_frequency(8, 0)), (7, 15, band_frequency(7, 15)), (7, 0, band_frequency(7, 0))]
    codes = [(c, m) for c in range(16) for m in range(16)]
    expected = min(codes, key=lambda code: abs(band_frequency(*code) - 4.0e9))
    assert nearest_band(points, 4.0e9) == expected
    assert nearest_band(points[::-1], 4.0e9) == expected
    assert nearest_band(points, 3.7e9)[0] > expected[0]


def test_nearest_band_rejects_runs_that_fix_no_bank():
    with pytest.raises(spicerun.SpiceError):
        nearest_band([(8, 0, 4.0e9), (8, 0, 4.0e9), (7, 0, 4.05e9)], 4.0e9)
    with pytest.raises(spicerun.SpiceError):
        nearest_band([(8, 0, 4.0e9), (7, 0, 4.05e9)], 4.0e9)
    with pytest.raises(spicerun.SpiceError):
        nearest_band([(8, 0, 4.05e9), (7, 15, 3.9e9), (7, 0, 4.0e9)], 4.0e9)


def band_edges(coarse_overlap, medium_overlap):
    """Band-edge frequencies in MHz with steps of 50 and 5 MHz and the given overlaps."""
    return {"coarse_low_top": 4000.0, "coarse_high_top": 4050.0,
            "coarse_high_bottom": 4000.0 - coarse_overlap,
            "medium_low_top": 4000.0, "medium_high_top": 4005.0,
            "medium_high_bottom": 4000.0 - medium_overlap}


def test_band_overlap_known_answer():
    assert band_overlap(band_edges(20.0, 2.0)) == pytest.approx(40.0)


def test_band_overlap_takes_the_smaller_bank_in_both_orders():
    assert band_overlap(band_edges(10.0, 2.0)) == pytest.approx(20.0)
    assert band_overlap(band_edges(20.0, 1.0)) == pytest.approx(20.0)


def test_band_overlap_gap_is_negative():
    assert band_overlap(band_edges(-5.0, 2.0)) == pytest.approx(-10.0)


def test_band_overlap_rejects_a_reversed_bank():
    edges = band_edges(20.0, 2.0)
    edges["medium_high_top"] = 3990.0
    with pytest.raises(spicerun.SpiceError):
        band_overlap(edges)


def test_band_overlap_rejects_a_missing_run():
    edges = band_edges(20.0, 2.0)
    del edges["coarse_high_bottom"]
    with pytest.raises(KeyError):
        band_overlap(edges)


def test_run_queue_starts_the_follow_up_ahead_of_the_queue():
    order = []

    def task(name):
        order.append(name)
        return name.upper()

    tasks = {name: partial(task, name) for name in ["a", "b", "c", "d"]}
    results = run_queue(tasks, 1, (["a"], lambda done: ("late", partial(task, done["a"] + "x"))),
                        log=lambda *args, **kwargs: None)
    assert order == ["a", "Ax", "b", "c", "d"]
    assert results["late"] == "AX"
    assert results["d"] == "D"


def test_run_queue_raises_a_failed_task():
    def broken():
        raise spicerun.SpiceError("no oscillation")

    with pytest.raises(spicerun.SpiceError):
        run_queue({"a": broken, "b": lambda: 1}, 2, log=lambda *args, **kwargs: None)


def growing_tank(stop, rise):
    """Differential tank waves whose envelope rises with time constant RISE."""
    time = np.arange(0.0, stop, STEP)
    value = 0.5 * (1 - np.exp(-time / rise)) * np.sin(2 * np.pi * 4e9 * time)
    return {"time": time, "v(tp)": value / 2, "v(tn)": -value / 2}


def start_with_rise(monkeypatch, tmp_path, rise):
    """Start-up time and the release times asked for, on a tank growing with time constant RISE."""
    releases = []

    def fake_run(setting, env, folder, name, ramp=False, boost=False, stop=None, release=None):
        assert stop == release + dco.HANDOVER_LENGTH
        releases.append(release)
        return growing_tank(stop, rise), [], 0.0

    monkeypatch.setattr(dco, "run_core", fake_run)
    when, _, _ = dco.start_up({}, tmp_path)
    return when, releases


def test_a_slow_start_is_run_again_for_longer(monkeypatch, tmp_path):
    when, releases = start_with_rise(monkeypatch, tmp_path, 8e-9)
    assert releases == list(dco.START_STOPS)
    assert when == pytest.approx(8e-9 * np.log(10), abs=0.3e-9)


def test_a_fast_start_needs_one_short_run(monkeypatch, tmp_path):
    when, releases = start_with_rise(monkeypatch, tmp_path, 2e-9)
    assert releases == [dco.START_STOPS[0]]
    assert when == pytest.approx(2e-9 * np.log(10), abs=0.3e-9)


def test_a_tank_that_never_starts_fails(monkeypatch, tmp_path):
    def fake_run(setting, env, folder, name, ramp=False, boost=False, stop=None, release=None):
        time = np.arange(0.0, stop, STEP)
        value = 1e-3 * np.sin(2 * np.pi * 4e9 * time)
        return {"time": time, "v(tp)": value, "v(tn)": -value}, [], 0.0

    monkeypatch.setattr(dco, "run_core", fake_run)
    with pytest.raises(spicerun.SpiceError):
        dco.start_up({}, tmp_path)


def two_tone_tank(stop, change, before, after):
    """Differential tank waves at BEFORE Hz up to CHANGE and AFTER Hz from there."""
    time = np.arange(0.0, stop, STEP)
    phase = 2 * np.pi * np.where(time < change, before * time, before * change + after * (time - change))
    value = 0.5 * np.sin(phase)
    return {"time": time, "v(tp)": value / 2, "v(tn)": -value / 2}


def window_frequency(monkeypatch, tmp_path, window):
    """Frequency that simulate reads in WINDOW from a tank that steps from 3.9 to 4.0 GHz at 13 ns."""
    asked = {}

    def fake_run(setting, env, folder, name, ramp=False, boost=False, stop=None, kick=False, settle=None,
                 sweep=None):
        asked.update(stop=stop, kick=kick, settle=settle)
        return two_tone_tank(stop, 13e-9, 3.9e9, 4.0e9), [], 1.0

    monkeypatch.setattr(dco, "run_core", fake_run)
    result = dco.simulate(dco.Setting(8, 8), {"SIGNOFF_CORNER": "tt"}, tmp_path, "window", window)
    return result["freq_ghz"], asked


def test_the_short_window_reads_before_the_step(monkeypatch, tmp_path):
    freq, asked = window_frequency(monkeypatch, tmp_path, dco.EDGE)
    assert freq == pytest.approx(3.9, rel=1e-6)
    assert asked == {"stop": dco.EDGE.stop, "kick": True, "settle": dco.EDGE.settle}


def test_the_long_window_reads_after_the_step(monkeypatch, tmp_path):
    freq, asked = window_frequency(monkeypatch, tmp_path, dco.SETTLED)
    assert freq == pytest.approx(4.0, rel=1e-6)
    assert asked["kick"] is True


def deck_lines(tmp_path, **options):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
           "SIGNOFF_VDD": 1.2, "SIGNOFF_VDCO": 1.0}
    return dco.dco_deck(dco.Setting(coarse=8, medium=1, prop=1, ptrim=1), env, ["tp", "tn"], **options).split("\n")


def test_each_bit_drives_through_an_inverter_on_its_inverted_level(tmp_path):
    lines = deck_lines(tmp_path)
    assert "Vcoarse3_in coarse3_in 0 0" in lines
    assert "Vcoarse0_in coarse0_in 0 1.2" in lines
    assert "Vmedium0_in medium0_in 0 0" in lines
    assert "Vprop_in prop_in 0 0" in lines
    assert "Vptrim1_in ptrim1_in 0 1.2" in lines
    assert "Vfast_in fast_in 0 1.2" in lines
    assert "Xdrv_coarse3 coarse3 coarse3_in vdrv 0 sg13g2_inv_1" in lines
    assert len([line for line in lines if line.startswith("Xdrv_")]) == 4 + 2 * dco.BANK_BITS


def test_the_start_up_run_bypasses_the_tail_filter(monkeypatch, tmp_path):
    asked = []

    def run_core(setting, *args, **options):
        asked.append(setting)
        raise dco.spicerun.SpiceError("stop")

    monkeypatch.setattr(dco, "run_core", run_core)
    with pytest.raises(dco.spicerun.SpiceError):
        dco.start_up({}, tmp_path)
    assert asked[0].fast == 1


def test_only_a_kicked_deck_has_the_kick(tmp_path):
    thermal = deck_lines(tmp_path)
    kicked = deck_lines(tmp_path, kick=True)
    assert any(line.startswith("Ithermal ") for line in thermal)
    assert not any(line.startswith("Ikick ") for line in thermal)
    assert "Ikick tn tp PULSE(0 %g 0 10p 10p 90p 1)" % dco.KICK_PULSE in kicked
    assert not any(line.startswith("Ithermal ") for line in kicked)


def test_the_power_window_follows_the_settle_time(tmp_path):
    lines = deck_lines(tmp_path, kick=True, stop=25e-9, settle=15e-9)
    assert "meas tran idco avg i(Vdco) from=1.5e-08 to=2.5e-08" in lines


def hand_over_tank(release, stop, decay):
    """Tank at 0.5 V pk differential until RELEASE, then decaying with time constant DECAY."""
    time = np.arange(0.0, stop, STEP)
    envelope = np.where(time < release, 0.5, 0.5 * np.exp(-(time - release) / decay))
    return time, envelope * np.sin(2 * np.pi * 4e9 * time)


def test_a_held_swing_has_no_slope():
    time, value = hand_over_tank(30e-9, 80e-9, np.inf)
    swing, slope = dco.handover(time, value, 30e-9)
    assert swing == pytest.approx(0.25, rel=5e-3)
    assert slope == pytest.approx(0.0, abs=0.01)


def test_a_decaying_swing_has_its_slope():
    time, value = hand_over_tank(30e-9, 80e-9, 200e-9)
    swing, slope = dco.handover(time, value, 30e-9)
    assert swing == pytest.approx(0.25 * np.exp(-40e-9 / 200e-9), rel=0.02)
    assert slope == pytest.approx(-100 * 10e-9 / 200e-9, rel=0.1)


def test_a_dead_hand_over_fails():
    time, value = hand_over_tank(30e-9, 80e-9, 2e-9)
    with pytest.raises(spicerun.SpiceError):
        dco.handover(time, value, 30e-9)


def test_the_deck_loads_each_tank_side_to_vdco(tmp_path):
    lines = deck_lines(tmp_path)
    assert "XRload_p tp vdco 0 rppd w=1u l=%g" % dco.LOAD_LENGTH in lines
    assert "XRload_n tn vdco 0 rppd w=1u l=%g" % dco.LOAD_LENGTH in lines
