# ============================================================================
# test_div_timing.py : known-answer tests of the retimer and ripple figures
# ============================================================================
import numpy as np
import pytest

from div_timing import (FB_PERIOD, NAMES, RIPPLE_HZ, grid_delay, hop_margins, main, retimer_slack, ripple_modulation,
                        tone_fit)
from measure import MeasureError

STEP = 1e-12


def square(time, period, delay, duty=0.5):
    return np.where(((time - delay) % period) < duty * period, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Retimer slack
# ----------------------------------------------------------------------------
def test_margins_of_changes_between_edges():
    clock = np.arange(10) * 500e-12
    data = np.array([1.2e-9, 2.7e-9])
    setup, hold = hop_margins(data, clock)
    assert setup == pytest.approx(300e-12)
    assert hold == pytest.approx(200e-12)


def test_change_outside_the_clock_is_an_error():
    with pytest.raises(MeasureError):
        hop_margins([5e-9], np.arange(5) * 500e-12)


def test_no_change_is_an_error():
    with pytest.raises(MeasureError):
        hop_margins([], np.arange(5) * 500e-12)


def test_slack_of_a_retimer_chain():
    time = np.arange(0.0, 40e-9, STEP)
    ck = 500e-12
    waves = {"time": time, "vddc": np.full_like(time, 1.0)}
    waves["o1"] = square(time, 4 * ck, 0.0)
    waves["o3n"] = square(time, 16 * ck, 300e-12)
    waves["o0"] = square(time, 2 * ck, 0.0)
    waves["r2n"] = square(time, 16 * ck, 150e-12)
    waves["ckd"] = square(time, ck, 0.0)
    waves["r1n"] = square(time, 16 * ck, 350e-12)
    slack = retimer_slack(waves)
    assert slack["o1"] == pytest.approx((4 * ck - 300e-12, 300e-12), abs=2e-12)
    assert slack["o0"] == pytest.approx((2 * ck - 150e-12, 150e-12), abs=2e-12)
    assert slack["ck"] == pytest.approx((ck - 350e-12, 350e-12), abs=2e-12)


# ----------------------------------------------------------------------------
# Delay modulation
# ----------------------------------------------------------------------------
def grid(count=25, start=10e-9):
    return start + np.arange(count) * FB_PERIOD


def test_tone_on_the_edges():
    edges = grid()
    moved = edges + 0.4e-12 * np.sin(2 * np.pi * RIPPLE_HZ * edges + 0.3)
    tone_pp, residual = ripple_modulation(moved, FB_PERIOD)
    assert tone_pp == pytest.approx(0.8e-12, rel=1e-6)
    assert residual < 1e-16


def test_settling_beside_the_tone_is_fitted():
    edges = grid()
    settling = 15e-12 * np.exp(-(edges - edges[0]) / 300e-9)
    moved = edges + settling + 0.2e-12 * np.cos(2 * np.pi * RIPPLE_HZ * edges)
    tone_pp, residual = ripple_modulation(moved, FB_PERIOD)
    assert tone_pp == pytest.approx(0.4e-12, abs=0.01e-12)
    assert residual < 0.01e-12


def test_slow_drift_is_not_the_tone():
    edges = grid()
    moved = edges + 3e-12 * (edges - edges[0]) / (edges[-1] - edges[0])
    tone_pp, _ = ripple_modulation(moved, FB_PERIOD)
    assert tone_pp < 1e-15


def test_delay_from_the_grid():
    edges = grid(count=10) + 2e-12 * np.arange(10)
    assert grid_delay(edges, FB_PERIOD) == pytest.approx(2e-12 * np.arange(10), abs=1e-18)


def test_missing_edge_is_an_error():
    edges = np.delete(grid(), 5)
    with pytest.raises(MeasureError):
        ripple_modulation(edges, FB_PERIOD)


def test_one_ripple_period_is_too_short():
    edges = grid(count=13)
    with pytest.raises(MeasureError):
        ripple_modulation(edges, FB_PERIOD)


def test_supply_tone():
    time = np.arange(0.0, 200e-9, 5e-12)
    value = 0.97 + 1.5e-3 * np.cos(2 * np.pi * RIPPLE_HZ * time) + 2e-6 * time / 1e-9
    tone_pp, _ = tone_fit(time, value)
    assert tone_pp == pytest.approx(3e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_garbled_waveform_file_is_an_error(tmp_path):
    (tmp_path / "div_ideal.txt").write_text("0 1 0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_crossing_run_prints_slack_alone(tmp_path, capsys):
    time = np.arange(0.0, 30e-9, 2e-12)
    ck = 500e-12
    columns = {"flag": np.ones_like(time), "vddc": np.ones_like(time), "fb": square(time, 16 * ck, 400e-12),
               "o3n": square(time, 16 * ck, 300e-12), "o1": square(time, 4 * ck, 0.0),
               "r2n": square(time, 16 * ck, 150e-12), "o0": square(time, 2 * ck, 0.0),
               "r1n": square(time, 16 * ck, 350e-12), "ckd": square(time, ck, 0.0), "ck": square(time, ck, 0.0)}
    table = np.column_stack([part for name in NAMES for part in (time, columns[name])])
    np.savetxt(tmp_path / "div_ideal.txt", table)
    assert main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "retime_slack_ps = 150.0" in printed
    assert "fb_ripple_pp_ps" not in printed


def ripple_columns(time, flag, shift):
    ck = 500e-12
    return {"flag": np.full_like(time, flag), "vddc": 1.0 + 1e-3 * np.sin(2 * np.pi * RIPPLE_HZ * time),
            "fb": 0.5 + 0.5 * np.sin(2 * np.pi * (time - shift) / (16 * ck)), "o3n": square(time, 16 * ck, 300e-12),
            "o1": square(time, 4 * ck, 0.0), "r2n": square(time, 16 * ck, 150e-12),
            "o0": square(time, 2 * ck, 0.0), "r1n": square(time, 16 * ck, 350e-12),
            "ckd": square(time, ck, 0.0), "ck": 0.5 + 0.5 * np.sin(2 * np.pi * time / ck)}


def test_ripple_run_prints_fb_and_ck_figures(tmp_path, capsys):
    time = np.arange(0.0, 222e-9, 2e-12)
    shift = 0.3e-12 * np.sin(2 * np.pi * RIPPLE_HZ * time) + 5e-12 * time / 222e-9
    columns = ripple_columns(time, 0.0, shift)
    table = np.column_stack([part for name in NAMES for part in (time, columns[name])])
    np.savetxt(tmp_path / "div_ideal.txt", table)
    assert main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fb_ripple_pp_ps"]) == pytest.approx(0.6, abs=0.02)
    assert float(printed["fb_fit_residual_ps"]) < 0.02
    assert float(printed["ck_ripple_pp_ps"]) < 0.02
    assert float(printed["vddc_ripple_mv"]) == pytest.approx(2.0, rel=0.01)


def test_short_ripple_run_is_an_error(tmp_path):
    time = np.arange(0.0, 100e-9, 2e-12)
    columns = ripple_columns(time, 0.0, 0.0)
    table = np.column_stack([part for name in NAMES for part in (time, columns[name])])
    np.savetxt(tmp_path / "div_ideal.txt", table)
    with pytest.raises(MeasureError):
        main(tmp_path)
