# ============================================================================
# test_drift_deck.py : control levels and start of the drift bench's deck
# ============================================================================
import pytest

import dco
import drift

BIAS = ".subckt bias VDD VDCO VSS en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias\n.ends bias\n"


@pytest.fixture
def env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": 1.2, "SIGNOFF_VDCO": 1.0}


def test_core_and_trim_bits_drive_through_their_own_inverter_on_the_inverted_level(env):
    lines = drift.drift_deck(env, 27.0, 4, ["tp"]).split("\n")
    assert "Vvtrim2_in vtrim2_in 0 0" in lines
    assert "Vvtrim0_in vtrim0_in 0 1.2" in lines
    assert "Vcoarse3_in coarse3_in 0 0" in lines
    assert "Vcoarse0_in coarse0_in 0 1.2" in lines
    assert "Xdrv_coarse3 coarse3 coarse3_in vdd 0 sg13g2_inv_1" in lines
    assert not any("sg13g2_buf_1" in line for line in lines)


def test_dac_and_enable_bits_share_one_driver_for_each_level(env):
    lines = drift.drift_deck(env, 27.0, 4, ["tp"]).split("\n")
    assert "Xdrv_high bit_high 0 vdd 0 sg13g2_inv_1" in lines
    assert "Xdrv_low bit_low high_in vdd 0 sg13g2_inv_1" in lines
    assert "Xdac vdco 0 bit_high %s vfine dac" % " ".join(["bit_low"] * 8) in lines
    assert "Xldo vdd vdco 0 vref bit_high vgood ldo" in lines
    assert not any(line.startswith(("Vd8_in", "Ven_in", "Xdrv_d")) for line in lines)


def test_the_trim_search_alters_the_inverted_levels(env):
    lines = drift.drift_deck(env, 27.0, 0, [], trim_search=True).split("\n")
    code_six = lines.index('echo "vdco_code5 = $&v(vdco)"') + 2
    assert lines[code_six:code_six + 3] == ["alter Vvtrim0_in dc = 1.2", "alter Vvtrim1_in dc = 0",
                                            "alter Vvtrim2_in dc = 0"]


def test_only_a_kicked_deck_has_the_kick_and_its_stop(env):
    thermal = drift.drift_deck(env, 125.0, 4, ["tp"]).split("\n")
    kicked = drift.drift_deck(env, 125.0, 4, ["tp"], kick=True, stop=drift.KICK_STOP).split("\n")
    assert any(line.startswith("Ithermal ") for line in thermal)
    assert ".tran %g %g 0 %g" % (dco.STEP, drift.T_STOP, dco.STEP) in thermal
    assert "Ikick tn tp PULSE(0 %g 0 10p 10p 90p 1)" % dco.KICK_PULSE in kicked
    assert not any(line.startswith("Ithermal ") for line in kicked)
    assert ".tran %g %g 0 %g" % (dco.STEP, drift.KICK_STOP, dco.STEP) in kicked
