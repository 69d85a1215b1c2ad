# ============================================================================
# loop.py : closed loop, settling run and transistor run
# ============================================================================
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
F_TARGET = 4.0e9
T_REF = 8e-9
F_FB = 1.0 / T_REF
STEPS_PER_CYCLE = int(os.environ.get("LOOP_STEPS_PER_CYCLE", "50"))
STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
DAC_CODES = 512
BRIDGE_EDGE = 20e-12
WORKERS = int(os.environ.get("LOOP_WORKERS", "2"))   # ngspice runs at once

# reference
T_FIRST = 2e-9            # first rising edge
T_START = 0.2e-9          # period of the set-up cycles up to the restart's second cycle
T_SETUP = 2e-9            # period of the set-up cycles from there
ALIGN_MARGIN = 1.0e-9     # alignment stop after the expected first fb edge
REF_EDGE = 30e-12         # reference source edge, ahead of the kit inverter

# Set-up edges. The start write is read at edge 4 and acted on at edge 5. A preset start that
# finds en low first runs bc_seq's boost and class-C steps (BOOST_CYCLES + CLASS_C_CYCLES), and
# its three-cycle restart then releases the divider on RELEASE_EDGE, the rising edge that starts
# its last cycle. Edges up to SLOW_EDGE, the restart's second, come every T_START, which the kit
# inverter still passes at ss, while the latches keep fast and boost from the analog side. Later
# edges come every T_SETUP, so that the inverter's delay is read after a settled low phase, and
# SLOW_EDGE falls at 16 ns, where edge 7 of 2 ns set-up cycles fell, which keeps the alignment
# grid and the runs' length.
PRESET_START_CYCLES = 64
START_EDGE = 5
RESTART_EDGE = START_EDGE + PRESET_START_CYCLES
SLOW_EDGE = RESTART_EDGE + 1
RELEASE_EDGE = RESTART_EDGE + 2
SETUP_EDGES = SLOW_EDGE + 18

# fits
FIT_STOP = 32e-9
FIT_SETTLE = 20e-9        # frequency window starts here
# The retimed fb's first edge comes about 9 ns after the divider's release, so
# the release sits early enough for two fb edges before the fit runs stop.
FIT_RELEASE = 10e-9       # divider reset released in the fit runs
FIT_CODES = (256, 384)    # DAC codes of the fine-gain runs

# settling run
SETTLE_CYCLES = int(os.environ.get("LOOP_SETTLE_CYCLES", "1600"))
SETTLE_MAX_STEP = 500e-12   # the settling run's probe run
# Maximum steps of the settling deck, tried in turn. The deck can stop on a time step too small
# deep into the run, with ngspice naming the bias block's PNP, at a point that moves with the
# step sequence, so a run that stops so is made again at the next step. At tt with the
# phase-return hand-over the deck stopped so at 3.95 us at 500 ps, 4.19 us at 400 ps, 7.56 us at
# 320 ps and 8.55 us at 600 ps, and locked at 7.21 us at 450 ps; its retries at 550 and 380 ps
# have not been run through (design notes, section 31.4).
SETTLE_STEPS = {"tt": (450e-12, 550e-12, 380e-12), "ss": (500e-12, 320e-12, 450e-12),
                "ff": (500e-12, 320e-12, 450e-12)}
PROBE_CYCLES = 2          # realigned cycles of the probe run
# Settling start by corner: "tracking" starts in the tracking gear with fb at the
# BBPD's threshold, "acquisition" in the acquisition gear with fb START_ERROR late.
# LOOP_SETTLE_START overrides it. The tracking start leans on the preset code, which
# missed 4.0 GHz by about 23 kHz at tt where the modulator dithers across bits 0 to 4,
# and the tracking gear then ran past the logic's 800-cycle lock timeout.
SETTLE_STARTS = {"tt": "acquisition", "ss": "acquisition", "ff": "acquisition"}
START_ERROR = 100e-12     # fb late at the first realigned edge, acquisition start
# At tt with div2's converter bias doubled, gmin and source stepping failed on the whole top
# level, whose converter stages sit at their switching points at DC, and the transient op
# stopped with vref 0.36 V short of its 1 Mohm filter's end (VDCO 0.64 V, no oscillation).
# The rails' nodeset and, in the decks with the transistor core and dividers, a 10 Gohm shunt
# on every node (rshunt) let gmin stepping finish; at 1 Tohm it still failed in two of the four
# fit runs. The phase-domain deck converges without the shunt, which slowed it 2.5 times at ss.
NODESET = ["* start from the regulated rails",
           ".nodeset v(x1.vdco)=1.0 v(x1.vddc)=1.0 v(x1.vddo)=1.0"]
AFTER_LOCK = 8            # cycles run on after the logic asserts lock
GUARD_STEP = 20e-12       # breakpoint spacing around each reference edge
GUARD_SPAN = 120e-12
GUARDS = int(round(2 * GUARD_SPAN / (4 * GUARD_STEP)))
WINDOW = 64               # cycles in one lock window
WINDOWS = 4
AVERAGE = 16              # DAC codes averaged for one integral estimate
# The lock detector allows the integral 64/256 LSB. The 16-cycle means of the
# modulated DAC code add up to 1/16 LSB each way.
SPREAD_BAND = 64 / 256 + 2 / AVERAGE
# early minus late decisions over the four windows, bc_lockdet's BALANCE_LIMIT
BALANCE_LIMIT = 64

# transistor run
RUN_CYCLES = 10           # realigned reference cycles
FORCED_AT = 4             # realigned edge that comes early or late by FORCED_EDGE
# The phase-domain fb edge meets the BBPD's threshold 10 to 20 ps away from where the
# real divider's edge does, so the settled phase carries that error into the transistor
# run, and a 20 ps step may not cross the threshold. 50 ps crosses it either way.
FORCED_EDGE = 50e-12
MODEL_LEAD = 3            # model cycles traced ahead of the response
MIN_SIGN_SHIFT = 200e3    # late minus early DCO frequency, Hz
SIGN_BEFORE = 3           # shared cycles before the forced edge that the shifts start from

# plant of the real-number model
PLANT_FINE_POINTS = 9

# registers, addresses and the fields that the bench writes
ADDR_CONTROL = 0
ADDR_PRESET = 1
ADDR_INTEGRAL = 2
ADDR_DAC_GAIN = 5
CONTROL_START = 1 << 0
CONTROL_PRESET_MODE = 1 << 2
CONTROL_HOLD = 1 << 3
CONTROL_GEAR_FIXED = 1 << 4
GEAR_SHIFT = 5
PTRIM_SHIFT = 8
VTRIM_SHIFT = 10
INTEGRAL_FRACTION_BITS = 7
PTRIM = 1
VTRIM = 4
GEAR_ACQUISITION = 0
GEAR_TRACKING = 4

ROOT = spicerun.ROOT
TOP = ROOT / "analog" / "top.spice"
BEHAVIOURAL = ROOT / "bench" / "behavioural.spice"
PHASE_DOMAIN_CELLS = ("dco_core", "coil", "div2", "div16", "outbuf")
PHASE_DOMAIN_BUFFERS = ("Xb_c3", "Xb_c2", "Xb_c1", "Xb_c0", "Xb_m3", "Xb_m2", "Xb_m1", "Xb_m0",
                        "Xb_prop", "Xb_pt1", "Xb_pt0", "Xb_gate", "Xb_rst")

# d_cosim pins, first = most significant bit
LOGIC_INPUTS = (["ref", "rst_n", "early", "fb", "q3", "q2", "q1", "q0", "vgood", "we",
                 "a2", "a1", "a0"] + ["w%d" % bit for bit in range(15, -1, -1)])
LOGIC_OUTPUTS = (["d%d" % bit for bit in range(8, -1, -1)] + ["prop", "pt1", "pt0"]
                 + ["c3", "c2", "c1", "c0", "m3", "m2", "m1", "m0", "vt2", "vt1", "vt0"]
                 + ["en", "fast", "boost", "gate", "drst", "lock", "g2", "g1", "g0"])
BUS_LINES = ["rst_n", "we", "a2", "a1", "a0"] + ["w%d" % bit for bit in range(15, -1, -1)]
ANALOG_INPUTS = ["ref", "early", "fb", "q3", "q2", "q1", "q0", "vgood"]

STARTED = time.monotonic()


def cpu_minutes():
    """CPU time of this bench so far, its finished ngspice runs and builds included."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage) / 60


def log(message):
    print("loop: [%5.1f min, %5.1f CPU-min] %s" % ((time.monotonic() - STARTED) / 60, cpu_minutes(), message),
          flush=True)


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Logic library
# ----------------------------------------------------------------------------
def build_logic(folder):
    result = subprocess.run(["bash", str(ROOT / "rtl" / "build_cosim.sh"), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError("logic build failed: %s" % result.stderr.strip()[-400:])
    library = Path(result.stdout.strip().splitlines()[-1])
    if not library.is_file():
        raise LoopError("logic build gave no library")
    return library


# ----------------------------------------------------------------------------
# Register writes
# ----------------------------------------------------------------------------
def control_word(gear, fixed, hold=False, start=True):
    word = CONTROL_PRESET_MODE | gear << GEAR_SHIFT | PTRIM << PTRIM_SHIFT | VTRIM << VTRIM_SHIFT
    if start:
        word |= CONTROL_START
    if fixed:
        word |= CONTROL_GEAR_FIXED
    if hold:
        word |= CONTROL_HOLD
    return word


def integral_word(code):
    """Integral register from a DAC code with its fraction."""
    word = int(round(code * (1 << INTEGRAL_FRACTION_BITS)))
    if not 0 <= word < 1 << 16:
        raise LoopError("integral preset %.3f outside the DAC" % code)
    return word


def dac_gain_word(gain_hz):
    """DAC-gain register, codes per MHz with eight fraction bits."""
    if gain_hz <= 0:
        raise LoopError("fine tuning does not raise the frequency")
    return int(round(256 * 1e6 / gain_hz))


def preset_writes(state, gear, fixed):
    return [(ADDR_PRESET, state["coarse"] | state["medium"] << 4),
            (ADDR_INTEGRAL, integral_word(state["code"])),
            (ADDR_DAC_GAIN, dac_gain_word(state["gain"])),
            (ADDR_CONTROL, control_word(gear, fixed))]


def bus_file(path, edges, writes, tail=None):
    """d_source file: reset through the first edge, then one write a cycle.

    EDGES are the reference rising edges. Each value changes half a period after an edge, so
    the logic reads it at the next one. TAIL is one more (time, write), which goes idle one
    set-up period later.
    """
    def row(when, reset, write):
        fields = ["%.15g" % when, "0s" if reset else "1s"]
        if write is None:
            fields += ["0s"] * 20
        else:
            address, data = write
            fields.append("1s")
            fields += ["1s" if address >> bit & 1 else "0s" for bit in (2, 1, 0)]
            fields += ["1s" if data >> bit & 1 else "0s" for bit in range(15, -1, -1)]
        return " ".join(fields)

    middle = lambda index: (edges[index] + edges[index + 1]) / 2
    lines = [row(0.0, True, None)]
    for index, write in enumerate(writes):
        lines.append(row(middle(index), False, write))
    lines.append(row(middle(len(writes)), False, None))
    if tail is not None:
        when, write = tail
        if when <= middle(len(writes)):
            raise LoopError("the last bus write must come after the set-up writes")
        lines.append(row(when, False, write))
        lines.append(row(when + T_REF, False, None))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Deck pieces shared by both runs
# ----------------------------------------------------------------------------
def subckt_ports(text, name):
    """Port names of subcircuit NAME in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise LoopError("no subcircuit %s in the netlist" % name)


def subckt_names(text):
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


def netlist_without(text, drop):
    """Netlist text with the subcircuits named in DROP left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
        if not skipping:
            kept.append(line)
        if head == ".ends" and skipping:
            skipping = False
    return "\n".join(kept) + "\n"


def levels_of(state, vdd):
    """Level of every bridged line while the logic is in reset, through the operating point."""
    code = int(round(state["code"]))
    levels = {"prop": 0, "pt1": PTRIM >> 1 & 1, "pt0": PTRIM & 1, "en": 1, "fast": 0,
              "boost": 0, "gate": 0, "drst": 1, "lock": 0, "g2": 1, "g1": 1, "g0": 1}
    for bit in range(9):
        levels["d%d" % bit] = code >> bit & 1
    for bit in range(4):
        levels["c%d" % bit] = state["coarse"] >> bit & 1
        levels["m%d" % bit] = state["medium"] >> bit & 1
    for bit in range(3):
        levels["vt%d" % bit] = VTRIM >> bit & 1
    return levels


def logic_lines(env, library, state, bus, latch_open):
    vdd = env["SIGNOFF_VDD"]
    levels = levels_of(state, vdd)
    lines = [
        "* Logic in d_cosim, the bus played from a file",
        "Ain [%s] [%s] to_logic" % (" ".join(ANALOG_INPUTS), " ".join(n + "_d" for n in ANALOG_INPUTS)),
        ".model to_logic adc_bridge (in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (vdd / 2, vdd / 2),
        "Abus [%s] bus" % " ".join(n + "_d" for n in BUS_LINES),
        '.model bus d_source (input_file="%s")' % bus,
        "Alogic [%s]" % " ".join(n + "_d" for n in LOGIC_INPUTS),
        "+      [%s] logic" % " ".join(n + "_l" for n in LOGIC_OUTPUTS),
        '.model logic d_cosim (simulation="%s" delay=20p)' % library,
        "",
        "* d_cosim drives its outputs only after its first event, and the logic sits idle",
        "* until the start write and then raises fast and boost for its preset start. Each",
        "* line passes a latch that holds its preset level through the operating point, the",
        "* writes and the preset start, until it opens in the restart at %.4g s." % latch_open,
        "Vopen open 0 PWL(0 0 %.15g 0 %.15g %g)" % (latch_open, latch_open + 10e-12, vdd),
        "Aopen [open] [open_d] to_logic",
    ]
    for name in LOGIC_OUTPUTS:
        lines.append("Alat_%s %s_l open_d NULL NULL %s_q NULL preset%d" % (name, name, name, levels[name]))
    lines += [
        ".model preset0 d_dlatch (data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p ic=0)",
        ".model preset1 d_dlatch (data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p ic=1)",
        "",
        "* Bridges with 20 ps edges into the IP's buffers",
        "Aout [%s]" % " ".join(n + "_q" for n in LOGIC_OUTPUTS),
        "+    [%s] from_logic" % " ".join(LOGIC_OUTPUTS),
        ".model from_logic dac_bridge (out_low=0 out_high=%g t_rise=%g t_fall=%g)"
        % (vdd, BRIDGE_EDGE, BRIDGE_EDGE),
        "Bdcode dcode 0 V = (%s) / %g" % (" + ".join("%d * V(d%d)" % (1 << bit, bit) for bit in range(9)), vdd),
        "Bgear  gear  0 V = (4 * V(g2) + 2 * V(g1) + V(g0)) / %g" % vdd,
        "Bbank  bank  0 V = (%s) / %g" % (" + ".join(
            ["%d * V(c%d)" % (16 << bit, bit) for bit in range(4)]
            + ["%d * V(m%d)" % (1 << bit, bit) for bit in range(4)]), vdd),
        "",
        "* The IP, its clock spine and the logic's q inputs",
        "X1 VDD 0 ref clk_out fb early vgood q3 q2 q1 q0",
        "+  en fast boost vt2 vt1 vt0 c3 c2 c1 c0 m3 m2 m1 m0 prop pt1 pt0",
        "+  d8 d7 d6 d5 d4 d3 d2 d1 d0 gate drst bracedclock",
        "Cspine clk_out 0 150f",
        *NODESET,
        "Cq3 q3 0 2f",
        "Cq2 q2 0 2f",
        "Cq1 q1 0 2f",
        "Cq0 q0 0 2f",
        "Clock lock 0 2f",
    ]
    return lines


# ----------------------------------------------------------------------------
# Fits of the DCO and dividers
# ----------------------------------------------------------------------------
def fit_deck(env, coarse, medium, code, vtrim, prop):
    """The whole top level with the logic's lines held at fixed codes, the divider released
    at FIT_RELEASE and the reference idle, so that the fit sees every load and supply of the
    transistor run at the same fixed step."""
    vdd = env["SIGNOFF_VDD"]
    levels = {"en": 1, "fast": 0, "boost": 0, "gate": 1, "prop": prop, "pt1": PTRIM >> 1 & 1,
              "pt0": PTRIM & 1}
    for bit in range(9):
        levels["d%d" % bit] = code >> bit & 1
    for bit in range(4):
        levels["c%d" % bit] = coarse >> bit & 1
        levels["m%d" % bit] = medium >> bit & 1
    for bit in range(3):
        levels["vt%d" % bit] = vtrim >> bit & 1
    return "\n".join([
        "loop bench : DCO and divider fit on the whole top level at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        ".include %s" % TOP,
        ".options method=trap trtol=40 rshunt=1e10",
        "",
        "* Supplies, fixed codes and an idle reference",
        "Vdd VDD 0 %g" % vdd,
        "Vref ref 0 0",
        *["V%s %s 0 %g" % (name, name, vdd * level) for name, level in levels.items()],
        "Vdrst drst 0 PWL(0 %g %.15g %g %.15g 0)" % (vdd, FIT_RELEASE, vdd, FIT_RELEASE + BRIDGE_EDGE),
        "",
        "X1 VDD 0 ref clk_out fb early vgood q3 q2 q1 q0",
        "+  en fast boost vt2 vt1 vt0 c3 c2 c1 c0 m3 m2 m1 m0 prop pt1 pt0",
        "+  d8 d7 d6 d5 d4 d3 d2 d1 d0 gate drst bracedclock",
        "Cspine clk_out 0 150f",
        *NODESET,
        "Cq3 q3 0 2f",
        "Cq2 q2 0 2f",
        "Cq1 q1 0 2f",
        "Cq0 q0 0 2f",
        "",
        "* Start-up kick",
        "Ikick x1.tp x1.tn PULSE(0 1m 50p 10p 10p 100p 1)",
        "",
        ".tran %g %g 0 %g" % (STEP, FIT_STOP, STEP),
        ".control",
        "run",
        "meas tran vdco_mean avg v(x1.vdco) from=%g to=%g" % (FIT_SETTLE, FIT_STOP),
        "wrdata fit.txt v(x1.tp) v(x1.tn) v(fb) v(x1.rst_b)",
        ".endc",
        ".end",
        "",
    ])


def fit_run(env, folder, name, coarse, medium, code, vtrim, prop):
    text = spicerun.run(fit_deck(env, coarse, medium, code, vtrim, prop), folder / name, name)
    waves = measure.read_wrdata(folder / name / "fit.txt", ["tp", "tn", "fb", "rst"])
    time_axis = waves["time"]
    steps = np.diff(time_axis[time_axis >= FIT_SETTLE])
    if np.count_nonzero(steps < 0.999 * STEP) > 2:
        raise LoopError("%s: steps below %g s in the window" % (name, STEP))
    frequency = dco.frequency(time_axis, waves["tp"] - waves["tn"], FIT_SETTLE, FIT_STOP)
    vdd = env["SIGNOFF_VDD"]
    release = measure.crossings(time_axis, waves["rst"], vdd / 2, "fall")
    fb = measure.crossings(time_axis, waves["fb"], vdd / 2, "rise", after=FIT_RELEASE)
    if release.size != 1 or fb.size < 2:
        raise LoopError("%s: divider gave %d edges after %d releases" % (name, fb.size, release.size))
    count = measure.count_between(measure.crossings(time_axis, waves["tp"] - waves["tn"], 0.0),
                                  fb[0], fb[1])
    vdco = spicerun.measured(text, "vdco_mean")
    return {"frequency": frequency, "latency": fb[0] - release[0], "count": count, "vdco": vdco,
            "vfine": vdco * code / DAC_CODES}


def fit_blocks(env, folder, pool=None, bands=None):
    """Bands from the core alone, then fine gain, pushing, prop step and divider latency from
    the whole top level. BANDS are the core-alone runs' futures when they were queued on POOL
    ahead of other work."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=WORKERS) as own:
            return fit_blocks(env, folder, own)
    bands = bands or queue_band_runs(env, folder, pool)
    base, coarse_full, medium_full = [future.result() for future in bands]
    frequency = lambda result: result["freq_ghz"] * 1e9
    inverse = lambda result: 1.0 / frequency(result) ** 2
    per_coarse = (inverse(coarse_full) - inverse(base)) / 15
    per_medium = (inverse(medium_full) - inverse(base)) / 15
    if per_coarse <= 0 or per_medium <= 0:
        raise LoopError("banks do not lower the frequency")
    need = 1.0 / F_TARGET ** 2 - inverse(base)
    coarse = int(np.clip(np.floor(need / per_coarse), 0, 15))
    medium = int(np.clip(np.round((need - coarse * per_coarse) / per_medium), 0, 15))
    log("core alone at mid-code: %.4f, %.4f and %.4f GHz at banks 0/0, 15/0 and 0/15, so coarse %d,"
        " medium %d" % (frequency(base) / 1e9, frequency(coarse_full) / 1e9, frequency(medium_full) / 1e9,
                        coarse, medium))

    low, high = FIT_CODES
    runs = {"low": (low, VTRIM, 0), "high": (high, VTRIM, 0), "prop": (low, VTRIM, 1),
            "push": (low, VTRIM + 1, 0)}

    def whole(name):
        code, vtrim, prop = runs[name]
        return fit_run(env, folder, "fit_" + name, coarse, medium, code, vtrim, prop)

    result = dict(zip(runs, pool.map(whole, runs)))
    for name, value in result.items():
        log("fit run %-4s: DCO %.6f GHz at VDCO %.4f V and vfine %.4f V, divider latency %.1f ps,"
            " %d DCO cycles a period" % (name, value["frequency"] / 1e9, value["vdco"], value["vfine"],
                                         value["latency"] * 1e12, value["count"]))
    k1 = (result["high"]["frequency"] - result["low"]["frequency"]) / (result["high"]["vfine"] - result["low"]["vfine"])
    if k1 <= 0:
        raise LoopError("fine tuning does not raise the frequency")
    # the vtrim step moves VDCO and, through the DAC, vfine with it
    push_vdco = result["push"]["vdco"] - result["low"]["vdco"]
    if abs(push_vdco) < 1e-3:
        raise LoopError("the vtrim step moved VDCO by only %.2g V" % push_vdco)
    kvdco = ((result["push"]["frequency"] - result["low"]["frequency"])
             - k1 * (result["push"]["vfine"] - result["low"]["vfine"])) / push_vdco
    fits = {
        "coarse": coarse, "medium": medium, "vdco0": result["low"]["vdco"], "v0": result["low"]["vfine"],
        "f0": result["low"]["frequency"], "k1": k1, "k2": 0.0, "kvdco": kvdco,
        "kprop": result["prop"]["frequency"] - result["low"]["frequency"],
        "idd": base["power_mw"] * 1e-3 / env["SIGNOFF_VDCO"], "latency": result["low"]["latency"],
        "gain": k1 * result["low"]["vdco"] / DAC_CODES,
        "push_fixed_code": (result["push"]["frequency"] - result["low"]["frequency"]) / push_vdco,
        "band_inverse": [inverse(base), per_coarse, per_medium],
    }
    log("fits at %s: f0 %.6f GHz at vfine %.4f V and VDCO %.4f V, fine %.2f MHz/V (%.1f kHz a code),"
        " pushing %.1f MHz/V, prop %.2f kHz between states, latency %.1f ps"
        % (env["SIGNOFF_CORNER"], fits["f0"] / 1e9, fits["v0"], fits["vdco0"], k1 / 1e6, fits["gain"] / 1e3,
           kvdco / 1e6, fits["kprop"] / 1e3, fits["latency"] * 1e12))
    return fits


def queue_band_runs(env, folder, pool):
    """The three core-alone runs at mid-code, as futures on POOL."""
    vdco = env["SIGNOFF_VDCO"]

    def core(codes):
        coarse, medium = codes
        setting = dco.Setting(coarse=coarse, medium=medium, vfine=vdco / 2)
        return dco.simulate(setting, env, folder, "band_c%d_m%d" % codes)

    return [pool.submit(core, codes) for codes in [(0, 0), (15, 0), (0, 15)]]


def preset_code(fits, vdco):
    """DAC code, with its fraction, that puts the fitted DCO on F_TARGET at this VDCO."""
    vfine = fits["v0"] + (F_TARGET - fits["f0"] - fits["kvdco"] * (vdco - fits["vdco0"])) / fits["k1"]
    code = vfine / vdco * DAC_CODES
    if not 16 <= code <= DAC_CODES - 16:
        raise LoopError("preset code %.1f is outside the DAC's range" % code)
    return code


# ----------------------------------------------------------------------------
# Loop deck, for the settling run and the transistor run
# ----------------------------------------------------------------------------
def setup_edges():
    """Rising edges of the set-up reference."""
    index = np.arange(SETUP_EDGES)
    return (T_FIRST + T_START * np.minimum(index, SLOW_EDGE)
            + T_SETUP * np.maximum(index - SLOW_EDGE, 0))


def loop_timing(fits, cycles, forced_at=None, short=False):
    """Set-up edges, divider release, latch opening, alignment stop and end of a loop run.
    SHORT cuts the set-up's margins for the transistor runs."""
    edges = setup_edges()
    release = edges[RELEASE_EDGE]
    # The latches open in the restart, after fast and boost have fallen and ahead of the
    # release, so that no line but the divider's moves at the release.
    latch_open = edges[SLOW_EDGE] + T_SETUP / 4
    # The control section finds the release. The settling run places its alignment as if the
    # release came three set-up cycles late, with which its deck has run at every corner.
    latest = release + (0 if short else 3 * T_SETUP)
    # The old reference stops in a low phase, three quarters into a set-up cycle. The new
    # one takes over a quarter period ahead of its first edge, which is at FIRST or within
    # a period after it.
    earliest = latest + fits["latency"] + ALIGN_MARGIN
    anchor = edges[SLOW_EDGE]
    align = anchor + (np.ceil((earliest - anchor) / T_SETUP - 0.75) + 0.75) * T_SETUP
    if align + T_SETUP / 4 > edges[-1]:
        raise LoopError("the alignment at %.4g s falls beyond the set-up edges" % align)
    first = align + (T_REF / 2 if short else T_REF)
    stop = first + cycles * T_REF + T_REF
    return {"edges": edges, "release": release, "latch_open": latch_open, "align": align,
            "known": float(edges[edges < align][-1]), "first": first, "stop": stop,
            "cycles": cycles, "forced_at": forced_at}


def run_length(timing):
    """Transistor run's length from its first realigned edge."""
    return (timing["cycles"] - 1) * T_REF + T_REF / 2


def phase_domain_top(netlist=None, top=None):
    """The top level (TOP's text when None) with the phase-domain stand-ins in place of the
    DCO, coil, dividers and output buffer, and a behavioural buffer on each line that only
    drives them.

    The DCO's nodes are passed by port name from NETLIST (analog/dco_core.spice when None),
    so a core port that the stand-in does not model is left off its instance.
    """
    netlist = netlist if netlist is not None else (ROOT / "analog" / "dco_core.spice").read_text()
    top = top if top is not None else TOP.read_text()
    core_ports = subckt_ports(netlist, "dco_core")
    phase_ports = subckt_ports(BEHAVIOURAL.read_text(), "dco_core_phase")
    missing = sorted(set(phase_ports) - set(core_ports))
    if missing:
        raise LoopError("dco_core lacks the ports %s of its phase-domain stand-in" % ", ".join(missing))
    lines = []
    for line in top.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] in PHASE_DOMAIN_BUFFERS and words[-1] == "sg13g2_buf_1":
            words[-1] = "phase_buf"
        elif words[0] == "Xdco" and words[-1] == "dco_core":
            if len(words) != len(core_ports) + 2:
                raise LoopError("Xdco has %d nodes, dco_core %d ports" % (len(words) - 2, len(core_ports)))
            nodes = dict(zip(core_ports, words[1:-1]))
            words = [words[0]] + [nodes[port] for port in phase_ports] + ["dco_core_phase"]
        elif words[0].startswith("X") and words[-1] in PHASE_DOMAIN_CELLS:
            words[-1] += "_phase"
        else:
            continue
        lines[index] = " ".join(words)
        found.add(words[0])
    expected = set(PHASE_DOMAIN_BUFFERS) | {"Xdco", "Xcoil", "Xdiv2", "Xdiv16", "Xout"}
    missing = sorted(expected - found)
    if missing:
        raise LoopError("top level lacks the instances %s" % ", ".join(missing))
    return "\n".join(lines) + "\n"


def setup_pwl(edges, stop, vdd):
    """Set-up reference on EDGES up to STOP, each high for half the period that it starts,
    in full digits so that no edge is rounded."""
    points = [(0.0, 0.0)]
    periods = np.append(np.diff(edges), T_SETUP)
    for edge, period in zip(edges, periods):
        fall = edge + period / 2
        if fall + REF_EDGE >= stop:
            break
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return " ".join("%.15g %.15g" % point for point in points)


def loop_deck(env, library, state, fits, timing, target_error, force, phase_domain,
              max_step=SETTLE_MAX_STEP):
    """Loop deck. The reference is realigned on fb's first edge so that fb lags it by
    TARGET_ERROR, and FORCE moves the realigned edge timing["forced_at"] earlier."""
    vdd = env["SIGNOFF_VDD"]
    align = timing["align"]
    known = timing["known"]
    pulse = lambda delay: "PULSE(0 %g %.15g %g %g %.15g %.15g)" % (
        vdd, delay, REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF)
    if phase_domain:
        title = "settling run, DCO and dividers in the phase domain"
        cells = ["cells_phase_domain.spice", "phase_domain_top.spice"]
        parameters = [
            ".param fnom=%.15g vdd=%g" % (F_TARGET, vdd),
            ".param dco_f0=%.15g dco_v0=%.9g dco_k1=%.9g dco_k2=%.9g"
            % (fits["f0"], fits["v0"], fits["k1"], fits["k2"]),
            ".param dco_kvdco=%.9g dco_vdco0=%.9g dco_kprop=%.9g dco_idd=%.9g"
            % (fits["kvdco"], fits["vdco0"], fits["kprop"], fits["idd"]),
            ".param div_latency=%.9g" % fits["latency"],
            ".include %s" % BEHAVIOURAL,
        ]
        # reltol 1e-4: at the default 1e-3 the BBPD's ref-to-clk delay in this deck came out
        # 9 to 13 ps long and moved by 3.7 ps from cycle to cycle with the logic's events, which
        # hid the detector's input below about 3 ps (design notes, section 29.7)
        options = ".options method=trap xtrtol=7 reltol=1e-4"
        tran = ".tran %g %.15g 0 %g" % (STEP, timing["stop"], max_step)
        finish = [
            "* ends %d cycles after the logic asserts lock, or at the cycle limit" % AFTER_LOCK,
            "delete all",
            "stop when v(lock) > %g" % (vdd / 2),
            "resume",
            "* a transient that stopped on an error before lock is not resumed, since a resume",
            "* would start the run again from its first point",
            "let now = time[length(time) - 1]",
            "let lock_now = v(lock)[length(time) - 1]",
            "if now < %.15g" % (timing["stop"] - T_REF),
            "  if lock_now > %g" % (vdd / 2),
            "    delete all",
            "    let end_time = now + %.15g" % (AFTER_LOCK * T_REF),
            "    stop when time = $&end_time",
            "    resume",
            "  end",
            "end",
            "write run.raw v(ref) v(fb) v(early) v(dcode) v(lock) v(gear) v(bank) v(x1.vdco)"
            " v(x1.xdco.dev)",
        ]
        tank = ["* Breakpoints every %g ps within %g ps of each reference edge, so that the" % (GUARD_STEP * 1e12, GUARD_SPAN * 1e12),
                "* solver resolves a phase-domain fb edge that falls there as closely as the BBPD does",
                *["Vguard%d guard%d 0 PULSE(0 1 %.15g %g %g %g %.15g)" % (
                    index, index, T_REF, GUARD_STEP, GUARD_STEP, GUARD_STEP, T_REF) for index in range(GUARDS)],
                *["Rguard%d guard%d 0 1meg" % (index, index) for index in range(GUARDS)],
                ""]
        guards = []
        for index in range(GUARDS):
            guards += [
                "let guard_delay = locked_delay + %.15g" % (-GUARD_SPAN + 4 * GUARD_STEP * index),
                "let guard_delay = guard_delay - %.15g * floor(guard_delay / %.15g)" % (T_REF, T_REF),
                "alter @vguard%d[pulse] = [ 0 1 $&guard_delay %g %g %g %.15g ]"
                % (index, GUARD_STEP, GUARD_STEP, GUARD_STEP, T_REF)]
        finish = guards + finish
    else:
        title = "transistor run, every block as transistors"
        cells = [env["SIGNOFF_NETLIST"], str(TOP)]
        parameters = []
        # xtrtol keeps the XSPICE bridges from tightening the step control, so that this run
        # takes the fits' fixed step and reads the tank with the same integration error
        options = ".options method=trap trtol=40 xtrtol=40 rshunt=1e10"
        tran = ".tran %g %.15g 0 %g" % (STEP, timing["stop"], STEP)
        finish = [
            "* ends half a period after the last realigned edge",
            "delete all",
            "let end_time = first_edge + %.15g" % run_length(timing),
            "stop when time = $&end_time",
            "resume",
            "write run.raw v(ref) v(fb) v(x1.tp) v(x1.tn) i(vdd) v(dcode) v(clk_out) v(early)"
            " v(x1.vdco) v(gear)",
        ]
        tank = ["* Start-up kick across the tank", "Ikick x1.tp x1.tn PULSE(0 1m 50p 10p 10p 100p 1)", ""]
    return "\n".join([
        "loop bench : %s, at %s" % (title, env["SIGNOFF_CORNER"]),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % cells[0],
        spicerun.STDCELL_INCLUDE,
        *parameters,
        ".include %s" % cells[1],
        options,
        "",
        "* Supplies, the IP's own and the reference driver's",
        "Vdd VDD 0 %g" % vdd,
        "Vbench vbench 0 %g" % vdd,
        "",
        "* Reference, inverted ahead of a kit inverter. Vsetup runs through the set-up cycles.",
        "* Once fb's first edge is known, the control section gives Vlocked and Vforced their",
        "* delays, fb's lag and the forced step apart, and the times at which each takes over.",
        "* Every hand-over falls in a low phase of both sources.",
        "Vsetup setup 0 PWL(%s)" % setup_pwl(timing["edges"], align, vdd),
        "Vlocked locked 0 %s" % pulse(0.0),
        *(["Vforced forced 0 %s" % pulse(0.0)] if force else ["Vforced forced 0 0"]),
        "Vfrom_locked from_locked 0 1",
        "Vfrom_forced from_forced 0 1",
        "Bref refsrc 0 V = %g - (time < %.15g ? V(setup) : 0)" % (vdd, align),
        "+   - (time >= V(from_locked) && time < V(from_forced) ? V(locked) : 0)",
        "+   - (time >= V(from_forced) ? V(forced) : 0)",
        "Xrinv ref refsrc vbench 0 sg13g2_inv_1",
        "",
        *logic_lines(env, library, state, "bus.txt", timing["latch_open"]),
        "",
        *tank,
        tran,
        ".control",
        "set filetype=binary",
        "stop when time = %.15g" % align,
        "run",
        "meas tran release when v(drst)=%g fall=1" % (vdd / 2),
        "meas tran fb_first when v(fb)=%g rise=1 from=$&release" % (vdd / 2),
        "meas tran ref_known when v(ref)=%g rise=1 from=%.15g" % (vdd / 2, known - T_SETUP / 4),
        "let inverter = ref_known - %.15g" % known,
        "* source edges, as a phase within the period, and the first one in lock",
        "let target = fb_first - %.15g - inverter" % target_error,
        "let target_phase = target - %.15g * floor(target / %.15g)" % (T_REF, T_REF),
        "let first_edge = target + %.15g * (0 - floor((target - %.15g) / %.15g))"
        % (T_REF, timing["first"], T_REF),
        "let forced_phase = target_phase + %.15g" % (-force),
        "let forced_phase = forced_phase - %.15g * floor(forced_phase / %.15g)" % (T_REF, T_REF),
        "let locked_delay = target_phase - %g" % (REF_EDGE / 2),
        "let locked_delay = locked_delay - %.15g * floor(locked_delay / %.15g)" % (T_REF, T_REF),
        "let forced_delay = forced_phase - %g" % (REF_EDGE / 2),
        "let forced_delay = forced_delay - %.15g * floor(forced_delay / %.15g)" % (T_REF, T_REF),
        "let locked_from = first_edge - %.15g" % (T_REF / 4),
        "let forced_from = first_edge + %.15g" % (((timing["forced_at"] or 0) - 0.25) * T_REF),
        'echo "align_release = $&release"',
        'echo "align_fb_first = $&fb_first"',
        'echo "align_inverter = $&inverter"',
        'echo "align_first_edge = $&first_edge"',
        "alter @vlocked[pulse] = [ 0 %g $&locked_delay %g %g %.15g %.15g ]"
        % (vdd, REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF),
        *(["alter @vforced[pulse] = [ 0 %g $&forced_delay %g %g %.15g %.15g ]"
           % (vdd, REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF)] if force else []),
        "alter vfrom_locked = $&locked_from",
        *(["alter vfrom_forced = $&forced_from"] if force else []),
        *finish,
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def check_log(text, deck):
    """spicerun's checks, except that a stop of the transient is no failure.

    This ngspice reports each stop of a transient as an interrupted run after a
    convergence message, so a stop is told from a failure by the log's order: every
    such message must be followed by the interruption and then by a resumed run. The
    caller also checks that the waves reach their end.
    """
    blocks = text.split("Too many iterations without convergence")
    for block in blocks[1:]:
        if not block.lstrip().startswith("run simulation interrupted") or "Doing analysis" not in block:
            raise LoopError("%s: the transient failed to converge" % deck)
    for pattern in spicerun.FATAL_PATTERNS:
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise LoopError("%s: %s" % (deck, text[match.start():text.find("\n", match.start())].strip()))


def check_release(release, timing):
    """A divider release away from RELEASE_EDGE means that the logic took another path or
    lost a set-up edge, so the alignment does not hold."""
    if abs(release - timing["release"]) > T_SETUP / 4:
        raise LoopError("the logic released the divider at %.4g s, expected %.4g s at set-up edge %d"
                        % (release, timing["release"], RELEASE_EDGE))


def loop_run(env, library, state, fits, timing, target_error, force, phase_domain, gear, fixed, folder,
             max_step=SETTLE_MAX_STEP):
    """One loop run in FOLDER; waves and the alignment it made."""
    folder.mkdir(parents=True, exist_ok=True)
    writes = preset_writes(state, gear, fixed)
    if len(writes) + 1 != START_EDGE:
        raise LoopError("%d set-up writes put the start at edge %d, not %d"
                        % (len(writes), len(writes) + 1, START_EDGE))
    writes[-1] = (ADDR_CONTROL, control_word(gear, fixed, hold=True))
    release_hold = timing["first"] + T_REF * 1.5
    bus_file(folder / "bus.txt", timing["edges"], writes,
             tail=(release_hold, (ADDR_CONTROL, control_word(gear, fixed, start=False))))
    if phase_domain:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        (folder / "cells_phase_domain.spice").write_text(netlist_without(netlist, PHASE_DOMAIN_CELLS))
        (folder / "phase_domain_top.spice").write_text(phase_domain_top(netlist))
    text = spicerun.run(loop_deck(env, library, state, fits, timing, target_error, force, phase_domain,
                                  max_step), folder, "run", check=False)
    check_log(text, folder / "run.sp")
    alignment = {key: spicerun.measured(text, "align_" + key)
                 for key in ("release", "fb_first", "inverter", "first_edge")}
    check_release(alignment["release"], timing)
    waves = dco.read_raw(folder / "run.raw")
    end = alignment["first_edge"] + run_length(timing)
    if not phase_domain and waves["time"][-1] < end - 2 * STEP:
        raise LoopError("%s ended at %.4g s, before %.4g s" % (folder / "run.sp", waves["time"][-1], end))
    return waves, alignment


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def operating_point(env, library, state, fits, timing, gear, folder):
    """VDCO, vfine and the phase-domain DCO's offset from 4.0 GHz (Hz) at the operating point
    of the settling deck, with the DAC at the preset code's integer part."""
    folder.mkdir(parents=True, exist_ok=True)
    bus_file(folder / "bus.txt", timing["edges"], preset_writes(state, gear, False))
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells_phase_domain.spice").write_text(netlist_without(netlist, PHASE_DOMAIN_CELLS))
    (folder / "phase_domain_top.spice").write_text(phase_domain_top(netlist))
    deck = loop_deck(env, library, state, fits, timing, 0.0, 0.0, True)
    names = {"vdco": "v(x1.vdco)", "vfine": "v(x1.vfine)", "dev": "v(x1.xdco.dev)"}
    lines = [".control", "op"]
    for name, vector in names.items():
        lines += ["let op_%s = %s" % (name, vector), 'echo "op_%s = $&op_%s"' % (name, name)]
    deck = deck[:deck.index(".control")] + "\n".join(lines + [".endc", ".end", ""])
    text = spicerun.run(deck, folder, "op")
    point = {name: spicerun.measured(text, "op_" + name) for name in names}
    point["dev"] *= 1e6
    return point


def settle_start(corner, threshold):
    """Gear and fb's lag at the first realigned edge for the settling run at CORNER."""
    start = os.environ.get("LOOP_SETTLE_START") or SETTLE_STARTS.get(corner, "acquisition")
    if start == "tracking":
        return start, GEAR_TRACKING, threshold
    if start == "acquisition":
        return start, GEAR_ACQUISITION, START_ERROR
    raise LoopError("unknown settling start %r" % start)


def run_with_steps(steps, folder, run):
    """RUN(run_folder, max_step) at each maximum step of STEPS in turn, in FOLDER/settle and then
    FOLDER/settle_retry1 and on, until one ends. Only a stop on a time step too small moves on
    to the next step; any other failure, or a stop at the last step, fails."""
    for attempt, max_step in enumerate(steps):
        run_folder = folder / ("settle" if attempt == 0 else "settle_retry%d" % attempt)
        log("settling run: %g ps maximum step" % (max_step * 1e12))
        try:
            return run(run_folder, max_step)
        except LoopError as error:
            log_file = run_folder / "run.log"
            stopped = log_file.is_file() and "Timestep too small" in log_file.read_text(errors="replace")
            if not stopped or attempt == len(steps) - 1:
                raise
            log("settling run: stopped on a time step too small (%s), so it is run again" % error)
    raise LoopError("no maximum step to run the settling deck with")


def settling_run(env, library, fits, threshold, folder):
    """Settling run from the preset, with the preset code put on 4.0 GHz at the deck's own
    operating point, from the corner's start (settle_start)."""
    vdd = env["SIGNOFF_VDD"]
    start, gear, start_error = settle_start(env["SIGNOFF_CORNER"], threshold)
    state = {"coarse": fits["coarse"], "medium": fits["medium"], "code": preset_code(fits, fits["vdco0"]),
             "gain": fits["gain"]}
    timing = loop_timing(fits, SETTLE_CYCLES)
    # The DAC's output is a share of VDCO, so vfine over the code gives its gain a code.
    point = operating_point(env, library, state, fits, timing, gear, folder / "settle_op")
    code = int(round(state["code"]))
    if point["vfine"] <= 0:
        raise LoopError("the DAC gave no vfine at code %d" % code)
    # prop is low at the operating point and high for about half the cycles in lock
    state["code"] = code - (point["dev"] + fits["kprop"] / 2) / (fits["k1"] * point["vfine"] / code)
    if not 16 <= state["code"] <= DAC_CODES - 16:
        raise LoopError("preset code %.1f is outside the DAC's range" % state["code"])
    log("settling run: operating point at DAC code %d: VDCO %.4f V, vfine %.4f V, phase-domain DCO"
        " %+.1f kHz from 4.0 GHz" % (code, point["vdco"], point["vfine"], point["dev"] / 1e3))
    log("settling run: %s start, at most %d cycles from coarse %d, medium %d, DAC code %.3f, fb %.2f ps"
        " late, gear %d" % (start, SETTLE_CYCLES, state["coarse"], state["medium"], state["code"],
                            start_error * 1e12, gear))

    # The phase-domain fb moves by a few tens of ps when the deck stops to
    # realign the reference, so a short run of the same deck measures the move first.
    probe = loop_timing(fits, PROBE_CYCLES)
    waves, _ = loop_run(env, library, state, fits, probe, start_error, 0.0, True, gear, False,
                        folder / "settle_probe")
    ref = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise", after=probe["first"] - T_REF / 4)
    fb = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    if ref.size < 1:
        raise LoopError("the probe run has no realigned reference edge")
    moved = float(measure.phase_errors(ref[:1], fb, T_REF)[0]) - start_error
    if abs(moved) > T_REF / 8:
        raise LoopError("the realignment moved fb by %.1f ps" % (moved * 1e12))
    log("settling run: the realignment moves the phase-domain fb by %+.2f ps in a %d-cycle probe run,"
        " so the reference is placed for %.2f ps" % (moved * 1e12, PROBE_CYCLES, (start_error - moved) * 1e12))
    if env["SIGNOFF_CORNER"] not in SETTLE_STEPS:
        raise LoopError("no settling steps for corner %r" % env["SIGNOFF_CORNER"])
    waves, alignment = run_with_steps(
        SETTLE_STEPS[env["SIGNOFF_CORNER"]], folder,
        lambda run_folder, max_step: loop_run(env, library, state, fits, timing, start_error - moved, 0.0,
                                              True, gear, False, run_folder, max_step))
    log("settling run: first fb edge %.4f ns, reference inverter %.1f ps, first realigned edge %.4f ns"
        % (alignment["fb_first"] * 1e9, alignment["inverter"] * 1e12, alignment["first_edge"] * 1e9))
    return state, settle_figures(waves, timing, vdd)


def settle_figures(waves, timing, vdd):
    time_axis = waves["time"]
    ref = measure.crossings(time_axis, waves["v(ref)"], vdd / 2, "rise",
                            after=timing["first"] - T_REF / 4)
    fb = measure.crossings(time_axis, waves["v(fb)"], vdd / 2, "rise")
    ref = ref[ref < time_axis[-1] - T_REF]
    if ref.size < WINDOWS * WINDOW:
        raise measure.MeasureError("settling run holds only %d realigned reference edges" % ref.size)
    sample = lambda name, at: np.interp(at, time_axis, waves[name])
    decisions = (sample("v(early)", ref - T_REF / 8) > vdd / 2).astype(int)
    middle = ref + T_REF / 2
    codes = np.round(sample("v(dcode)", middle))
    gears = np.round(sample("v(gear)", middle)).astype(int)
    lock = sample("v(lock)", middle) > vdd / 2
    banks = np.round(sample("v(bank)", middle)).astype(int)
    errors = measure.phase_errors(ref, fb, T_REF)

    # gear history and the fixed band
    changes = [0] + [index for index in range(1, gears.size) if gears[index] != gears[index - 1]]
    log("settling run, gear by realigned edge: %s" % ", ".join(
        "%d from %d" % (gears[index], index) for index in changes))
    if np.any(banks != banks[0]):
        raise LoopError("the banks moved during the settling run, off the fitted band")
    log("settling run, phase error every 16th edge, ps: %s"
        % " ".join("%.1f" % (error * 1e12) for error in errors[::16]))

    # the four windows before the logic's lock, or the last four when it never locks
    asserted = np.nonzero(lock)[0]
    end = int(asserted[0]) if asserted.size else ref.size
    start = end - WINDOWS * WINDOW
    if start < 0:
        raise measure.MeasureError("lock asserted %d edges after the realignment, before four windows"
                                   % end)
    windows = []
    for number in range(WINDOWS):
        span = slice(start + number * WINDOW, start + (number + 1) * WINDOW)
        windows.append(measure.lock_window(decisions[span], codes[span], fb, ref[span], T_REF, AVERAGE))
        log("settling run, lock window %d (edges %d to %d): %d early and %d late decisions,"
            " integral spread %.3f LSB, %d fb edges in %d cycles, phase error %.2f ps mean"
            % (number + 1, span.start, span.stop - 1, windows[-1]["early"], windows[-1]["late"],
               windows[-1]["spread"], windows[-1]["fb_count"], windows[-1]["cycles"],
               errors[span].mean() * 1e12))
    if not asserted.size and time_axis[-1] < timing["stop"] - T_REF:
        raise LoopError("settling run ended at %.4g s, before lock and before its limit" % time_axis[-1])
    if asserted.size and ref.size - end < AFTER_LOCK - 2:
        raise LoopError("settling run ended %d edges after lock, expected %d" % (ref.size - end, AFTER_LOCK))
    held = bool(asserted.size) and bool(np.all(lock[end:]))
    tracking = bool(np.all(gears[start:end] == GEAR_TRACKING))
    balance = sum(window["early"] - window["late"] for window in windows)
    log("settling run, early minus late decisions over the lock windows: %+d (limit %d either way)"
        % (balance, BALANCE_LIMIT))
    locked = measure.judge_lock(windows, WINDOWS, SPREAD_BAND, BALANCE_LIMIT) and held and tracking
    log("settling run: logic's lock output %s, windows in the tracking gear %s"
        % ("asserted at edge %d and held to the end" % end if held else
           "not asserted and held" if not asserted.size else "asserted at edge %d but dropped" % end,
           "yes" if tracking else "no"))

    # settled state, over the last window
    last = slice(max(ref.size - WINDOW, 0), ref.size)
    code = float(np.mean(sample("v(dcode)", middle[last])))
    vdco = float(np.mean(sample("v(x1.vdco)", ref[last])))
    log("settling run, last %d edges: phase error %.2f ps mean, %.2f to %.2f ps, DAC code %.3f mean,"
        " VDCO %.4f V" % (last.stop - last.start, errors[last].mean() * 1e12, errors[last].min() * 1e12,
                          errors[last].max() * 1e12, code, vdco))
    return {"locked": locked, "windows": windows, "phase_error": float(errors[last].mean()),
            "code": code, "logic_lock": held, "lock_edge": end, "vdco": vdco}


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------
def transistor_runs(env, library, state, fits, settled_error, folder, cycles=RUN_CYCLES, forced_at=FORCED_AT):
    # The settling run keeps the longer set-up, with which its deck has run at every corner.
    # With the shorter one its transient stopped at tt on a time step of 6e-22 s, 0.35 to
    # 0.39 ns after a realigned reference edge, in three runs.
    timing = loop_timing(fits, cycles, forced_at, short=True)
    runs = {"late": FORCED_EDGE, "early": -FORCED_EDGE}

    def one(name):
        return loop_run(env, library, state, fits, timing, settled_error, runs[name], False,
                        GEAR_ACQUISITION, True, folder / ("transistor_" + name))

    log("transistor runs: %d cycles each from DAC code %.3f and a phase error of %.2f ps,"
        " acquisition gear held" % (cycles, state["code"], settled_error * 1e12))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    for name, (_, alignment) in results.items():
        log("transistor run %s: first fb edge %.4f ns, reference inverter %.1f ps, first realigned edge %.4f ns"
            % (name, alignment["fb_first"] * 1e9, alignment["inverter"] * 1e12, alignment["first_edge"] * 1e9))
    return {name: waves for name, (waves, _) in results.items()}, timing


# ----------------------------------------------------------------------------
# Figures of the transistor run
# ----------------------------------------------------------------------------
def realigned_edges(waves, timing, vdd):
    ref = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise",
                            after=timing["first"] - T_REF / 4)
    if ref.size < timing["cycles"]:
        raise measure.MeasureError("transistor run holds %d realigned reference edges, expected %d"
                                   % (ref.size, timing["cycles"]))
    return ref[:timing["cycles"]]


def cycle_frequencies(tank, fb_edges):
    """DCO frequency over each feedback period, from the tank's rising crossings."""
    frequencies = []
    for start, stop in zip(fb_edges[:-1], fb_edges[1:]):
        inside = tank[(tank >= start) & (tank < stop)]
        frequencies.append(measure.frequency(inside))
    return np.array(frequencies)


def duty_and_swing(time_axis, value, start, stop, vdd):
    rise = measure.crossings(time_axis, value, vdd / 2, "rise", after=start)
    fall = measure.crossings(time_axis, value, vdd / 2, "fall", after=start)
    rise, fall = rise[rise < stop], fall[fall < stop]
    if rise.size < 3 or fall.size < 3:
        raise measure.MeasureError("clk_out has too few edges for a duty cycle")
    high = [fall[fall > edge][0] - edge for edge in rise[:-1] if np.any(fall > edge)]
    period = np.diff(rise).mean()
    inside = (time_axis >= start) & (time_axis <= stop)
    return 100 * float(np.mean(high)) / period, float(np.ptp(value[inside]))


def transistor_figures(runs, timing, vdd):
    """Count, sign, power, response and output clock from the late and early runs."""
    figures, responses = {}, {}
    tank = {}
    for name, waves in runs.items():
        time_axis = waves["time"]
        ref = realigned_edges(waves, timing, vdd)
        fb = measure.crossings(time_axis, waves["v(fb)"], vdd / 2, "rise", after=ref[0] - T_REF / 2)
        errors = measure.phase_errors(ref, fb, T_REF)
        tank[name] = measure.crossings(time_axis, waves["v(x1.tp)"] - waves["v(x1.tn)"], 0.0, "rise")
        fb = fb[fb < ref[-1] + T_REF / 2]
        counts = measure.cycles_per_period(tank[name], fb)
        responses[name] = {"ref": ref, "fb": fb, "errors": errors, "counts": counts,
                           "frequency": cycle_frequencies(tank[name], fb)}
        log("transistor run %s: phase error by realigned edge, ps: %s"
            % (name, " ".join("%.1f" % (error * 1e12) for error in errors)))
        log("transistor run %s: DCO cycles by fb period: %s" % (name, " ".join(map(str, counts))))
        log("transistor run %s: DCO frequency by fb period, MHz from 4 GHz: %s"
            % (name, " ".join("%+.3f" % ((f - F_TARGET) / 1e6) for f in responses[name]["frequency"])))

    counts = responses["late"]["counts"] + responses["early"]["counts"]
    if not counts:
        raise measure.MeasureError("no feedback period in the transistor runs")
    figures["divide_ratio"] = min(counts) if min(counts) != 32 else max(counts)

    # sign, from the frequency after the forced edge against the shared cycles just before it
    forced = responses["late"]["ref"][timing["forced_at"]]
    first = max(1, timing["forced_at"] - SIGN_BEFORE)
    before = frequency_between(tank["late"], responses["late"]["ref"][first], forced)
    after = {name: frequency_between(tank[name], forced + 2 * T_REF, responses[name]["ref"][-1])
             for name in runs}
    shifts = {name: after[name] - before for name in runs}
    for name in runs:
        log("transistor run %s: forced %s fb edge moved the DCO by %+.1f kHz"
            % (name, name, shifts[name] / 1e3))
    figures["correction_sign_ok"] = int(shifts["late"] > 0 and shifts["early"] < 0
                                        and after["late"] - after["early"] > MIN_SIGN_SHIFT)
    figures["late_shift_khz"] = shifts["late"] / 1e3
    figures["early_shift_khz"] = shifts["early"] / 1e3

    # power from the 1.2 V supply, ahead of the forced edge
    waves = runs["late"]
    ref = responses["late"]["ref"]
    figures["power_mw"] = 1e3 * measure.mean_power(
        waves["time"], np.full_like(waves["time"], vdd), -waves["i(vdd)"], ref[0], forced)
    figures["clk_out_duty_pct"], figures["clk_out_swing_v"] = duty_and_swing(
        waves["time"], waves["v(clk_out)"], ref[0], ref[-1], vdd)
    return figures, responses


def frequency_between(tank, start, stop):
    return measure.frequency(tank[(tank >= start) & (tank < stop)])


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def plant_share(dac, code):
    """The plant's fine share at a DAC code, through the DAC fit."""
    return dac["dac_offset"] + dac["dac_gain"] * code / DAC_CODES


def plant_frequency(params, coarse, medium, share):
    """The plant's DCO frequency at its own VDCO, as model/bc_plant_pkg.sv computes it."""
    base = params["dco_f_hz"]
    fine = np.array([params["dco_fine_hz_%d" % point] for point in range(PLANT_FINE_POINTS)])
    position = float(np.clip(share * (PLANT_FINE_POINTS - 1), 0, PLANT_FINE_POINTS - 1))
    index = min(int(np.floor(position)), PLANT_FINE_POINTS - 2)
    knots = (base / (base + fine[index:index + 2])) ** 2 - 1.0
    capacitance = (1.0 + params["dco_coarse_rel"] * (coarse - params["dco_ref_coarse"])
                   + params["dco_medium_rel"] * (medium - params["dco_ref_medium"])
                   + knots[0] + (position - index) * (knots[1] - knots[0]))
    return base / np.sqrt(capacitance)


def plant_dco(fits, dac):
    """Plant DCO parameters that pass through the two whole-top fit points.

    The bank shares come from the core-alone runs, and the fine curve is a straight
    line in the plant's reference band, so that the plant meets the frequencies of the
    low and high fit runs at their DAC codes and bands.
    """
    inverse_base, per_coarse, per_medium = fits["band_inverse"]
    reference = inverse_base + fits["coarse"] * per_coarse + fits["medium"] * per_medium
    params = {"dco_coarse_rel": per_coarse / reference, "dco_medium_rel": per_medium / reference,
              "dco_ref_coarse": fits["coarse"], "dco_ref_medium": fits["medium"]}
    low, high = FIT_CODES
    shares = (plant_share(dac, low), plant_share(dac, high))
    targets = np.array([fits["f0"], fits["f0"] + fits["k1"] * fits["vdco0"] * (high - low) / DAC_CODES])
    if not shares[1] > shares[0] or not targets[1] > targets[0]:
        raise LoopError("the fit points do not rise with the DAC code")

    def frequencies(unknowns):
        base, slope = unknowns
        trial = dict(params, dco_f_hz=base)
        for point in range(PLANT_FINE_POINTS):
            trial["dco_fine_hz_%d" % point] = slope * (point / (PLANT_FINE_POINTS - 1) - 0.5)
        return trial, np.array([plant_frequency(trial, fits["coarse"], fits["medium"], share)
                                for share in shares])

    # Newton's method from the straight-line guess, with a numerical Jacobian
    unknowns = np.array([targets[0], (targets[1] - targets[0]) / (shares[1] - shares[0])])
    for _ in range(20):
        trial, values = frequencies(unknowns)
        error = values - targets
        if np.max(np.abs(error)) < 1.0:
            break
        jacobian = np.empty((2, 2))
        for column, delta in enumerate((1e3, 1e3)):
            moved = unknowns.copy()
            moved[column] += delta
            jacobian[:, column] = (frequencies(moved)[1] - values) / delta
        unknowns = unknowns - np.linalg.solve(jacobian, error)
    else:
        raise LoopError("the plant's DCO did not meet the fit points: %s Hz off" % error)
    if unknowns[1] <= 0:
        raise LoopError("the plant's fine curve does not rise")
    params.update({name: value for name, value in trial.items() if name.startswith("dco_")})
    params.update({"dco_prop_hz": fits["kprop"], "dco_push_hz_per_v": fits["push_fixed_code"],
                   "dco_vdco_v": fits["vdco0"], "ldo_vdco_v": fits["vdco0"]})
    return params


def model_parameters(env, fits, folder, results):
    """The plant's params file from this bench's fits and the model's DAC and BBPD runs."""
    sys.path.insert(0, str(ROOT))
    from model import fit, plant
    report = lambda text: log("model fit: %s" % text)
    dac, _ = fit.fit_dac(env, folder, report)
    bbpd, _ = fit.fit_bbpd(env, results["bbpd"], report)
    params = dict(dac, **bbpd)
    params.update(plant_dco(fits, dac))
    params["dco_temp_c"] = env["SIGNOFF_TEMP"]
    path = folder / "model_params.txt"
    plant.write_params(path, params, [
        "plant parameters at corner %s, netlist %s" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]),
        "DCO from the loop bench's whole-top and core-alone fit runs, DAC and BBPD from model/fit.py's runs",
        "drift, noise, start-up and regulator dynamics are the plant's built-in values"])
    log("model parameters: DCO bands, fine line, prop, pushing and VDCO from this bench's fit runs,"
        " DAC transfer and bit paths and BBPD threshold from the model's dac and bbpd runs, drift, noise,"
        " DCO and regulator start and BBPD and divider delays set to the plant's built-in values")
    log("model parameters: %.4f MHz at coarse %d, medium %d and DAC codes %d and %d, fine line %.3f MHz"
        " across the reference band" % (
            plant_frequency(params, fits["coarse"], fits["medium"], plant_share(dac, FIT_CODES[0])) / 1e6,
            fits["coarse"], fits["medium"], FIT_CODES[0], FIT_CODES[1],
            (params["dco_fine_hz_8"] - params["dco_fine_hz_0"]) / 1e6))
    return path, params


def model_block_tasks(env, folder):
    """The model's DAC and BBPD runs, as name -> callable."""
    sys.path.insert(0, str(ROOT))
    from model import fit
    tasks = dict(fit.dac_tasks(env, folder))
    tasks.update(fit.bbpd_tasks(env, folder))
    return tasks


def forced_index(late_errors, early_errors):
    """First edge at which the late and the early run's phase errors part."""
    late = np.asarray(late_errors, dtype=float)
    early = np.asarray(early_errors, dtype=float)
    if late.size != early.size or late.size == 0 or not np.all(np.isfinite(late - early)):
        raise measure.MeasureError("phase errors of %d and %d edges" % (late.size, early.size))
    parted = np.nonzero(np.abs(late - early) > FORCED_EDGE / 2)[0]
    if parted.size == 0:
        raise measure.MeasureError("the late and early runs never part")
    if late[parted[0]] < early[parted[0]]:
        raise measure.MeasureError("the forced late edge came early")
    return int(parted[0])


def build_harness(folder):
    sys.path.insert(0, str(ROOT))
    from model import plant
    return plant.build(folder / "build")


def model_responses(executable, params_file, state, settled_error, cycles, folder):
    """The model's DCO frequency over the CYCLES reference cycles that start at the forced
    edge, after a forced late and a forced early edge."""
    sys.path.insert(0, str(ROOT))
    from model import cases
    model_state = {"coarse": state["coarse"], "medium": state["medium"],
                   "integral": integral_word(state["code"]), "dac_gain": dac_gain_word(state["gain"]),
                   "gear": GEAR_ACQUISITION, "ptrim": PTRIM, "phase_s": settled_error}
    # Each traced frequency is the mean over the cycle that ends at its edge, so the cycle
    # that starts at the forced edge is the one after it.
    length = cycles + MODEL_LEAD
    results = {}
    for name, step in (("late", FORCED_EDGE), ("early", -FORCED_EDGE)):
        results[name] = cases.phase_step_response(params_file, model_state, step, length, folder / name,
                                                  executable=executable)
    forced = forced_index(results["late"]["phase_error_s"], results["early"]["phase_error_s"])
    responses = {}
    for name, result in results.items():
        frequency = np.asarray(result["frequency_hz"], dtype=float)[forced + 1:forced + 1 + cycles]
        if frequency.size != cycles:
            raise measure.MeasureError("model %s holds %d cycles after its forced edge %d, expected %d"
                                       % (name, frequency.size, forced, cycles))
        responses[name] = frequency
        log("model %s: phase error by edge from the load, ps: %s"
            % (name, " ".join("%.1f" % (error * 1e12) for error in result["phase_error_s"])))
        log("model %s: DCO frequency by cycle from the forced edge (edge %d), MHz from 4 GHz: %s"
            % (name, forced, " ".join("%+.3f" % ((f - F_TARGET) / 1e6) for f in frequency)))
    return responses


def response_error_pct(model, transistor):
    """RMS of the model's late-minus-early frequency response against the transistors',
    as a share of the transistors' RMS response."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size != transistor.size or model.size == 0:
        raise measure.MeasureError("responses of %d and %d cycles" % (model.size, transistor.size))
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a response holds a value that is not finite")
    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise measure.MeasureError("the transistors did not respond to the step")
    return 100 * float(np.sqrt(np.mean((model - transistor) ** 2)) / scale)


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------
def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["SIGNOFF_VDD"]
    netlist = env["SIGNOFF_NETLIST"]
    stages = os.environ.get("LOOP_STAGES", "all")
    log("corner %s, netlist %s (schematic), header %s, %d steps a DCO cycle (%.3g s fixed step)"
        % (env["SIGNOFF_CORNER"], netlist, env["SIGNOFF_HEADER"], STEPS_PER_CYCLE, STEP))

    if stages == "transistor":
        # an integration check from a state that an earlier run of this bench settled
        log("stage 1: logic library")
        library = build_logic(folder / "cosim")
        saved = json.loads(Path(os.environ["LOOP_STATE"]).read_text())
        fits, state, settled = saved["fits"], saved["state"], saved["settled"]
        params_file = Path(saved["model_params"])
        executable = (Path(saved["model_executable"]) if "model_executable" in saved
                      else build_harness(folder / "model_step"))
        log("state read from %s, settled at %s" % (os.environ["LOOP_STATE"], saved["corner"]))
        steps = saved.get("steps_per_cycle", 50)
        if steps != STEPS_PER_CYCLE:
            # Trap's frequency error falls with the step, so a state settled at another step is
            # not a lock point here. The low fit run again at this step moves the DAC code by
            # the frequency change.
            refit = fit_run(env, folder / "fits", "fit_low", fits["coarse"], fits["medium"],
                            FIT_CODES[0], VTRIM, 0)
            shift = refit["frequency"] - fits["f0"]
            state = dict(state, code=state["code"] - shift / fits["gain"])
            fits = dict(fits, f0=refit["frequency"], latency=refit["latency"])
            log("low fit run at %d steps a cycle: DCO %+.3f MHz from the run at %d steps, divider latency"
                " %.1f ps, so the DAC code moves to %.3f" % (STEPS_PER_CYCLE, shift / 1e6, steps,
                                                             refit["latency"] * 1e12, state["code"]))
    else:
        log("stage 1: logic library, fits of the DCO and dividers, and the model's DAC and BBPD runs")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            logic = pool.submit(build_logic, folder / "cosim")
            bands = queue_band_runs(env, folder / "fits", pool)
            blocks = {name: pool.submit(task) for name, task
                      in model_block_tasks(env, folder / "model_fit").items()}
            fits = fit_blocks(env, folder / "fits", pool, bands)
            library = logic.result()
            blocks = {name: future.result() for name, future in blocks.items()}
        params_file, params = model_parameters(env, fits, folder / "model_fit", blocks)

        log("stage 2: settling run, with the model's harness built alongside")
        with ThreadPoolExecutor(max_workers=1) as pool:
            harness = pool.submit(build_harness, folder / "model_step") if stages == "all" else None
            state, settled = settling_run(env, library, fits, params["bbpd_threshold_s"], folder)
            executable = harness.result() if harness else None
        state = dict(state, code=settled["code"])
        log("figures of the settling run: behavioural DCO and dividers fitted at %s, transistor BBPD,"
            " DAC, LDO and bias from %s, logic in d_cosim" % (env["SIGNOFF_CORNER"], netlist))
        print("locked = %d" % int(settled["locked"]))
        print("logic_lock = %d" % int(settled["logic_lock"]))
        print("lock_edge = %d" % settled["lock_edge"])
        print("settled_phase_error_ps = %.2f" % (settled["phase_error"] * 1e12))
        print("settled_code = %.3f" % settled["code"])
        if stages != "all":
            return
        (folder / "settled_state.json").write_text(json.dumps({
            "corner": env["SIGNOFF_CORNER"], "steps_per_cycle": STEPS_PER_CYCLE, "fits": fits, "state": state,
            "model_params": str(params_file),
            "model_executable": str(executable),
            "settled": {key: value for key, value in settled.items() if key != "windows"}}, indent=1))

    log("stage 3: transistor runs, every block as transistors from %s" % netlist)
    runs, timing = transistor_runs(env, library, state, fits, settled["phase_error"], folder)
    figures, responses = transistor_figures(runs, timing, vdd)

    log("stage 4: the model's response to the same steps")
    after = RUN_CYCLES - FORCED_AT - 1
    model = model_responses(executable, params_file, state, settled["phase_error"], after,
                            folder / "model_step")
    forced = forced_index(responses["late"]["errors"], responses["early"]["errors"])
    if forced != timing["forced_at"]:
        raise measure.MeasureError("the transistor runs part at edge %d, not at the forced edge %d"
                                   % (forced, timing["forced_at"]))
    transistor = responses["late"]["frequency"][forced:forced + after] \
        - responses["early"]["frequency"][forced:forced + after]
    model_error = response_error_pct(model["late"] - model["early"], transistor)
    log("late minus early DCO frequency by cycle from the step, kHz: transistors %s, model %s"
        % (" ".join("%+.1f" % (value / 1e3) for value in transistor),
           " ".join("%+.1f" % (value / 1e3) for value in model["late"] - model["early"])))

    log("figures of the transistor run at corner %s, netlist %s (schematic)" % (env["SIGNOFF_CORNER"], netlist))
    print("divide_ratio = %d" % figures["divide_ratio"])
    print("correction_sign_ok = %d" % figures["correction_sign_ok"])
    print("power_mw = %.3f" % figures["power_mw"])
    print("clk_out_duty_pct = %.2f" % figures["clk_out_duty_pct"])
    print("clk_out_swing_v = %.3f" % figures["clk_out_swing_v"])
    print("late_shift_khz = %.1f" % figures["late_shift_khz"])
    print("early_shift_khz = %.1f" % figures["early_shift_khz"])
    log("model against the transistor run: the real-number model fitted at %s" % env["SIGNOFF_CORNER"])
    print("model_error_pct = %.1f" % model_error)
    log("done")


if __name__ == "__main__":
    try:
        if os.environ.get("LOOP_MODE") == "full":
            import loop_full
            loop_full.main()
        else:
            main()
    except (RuntimeError, ValueError) as error:
        print("loop: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
