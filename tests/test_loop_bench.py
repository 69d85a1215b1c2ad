# ============================================================================
# test_loop_bench.py : register, bus and netlist helpers of the loop bench
# ============================================================================
import numpy as np
import pytest

import loop


# ----------------------------------------------------------------------------
# Register words
# ----------------------------------------------------------------------------
def test_integral_word_keeps_the_fraction():
    assert loop.integral_word(306.625) == 306 * 128 + 80
    assert loop.integral_word(0.0) == 0


def test_integral_outside_the_dac_fails():
    with pytest.raises(loop.LoopError):
        loop.integral_word(512.0)
    with pytest.raises(loop.LoopError):
        loop.integral_word(-1.0)


def test_dac_gain_word_is_codes_per_mhz():
    assert loop.dac_gain_word(125e3) == 8 * 256
    assert loop.dac_gain_word(250e3) == 4 * 256
    with pytest.raises(loop.LoopError):
        loop.dac_gain_word(-98e3)


def test_control_word_fields():
    word = loop.control_word(gear=3, fixed=True, hold=True)
    assert word & 1 and word >> 2 & 1 and word >> 3 & 1 and word >> 4 & 1
    assert word >> 5 & 7 == 3
    assert word >> 8 & 3 == loop.PTRIM and word >> 10 & 7 == loop.VTRIM
    assert not loop.control_word(gear=0, fixed=False, start=False) & 0b11011


# ----------------------------------------------------------------------------
# Bus file
# ----------------------------------------------------------------------------
def test_bus_rows_change_between_edges(tmp_path):
    edges = 2e-9 + 2e-9 * np.arange(8)
    loop.bus_file(tmp_path / "bus.txt", edges, [(1, 0x66), (0, 0x110D)], tail=(40e-9, (0, 0x1100)))
    rows = [line.split() for line in (tmp_path / "bus.txt").read_text().splitlines()]
    assert [float(row[0]) for row in rows] == pytest.approx([0.0, 3e-9, 5e-9, 7e-9, 40e-9, 48e-9])
    assert all(len(row) == 22 for row in rows)
    assert rows[0][1] == "0s" and rows[1][1] == "1s"
    preset = rows[1]
    assert preset[2] == "1s" and preset[3:6] == ["0s", "0s", "1s"]
    assert int("".join(field[0] for field in preset[6:]), 2) == 0x66
    assert int("".join(field[0] for field in rows[2][6:]), 2) == 0x110D
    assert rows[3][2] == "0s" and rows[5][2] == "0s"


def test_bus_tail_before_the_writes_fails(tmp_path):
    edges = 2e-9 + 2e-9 * np.arange(8)
    with pytest.raises(loop.LoopError):
        loop.bus_file(tmp_path / "bus.txt", edges, [(1, 0x66)], tail=(3e-9, (0, 0)))


# ----------------------------------------------------------------------------
# Netlists and logs
# ----------------------------------------------------------------------------
NETLIST = """* two cells
.subckt keep a b
R1 a b 1k
.ends keep
.subckt dco_core tp tn
R2 tp tn 1k
.ends
"""


def test_netlist_without_drops_whole_subcircuits():
    text = loop.netlist_without(NETLIST, ("dco_core",))
    assert loop.subckt_names(text) == ["keep"]
    assert "R2" not in text and "R1 a b 1k" in text


def test_phase_domain_top_swaps_only_the_named_instances():
    text = loop.phase_domain_top()
    ends = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    for name in loop.PHASE_DOMAIN_BUFFERS:
        assert ends[name] == "phase_buf"
    assert ends["Xb_d8"] == "sg13g2_buf_1" and ends["Xb_en"] == "sg13g2_buf_1"
    assert ends["Xdco"] == "dco_core_phase" and ends["Xdiv16"] == "div16_phase"
    assert ends["Xcoil"] == "coil_phase" and ends["Xout"] == "outbuf_phase"
    assert ends["Xldo"] == "ldo" and ends["Xbbpd"] == "bbpd"


def test_a_stop_is_no_failure_but_a_lost_run_is():
    stop = ("doAnalyses: Too many iterations without convergence\n\n"
            "run simulation interrupted\nfb_first = 1e-8\nDoing analysis at TEMP = 27\n")
    loop.check_log("Initial Transient Solution\n" + stop + "No. of Data Rows : 10\n", "deck")
    with pytest.raises(loop.LoopError):
        loop.check_log("Initial Transient Solution\ndoAnalyses: Too many iterations without convergence\n"
                       "\nrun simulation interrupted\n", "deck")
    with pytest.raises(loop.LoopError):
        loop.check_log(stop + "Error: no such vector\n", "deck")


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def test_response_error_known_answers():
    transistor = np.array([0.0, 400e3, 900e3, 1.3e6, 1.6e6])
    assert loop.response_error_pct(transistor, transistor) == pytest.approx(0.0)
    assert loop.response_error_pct(2 * transistor, transistor) == pytest.approx(100.0)
    assert loop.response_error_pct(-transistor, transistor) == pytest.approx(200.0)


def test_response_error_of_a_missing_or_flat_response_fails():
    with pytest.raises(loop.measure.MeasureError):
        loop.response_error_pct([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(loop.measure.MeasureError):
        loop.response_error_pct([1.0, 2.0], [0.0, 0.0])
    with pytest.raises(loop.measure.MeasureError):
        loop.response_error_pct([1.0, np.nan], [1.0, 2.0])
