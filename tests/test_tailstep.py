# ============================================================================
# test_tailstep.py : decks and figures of the tail gate bench
# ============================================================================
import numpy as np
import pytest

import spicerun
import tailstep

BIAS = """.subckt bias VDD VDCO VSS en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias
.ends bias
"""


def bench_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS)
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": 1.14, "SIGNOFF_VDCO": 0.92}


def test_step_deck_steps_coarse2_and_vfine(tmp_path):
    lines = tailstep.step_deck(bench_env(tmp_path), 1, ["tp"]).split("\n")
    assert "Vcoarse2_in coarse2_in 0 PWL(0 1.14 4e-08 1.14 4.004e-08 0)" in lines
    assert "Vfine vfine 0 PWL(0 0.46 1.4e-07 0.46 1.4004e-07 0.69)" in lines
    assert "Vfast_in fast_in 0 0" in lines


def test_release_deck_drops_fast(tmp_path):
    lines = tailstep.release_deck(bench_env(tmp_path), ["tp"]).split("\n")
    assert "Vfast_in fast_in 0 PWL(0 0 6e-08 0 6.004e-08 1.14)" in lines


def test_enable_deck_raises_en_with_fast_high(tmp_path):
    lines = tailstep.enable_deck(bench_env(tmp_path), ["tp"]).split("\n")
    bias = [line for line in lines if line.startswith("Xbias ")]
    assert bias[0].split()[4] == "en"
    assert bias[0].split()[5] == "bit_high"
    assert "Ven_in en_in 0 PWL(0 1.14 5e-09 1.14 5.04e-09 0)" in lines
    assert "Vfast_in fast_in 0 0" in lines
    assert ".options method=trap trtol=40 rshunt=1e12" in lines


def test_filter_deck_ends_in_an_ac_run(tmp_path):
    lines = tailstep.filter_deck(bench_env(tmp_path), 0).split("\n")
    assert not any(line.startswith(".tran") for line in lines)
    assert "Iac 0 ibias dc 0 ac 1" in lines
    assert "Vfast_in fast_in 0 1.14" in lines


def test_a_deck_without_the_bit_source_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        tailstep.control_source(["Vdrv vdrv 0 1.2"], "coarse2", 0, 1e-9)


def test_figures_read_the_gate_around_a_step():
    time = np.arange(0.0, 200e-9, 5e-12)
    gate = 0.4 + 1e-3 * (time > 40e-9) * np.exp(-(time - 40e-9) / 10e-9)
    waves = {"time": time, "v(xdco.tg)": gate, "v(ibias)": np.full_like(time, 0.4),
             "v(tp)": 0.3 * np.sin(2 * np.pi * 4e9 * time), "v(tn)": -0.3 * np.sin(2 * np.pi * 4e9 * time)}
    found = tailstep.figures(waves, 40e-9)
    assert found["gate_peak_mv"] == pytest.approx(1.0, rel=1e-2)
    assert found["gate_settle_mv"] == pytest.approx(np.exp(-6.4), rel=1e-2)
    assert found["freq_mhz"] == pytest.approx(4000, rel=1e-6)
