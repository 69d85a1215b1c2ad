# ============================================================================
# test_loop_bench.py : register, bus and netlist helpers of the loop bench
# ============================================================================
import re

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


def test_start_write_is_read_one_edge_ahead_of_the_start_edge(tmp_path):
    edges = loop.setup_edges()
    writes = loop.preset_writes({"coarse": 6, "medium": 4, "code": 300.5, "gain": 110e3}, 0, True)
    loop.bus_file(tmp_path / "bus.txt", edges, writes)
    rows = [line.split() for line in (tmp_path / "bus.txt").read_text().splitlines()]
    control = [float(row[0]) for row in rows if row[2] == "1s" and row[3:6] == ["0s", "0s", "0s"]]
    assert len(control) == 1 and len(writes) + 1 == loop.START_EDGE
    assert edges[loop.START_EDGE - 2] < control[0] < edges[loop.START_EDGE - 1]


# ----------------------------------------------------------------------------
# Set-up timing
# ----------------------------------------------------------------------------
def seq_cycles(name):
    text = (loop.ROOT / "rtl" / "bc_seq.sv").read_text()
    match = re.search(r"localparam logic \[10:0\] %s\s*= 11'd(\d+);" % name, text)
    assert match, "bc_seq has no %s" % name
    return int(match.group(1))


def test_preset_start_cycles_are_the_sequencer_boost_and_class_c():
    assert loop.PRESET_START_CYCLES == seq_cycles("BOOST_CYCLES") + seq_cycles("CLASS_C_CYCLES")
    from model import cases
    assert cases.PRESET_START_CYCLES == loop.PRESET_START_CYCLES
    assert loop.RELEASE_EDGE - loop.RESTART_EDGE == seq_cycles("RESTART_CYCLES") - 1


def test_setup_edges_are_fast_up_to_the_restart_second_cycle():
    edges = loop.setup_edges()
    assert edges.size == loop.SETUP_EDGES and edges[0] == loop.T_FIRST
    assert loop.RESTART_EDGE < loop.SLOW_EDGE < loop.RELEASE_EDGE
    gaps = np.diff(edges)
    assert gaps[:loop.SLOW_EDGE] == pytest.approx(loop.T_START)
    assert gaps[loop.SLOW_EDGE:] == pytest.approx(loop.T_SETUP)


@pytest.mark.parametrize("latency", [3.5e-9, 4.2e-9, 5.9e-9])
@pytest.mark.parametrize("short", [True, False])
def test_latches_open_in_the_restart_and_alignment_follows_the_release(latency, short):
    timing = loop.loop_timing({"latency": latency}, 10, 4, short)
    edges = timing["edges"]
    # fast and boost fall at the restart edge, ahead of the latches
    assert edges[loop.RESTART_EDGE] < timing["latch_open"] < timing["release"]
    assert timing["release"] == pytest.approx(edges[loop.RELEASE_EDGE])
    assert timing["align"] >= timing["release"] + latency + loop.ALIGN_MARGIN
    phase = (timing["align"] - edges[loop.RELEASE_EDGE]) / loop.T_SETUP
    assert phase % 1 == pytest.approx(0.75)
    # the inverter's delay is read on a slow edge after a slow one
    known = list(edges).index(timing["known"])
    assert known > loop.RELEASE_EDGE and timing["align"] - timing["known"] == pytest.approx(0.75 * loop.T_SETUP)
    assert timing["first"] - timing["align"] == pytest.approx(loop.T_REF / 2 if short else loop.T_REF)


def test_setup_keeps_the_earlier_logic_alignment_grid():
    # Edge SLOW_EDGE falls where the earlier logic's edge 7 did and the release comes on the
    # next edge, so for a given latency the runs align on the same grid as before.
    old_edges = loop.T_FIRST + loop.T_SETUP * np.arange(24)
    assert loop.setup_edges()[loop.SLOW_EDGE] == pytest.approx(old_edges[7])
    for latency in (3.5e-9, 8.2e-9, 8.6e-9):
        for short, old_index in ((True, 8), (False, 11)):
            earliest = old_edges[old_index] + latency + loop.ALIGN_MARGIN
            old_align = loop.T_FIRST + (np.ceil((earliest - loop.T_FIRST) / loop.T_SETUP - 0.75)
                                        + 0.75) * loop.T_SETUP
            assert loop.loop_timing({"latency": latency}, 10, 4, short)["align"] == pytest.approx(old_align)


def test_alignment_beyond_the_setup_edges_fails():
    with pytest.raises(loop.LoopError, match="beyond the set-up edges"):
        loop.loop_timing({"latency": 40e-9}, 10, 4, False)


def test_setup_pulses_are_high_for_half_their_own_period():
    edges = loop.setup_edges()
    stop = edges[loop.RELEASE_EDGE + 3] + 0.75 * loop.T_SETUP
    points = np.array([float(value) for value in loop.setup_pwl(edges, stop, 1.2).split()]).reshape(-1, 2)
    rises = points[1::4, 0] + loop.REF_EDGE / 2
    falls = points[3::4, 0] + loop.REF_EDGE / 2
    assert rises == pytest.approx(edges[:loop.RELEASE_EDGE + 4])
    assert falls - rises == pytest.approx(np.diff(edges[:loop.RELEASE_EDGE + 5]) / 2)
    assert points[-1, 0] < stop and points[-1, 1] == 0.0


def test_release_away_from_its_edge_fails():
    timing = loop.loop_timing({"latency": 4.2e-9}, 10, 4, True)
    loop.check_release(timing["release"] + 120e-12, timing)
    # one set-up edge lost or gained by the logic
    with pytest.raises(loop.LoopError, match="released the divider"):
        loop.check_release(timing["release"] + loop.T_SETUP, timing)
    with pytest.raises(loop.LoopError, match="released the divider"):
        loop.check_release(timing["release"] - loop.T_SETUP / 2 - loop.T_START / 2, timing)
    # the falling edge before it, where the restart of two cycles released the divider
    with pytest.raises(loop.LoopError, match="released the divider"):
        loop.check_release(timing["release"] - loop.T_SETUP / 2, timing)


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


def step_runs(outcomes):
    """A settling run that, at its Nth maximum step, stops on a time step too small ("stop"),
    fails otherwise ("fail") or ends ("end")."""
    steps_seen = []

    def run(run_folder, max_step):
        steps_seen.append((run_folder.name, max_step))
        run_folder.mkdir(parents=True)
        outcome = outcomes[len(steps_seen) - 1]
        if outcome == "stop":
            (run_folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.9e-06\n")
            raise loop.LoopError("the transient failed to converge")
        if outcome == "fail":
            (run_folder / "run.log").write_text("Error: no such vector\n")
            raise loop.LoopError("no such vector")
        return "waves", "alignment"
    return steps_seen, run


def test_a_settling_run_stopped_on_its_time_step_runs_again_at_the_next_step(tmp_path):
    steps_seen, run = step_runs(["stop", "end"])
    assert loop.run_with_steps((320e-12, 450e-12, 500e-12), tmp_path, run) == ("waves", "alignment")
    assert steps_seen == [("settle", 320e-12), ("settle_retry1", 450e-12)]


def test_a_settling_run_that_fails_otherwise_or_stops_at_its_last_step_fails(tmp_path):
    _, run = step_runs(["fail", "end"])
    with pytest.raises(loop.LoopError):
        loop.run_with_steps((320e-12, 450e-12), tmp_path / "a", run)
    _, run = step_runs(["stop", "stop"])
    with pytest.raises(loop.LoopError):
        loop.run_with_steps((320e-12, 450e-12), tmp_path / "b", run)
    with pytest.raises(loop.LoopError):
        loop.run_with_steps((), tmp_path / "c", run)


def test_every_loop_corner_has_settling_steps():
    assert set(loop.SETTLE_STEPS) == {"tt", "ss", "ff"}
    assert all(steps and all(step > 0 for step in steps) for steps in loop.SETTLE_STEPS.values())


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


def test_forced_edge_is_where_the_runs_part():
    late = [-8e-12, -9e-12, -10e-12, 40e-12, 38e-12]
    early = [-8e-12, -9e-12, -10e-12, -60e-12, -61e-12]
    assert loop.forced_index(late, early) == 3
    assert loop.forced_index(late[1:], early[1:]) == 2


def test_forced_edge_swapped_missing_or_garbled_fails():
    late = [-8e-12, 40e-12, 38e-12]
    early = [-8e-12, -60e-12, -61e-12]
    with pytest.raises(loop.measure.MeasureError):
        loop.forced_index(early, late)
    with pytest.raises(loop.measure.MeasureError):
        loop.forced_index(late, late)
    with pytest.raises(loop.measure.MeasureError):
        loop.forced_index(late, early[:2])
    with pytest.raises(loop.measure.MeasureError):
        loop.forced_index([np.nan, 40e-12, 38e-12], early)


# ----------------------------------------------------------------------------
# Plant parameters from the fits
# ----------------------------------------------------------------------------
IDEAL_DAC = {"dac_gain": 1.0, "dac_offset": 0.0}


def reference_params(base, fine_span):
    params = {"dco_f_hz": base, "dco_coarse_rel": 0.025, "dco_medium_rel": 0.0025,
              "dco_ref_coarse": 8, "dco_ref_medium": 8}
    for point in range(9):
        params["dco_fine_hz_%d" % point] = fine_span * (point / 8 - 0.5)
    return params


def test_plant_frequency_known_answers():
    params = reference_params(4e9, 0.0)
    assert loop.plant_frequency(params, 8, 8, 0.5) == pytest.approx(4e9)
    # three coarse codes above the reference add 7.5 % capacitance
    assert loop.plant_frequency(params, 11, 8, 0.3) == pytest.approx(4e9 / np.sqrt(1.075))
    params = reference_params(4e9, 16e6)
    assert loop.plant_frequency(params, 8, 8, 0.75) == pytest.approx(4e9 + 4e6)
    assert loop.plant_frequency(params, 8, 8, 0.25) == pytest.approx(4e9 - 4e6)


def band_fits(f0, k1):
    base, per_coarse, per_medium = 1 / 4.4e9 ** 2, 2.5e-21, 2.5e-22
    return {"f0": f0, "k1": k1, "vdco0": 0.99, "kprop": 14e3, "push_fixed_code": -1.5e6,
            "coarse": 6, "medium": 4, "band_inverse": [base, per_coarse, per_medium]}


def test_plant_dco_meets_both_fit_points():
    for k1 in (55e6, 110e6):
        fits = band_fits(3.9926e9, k1)
        params = loop.plant_dco(fits, IDEAL_DAC)
        low = loop.plant_frequency(params, 6, 4, 0.5)
        high = loop.plant_frequency(params, 6, 4, 0.75)
        assert low == pytest.approx(3.9926e9, abs=2.0)
        assert high - low == pytest.approx(k1 * 0.99 / 4, abs=4.0)
    assert params["dco_prop_hz"] == 14e3 and params["dco_push_hz_per_v"] == -1.5e6
    assert params["dco_vdco_v"] == params["ldo_vdco_v"] == 0.99
    assert (params["dco_ref_coarse"], params["dco_ref_medium"]) == (6, 4)


def test_plant_dco_of_a_falling_fine_curve_fails():
    with pytest.raises(loop.LoopError):
        loop.plant_dco(band_fits(3.9926e9, -55e6), IDEAL_DAC)


def test_phase_domain_dco_takes_its_nodes_by_port_name():
    core = (loop.ROOT / "analog" / "dco_core.spice").read_text()
    ports = loop.subckt_ports(core, "dco_core")
    extra = core.replace(" ".join(ports[-2:]), " ".join(ports[-2:]) + " spare", 1)
    assert loop.subckt_ports(extra, "dco_core") == ports + ["spare"]
    top = loop.TOP.read_text().replace(" dco_core\n", " spare_b dco_core\n", 1)
    text = loop.phase_domain_top(extra, top)
    line = [line.split() for line in text.splitlines() if line.startswith("Xdco")][0]
    assert line[-1] == "dco_core_phase" and "spare_b" not in line
    assert len(line) - 2 == len(loop.subckt_ports(loop.BEHAVIOURAL.read_text(), "dco_core_phase"))


def test_phase_domain_stand_in_needs_every_port_it_models():
    with pytest.raises(loop.LoopError, match="lacks the ports"):
        loop.phase_domain_top(".subckt dco_core tp tn VDCO VSS\n.ends\n")
