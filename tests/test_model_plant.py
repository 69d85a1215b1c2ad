# ============================================================================
# test_model_plant.py : params files, traces and settling of the model runs
# ============================================================================
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cases, plant  # noqa: E402


# ----------------------------------------------------------------------------
# Params files
# ----------------------------------------------------------------------------
def test_params_round_trip(tmp_path):
    values = {"dco_f_hz": 3.9e9, "dac_bit_pole_hz_3": 7.5e6, "step_cycle": 8000}
    path = tmp_path / "params.txt"
    plant.write_params(path, values, ["fitted at tt"])
    assert path.read_text().startswith("# fitted at tt\n")
    assert plant.read_params(path) == pytest.approx(values)


@pytest.mark.parametrize("text", ["dco_f_hz\n", "dco_f_hz 3.9e9 extra\n", "dco_frequency 3.9e9\n",
                                  "dco_f_hz four\n"])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(plant.PlantError):
        plant.read_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.read_params(tmp_path / "none.txt")


def test_unknown_or_infinite_parameter_is_not_written(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.write_params(tmp_path / "p.txt", {"dco_gain": 1.0})
    with pytest.raises(plant.PlantError):
        plant.write_params(tmp_path / "p.txt", {"dco_f_hz": float("nan")})


# ----------------------------------------------------------------------------
# Bus scripts and traces
# ----------------------------------------------------------------------------
def test_script_rejects_out_of_order_or_wide_writes(tmp_path):
    plant.write_script(tmp_path / "s.txt", [(8, 0, 0x1101), (9, 1, 0x88)])
    assert (tmp_path / "s.txt").read_text() == "8 0 4353\n9 1 136\n"
    for writes in ([(9, 0, 1), (8, 0, 1)], [(8, 8, 1)], [(8, 0, 0x10000)]):
        with pytest.raises(plant.PlantError):
            plant.write_script(tmp_path / "s.txt", writes)


def trace_line(cycle, phase=-5e-12, frequency=0.0):
    return "%d 1e-13 4.5e-07 %g %g 1 0 287 6 5 4 1 1 36673\n" % (cycle, phase, frequency)


def test_trace_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_line(100) + trace_line(101, -4e-12))
    trace = plant.read_trace(path)
    assert list(trace["cycle"]) == [100, 101]
    assert trace["phase_error_s"][1] == pytest.approx(-4e-12)
    assert trace["gear"][0] == 4


@pytest.mark.parametrize("text", ["", "100 1e-13\n", trace_line(100) + trace_line(102),
                                  trace_line(100).replace("287", "nan"),
                                  trace_line(100).replace("287", "x")])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(plant.PlantError):
        plant.read_trace(path)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settling_trace(settle_at, length=3000, final=-5e-12):
    cycle = np.arange(length)
    phase = np.where(cycle < settle_at, final + 100e-12 * np.cos(cycle / 5.0), final)
    frequency = np.where(cycle < settle_at, 2e6, 0.0)
    return {"cycle": cycle, "phase_error_s": phase, "freq_error_hz": frequency}


def test_settle_cycle_finds_the_end_of_a_transient():
    for settle_at in (700, 1500):
        found = cases.settle_cycle(settling_trace(settle_at))
        assert settle_at <= found <= settle_at + 32


def test_a_trace_that_never_settles():
    trace = settling_trace(3000)
    assert cases.settle_cycle(trace) is None


def test_settling_needs_enough_cycles():
    with pytest.raises(cases.CaseError):
        cases.settle_cycle(settling_trace(10, length=100))


def test_phase_step_state_must_be_complete(tmp_path):
    params = tmp_path / "params.txt"
    plant.write_params(params, {"dco_f_hz": 3.9e9})
    with pytest.raises(cases.CaseError):
        cases.phase_step_response(params, {"coarse": 6}, 20e-12, 32, tmp_path, executable=Path("/bin/true"))
    state = {"coarse": 6, "medium": 4, "integral": 0x8000, "gear": 0, "ptrim": 1, "phase_s": -5e-12}
    with pytest.raises(cases.CaseError):
        cases.phase_step_response(params, state, 20e-12, 32, tmp_path, executable=Path("/bin/true"))
    with pytest.raises(cases.CaseError):
        cases.phase_step_response(params, dict(state, dac_gain=0), 20e-12, 32, tmp_path,
                                  executable=Path("/bin/true"))


def test_loop_gains_from_a_run_log():
    log = "tracking integral step 2741\nprop half step hz 5.469e+03\ndac code step hz 1.07e+05\ncycles 10\n"
    gains = plant.loop_gains(log)
    assert gains == {"tracking_integral": 2741, "prop_half_step_hz": 5469.0, "code_step_hz": 1.07e5}
    for broken in (log.replace("2741", "x"), log.replace("prop half", "prop"), log.replace("1.07e+05", "nan")):
        with pytest.raises(plant.PlantError):
            plant.loop_gains(broken)


def test_first_fb_delays_from_a_run_log():
    log = ("first fb 8612.4 ps after a release in phase 2 at cycle 310\n"
           "first fb 8433.0 ps after a release in phase 3 at cycle 1406\ncycles 2000\n")
    assert plant.first_fb_delays(log) == [(2, 310, pytest.approx(8612.4e-12)), (3, 1406, pytest.approx(8433.0e-12))]
    assert plant.first_fb_delays("cycles 10\n") == []
    for broken in (log.replace("8433.0", "x"), log.replace("phase 3", "phase"), log.replace(" ps after", " after")):
        with pytest.raises(plant.PlantError):
            plant.first_fb_delays(broken)


def test_trim_code_of_the_runs():
    assert cases.trim_code({}) == cases.VTRIM_RESET
    assert cases.cold_start({"vtrim_mid": 6})[0][2] >> cases.VTRIM_SHIFT == 6
    for code in (2.5, 8, -1):
        with pytest.raises(cases.CaseError):
            cases.trim_code({"vtrim_mid": code})


# ----------------------------------------------------------------------------
# Runs that never lock
# ----------------------------------------------------------------------------
def unlocked_run(cycles, trace_from):
    length = cycles - (trace_from or 0)
    trace = {name: np.zeros(length) for name in plant.TRACE_COLUMNS}
    trace["cycle"] = np.arange(trace_from or 0, cycles)
    trace["phase_error_s"] = 100e-12 * np.cos(trace["cycle"] / 7.0)
    trace["freq_error_hz"] = np.full(length, 3e6)
    return plant.Run(cycles, 0, [], [], trace, "", {})


@pytest.fixture
def never_locks(monkeypatch):
    def fake(setup, name, cycles, seed=1, extra=None, writes=None, trace_from=None, trace_to=None):
        return unlocked_run(cycles, trace_from)
    monkeypatch.setattr(cases, "_run", fake)
    return cases.Setup(Path("/bin/true"), Path("."), {"dco_f_hz": 3.9e9, "dco_medium_rel": 2.4e-3}, ())


def test_long_runs_that_never_lock_are_not_measured(never_locks):
    result = cases.locked_runs(never_locks, lambda text: None)
    assert result["never_locked"] == list(cases.TRANSFER_SEEDS)
    assert result["locked_cycles"] == 0 and result["losses"] == 0
    assert result["jitter_s"] is None and result["spur_dbc"] is None and result["peaking_db"] is None


def test_cold_starts_that_never_settle_count_the_run_length(never_locks):
    worst, _, failures, unsettled = cases.lock_time(never_locks, lambda text: None)
    assert worst == pytest.approx(cases.LOCK_RUN / cases.RATE)
    assert unsettled == len(cases.SEEDS) * cases.SWEEP_POINTS and failures == 0


def test_drift_and_step_runs_without_lock(never_locks):
    held, failures = cases.drift_run(never_locks, lambda text: None)
    assert held == 0 and failures == 0
    assert cases.step_run(never_locks, lambda text: None) is None


# ----------------------------------------------------------------------------
# Supply ripple on fb
# ----------------------------------------------------------------------------
def test_ripple_parameters_round_trip(tmp_path):
    values = {"div_supply_hz": 10e6, "div_supply_s_per_v": 3.1e-10, "div_supply_phase_rad": -0.4,
              "supply_ripple_v": 0.02}
    plant.write_params(tmp_path / "p.txt", values)
    assert plant.read_params(tmp_path / "p.txt") == pytest.approx(values)


def test_ripple_run_without_a_slope_or_lock(never_locks):
    assert cases.ripple_run(never_locks, lambda text: None) is None
    setup = cases.Setup(never_locks.executable, never_locks.folder,
                        dict(never_locks.params, div_supply_s_per_v=2e-10, div_supply_hz=10e6), ())
    result = cases.ripple_run(setup, lambda text: None)
    assert result["jitter_s"] is None and result["failures"] == 0
    assert result["swing_s"] == pytest.approx(2 * 2e-10 * 0.01)
    setup.params["div_supply_hz"] = 1e6
    with pytest.raises(cases.CaseError):
        cases.ripple_run(setup, lambda text: None)


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not on PATH")
    return plant.build(tmp_path_factory.mktemp("harness"), jobs=2)


def test_fb_moves_with_the_ripple_through_the_slope(harness, tmp_path):
    """With the loop held after lock and no noise, fb minus ref is a line plus
    the ripple's delay, so its tone is the slope times the ripple."""
    from model.fit import tone_fit
    slope, phase = 3.0e-10, 0.9
    params = dict(cases.NOISELESS, div_supply_hz=10e6, div_supply_s_per_v=slope, div_supply_phase_rad=phase,
                  supply_ripple_v=0.02)
    hold_at, cycles = 5000, 7000
    writes = cases.cold_start(params) + [(hold_at, cases.ADDR_CONTROL,
                                          cases.control_word(hold=True, vtrim=cases.trim_code(params)))]
    run = plant.run(harness, tmp_path, "held", params, cycles, writes=writes, trace_from=hold_at + 200)
    held = run.trace["phase_error_s"]
    assert np.all(held != 0)
    time = run.trace["cycle"] / cases.RATE
    amplitude, found, residual, _ = tone_fit(time, held, 10e6)
    assert amplitude == pytest.approx(slope * 0.01, rel=0.02)
    assert math.remainder(found - phase, 2 * math.pi) == pytest.approx(0.0, abs=0.02)
    assert residual < 0.05 * slope * 0.01
