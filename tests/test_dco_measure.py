# ============================================================================
# test_dco_measure.py : known-answer tests of the dco bench's measurements
# ============================================================================
import numpy as np
import pytest

import spicerun
from dco import frequency, stress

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
