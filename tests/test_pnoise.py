# ============================================================================
# test_pnoise.py : known-answer tests of the phase-noise estimator
# ============================================================================
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

import pnoise
from pnoise import PhaseNoiseError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
STEP = 5e-12


def drifting_crossings(count, steps=(), start=1e-9):
    """Crossing times with a slow cubic drift and phase steps given as (time, delay)."""
    index = np.arange(count)
    crossings = start + index * PERIOD + 2e-15 * index + 3e-18 * index ** 2 - 4e-21 * index ** 3
    for time, delay in steps:
        crossings[crossings > time] += delay
    return crossings


def kick_time(cycle, fraction, count=400):
    return drifting_crossings(count)[cycle] + fraction * PERIOD


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_rising_crossings_of_a_sine_on_the_bench_grid():
    time = np.arange(0.0, 5e-9, STEP)
    crossings = pnoise.rising_crossings(time, np.sin(2 * math.pi * (time - 7e-12) / PERIOD))
    assert crossings.size == 20
    assert np.allclose(crossings, 7e-12 + PERIOD * np.arange(20), atol=2e-15)


def test_crossings_of_garbled_waves_fail():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(PhaseNoiseError):
        pnoise.rising_crossings(time, np.sin(time)[:-1])
    wave = np.sin(2 * math.pi * time / PERIOD)
    wave[10] = np.nan
    with pytest.raises(PhaseNoiseError):
        pnoise.rising_crossings(time, wave)
    with pytest.raises(PhaseNoiseError):
        pnoise.rising_crossings(time[::-1], wave)


# ----------------------------------------------------------------------------
# Kick responses
# ----------------------------------------------------------------------------
def test_earlier_crossings_are_a_positive_phase_step():
    time = kick_time(100, 0.3)
    crossings = drifting_crossings(400, [(time, -40e-15)])
    phase, step, period = pnoise.kick_response(crossings, time)
    assert phase == pytest.approx(0.3 * 2 * math.pi, abs=1e-4)
    assert step == pytest.approx(2 * math.pi * 40e-15 / PERIOD, rel=2e-3)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_later_crossings_are_a_negative_phase_step():
    time = kick_time(100, 0.8)
    crossings = drifting_crossings(400, [(time, 20e-15)])
    phase, step, _ = pnoise.kick_response(crossings, time)
    assert phase == pytest.approx(0.8 * 2 * math.pi, abs=1e-4)
    assert step == pytest.approx(-2 * math.pi * 20e-15 / PERIOD, rel=2e-3)


def test_a_kick_at_a_crossing_reads_phase_zero():
    time = kick_time(100, 0.0)
    crossings = drifting_crossings(400, [(time - 1e-15, -30e-15)])
    phase, step, _ = pnoise.kick_response(crossings, time)
    assert min(phase, 2 * math.pi - phase) < 1e-3
    assert step == pytest.approx(2 * math.pi * 30e-15 / PERIOD, rel=2e-3)


def test_a_kick_without_crossings_after_it_fails():
    crossings = drifting_crossings(120)
    with pytest.raises(PhaseNoiseError):
        pnoise.kick_response(crossings, crossings[-3])


def test_isf_of_a_cosine_from_kicks():
    charge = 1e-15
    slope = 2e12
    times = [kick_time(40 + 30 * number, number / 8) for number in range(8)]
    steps = [(time, -slope * charge * math.cos(2 * math.pi * number / 8) * PERIOD / (2 * math.pi))
             for number, time in enumerate(times)]
    crossings = drifting_crossings(400, steps)
    phases, sensitivities, _ = pnoise.isf_from_kicks(crossings, times, [charge] * 8)
    assert np.allclose(sensitivities, slope * np.cos(phases), atol=0.01 * slope)
    with pytest.raises(PhaseNoiseError):
        pnoise.isf_from_kicks(crossings, times, [charge] * 7)
    with pytest.raises(PhaseNoiseError):
        pnoise.isf_from_kicks(crossings, times, [-charge] * 8)


def test_schedule_spreads_the_kicks_over_the_cycle():
    start = drifting_crossings(160)
    times, charges = pnoise.kick_schedule(start)
    assert len(times) == pnoise.KICKS + 1
    fractions = [((time - start[-1]) / PERIOD) % 1.0 for time in times]
    assert np.allclose(sorted(fractions[:-1]), np.arange(pnoise.KICKS) / pnoise.KICKS, atol=0.01)
    assert abs(fractions[-1] - fractions[0]) < 0.01
    assert charges[-1] == pytest.approx(pnoise.LINEARITY_FACTOR * charges[0])
    assert np.all(np.diff(times) > pnoise.SETTLE + pnoise.WINDOW)
    with pytest.raises(PhaseNoiseError):
        pnoise.kick_schedule(start[:3])
    with pytest.raises(PhaseNoiseError):
        pnoise.kick_schedule([])


def test_double_kick_read_at_its_own_phase():
    coefficients = [0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    rms = math.sqrt(2.0)
    on_curve = pnoise.linearity_deviation(coefficients, rms, 0.6, 2.0 * math.cos(0.6))
    assert on_curve == pytest.approx(0.0, abs=1e-9)
    off = pnoise.linearity_deviation(coefficients, rms, 0.6, 2.0 * math.cos(0.6) + 0.1 * rms)
    assert off == pytest.approx(10.0)
    assert pnoise.linearity_deviation(coefficients, rms, 0.4, 2.0 * math.cos(0.6)) > 5.0
    with pytest.raises(PhaseNoiseError):
        pnoise.linearity_deviation(coefficients, 0.0, 0.6, 1.0)


def test_kicks_from_a_known_period():
    origin = 39e-9
    times, charges = pnoise.kicks_from(origin, PERIOD)
    slots = (np.array(times) - origin) / PERIOD * pnoise.KICKS
    assert np.allclose(slots, np.round(slots), atol=1e-4)
    assert sorted(np.round(slots[:-1]).astype(int) % pnoise.KICKS) == list(range(pnoise.KICKS))
    assert times[0] > origin and np.all(np.diff(times) > pnoise.SETTLE + pnoise.WINDOW + pnoise.GUARD)
    assert np.all(np.diff(times) < pnoise.SPACING + 2 * PERIOD)
    assert charges[-1] == pytest.approx(pnoise.LINEARITY_FACTOR * charges[0])
    for period in (0.0, -PERIOD, float("nan")):
        with pytest.raises(PhaseNoiseError):
            pnoise.kicks_from(origin, period)


# ----------------------------------------------------------------------------
# Fourier fit
# ----------------------------------------------------------------------------
def test_fourier_fit_recovers_known_harmonics():
    phases = 2 * math.pi * np.arange(24) / 24 + 0.1
    values = 0.3 + np.cos(phases) - 0.2 * np.sin(2 * phases)
    coefficients = pnoise.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.3, 1.0, 0.0, 0.0, -0.2], abs=1e-12)
    assert pnoise.fourier_value(coefficients, [0.0])[0] == pytest.approx(1.3)


def test_deconvolution_undoes_a_gaussian_smear():
    width = 0.2
    smeared = [0.5, math.exp(-0.5 * width ** 2), 0.0, 0.0, 0.3 * math.exp(-2 * width ** 2)]
    assert pnoise.deconvolve(smeared, width) == pytest.approx([0.5, 1.0, 0.0, 0.0, 0.3])


def test_too_few_isf_samples_fail():
    with pytest.raises(PhaseNoiseError):
        pnoise.fourier_fit(np.arange(6.0), np.ones(6))


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
def cycle(points=48):
    return 2 * math.pi * np.arange(points) / points


def test_white_noise_on_a_cosine_isf():
    # L = s_rms^2 N / (8 pi^2 f^2): s = 2e12 cos x and N = 4e-23 A^2/Hz give
    # a = 2e24 * 4e-23 / (8 pi^2) = 1.0132 Hz, -119.94 dBc/Hz at 1 MHz
    x = cycle()
    sensitivity = 2e12 * np.cos(x)
    result = pnoise.combine(sensitivity, {"xr1": np.full(x.size, 4e-23)}, {"xr1": np.zeros(x.size)})
    white_fm, flicker_fm = result["xr1"]
    assert white_fm == pytest.approx(2e24 * 4e-23 / (8 * math.pi ** 2), rel=1e-9)
    assert flicker_fm == 0.0
    assert pnoise.level_dbc(white_fm, flicker_fm) == pytest.approx(-119.945, abs=0.01)


def test_cyclostationary_noise_weights_the_isf():
    # Noise at the ISF's zeros costs nothing, noise at its peaks costs s_max^2
    x = cycle()
    sensitivity = 2e12 * np.cos(x)
    at_peaks = np.where(np.abs(np.cos(x)) > 0.999, 1.0, 0.0)
    at_zeros = np.where(np.abs(np.sin(x)) > 0.999, 1.0, 0.0)
    result = pnoise.combine(sensitivity, {"peak": 4e-23 * at_peaks, "zero": 4e-23 * at_zeros},
                            {"peak": np.zeros(x.size), "zero": np.zeros(x.size)})
    assert result["zero"][0] == pytest.approx(0.0, abs=1e-12)
    assert result["peak"][0] == pytest.approx(2 / x.size * 4e24 * 4e-23 / (8 * math.pi ** 2), rel=1e-9)


def test_flicker_follows_the_isf_dc_and_the_modulation_sign():
    x = cycle()
    zeros = {"xm1": np.zeros(x.size)}
    steady = pnoise.combine(0.5e12 + 2e12 * np.cos(x), zeros, {"xm1": np.full(x.size, 1e-10)})
    assert steady["xm1"][1] == pytest.approx((0.5e12 * 1e-10) ** 2 / (8 * math.pi ** 2), rel=1e-9)

    # A modulation that flips with the ISF upconverts, an unsigned one does not
    signed = pnoise.combine(2e12 * np.cos(x), zeros, {"xm1": 1e-10 * np.sign(np.cos(x))})
    unsigned = pnoise.combine(2e12 * np.cos(x), zeros, {"xm1": 1e-10 * np.abs(np.sign(np.cos(x)))})
    assert signed["xm1"][1] == pytest.approx((2e12 * 1e-10 * 2 / math.pi) ** 2 / (8 * math.pi ** 2), rel=1e-2)
    assert unsigned["xm1"][1] == pytest.approx(0.0, abs=1e-6 * signed["xm1"][1])


def test_combination_with_garbled_inputs_fails():
    x = cycle()
    with pytest.raises(PhaseNoiseError):
        pnoise.combine(np.cos(x), {"a": np.ones(x.size)}, {"b": np.ones(x.size)})
    with pytest.raises(PhaseNoiseError):
        pnoise.combine(np.cos(x), {"a": np.ones(x.size - 1)}, {"a": np.ones(x.size)})
    with pytest.raises(PhaseNoiseError):
        pnoise.combine(np.cos(x), {"a": -np.ones(x.size)}, {"a": np.ones(x.size)})
    with pytest.raises(PhaseNoiseError):
        pnoise.combine(np.cos(x), {"a": np.full(x.size, np.nan)}, {"a": np.ones(x.size)})


def test_level_of_white_and_flicker_terms():
    assert pnoise.level_dbc(6.31, 0.0) == pytest.approx(-112.0, abs=0.01)
    assert pnoise.level_dbc(0.0, 6.31e6) == pytest.approx(-112.0, abs=0.01)
    assert pnoise.level_dbc(6.31, 6.31e6) == pytest.approx(-108.99, abs=0.01)
    with pytest.raises(PhaseNoiseError):
        pnoise.level_dbc(0.0, 0.0)
    with pytest.raises(PhaseNoiseError):
        pnoise.level_dbc(-1.0, 2.0)


def test_flicker_coefficient_from_two_frequencies():
    densities = [3e-20 + 5e-16 / frequency for frequency in (1e4, 1e5)]
    assert pnoise.flicker_coefficient((1e4, 1e5), densities) == pytest.approx(5e-16)
    with pytest.raises(PhaseNoiseError):
        pnoise.flicker_coefficient((1e5, 1e4), densities)
    with pytest.raises(PhaseNoiseError):
        pnoise.flicker_coefficient((1e4, 1e5), [-1.0, 1.0])


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def test_devices_fall_into_their_sources():
    assert pnoise.source_of("xm1") == "pair"
    assert pnoise.source_of("xmt") == "tail"
    assert pnoise.source_of("xcoil") == "coil"
    assert pnoise.source_of("xrb2") == "bias_resistors"
    assert pnoise.source_of("xvf1") == "varactor"
    assert pnoise.source_of("xsc3") == "banks_and_controls"
    assert pnoise.source_of("xck1") == "mim_capacitors"
    assert pnoise.source_of("xq9") == pnoise.OTHER


def test_sources_sum_their_devices():
    groups = pnoise.by_source({"xm1": (1.0, 2.0), "xm2": (3.0, 4.0), "xmt": (0.5, 0.0)})
    assert groups == {"pair": (4.0, 6.0), "tail": (0.5, 0.0)}


def test_largest_source_in_both_orders():
    assert pnoise.largest_source({"pair": -120.0, "coil": -115.0}) == "coil"
    assert pnoise.largest_source({"coil": -115.0, "pair": -120.0}) == "coil"
    assert pnoise.largest_source({"tail": -110.0, "coil": -115.0}) == "tail"
    with pytest.raises(PhaseNoiseError):
        pnoise.largest_source({})


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def test_noise_plot_by_instance():
    names, data = pnoise.read_ascii_raw(CASES / "pnoise_plot.txt")
    assert data.shape == (2, len(names))
    densities = pnoise.device_densities(names, data)
    assert sorted(densities) == ["xcoil", "xm1", "xrb1"]
    assert densities["xm1"] == pytest.approx([3e-10 ** 2, 1e-10 ** 2])
    assert densities["xcoil"] == pytest.approx([2 * 2e-11 ** 2, 2 * 2e-11 ** 2])


def test_garbled_noise_plots_fail():
    for name in ["pnoise_plot_short.txt", "pnoise_plot_not_a_number.txt", "pnoise_plot_complex.txt",
                 "pnoise_missing.txt"]:
        with pytest.raises(PhaseNoiseError):
            pnoise.read_ascii_raw(CASES / name)


def test_noise_that_does_not_add_up_fails():
    names, data = pnoise.read_ascii_raw(CASES / "pnoise_plot.txt")
    data = data.copy()
    data[:, names.index("onoise_spectrum")] *= 2
    with pytest.raises(PhaseNoiseError):
        pnoise.device_densities(names, data)


def test_transfers_from_the_log():
    log = "op done\ntransfer xm1 -0.25\ntransfer xrb1 54.4\n"
    assert pnoise.transfers(log) == {"xm1": -0.25, "xrb1": 54.4}
    with pytest.raises(PhaseNoiseError):
        pnoise.transfers("transfer xm1 nan-ish\n")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def test_spice_numbers():
    assert pnoise.parse_value("0.75n") == pytest.approx(0.75e-9)
    assert pnoise.parse_value("2meg") == pytest.approx(2e6)
    assert pnoise.parse_value("1.885") == pytest.approx(1.885)
    with pytest.raises(PhaseNoiseError):
        pnoise.parse_value("n0.75")


def test_core_flattened_with_probes():
    ports = list(pnoise.BENCH_PORTS)
    ports[3] = "VSS"
    body = ["XM1 tp gp tail VSS sg13_lv_nmos w=200u l=0.13u",
            "XVF1 vfine tp vfine VSS sg13_lv_nmos w=4u l=0.5u",
            "XRB1 gp vb VSS rppd w=0.5u l=9.6u",
            "XCT tail VSS cap_cmim w=36u l=36u",
            "Cw_tail tail VSS 4f"]
    lines, inner, probes = pnoise.flat_core(ports, body)
    assert lines[0] == "XM1 tp xdco.gp xdco.tail 0 sg13_lv_nmos w=200u l=0.13u"
    assert inner == ["xdco.gp", "xdco.tail"]
    assert probes == [("xm1", "tp", "xdco.tail"), ("xrb1", "xdco.gp", "vb")]
    assert pnoise.is_schematic(body)
    assert not pnoise.is_schematic(body[:-1])
    with pytest.raises(PhaseNoiseError):
        pnoise.flat_core(ports[:-1], body)
    with pytest.raises(PhaseNoiseError):
        pnoise.flat_core([ports[1], ports[0]] + ports[2:], body)
    with pytest.raises(PhaseNoiseError):
        pnoise.flat_core(ports, body + ["D1 tp 0 diode"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def bench_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text('* tt\n.temp 27\n.include "%s"\n' % (Path(__file__).resolve().parent.parent / "analog" / "coil.spice"))
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": 1.2, "SIGNOFF_TEMP": 27.0, "SIGNOFF_VDCO": 1.0}


def test_coil_inductance_from_the_header(tmp_path):
    assert pnoise.coil_inductance(bench_env(tmp_path)["SIGNOFF_HEADER"]) == pytest.approx(1.5e-9)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no includes\n")
    with pytest.raises(PhaseNoiseError):
        pnoise.coil_inductance(empty)


def test_kicked_deck_has_gaussian_kicks_timed_by_held_nodes(tmp_path):
    deck = pnoise.isf_deck(pnoise.dco.Setting(8, 8), bench_env(tmp_path), [1e-15, 2e-15], 50e-9)
    lines = deck.splitlines()
    kicks = [line for line in lines if line.startswith("Bpn")]
    assert len(kicks) == 2
    assert kicks[1].startswith("Bpn1 tn tp I = %.9g * exp(" % (2e-15 / (pnoise.KICK_WIDTH * math.sqrt(2 * math.pi))))
    assert "(time - v(kick1))" in kicks[1]
    assert "Vkick1 kick1 0 %g" % pnoise.UNSET in lines
    assert [line for line in lines if line.startswith(".tran")] == [".tran 5e-12 5e-08 0 5e-12"]
    assert ".control" not in lines and ".endc" not in lines


def test_schedule_from_a_paused_start_counts_on_to_the_start():
    start = drifting_crossings(160)
    late = pnoise.kick_schedule(start)[0]
    early = pnoise.kick_schedule(start[:-12], start[-1] + 0.5 * PERIOD)[0]
    assert np.allclose(early, late, atol=1e-3 * PERIOD)
    assert pnoise.kick_schedule(start[:-12], start[-13] + 0.5 * PERIOD)[0][0] < late[0] - 10 * PERIOD


def test_frozen_decks_hold_the_tank_and_avoid_klu(tmp_path):
    env = bench_env(tmp_path)
    states = [{node: 0.5 for node in pnoise.BENCH_PORTS if node != "0"}]
    states[0]["xdco.tail"] = 0.2
    core = ["XMT xdco.tail ibias 0 0 sg13_lv_nmos w=4u l=0.5u"]
    noise = pnoise.frozen_deck(env, pnoise.dco.Setting(8, 8), states, core, ["xdco.tail"], f0=3.9e9)
    transfer = pnoise.frozen_deck(env, pnoise.dco.Setting(8, 8), states, core, ["xdco.tail"],
                                  probes=[("xmt", "xdco.tail", "0")])
    for deck in (noise, transfer):
        assert ".options sparse" in deck.splitlines()
        assert "Lhold0 hold0 xdco.tail 1e+06" in deck.splitlines()
        assert "alter vhold0 dc = 0.2" in deck.splitlines()
    assert "Vtp tp 0 dc 0.5 ac 1" in noise.splitlines()
    assert "Vtp tp 0 dc 0.5 ac 0" in transfer.splitlines()
    assert "noise v(sense) Vtp lin 1 3.9e+09 3.9e+09 1" in noise.splitlines()
    assert "write high00.raw" in noise.splitlines()
    assert 'echo "transfer xmt $&transfer"' in transfer.splitlines()
    assert "noise" not in " ".join(line for line in transfer.splitlines() if not line.startswith("*"))


def test_probes_are_chosen_until_the_bounds_left_are_small():
    x = cycle()
    sensitivity = 2e12 * np.cos(x)
    flicker = {"xm1": np.full(x.size, 1e-9), "xrb1": np.full(x.size, 1e-11), "xsc0": np.full(x.size, 1e-14)}
    probes = [("xsc0", "a", "b"), ("xrb1", "c", "d"), ("xm1", "tp", "xdco.tail")]
    bound = {name: (np.mean(np.abs(sensitivity)) * value[0]) ** 2 / (8 * math.pi ** 2) for name, value in flicker.items()}
    white_fm = bound["xrb1"] / (pnoise.RESIDUAL_SHARE * pnoise.LOW_OFFSET) * 1.01
    assert pnoise.choose_probes(sensitivity, flicker, probes, white_fm) == [probes[2]]
    assert pnoise.choose_probes(sensitivity, flicker, probes, white_fm / 2) == [probes[2], probes[1]]
    assert pnoise.choose_probes(sensitivity, flicker, probes[::-1], white_fm / 2) == [probes[2], probes[1]]


def test_modulation_signs_follow_transfer_and_current():
    states = [{"tp": 1.2, "xdco.tail": 0.2}, {"tp": 0.1, "xdco.tail": 0.2}]
    probes = [("xm1", "tp", "xdco.tail"), ("xmt", "xdco.tail", "0")]
    found = [{"xm1": -0.5, "xmt": 0.4}, {"xm1": -0.5, "xmt": -0.4}]
    signs = pnoise.modulation_signs(found, states, probes)
    assert list(signs["xm1"]) == [-1.0, 1.0]
    assert list(signs["xmt"]) == [1.0, -1.0]
    with pytest.raises(PhaseNoiseError):
        pnoise.modulation_signs([{"xm1": 1.0}, {"xm1": 1.0}], states, probes)
    with pytest.raises(PhaseNoiseError):
        pnoise.modulation_signs(found[:1], states, probes)


def test_frozen_points_start_at_the_rising_crossing():
    time = np.arange(0.0, 10e-9, STEP)
    swing = 0.25 * np.sin(2 * math.pi * (time - 3e-12) / PERIOD)
    waves = {"time": time, "v(tp)": 1.0 + swing, "v(tn)": 1.0 - swing, "v(xdco.tail)": 0.2 + 0.1 * swing}
    crossings = pnoise.rising_crossings(time, waves["v(tp)"] - waves["v(tn)"])
    states, amplitude = pnoise.frozen_states(waves, crossings, 8e-9, ["tp", "tn", "xdco.tail"])
    assert len(states) == pnoise.POINTS
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    quarter = pnoise.POINTS // 4
    assert states[0]["tp"] - states[0]["tn"] == pytest.approx(0.0, abs=2e-3)
    assert states[quarter]["tp"] - states[quarter]["tn"] == pytest.approx(0.5, rel=2e-3)
    assert states[3 * quarter]["tp"] - states[3 * quarter]["tn"] == pytest.approx(-0.5, rel=2e-3)
    with pytest.raises(PhaseNoiseError):
        pnoise.frozen_states(waves, crossings, 0.3e-9, ["tp"])
    quiet = dict(waves, **{"v(tp)": 1.0 + 0.1 * swing, "v(tn)": 1.0 - 0.1 * swing})
    with pytest.raises(PhaseNoiseError):
        pnoise.frozen_states(quiet, crossings, 8e-9, ["tp"])


# ----------------------------------------------------------------------------
# Paused runs and frozen points
# ----------------------------------------------------------------------------
RC_DECK = """pipe test : a kick into an RC node
Vkick0 kick0 0 1
R1 a 0 1k
C1 a 0 1p
B1 0 a I = 1e-3 * exp(-0.5 * ((time - v(kick0)) / 10p) * ((time - v(kick0)) / 10p))
.options method=trap
.tran 1p 3n 0 1p
.end
"""


def test_paused_run_takes_the_kick_time_set_at_the_pause(tmp_path):
    pipe = pnoise.Pipe(RC_DECK, tmp_path, "rc")
    try:
        pipe.send("set filetype=binary", "stop when time > 1n", "run", "delete all", "write start.raw time v(a)")
        pipe.send("alter vkick0 dc = 1.8e-9", "resume", "write end.raw time v(a)")
    finally:
        assert pipe.close() == 0
    start = pnoise.dco.read_raw(tmp_path / "start.raw")
    end = pnoise.dco.read_raw(tmp_path / "end.raw")
    assert 1e-9 < start["time"][-1] < 1.01e-9 and np.max(np.abs(start["v(a)"])) < 1e-9
    assert end["time"][-1] == pytest.approx(3e-9)
    peak = end["time"][np.argmax(end["v(a)"])]
    assert 1.8e-9 < peak < 1.9e-9
    assert "condition met" in (tmp_path / "rc.log").read_text()


def test_paused_run_with_an_error_fails(tmp_path):
    pipe = pnoise.Pipe(RC_DECK, tmp_path, "rc")
    try:
        with pytest.raises(PhaseNoiseError):
            pipe.send("alter vnothere dc = 1")
    finally:
        pipe.close()


def test_frozen_points_share_one_run(tmp_path, monkeypatch):
    env = bench_env(tmp_path)
    states = [{node: 0.5 + 0.1 * point for node in pnoise.BENCH_PORTS + ["xdco.tail"] if node != "0"}
              for point in range(2)]
    core = ["XMT xdco.tail ibias 0 0 sg13_lv_nmos w=4u l=0.5u"]
    probes = [("xmt", "xdco.tail", "0")]
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        return "frozen point 0\ntransfer xmt 0.5\nfrozen point 1\ntransfer xmt -0.25\n"

    monkeypatch.setattr(pnoise.spicerun, "run", fake_run)
    found = pnoise.frozen_runs(env, tmp_path, pnoise.dco.Setting(8, 8), states, core, ["xdco.tail"], probes=probes)
    assert found == [{"xmt": 0.5}, {"xmt": -0.25}]
    lines = decks[0].splitlines()
    assert "alter vtp dc = 0.6" in lines and "alter vhold0 dc = 0.6" in lines
    assert lines.count("op") == 2 and lines.count("destroy all") == 2
    assert not any(line.startswith("noise") for line in lines)

    monkeypatch.setattr(pnoise.spicerun, "run", lambda deck, folder, name: "frozen point 0\ntransfer xmt 0.5\n")
    with pytest.raises(PhaseNoiseError):
        pnoise.frozen_runs(env, tmp_path, pnoise.dco.Setting(8, 8), states, core, ["xdco.tail"], probes=probes)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
ANALOG = Path(__file__).resolve().parent.parent / "analog"


def port_env(tmp_path):
    env = bench_env(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).write_text("".join((ANALOG / ("%s.spice" % block)).read_text()
                                                    for block in ["dco_core", "bias", "ldo", "dac"]))
    return env


def test_steps_read_against_the_window_before():
    steps = [("ibias", 1e-6), ("vb", 0.02), ("vdco", -0.02)]
    frequencies = [4.0e9 - 1.2e6, 4.0e9 - 1.2e6 - 1.0e6, 4.0e9 - 1.2e6 - 1.0e6 - 0.15e6]
    found = pnoise.step_sensitivities(4.0e9, frequencies, steps)
    assert found["ibias"] == pytest.approx(-1.2e12, rel=1e-9)
    assert found["vb"] == pytest.approx(-5.0e7, rel=1e-9)
    assert found["vdco"] == pytest.approx(7.5e6, rel=1e-9)


def test_garbled_steps_fail():
    steps = [("ibias", 1e-6), ("vb", 0.02)]
    for baseline, frequencies, bad_steps in [(4e9, [4e9], steps),
                                             (4e9, [4e9, float("nan")], steps),
                                             (0.0, [4e9, 4e9], steps),
                                             (4e9, [4e9, 4e9], [("ibias", 1e-6), ("vb", 0.0)]),
                                             (4e9, [4e9, 4e9], [("ibias", 1e-6), ("ibias", 1e-6)])]:
        with pytest.raises(PhaseNoiseError):
            pnoise.step_sensitivities(baseline, frequencies, bad_steps)


def test_schedule_windows_end_at_the_next_step():
    baseline, steps = pnoise.port_schedule()
    assert baseline == pytest.approx((pnoise.PORT_START - pnoise.PORT_WINDOW, pnoise.PORT_START))
    assert [port for port, _, _, _ in steps] == [port for port, _, _ in pnoise.PORT_STEPS]
    for (_, _, time, window), (_, _, next_time, _) in zip(steps, steps[1:]):
        assert window[1] == pytest.approx(next_time)
        assert window[0] > time
    assert steps[0][2] == pytest.approx(pnoise.PORT_START)


def test_sensitivity_deck_steps_each_port_once(tmp_path):
    env = port_env(tmp_path)
    deck = pnoise.sensitivity_deck(pnoise.SETTING, env)
    lines = deck.splitlines()
    _, steps = pnoise.port_schedule()
    sources = {"ibias": "Iref vdco ibias ", "vb": "Vb vb 0 ", "vdco": "Vdco vdco 0 "}
    levels = {"ibias": pnoise.dco.IBIAS, "vb": 0.65, "vdco": 1.0}
    for port, step, time, _ in steps:
        line = next(line for line in lines if line.startswith(sources[port]))
        words = line[line.index("PWL(") + 4:line.index(")")].split()
        values = [float(word) for word in words]
        assert values[0:4] == pytest.approx([0, levels[port], time, levels[port]])
        assert values[4:6] == pytest.approx([time + pnoise.PORT_EDGE, levels[port] + step])
    assert "Vfine vfine 0 0.5" in lines
    # fast high through the inverting driver, so the ibias step bypasses the tail filter
    assert "Vfast_in fast_in 0 0" in lines
    assert "Xdrv_fast fast fast_in vdrv 0 sg13g2_inv_1" in lines
    assert next(line for line in lines if line.startswith("Xdco ")).split()[-2] == "fast"
    assert sum(line.startswith(".tran ") for line in lines) == 1
    assert float(next(line for line in lines if line.startswith(".tran ")).split()[2]) == pytest.approx(steps[-1][3][1])


def test_fine_slope_at_mid_scale():
    volts = np.linspace(0.2, 0.8, 25)
    mhz = 3900 + 60 * (volts - 0.5) + 200 * (volts - 0.5) ** 2
    assert pnoise.fine_sensitivity(volts, mhz, 0.5) == pytest.approx(60e6, rel=1e-9)
    assert pnoise.fine_sensitivity(volts, 3900 - 40 * volts, 0.5) == pytest.approx(-40e6, rel=1e-9)


def test_fine_slope_of_a_garbled_track_fails():
    volts = np.linspace(0.2, 0.8, 25)
    with pytest.raises(PhaseNoiseError):
        pnoise.fine_sensitivity(volts, np.full(24, 3900.0), 0.5)
    mhz = 3900 + 60 * volts
    mhz[12] = np.nan
    with pytest.raises(PhaseNoiseError):
        pnoise.fine_sensitivity(volts, mhz, 0.5)
    with pytest.raises(PhaseNoiseError):
        pnoise.fine_sensitivity(volts[volts < 0.45], 3900 + 60 * volts[volts < 0.45], 0.5)


def test_frequency_noise_level():
    assert pnoise.frequency_noise_level(2.0, 1e6) == pytest.approx(-120.0, abs=1e-9)
    assert pnoise.frequency_noise_level(2.0, 1e5) == pytest.approx(-100.0, abs=1e-9)
    for density in [0.0, -1.0, float("nan")]:
        with pytest.raises(PhaseNoiseError):
            pnoise.frequency_noise_level(density, 1e6)


def test_white_and_flicker_from_two_offsets():
    white, flicker = 10.0, 1e6
    densities = [2 * white + 2 * flicker / offset for offset in pnoise.PORT_OFFSETS]
    assert pnoise.white_and_flicker(densities) == pytest.approx((white, flicker), rel=1e-9)
    assert pnoise.white_and_flicker([20.0, 20.0]) == pytest.approx((10.0, 0.0))


def test_white_and_flicker_stay_above_a_shaped_spectrum():
    # Falling faster than 1/f, as behind a pole: flicker alone, held at 100 kHz
    white, flicker = pnoise.white_and_flicker([100.0, 1.0])
    assert white == 0 and flicker == pytest.approx(100.0 * 1e5 / 2)
    # Rising: white alone, held at the higher point
    assert pnoise.white_and_flicker([1.0, 2.0]) == pytest.approx((1.0, 0.0))


def test_white_and_flicker_of_garbled_densities_fail():
    for densities, offsets in [([1.0, -1.0], (1e5, 1e6)), ([float("nan"), 1.0], (1e5, 1e6)),
                               ([1.0, 1.0], (1e6, 1e5))]:
        with pytest.raises(PhaseNoiseError):
            pnoise.white_and_flicker(densities, offsets)


def core_result():
    return {"white_fm": 100.0, "flicker": 1e7, "f0_hz": 4e9, "pn_1mhz_dbc": 10 * math.log10(1.1e-10),
            "pn_1mhz_4ghz_dbc": 10 * math.log10(1.1e-10), "by_source": {"pair": -100.0},
            "source_terms": {"pair": (60.0, 0.0), "tail": (40.0, 1e7)}}


def port_result():
    zero = np.zeros(2)
    return {"ports": {"ibias": {"bias": np.array([120.0, 60.0]), "dac": zero, "ldo": zero},
                      "vb": {"bias": np.array([2.0, 2.0]), "dac": zero, "ldo": np.array([1.0, 1.0])},
                      "vfine": {"bias": zero, "dac": np.array([40.0, 40.0]), "ldo": np.array([1.0, 1.0])},
                      "vdco": {"bias": zero, "dac": zero, "ldo": np.array([1.0, 1.0])}},
            "sum": {"bias": np.array([60.0, 60.0]), "dac": np.array([40.0, 40.0]), "ldo": zero},
            "ibias_open": {"bias": np.array([4e5, 2e7]), "dac": zero, "ldo": zero},
            "tail_filter": (600.0, np.array([3e-4, 3e-6])),
            "vdco_v": 0.99}


def test_ports_add_to_the_core():
    sensitivities = {"ibias": -1e12, "vb": -6e7, "vfine": 6e7, "vdco": 7e6}
    result = pnoise.with_ports(core_result(), sensitivities, port_result())
    # Ports' sum is 100 Hz^2/Hz at both offsets: 50 Hz of white term, no flicker
    assert result["port_white_fm"] == pytest.approx(50.0)
    assert result["port_flicker"] == pytest.approx(0.0)
    assert result["white_fm"] == pytest.approx(150.0)
    assert result["flicker"] == pytest.approx(1e7)
    assert result["corner_hz"] == pytest.approx(1e7 / 150.0)
    assert result["core_corner_hz"] == pytest.approx(1e5)
    assert result["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(150 / 1e12 + 1e7 / 1e18))
    assert result["pn_1mhz_4ghz_dbc"] == pytest.approx(result["pn_1mhz_dbc"])
    assert result["core_pn_1mhz_dbc"] == pytest.approx(10 * math.log10(1.1e-10))
    assert result["total_at"][0] == pytest.approx(10 * math.log10(100 / 1e10 + 1e7 / 1e15 + 100 / 2e10))
    assert result["total_at"][1] == pytest.approx(10 * math.log10(150 / 1e12 + 1e7 / 1e18))
    sources = result["sources_at"]
    assert sources["pair"] == pytest.approx([10 * math.log10(60 / 1e10), 10 * math.log10(60 / 1e12)])
    assert sources["port ibias"] == pytest.approx([10 * math.log10(120 / 2e10), 10 * math.log10(60 / 2e12)])
    assert sources["port vb"] == pytest.approx([10 * math.log10(3 / 2e10), 10 * math.log10(3 / 2e12)])
    assert sources["ports together"] == pytest.approx([10 * math.log10(100 / 2e10), 10 * math.log10(100 / 2e12)])
    assert result["blocks_at"]["dac"] == pytest.approx([10 * math.log10(40 / 2e10), 10 * math.log10(40 / 2e12)])
    assert result["blocks_at"]["ldo"] == [-math.inf, -math.inf]
    assert result["port_sensitivities"] == sensitivities
    assert result["ibias_open_at"] == pytest.approx([10 * math.log10(4e5 / 2e10), 10 * math.log10(2e7 / 2e12)])
    assert result["tail_filter_gain"] == pytest.approx([3e-4, 3e-6])
    assert result["tail_gate_transfer"] == pytest.approx(600.0)
    assert "port ibias without the filter" not in sources


def test_ports_with_garbled_inputs_fail():
    sensitivities = {"ibias": -1e12, "vb": -6e7, "vfine": 6e7, "vdco": 7e6}
    core = core_result()
    del core["flicker"]
    with pytest.raises(PhaseNoiseError):
        pnoise.with_ports(core, sensitivities, port_result())
    noise = port_result()
    noise["sum"]["bias"] = np.array([60.0, 60.0, 60.0])
    noise["sum"]["dac"] = np.array([40.0, 40.0, 40.0])
    noise["sum"]["ldo"] = np.zeros(3)
    with pytest.raises(PhaseNoiseError):
        pnoise.with_ports(core_result(), sensitivities, noise)
    noise = port_result()
    noise["sum"]["bias"] = np.array([-160.0, 60.0])
    with pytest.raises(PhaseNoiseError):
        pnoise.with_ports(core_result(), sensitivities, noise)
    for key, value in [("tail_filter", None), ("ibias_open", None), ("tail_filter", (600.0, np.array([3e-4]))),
                       ("tail_filter", (600.0, np.array([3e-4, float("nan")]))),
                       ("tail_filter", (600.0, np.array([3e-4, 0.0])))]:
        noise = port_result()
        if value is None:
            del noise[key]
        else:
            noise[key] = value
        with pytest.raises(PhaseNoiseError):
            pnoise.with_ports(core_result(), sensitivities, noise)


def test_port_noise_deck_sums_every_port_with_its_sign(tmp_path):
    env = port_env(tmp_path)
    sensitivities = {"ibias": -1.25e12, "vb": -6e7, "vfine": 6.5e7, "vdco": 7e6}
    deck = pnoise.port_noise_deck(env, pnoise.SETTING, sensitivities, 625.0)
    lines = deck.splitlines()
    assert any(line.startswith(".options sparse") for line in lines)
    # The ibias term reads the filtered tail gate: -1.25 MHz/uA over 625 V/A
    assert "Bf_ibias f_ibias 0 V = -2000 * v(xdco.tg)" in lines
    assert "Bf_ibias_open f_ibias_open 0 V = -1250000 * i(Vsense_ibias)" in lines
    assert "Bf_vb f_vb 0 V = -60 * v(vb)" in lines
    total = next(line for line in lines if line.startswith("Bf_sum "))
    assert total == "Bf_sum f_sum 0 V = v(f_ibias) + v(f_vb) + v(f_vfine) + v(f_vdco)"
    assert "Vdd vdd 0 dc 1.2 ac 1" in lines
    assert "Vfast fast 0 0" in lines
    assert "Vsense_ibias ibias_bias ibias 0" in lines
    assert any(line.startswith("Xbias vdd vdco 0 high 0 0 ") and line.endswith(" vref vb ibias_bias bias")
               for line in lines)
    assert "Xdac vdco 0 high 0 0 0 0 0 0 0 0 vfine dac" in lines
    assert sum(line.startswith("noise v(f_") for line in lines) == 6
    # fast low as in lock, even when the setting asks for it high
    fast = pnoise.port_noise_deck(env, dataclasses.replace(pnoise.SETTING, fast=1), sensitivities, 625.0)
    assert "Vfast fast 0 0" in fast.splitlines()


def test_port_noise_deck_with_a_missing_port_fails(tmp_path):
    env = port_env(tmp_path)
    good = {"ibias": -1e12, "vb": -6e7, "vfine": 1.0, "vdco": 7e6}
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise_deck(env, pnoise.SETTING, {"ibias": -1e12, "vb": -6e7, "vdco": 7e6}, 600.0)
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise_deck(env, pnoise.SETTING, dict(good, vb=float("nan")), 600.0)
    for transfer in (0.0, -600.0, float("nan"), float("inf")):
        with pytest.raises(PhaseNoiseError):
            pnoise.port_noise_deck(env, pnoise.SETTING, good, transfer)
    netlist = Path(env["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    netlist.write_text(text.replace(".subckt dac VDCO VSS", ".subckt dac VDCO VSS vextra"))
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise_deck(env, pnoise.SETTING, good, 600.0)
    # A core without the filtered tail gate
    netlist.write_text(text.replace(" tg ", " tgate "))
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise_deck(env, pnoise.SETTING, good, 600.0)
    with pytest.raises(PhaseNoiseError):
        pnoise.tail_filter_deck(env, pnoise.SETTING)


def write_noise_raw(path, frequencies, columns):
    """An ascii noise plot with COLUMNS {vector: densities in V/sqrt(Hz)} and their total."""
    names = ["frequency", "inoise_spectrum"] + list(columns) + ["onoise_spectrum"]
    total = np.sqrt(sum(np.asarray(values) ** 2 for values in columns.values()))
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(frequencies), "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (index, name) for index, name in enumerate(names)]
    lines.append("Values:")
    for row, frequency in enumerate(frequencies):
        values = [frequency, 1.0] + [columns[name][row] for name in columns] + [total[row]]
        lines.append(" %d\t%.15e" % (row, values[0]))
        lines += ["\t%.15e" % value for value in values[1:]]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def test_port_noise_by_block_in_hertz(tmp_path, monkeypatch):
    env = port_env(tmp_path)
    sensitivities = {"ibias": -1e12, "vb": -6e7, "vfine": 6e7, "vdco": 7e6}

    decks = {}

    def fake_run(deck, folder, name, extra=None):
        decks[name] = deck
        if name == "tail_filter":
            write_filter(Path(folder) / "tail_filter.txt", 625.0, 1.8e3)
            return ""
        # Summing nodes are in MHz: 2e-6 MHz is 2 Hz
        for output in ["ibias", "vb", "vfine", "vdco", "ibias_open", "sum"]:
            write_noise_raw(Path(folder) / ("f_%s.raw" % output), [1e5, 1e6],
                            {"onoise_n.xbias.xm15.nsg13_lv_nmos": [2e-6, 1e-6],
                             "onoise_n.xdco.xmd.nsg13_lv_nmos": [5e-6, 5e-6],
                             "onoise_n.xdac.xr1.nr": [0.0, 3e-6]})
        return "v(vdco) = 9.8e-01\n"

    monkeypatch.setattr(pnoise.spicerun, "run", fake_run)
    noise = pnoise.port_noise(env, tmp_path, pnoise.SETTING, sensitivities)
    assert noise["vdco_v"] == pytest.approx(0.98)
    assert noise["sum"]["bias"] == pytest.approx([4.0, 1.0])
    assert noise["sum"]["dac"] == pytest.approx([0.0, 9.0])
    assert noise["sum"]["ldo"] == pytest.approx([0.0, 0.0])
    assert noise["ports"]["vb"]["bias"] == pytest.approx([4.0, 1.0])
    assert noise["ibias_open"]["bias"] == pytest.approx([4.0, 1.0])
    assert noise["tail_filter"][0] == pytest.approx(625.0, rel=1e-6)
    assert noise["tail_filter"][1] == pytest.approx([1 / (1 + (1e5 / 1.8e3) ** 2), 1 / (1 + (1e6 / 1.8e3) ** 2)])
    line = next(line for line in decks["port_noise"].splitlines() if line.startswith("Bf_ibias f_ibias "))
    assert line.endswith(" * v(xdco.tg)") and float(line.split()[5]) == pytest.approx(-1600.0, rel=1e-6)
    assert list(decks) == ["tail_filter", "port_noise"]

    def stranger_run(deck, folder, name, extra=None):
        if name == "tail_filter":
            write_filter(Path(folder) / "tail_filter.txt", 625.0, 1.8e3)
            return ""
        for output in ["ibias", "vb", "vfine", "vdco", "ibias_open", "sum"]:
            write_noise_raw(Path(folder) / ("f_%s.raw" % output), [1e5, 1e6],
                            {"onoise_n.xother.xm1.nsg13_lv_nmos": [2e-6, 1e-6]})
        return "v(vdco) = 9.8e-01\n"

    monkeypatch.setattr(pnoise.spicerun, "run", stranger_run)
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise(env, tmp_path, pnoise.SETTING, sensitivities)

    def off_grid_run(deck, folder, name, extra=None):
        if name == "tail_filter":
            write_filter(Path(folder) / "tail_filter.txt", 625.0, 1.8e3)
            return ""
        for output in ["ibias", "vb", "vfine", "vdco", "ibias_open", "sum"]:
            write_noise_raw(Path(folder) / ("f_%s.raw" % output), [1e5, 2e6],
                            {"onoise_n.xbias.xm1.nsg13_lv_nmos": [2e-6, 1e-6]})
        return "v(vdco) = 9.8e-01\n"

    monkeypatch.setattr(pnoise.spicerun, "run", off_grid_run)
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise(env, tmp_path, pnoise.SETTING, sensitivities)

    # The filter's run that wrote nothing
    monkeypatch.setattr(pnoise.spicerun, "run", lambda deck, folder, name, extra=None: "")
    with pytest.raises(PhaseNoiseError):
        pnoise.port_noise(env, tmp_path / "empty", pnoise.SETTING, sensitivities)


def test_settling_share_of_each_step():
    shares = pnoise.settling_shares(4.0e9, [4.0e9 - 1e6, 4.0e9 - 3e6], [4.0e9 - 0.98e6, 4.0e9 - 2.8e6])
    assert shares == pytest.approx([0.02, 0.1])
    with pytest.raises(PhaseNoiseError):
        pnoise.settling_shares(4.0e9, [4.0e9, 4.0e9 - 3e6], [4.0e9, 4.0e9 - 2.8e6])
    with pytest.raises(PhaseNoiseError):
        pnoise.settling_shares(4.0e9, [4.0e9 - 1e6], [4.0e9, 4.0e9])


def test_an_unsettled_step_fails_unless_under_its_floor():
    # ibias settled within 2 %, VDCO's small step moved 20 kHz, under its floor
    frequencies = [4.0e9 - 1.2e6, 4.0e9 - 1.2e6 + 0.1e6]
    pnoise.check_settled(["ibias", "vdco"], 4.0e9, frequencies, [4.0e9 - 1.176e6, 4.0e9 - 1.2e6 + 0.08e6])
    with pytest.raises(PhaseNoiseError):
        pnoise.check_settled(["ibias", "vdco"], 4.0e9, frequencies, [4.0e9 - 1.1e6, 4.0e9 - 1.2e6 + 0.08e6])
    with pytest.raises(PhaseNoiseError):
        pnoise.check_settled(["ibias", "vdco"], 4.0e9, frequencies, [4.0e9 - 1.176e6, 4.0e9 - 1.2e6 + 0.06e6])


# ----------------------------------------------------------------------------
# Tail gate filter
# ----------------------------------------------------------------------------
FILTER_FREQUENCIES = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6])


def first_order(resistance, pole, frequencies=FILTER_FREQUENCIES, current=1.0 + 0.0j):
    """Gate voltage of a first-order RC behind RESISTANCE, its pole at POLE, fed with CURRENT."""
    return resistance * current / (1 + 1j * frequencies / pole)


def write_filter(path, resistance, pole, frequencies=FILTER_FREQUENCIES):
    """tail_filter_deck's wrdata output for a first-order RC, a scale column before each vector."""
    gate = first_order(resistance, pole, frequencies, 0.8 - 0.1j)
    current = np.full(frequencies.shape, 0.8 - 0.1j)
    rows = [" ".join("%.12e %.12e" % (frequency, value) for value in
                     (gate[row].real, gate[row].imag, current[row].real, current[row].imag))
            for row, frequency in enumerate(frequencies)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def test_first_order_filter_relative_to_dc():
    # 600 Ohm behind a 2 kHz pole: |H|^2 = 1 / (1 + (f / 2 kHz)^2)
    gate = first_order(600.0, 2e3)
    transfer, gains = pnoise.tail_filter(FILTER_FREQUENCIES, gate, np.ones(FILTER_FREQUENCIES.size))
    assert transfer == pytest.approx(600.0, rel=1e-6)
    assert gains == pytest.approx([1 / (1 + 50.0 ** 2), 1 / (1 + 500.0 ** 2)], rel=1e-6)
    # A port current that splits off the test current does not change H
    current = np.full(FILTER_FREQUENCIES.size, 0.7 + 0.2j)
    transfer, gains = pnoise.tail_filter(FILTER_FREQUENCIES, first_order(600.0, 2e3, current=current), current)
    assert transfer == pytest.approx(600.0, rel=1e-6)
    assert gains == pytest.approx([1 / (1 + 50.0 ** 2), 1 / (1 + 500.0 ** 2)], rel=1e-6)


def test_filter_read_from_its_wrdata_file(tmp_path):
    write_filter(tmp_path / "tail_filter.txt", 600.0, 2e3)
    transfer, gains = pnoise.tail_filter(*pnoise.read_tail_filter(tmp_path / "tail_filter.txt"))
    assert transfer == pytest.approx(600.0, rel=1e-6)
    assert 10 * math.log10(gains[0]) == pytest.approx(-10 * math.log10(1 + 50.0 ** 2), abs=1e-5)


def test_garbled_filter_inputs_fail(tmp_path):
    gate = first_order(600.0, 2e3)
    ones = np.ones(FILTER_FREQUENCIES.size)
    for frequencies, values, current in [
            (FILTER_FREQUENCIES[:-1], gate, ones),                         # unequal arrays
            (FILTER_FREQUENCIES, np.where(ones > 0, np.nan, 0) * gate, ones),  # not finite
            (FILTER_FREQUENCIES[::-1], gate, ones),                        # falling frequencies
            (FILTER_FREQUENCIES * 2, gate, ones),                          # no point at DC or the offsets
            (FILTER_FREQUENCIES, gate, np.zeros(FILTER_FREQUENCIES.size)),  # no port current
            (FILTER_FREQUENCIES, -gate, ones),                             # negative DC transfer
            (FILTER_FREQUENCIES, first_order(600.0, 20.0), ones)]:         # pole below the DC point
        with pytest.raises(PhaseNoiseError):
            pnoise.tail_filter(frequencies, values, current)
    with pytest.raises(PhaseNoiseError):
        pnoise.read_tail_filter(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("1 600 1 0 1 1 1 0\n10 600 10 0\n")
    with pytest.raises(PhaseNoiseError):
        pnoise.read_tail_filter(short)
    word = tmp_path / "word.txt"
    word.write_text("1 600 1 0 1 1 1 0\n10 600 10 x 10 1 10 0\n")
    with pytest.raises(PhaseNoiseError):
        pnoise.read_tail_filter(word)


def test_filter_deck_drives_a_test_current_with_fast_low(tmp_path):
    env = port_env(tmp_path)
    lines = pnoise.tail_filter_deck(env, dataclasses.replace(pnoise.SETTING, fast=1)).splitlines()
    assert "Itest 0 ibias_bias dc 0 ac 1" in lines
    assert "Vdd vdd 0 dc 1.2" in lines
    assert "Vfast fast 0 0" in lines
    assert "ac dec 1 1 1e+06" in lines
    assert ("wrdata tail_filter.txt real(v(xdco.tg)) imag(v(xdco.tg)) real(i(vsense_ibias)) imag(i(vsense_ibias))"
            in lines)
    assert not any(line.startswith("noise") for line in lines)


def test_kicked_run_holds_fast_low(tmp_path, monkeypatch):
    env = port_env(tmp_path)
    env["SIGNOFF_HEADER"] = bench_env(tmp_path)["SIGNOFF_HEADER"]
    seen = []

    def stop(env, folder, setting, save):
        seen.append(setting)
        raise PhaseNoiseError("stopped")

    monkeypatch.setattr(pnoise, "kicked_run", stop)
    with pytest.raises(PhaseNoiseError):
        pnoise.estimate(env, tmp_path, dataclasses.replace(pnoise.SETTING, fast=1))
    assert seen[0].fast == 0
    deck = pnoise.isf_deck(seen[0], env, [1e-15], 50e-9).splitlines()
    assert "Vfast_in fast_in 0 1.2" in deck
