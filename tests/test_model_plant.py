# ============================================================================
# test_model_plant.py : params files, traces and settling of the model runs
# ============================================================================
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
    values = {"dco_f_hz": 3.9e9, "dac_pole_hz": 7.5e6, "step_cycle": 8000}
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
