# ============================================================================
# loop.py : closed loop on transistors with the logic in d_cosim
# ============================================================================
import os
import subprocess
import sys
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
T_FIRST = 4e-9            # first reference rising edge
STEPS_PER_CYCLE = int(os.environ.get("LOOP_STEPS_PER_CYCLE", "50"))
STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
EDGE = 30e-12             # reference source edge, ahead of the kit inverter
BRIDGE_EDGE = 20e-12
LATCH_OPEN = 0.1e-9       # preset latches open, after the logic's first outputs

# Bridged logic outputs, in d_cosim's output order, observation bits last
LINES = ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "prop", "pt1", "pt0",
         "c3", "c2", "c1", "c0", "m3", "m2", "m1", "m0", "en", "fast", "boost", "gate", "drst",
         "i7", "i6", "i5", "i4", "i3", "i2", "i1", "i0"]

RESET_CYCLES = 1          # logic reset, reference cycles
DIVIDER_RELEASE = 2       # div_rst released at this reference edge
ALIGN_CYCLE = 4           # reference realigned after this edge
SETTLE_CYCLES = 32        # acquisition, from the realigned edge to the sign test
LOCK_WINDOW = 16          # cycles judged for lock, just before the sign test
SIGN_CYCLES = 8           # cycles run after the forced edge
TRIALS = 4                # trial runs at most, to correct the band and the DAC code
CODE_CLOSE = 3            # DAC codes of frequency error that a trial may leave
FINE_REACH = 48           # DAC codes that a trial's frequency error may need
START_ERROR = 20e-12      # fb late at the first realigned edge
FORCED_EDGE = 20e-12      # forced late or early feedback edge
LOCK_BOUND = 20e-12       # band that the phase error stays in, in lock
LOCK_OFFSET = 50e-12      # static phase offset that still counts as lock
LOCK_SPREAD = 4           # integral code spread in lock, LSB
MIN_SIGN_SHIFT = 100e3    # DCO frequency change that counts as a correction, Hz
SIGN_BASE = 8             # cycles before the forced edge that set the baseline

# The DAC's LSB moves the DCO by about 117 kHz at tt, twice the plan's 60 kHz, so 8 LSB
# gives the plan's 1 MHz acquisition step, with kp/ki kept at 32.
KP_ACQ = 8                # acquisition proportional term, DAC LSB
KI_ACQ = 1024             # acquisition integral step, 2^-12 LSB
KI_TRACK = 4              # tracking integral step, 2^-12 LSB
PTRIM = 1

ROOT = spicerun.ROOT
TOP = ROOT / "analog" / "top.spice"


def log(message):
    print("loop: %s" % message, flush=True)


# ----------------------------------------------------------------------------
# Logic library
# ----------------------------------------------------------------------------
def build_logic(folder, coarse, medium, integral):
    """Verilator build of the logic with these presets; path of the library."""
    args = ["bash", str(ROOT / "rtl" / "build_cosim.sh"), str(folder),
            "-GCOARSE_PRESET=%d" % coarse, "-GMEDIUM_PRESET=%d" % medium,
            "-GINTEGRAL_PRESET=%d" % integral, "-GKP_ACQ=%d" % KP_ACQ,
            "-GKI_ACQ=%d" % KI_ACQ, "-GKI_TRACK=%d" % KI_TRACK]
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.SpiceError("logic build failed: %s" % result.stderr.strip()[-400:])
    library = Path(result.stdout.strip().splitlines()[-1])
    if not library.is_file():
        raise spicerun.SpiceError("logic build gave no library")
    return library


# ----------------------------------------------------------------------------
# Preset band from short DCO runs
# ----------------------------------------------------------------------------
def find_preset(env, folder):
    """Coarse, medium and DAC code nearest F_TARGET, and the DCO gain in Hz per LSB.

    1/f^2 is linear in the switched capacitance, so three corner runs place the bands and two
    runs inside the chosen band give the DAC code.
    """
    vdco = env["SIGNOFF_VDCO"]

    def frequency(coarse, medium, code):
        setting = dco.Setting(coarse=coarse, medium=medium, vfine=vdco * code / 256.0)
        name = "preset_c%d_m%d_d%d" % (coarse, medium, code)
        return dco.simulate(setting, env, folder, name)["freq_ghz"] * 1e9

    with ThreadPoolExecutor(max_workers=3) as pool:
        base, coarse_full, medium_full = pool.map(
            lambda codes: frequency(*codes), [(0, 0, 128), (15, 0, 128), (0, 15, 128)])
    inverse = lambda f: 1.0 / f ** 2
    per_coarse = (inverse(coarse_full) - inverse(base)) / 15
    per_medium = (inverse(medium_full) - inverse(base)) / 15
    if per_coarse <= 0 or per_medium <= 0:
        raise spicerun.SpiceError("banks do not lower the frequency")
    need = inverse(F_TARGET) - inverse(base)
    coarse = int(np.clip(np.floor(need / per_coarse), 0, 15))
    medium = int(np.clip(np.round((need - coarse * per_coarse) / per_medium), 0, 15))
    log("bands from runs at %.4f, %.4f and %.4f GHz: coarse %d, medium %d"
        % (base / 1e9, coarse_full / 1e9, medium_full / 1e9, coarse, medium))

    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda code: frequency(coarse, medium, code), [64, 192])
    gain = (high - low) / 128
    if gain <= 0:
        raise spicerun.SpiceError("fine tuning does not raise the frequency")
    code = int(np.clip(np.round(64 + (F_TARGET - low) / gain), 8, 247))
    log("fine runs %.4f and %.4f GHz at codes 64 and 192: code %d, %.1f kHz per LSB"
        % (low / 1e9, high / 1e9, code, gain / 1e3))
    medium_step = F_TARGET ** 3 / 2 * per_medium
    return coarse, medium, code, gain, medium_step, per_coarse / per_medium


def move_band(coarse, medium, coarse_in_medium):
    """Carry a medium code outside 0 to 15 into the coarse bank."""
    while medium < 0 and coarse > 0:
        coarse -= 1
        medium += int(np.round(coarse_in_medium))
    while medium > 15 and coarse < 15:
        coarse += 1
        medium -= int(np.round(coarse_in_medium))
    return coarse, int(np.clip(medium, 0, 15))


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------
def reference_pwl(vdd, shifts):
    """Inverted reference for the kit inverter; SHIFTS maps an edge index to its offset."""
    points = [(0.0, vdd)]
    offset = 0.0
    cycles = max(shifts) + SETTLE_CYCLES + SIGN_CYCLES + 4 if shifts else 64
    for edge in range(cycles):
        offset = shifts.get(edge, offset)
        rise = T_FIRST + edge * T_REF + offset
        fall = rise + T_REF / 2
        points += [(rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0),
                   (fall - EDGE / 2, 0.0), (fall + EDGE / 2, vdd)]
    return " ".join("%.6g %.6g" % point for point in points)


def loop_deck(env, library, plan):
    """Whole transistor deck; PLAN holds the reference shifts, the hold release and the stop."""
    vdd = env["SIGNOFF_VDD"]
    pwl = reference_pwl(vdd, plan["shifts"])
    release = T_FIRST + RESET_CYCLES * T_REF - T_REF / 4
    divider = T_FIRST + DIVIDER_RELEASE * T_REF - T_REF / 4
    hold_off = plan["hold_off"]
    levels = preset_levels(plan["coarse"], plan["medium"], plan["code"])
    latches = ["Alat_%s %s_d open_d NULL NULL %s_q NULL preset%d" % (name, name, name, levels[name])
               for name in LINES]
    return "\n".join([
        "loop bench : transistor loop at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        ".include %s" % spicerun.STDCELL_SPICE,
        ".include %s" % TOP,
        ".options method=trap trtol=40",
        "",
        "* Supplies, the IP's own and the bench's",
        "Vdd  VDD  0 %g" % vdd,
        "Vbench vbench 0 %g" % vdd,
        "",
        "* Reference through a kit inverter",
        "Vref refsrc 0 PWL(%s)" % pwl,
        "Xrinv ref refsrc vbench 0 sg13g2_inv_1",
        "",
        "* Logic controls from the bench",
        "Vrst  rst_n 0 PWL(0 0 %g 0 %g %g)" % (release, release + EDGE, vdd),
        "Vhold hold  0 PWL(0 %g %.9g %g %.9g 0)" % (vdd, hold_off, vdd, hold_off + EDGE),
        "Vdrst drst_set 0 PWL(0 %g %.9g %g %.9g 0)" % (vdd, divider, vdd, divider + EDGE),
        "Ain   [ref rst_n early hold drst_set] [ref_d rst_d early_d hold_d drst_set_d] to_logic",
        ".model to_logic adc_bridge (in_low=%g in_high=%g rise_delay=1p fall_delay=1p)"
        % (vdd / 2, vdd / 2),
        "Alo   lo tie_low",
        "Ahi   hi tie_high",
        ".model tie_low  d_pulldown (load=1f)",
        ".model tie_high d_pullup   (load=1f)",
        "",
        "* d_in: ref_clk rst_n early gear[2:0] ptrim_set[1:0] hold en fast boost gate div_rst",
        "Alogic [ref_d rst_d early_d lo lo lo %s %s hold_d hi lo lo hi drst_set_d]"
        % ("hi" if PTRIM & 2 else "lo", "hi" if PTRIM & 1 else "lo"),
        "+      [%s] logic" % " ".join(name + "_d" for name in LINES),
        '.model logic d_cosim (simulation="%s" delay=20p)' % library,
        "",
        "* Preset levels through the operating point",
        "* d_cosim drives its outputs only after its first event, so each line passes a latch",
        "* that holds the preset level until it opens at %g s." % LATCH_OPEN,
        "Vopen open 0 PWL(0 0 %g 0 %.9g %g)" % (LATCH_OPEN, LATCH_OPEN + EDGE, vdd),
        "Aopen [open] [open_d] to_logic",
        *latches,
        ".model preset0 d_dlatch (data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p ic=0)",
        ".model preset1 d_dlatch (data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p ic=1)",
        "",
        "* Bridges with 20 ps edges into the IP's buffers",
        "Aout  [%s]" % " ".join(name + "_q" for name in LINES[:-8]),
        "+     [%s] from_logic" % " ".join(LINES[:-8]),
        "Aobs  [%s] [%s] from_logic" % (" ".join(name + "_q" for name in LINES[-8:]), " ".join(LINES[-8:])),
        ".model from_logic dac_bridge (out_low=0 out_high=%g t_rise=%g t_fall=%g)"
        % (vdd, BRIDGE_EDGE, BRIDGE_EDGE),
        "Bicode icode 0 V = (128 * V(i7) + 64 * V(i6) + 32 * V(i5) + 16 * V(i4)",
        "+                  + 8 * V(i3) + 4 * V(i2) + 2 * V(i1) + V(i0)) / %g" % vdd,
        "",
        "* The IP, its 150 fF clock spine and the logic's q inputs",
        "X1 VDD 0 ref clk_out fb early vgood q3 q2 q1 q0",
        "+  en fast boost c3 c2 c1 c0 m3 m2 m1 m0 prop pt1 pt0",
        "+  d7 d6 d5 d4 d3 d2 d1 d0 gate drst bracedclock",
        "Cspine clk_out 0 150f",
        "Cq3 q3 0 2f",
        "Cq2 q2 0 2f",
        "Cq1 q1 0 2f",
        "Cq0 q0 0 2f",
        "",
        "* Start-up kick across the tank",
        "Ikick x1.tp x1.tn PULSE(0 1m 50p 10p 10p 100p 1)",
        "",
        ".tran %g %g 0 %g" % (STEP, plan["stop"], STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(x1.tp) v(x1.tn) i(Vdd) v(icode)",
        "run",
        "wrdata waves.txt v(ref) v(fb) v(x1.tp) v(x1.tn) i(Vdd) v(icode)",
        ".endc",
        ".end",
        "",
    ])


def preset_levels(coarse, medium, code):
    """Level of each bridged line while the logic sits in reset with its presets."""
    levels = {"prop": 0, "pt1": PTRIM >> 1 & 1, "pt0": PTRIM & 1,
              "en": 1, "fast": 0, "boost": 0, "gate": 1, "drst": 1}
    for bit in range(8):
        levels["d%d" % bit] = code >> bit & 1
        levels["i%d" % bit] = code >> bit & 1
    for bit in range(4):
        levels["c%d" % bit] = coarse >> bit & 1
        levels["m%d" % bit] = medium >> bit & 1
    return levels


WAVES = ["ref", "fb", "tp", "tn", "idd", "icode"]


def simulate_loop(env, library, plan, folder, name):
    spicerun.run(loop_deck(env, library, plan), folder / name, name)
    return measure.read_wrdata(folder / name / "waves.txt", WAVES)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def tank_edges(waves):
    return measure.crossings(waves["time"], waves["tp"] - waves["tn"], 0.0, "rise")


def code_at(waves, times):
    return np.round(np.interp(times, waves["time"], waves["icode"]))


def frequency_between(tank, start, stop):
    """Mean frequency of the tank edges TANK that fall in [start, stop)."""
    return measure.frequency(tank[(tank >= start) & (tank < stop)])


def loop_figures(runs, vdd, sign_edge, shift, edge):
    """Lock, count, sign and power from the late and early runs."""
    # lock over the window before the sign test, from the late run
    waves = runs["late"]
    ref = edges(waves, "ref", vdd)
    fb = edges(waves, "fb", vdd)
    sign_time = T_FIRST + sign_edge * T_REF + shift
    window = ref[(ref < sign_time - T_REF / 2)][-LOCK_WINDOW:]
    if window.size < LOCK_WINDOW:
        raise spicerun.SpiceError("only %d reference edges before the sign test" % window.size)
    errors = measure.phase_errors(window, fb, T_REF)
    codes = code_at(waves, window + T_REF / 2)
    offset = float(np.mean(errors))
    locked = (measure.is_locked(errors - offset, codes, LOCK_BOUND / 2, LOCK_SPREAD)
              and abs(offset) <= LOCK_OFFSET)
    all_errors = measure.phase_errors(ref[ref > T_FIRST + edge * T_REF], fb, T_REF)
    log("phase error by cycle from the realigned edge, ps: %s"
        % " ".join("%.1f" % (error * 1e12) for error in all_errors))
    log("integral code over the lock window: %s" % " ".join("%d" % value for value in codes))

    # DCO cycles in each feedback period of the lock window
    tank = {name: tank_edges(run_waves) for name, run_waves in runs.items()}
    fb_window = fb[(fb >= window[0] - T_REF / 2) & (fb < sign_time - T_REF / 2)]
    counts = [measure.count_between(tank["late"], start, stop)
              for start, stop in zip(fb_window[:-1], fb_window[1:])]
    if not counts:
        raise spicerun.SpiceError("no feedback period in the lock window")
    ratio = min(counts) if min(counts) != 32 else max(counts)

    # Correction sign: each run's frequency after the forced edge against the shared state
    # before it, and the late run against the early one over the same cycles.
    before = frequency_between(tank["late"], sign_time - SIGN_BASE * T_REF, sign_time)
    after = {name: frequency_between(tank[name], sign_time + 2 * T_REF, sign_time + 6 * T_REF)
             for name in runs}
    shifts = {name: after[name] - before for name in runs}
    for name in runs:
        log("forced %s feedback edge: DCO frequency moved by %+.1f kHz" % (name, shifts[name] / 1e3))
    sign_ok = (shifts["late"] > 0 and shifts["early"] < 0
               and after["late"] - after["early"] > 2 * MIN_SIGN_SHIFT)

    # power from the 1.2 V supply over the lock window
    power = measure.mean_power(waves["time"], np.full_like(waves["time"], vdd), -waves["idd"],
                               window[0], window[-1])

    return {
        "locked": "%d" % int(locked),
        "divide_ratio": "%d" % ratio,
        "correction_sign_ok": "%d" % int(sign_ok),
        "power_mw": "%.3f" % (power * 1e3),
        "phase_band_ps": "%.2f" % ((errors.max() - errors.min()) * 1e12),
        "phase_offset_ps": "%.2f" % (offset * 1e12),
        "code_spread_lsb": "%d" % int(codes.max() - codes.min()),
        "late_shift_khz": "%.1f" % (shifts["late"] / 1e3),
        "early_shift_khz": "%.1f" % (shifts["early"] / 1e3),
    }


def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["SIGNOFF_VDD"]
    log("corner %s, netlist %s, header %s, %d steps a DCO cycle (fixed maximum step %.3g s)"
        % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"],
           STEPS_PER_CYCLE, STEP))

    # preset band
    coarse, medium, code, gain, medium_step, coarse_in_medium = find_preset(env, folder / "preset")

    # Trial runs with the filter held, on the whole deck. The tank's loads and the regulated
    # supply move the DCO from its bench, so the band and then the DAC code are corrected until
    # a trial runs within CODE_CLOSE codes of the target. The main runs repeat that last trial
    # exactly up to the realignment, because the divider's first edge after its reset moves by
    # whole ck periods with the DCO's phase and cannot be scaled from another code.
    align = T_FIRST + ALIGN_CYCLE * T_REF + T_REF * 5 / 8
    for attempt in range(1, TRIALS + 1):
        library = build_logic(folder / ("cosim_trial%d" % attempt), coarse, medium, code << 12)
        plan = {"shifts": {}, "hold_off": 1e-6, "stop": align + T_REF,
                "coarse": coarse, "medium": medium, "code": code}
        trial = simulate_loop(env, library, plan, folder, "trial%d" % attempt)
        f_trial = frequency_between(tank_edges(trial), plan["stop"] - 1.5 * T_REF, plan["stop"])
        correction = int(np.round((F_TARGET - f_trial) / gain))
        log("trial %d at coarse %d, medium %d, code %d: DCO %.6f GHz, %+d codes off"
            % (attempt, coarse, medium, code, f_trial / 1e9, correction))
        if abs(correction) <= CODE_CLOSE or attempt == TRIALS:
            break
        moved = int(np.round((F_TARGET - f_trial) / medium_step))
        if abs(correction) > FINE_REACH and moved != 0:
            coarse, medium = move_band(coarse, medium - moved, coarse_in_medium)
        else:
            code = int(np.clip(code + correction, 8, 247))
    bands = {"coarse": coarse, "medium": medium}

    fb = edges(trial, "fb", vdd)
    fb = fb[fb > T_FIRST + DIVIDER_RELEASE * T_REF]
    if fb.size < 2:
        raise spicerun.SpiceError("trial run: the divider gave %d feedback edges" % fb.size)
    log("feedback edges at %s ns" % ", ".join("%.4f" % (edge * 1e9) for edge in fb))
    ref = edges(trial, "ref", vdd)
    nominal = T_FIRST + ALIGN_CYCLE * T_REF
    ref_delay = ref[np.argmin(np.abs(ref - nominal))] - nominal
    if abs(ref_delay) > T_REF / 8:
        raise spicerun.SpiceError("trial run: no reference edge near %.3g s" % nominal)

    # reference realigned so that fb starts START_ERROR late
    period = 32 / f_trial
    first = fb[-1]
    edge = ALIGN_CYCLE + 1
    nominal = T_FIRST + edge * T_REF + ref_delay
    # The feedback is periodic, so any edge serves. The realigned reference edge must come at
    # least 1 ns after the previous falling edge, and PERIOD differs from T_REF by ppm only.
    shift = (first - START_ERROR - nominal + 3 * T_REF / 8) % period - 3 * T_REF / 8
    log("preset code %d, reference moved by %.1f ps from edge %d, inverter delay %.1f ps"
        % (code, shift * 1e12, edge, ref_delay * 1e12))

    # two runs from one settled state, a forced late and a forced early feedback edge
    sign_edge = edge + SETTLE_CYCLES
    stop = T_FIRST + (sign_edge + SIGN_CYCLES) * T_REF + T_REF / 2
    hold_off = T_FIRST + edge * T_REF + shift - T_REF / 4
    plans = {
        "late": {"shifts": {edge: shift, sign_edge: shift - FORCED_EDGE}, "hold_off": hold_off,
                 "stop": stop, "code": code, **bands},
        "early": {"shifts": {edge: shift, sign_edge: shift + FORCED_EDGE}, "hold_off": hold_off,
                  "stop": stop, "code": code, **bands},
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(plans, pool.map(
            lambda name: simulate_loop(env, library, plans[name], folder, "loop_" + name), plans)))

    figures = loop_figures(runs, vdd, sign_edge, shift, edge)
    log("figures from the transistor deck at corner %s, netlist %s" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]))
    for name, value in figures.items():
        print("%s = %s" % (name, value))
    print("preset_code = %d" % code)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError) as error:
        print("loop: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
