# ============================================================================
# fit.py : plant parameters from block simulations at one corner
# ============================================================================
import math
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import dco  # noqa: E402
import drift  # noqa: E402
import spicerun  # noqa: E402
from model.cases import SUPPLY_RIPPLE_HZ, SUPPLY_RIPPLE_V  # noqa: E402
from model.spectrum import step_means  # noqa: E402

TOP = ROOT / "analog" / "top.spice"
FINE_POINTS = 9
PUSH_STEP = 0.02            # VDCO step of the pushing run, V
TARGET_HZ = 4.0e9           # the DCO is fitted in the band nearest this
TRIM_TARGET = 0.985         # VDCO that the ldo bench's trim aims at
TRIM_CODES = 8
# Three kicked runs fix 1/f^2 against both banks, and the band nearest the
# target is read from them.
BAND_RUNS = {"band_c8_m8": (8, 8), "band_c12_m8": (12, 8), "band_c8_m15": (8, 15)}
# Thermal starts on the fitted band, with and without the boosted gate bias
START_BOOST_STOP = 30e-9
START_PLAIN_STOP = 40e-9
# Divider delay: an ideal tank whose frequency steps, so that the delay and
# the counted crossing separate
DIV_F_LOW = 3.9e9
DIV_F_HIGH = 4.1e9
DIV_RELEASE = 2e-9
DIV_RELEASE_EDGE = 40e-12
DIV_RELEASE_PIN = DIV_RELEASE + DIV_RELEASE_EDGE / 2   # rst's source at half swing
DIV_SWITCH = 20e-9
DIV_STOP = 44e-9           # four fb edges after the retimer's 9 ns first-edge delay
DIV_STEP = 5e-12
DIV_RATIO = 32
VDDC = 1.0        # clock rail of the bbpd run
# VDD ripple on the divider: fb's edges are read over two ripple periods
RIPPLE_HZ = SUPPLY_RIPPLE_HZ
RIPPLE_PP = SUPPLY_RIPPLE_V
RIPPLE_FROM = 10e-9
RIPPLE_STOP = RIPPLE_FROM + 2 / RIPPLE_HZ + 1e-9
RIPPLE_STEP = 16e-12        # the slope within 1 % of that at 10 ps steps, in 0.6 of their time
# DAC steps: every other bit alone from code 341 (101010101), and a step on
# bits 1 to 4 as in the loop bench's ss response, which checks the bits' sum
DAC_STEPS = {"bit8": (85, 341), "bit6": (277, 341), "bit4": (325, 341), "bit2": (337, 341), "bit0": (340, 341),
             "middle": (315, 293)}
DAC_STEP_AT = 10e-9
DAC_STEP_CYCLES = 8
DAC_STEP_STOP = 75e-9
DAC_BITS = 9
TEMP_LOW = -40.0
TEMP_HIGH = 125.0
DAC_CODES = 512
REF_PERIOD = 8e-9
BBPD_CYCLES = 16
BBPD_STEPS = ("4p", "3p", "1.5p")
# Source skews; the drivers' unequal loads and their RC move the pin skews by
# a few ps, and the pins are what the fit reads. With fb's driver on the clock
# rail the threshold at the pins moves by over 20 ps across the corners, so the
# skews span 64 ps in 4.3 ps steps.
BBPD_SKEWS = np.linspace(-24e-12, 40e-12, BBPD_CYCLES)
LDO_FAST_STOP = 2.5e-6
LDO_EN_TIME = 10e-9
LDO_LOAD = 3.2e-3           # DCO core and DAC from VDCO, as on the ldo bench
LDO_LOOP_TAU = 20e-9        # the regulator's own response, far faster than vref's filter
WORKERS = 2


class FitError(spicerun.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Fits from simulated numbers (no simulator needed)
# ----------------------------------------------------------------------------
def bank_shares(f_base, f_low_code, f_high_code, code_span):
    """Capacitance share of one LSB from the frequencies at two codes CODE_SPAN apart."""
    if min(f_base, f_low_code, f_high_code) <= 0:
        raise FitError("bank frequencies must be positive")
    share = ((f_base / f_high_code) ** 2 - (f_base / f_low_code) ** 2) / code_span
    if share <= 0:
        raise FitError("a higher bank code did not lower the frequency")
    return share


def fine_offsets(f_base, frequencies):
    """Offsets from the mid-scale frequency at fine shares k/8, k = 0..8, which must rise."""
    offsets = np.asarray(frequencies, dtype=float) - f_base
    if offsets.size != FINE_POINTS or not np.all(np.isfinite(offsets)):
        raise FitError("the fine curve needs %d finite points" % FINE_POINTS)
    if np.any(np.diff(offsets) <= 0):
        raise FitError("the fine curve does not rise with vfine: %s" % offsets)
    return offsets


def dac_line(codes, shares):
    """Least-squares gain and offset of vfine/VDCO = offset + gain code/512."""
    codes = np.asarray(codes, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if codes.size < 2 or codes.size != shares.size or not np.all(np.isfinite(shares)):
        raise FitError("the DAC transfer needs matching finite points")
    gain, offset = np.polyfit(codes / DAC_CODES, shares, 1)
    if gain <= 0:
        raise FitError("the DAC output does not rise with its code")
    return float(gain), float(offset)


def pole_frequency(frequencies, magnitudes):
    """-3 dB frequency of a low-pass magnitude response, interpolated in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    decibels = 20 * np.log10(np.asarray(magnitudes, dtype=float) / magnitudes[0])
    below = np.nonzero(decibels < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("no -3 dB crossing in the DAC's response")
    index = below[0]
    x0, x1 = np.log10(frequencies[index - 1:index + 1])
    y0, y1 = decibels[index - 1:index + 1]
    return float(10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))


def decision_threshold(skews, decisions):
    """Skew (fb minus ref) at which the decision flips from early (1) to late (0).

    Skews below the threshold read early. Where a few decisions disagree near it, the
    threshold is the midpoint of the band in which they do.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if skews.size != decisions.size or skews.size < 2:
        raise FitError("threshold needs matching skews and decisions")
    early = skews[decisions == 1]
    late = skews[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise FitError("every decision was %s; the threshold lies outside %.2f to %.2f ps"
                       % ("early" if late.size == 0 else "late", skews.min() * 1e12, skews.max() * 1e12))
    if early.min() > late.max():
        raise FitError("decisions are inverted: fb late reads early")
    return float((early.max() + late.min()) / 2)


def first_order_tau(time, value, start, final):
    """Time constant of a rise from zero to FINAL after START, from its 63 % point."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    target = final * (1 - math.exp(-1))
    above = np.nonzero((time > start) & (value >= target))[0]
    if above.size == 0 or final <= 0:
        raise FitError("the rise never reaches 63 %% of %.3f V" % final)
    index = above[0]
    crossing = np.interp(target, value[index - 1:index + 1], time[index - 1:index + 1])
    return float(crossing - start)


# ----------------------------------------------------------------------------
# Regulator trim
# ----------------------------------------------------------------------------
def _regulator_lines(env, trim_code, en_source, fast, supply=None):
    """Bias block and regulator under the DCO and DAC load, as on the ldo bench.
    SUPPLY is the VDD source's value, the corner's VDD when None."""
    vdd = env["SIGNOFF_VDD"]
    trim = [(trim_code >> bit) & 1 for bit in (2, 1, 0)]
    return [
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "Vdd vdd 0 %s" % (supply or "%g" % vdd),
        "Vdrv vdrv 0 %g" % vdd,
        "Ven en_in 0 %s" % en_source,
        "Vfast fast_in 0 %g" % (vdd if fast else 0.0),
        "Vboost boost_in 0 %g" % (vdd if fast else 0.0),
        *["Vtrim%d trim%d_in 0 %g" % (bit, bit, vdd * level) for bit, level in zip((2, 1, 0), trim)],
        "Xbuf_en en en_in vdrv 0 sg13g2_buf_1",
        "Xbuf_fast fast fast_in vdrv 0 sg13g2_buf_1",
        "Xbuf_boost boost boost_in vdrv 0 sg13g2_buf_1",
        *["Xbuf_trim%d vtrim%d trim%d_in vdrv 0 sg13g2_buf_1" % (bit, bit, bit) for bit in (2, 1, 0)],
        "Xbias vdd vdco 0 en fast boost vtrim2 vtrim1 vtrim0 vref vb ibias bias",
        "Xldo vdd vdco 0 vref en vgood ldo",
        "* DCO core and DAC as a current sink beside their capacitance, as on the ldo bench",
        "Bload vdco 0 I = %g * tanh(v(vdco) / 0.1)" % LDO_LOAD,
        "Cload vdco 0 20p",
        "Xibias_load ibias ibias 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u",
        "Cvb_load vb 0 50f",
    ]


def _trim_deck(env):
    vdd = env["SIGNOFF_VDD"]
    lines = ["model fit : regulator trim at %s" % env["SIGNOFF_CORNER"],
             *_regulator_lines(env, 0, "%g" % vdd, False), ".control"]
    for code in range(TRIM_CODES):
        for bit in range(3):
            lines.append("alter Vtrim%d dc = %g" % (bit, vdd * ((code >> bit) & 1)))
        lines += ["op", 'echo "vdco_code%d = $&v(vdco)"' % code, "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def trim_choice(values, target=TRIM_TARGET):
    """Code whose VDCO comes nearest TARGET, its VDCO and the mean step as a share of it."""
    values = np.asarray(values, dtype=float)
    if values.size != TRIM_CODES or not np.all(np.isfinite(values)):
        raise FitError("the trim needs %d finite VDCO values" % TRIM_CODES)
    if np.any(np.diff(values) <= 0):
        raise FitError("VDCO does not rise with the trim code: %s" % values)
    code = int(np.argmin(np.abs(values - target)))
    return code, float(values[code]), float((values[-1] - values[0]) / (TRIM_CODES - 1) / values[code])


def trim_tasks(env, folder):
    def run():
        log = spicerun.run(_trim_deck(env), Path(folder) / "trim", "trim")
        return [spicerun.measured(log, "vdco_code%d" % code) for code in range(TRIM_CODES)]
    return {"trim": run}


# ----------------------------------------------------------------------------
# DCO, in the band nearest the target at the trimmed VDCO
# ----------------------------------------------------------------------------
def fine_table(vdco, low_mhz, high_mhz, volts, mhz):
    """Offsets in Hz at vfine = k/8 vdco, k = 0..8, from the mid-scale point of a
    ramped curve (volts, MHz) and its two held ends."""
    volts = np.concatenate(([0.0], np.asarray(volts, dtype=float), [vdco]))
    mhz = np.concatenate(([low_mhz], np.asarray(mhz, dtype=float), [high_mhz]))
    if volts.size < 5 or not np.all(np.isfinite(mhz)) or np.any(np.diff(volts) <= 0):
        raise FitError("the fine curve needs rising voltages and finite frequencies")
    points = np.interp(vdco * np.arange(FINE_POINTS) / (FINE_POINTS - 1), volts, mhz) * 1e6
    return points - points[FINE_POINTS // 2]


def band_fit(points, target=TARGET_HZ):
    """Band nearest TARGET and the capacitance shares of one coarse and one medium LSB there.

    POINTS holds three (coarse, medium, Hz) runs; 1/f^2 is linear in both banks' codes.
    """
    coarse, medium = dco.nearest_band(points, target)
    matrix = np.array([[1.0, c, m] for c, m, _ in points])
    base, per_coarse, per_medium = np.linalg.solve(matrix, [1.0 / f ** 2 for _, _, f in points])
    reference = base + per_coarse * coarse + per_medium * medium
    return coarse, medium, per_coarse / reference, per_medium / reference


def dco_env(env, vdco):
    return dict(env, SIGNOFF_VDCO=vdco)


def _dco_run(env, folder, name, setting, window):
    result = dco.simulate(setting, env, folder, name, window)
    return result["freq_ghz"] * 1e9, result["amplitude_v"]


def band_tasks(env, folder, trimmed):
    return {"dco " + name: (lambda codes=codes, name=name: _dco_run(
        dco_env(env, trimmed), folder, name, dco.Setting(*codes), dco.EDGE)) for name, codes in BAND_RUNS.items()}


def lock_point_tasks(env, folder, trimmed, band):
    """Runs at the fitted band and trimmed VDCO, as name -> callable."""
    at = dco_env(env, trimmed)
    pushed = dco_env(env, trimmed + PUSH_STEP)
    coarse, medium = band
    return {
        "dco base": lambda: _dco_run(at, folder, "base", dco.Setting(coarse, medium), dco.SETTLED),
        "dco prop": lambda: _dco_run(at, folder, "prop", dco.Setting(coarse, medium, prop=1, ptrim=1),
                                     dco.SETTLED),
        "dco push": lambda: _dco_run(pushed, folder, "push", dco.Setting(coarse, medium), dco.SETTLED),
        "dco fine": lambda: dco.fine_curve(coarse, medium, at, folder, sweep=dco.FAST_RAMP),
        "start boost": lambda: _start(at, folder, "start_boost", band, True, START_BOOST_STOP),
        "start plain": lambda: _start(at, folder, "start_plain", band, False, START_PLAIN_STOP),
    }


def _start(env, folder, name, band, boost, stop):
    """Time to 90 % of the swing from thermal noise, or None when the run ends first."""
    waves, _, _ = dco.run_core(dco.Setting(*band), env, folder, name, boost=boost, stop=stop)
    try:
        when, _ = dco.start_time(waves["time"], waves["v(tp)"] - waves["v(tn)"])
    except spicerun.SpiceError:
        return None
    return when if when <= stop - dco.START_HOLD else None


def start_fit(boost_s, plain_s, plain_stop):
    """dco_start_s and dco_noboost_rate from the two start runs.

    Without boost the start counts at the rate boost_s / plain_s. A core that has
    not started by the end of its run without boost gets the rate 0, so the plant's
    core then starts only on boost.
    """
    if boost_s is None or boost_s <= 0:
        raise FitError("the core did not start on the boosted gate bias")
    if plain_s is None:
        return boost_s, 0.0
    if plain_s < boost_s * 0.5 or plain_s > plain_stop:
        raise FitError("start without boost at %.3g s against %.3g s with it" % (plain_s, boost_s))
    return boost_s, min(1.0, boost_s / plain_s)


def fit_dco(env, results, report, trimmed, band_shares):
    coarse, medium, coarse_rel, medium_rel = band_shares
    frequency = {name: results["dco " + name][0] for name in ("base", "prop", "push")}
    for name in BAND_RUNS:
        report("dco run %s at VDCO %.4f V, 6 to 12 ns after a kick: %.4f MHz"
               % (name, trimmed, results["dco " + name][0] / 1e6))
    for name in sorted(frequency):
        report("dco run %s at coarse %d, medium %d, VDCO %.4f V%s: %.4f MHz" % (
            name, coarse, medium, trimmed + (PUSH_STEP if name == "push" else 0.0),
            ", prop 1" if name == "prop" else "", frequency[name] / 1e6))
    base = frequency["base"]
    low_mhz, high_mhz, (volts, mhz), _ = results["dco fine"]
    report("dco fine ramp at coarse %d, medium %d: %.4f MHz at vfine 0, %.4f MHz at VDCO, %d points between"
           % (coarse, medium, low_mhz, high_mhz, len(volts)))
    fine = fine_offsets(base, base + fine_table(trimmed, low_mhz, high_mhz, volts, mhz))
    start_s, noboost_rate = start_fit(results["start boost"], results["start plain"], START_PLAIN_STOP)
    report("dco start from thermal noise: %.2f ns with boost, %s without" % (
        start_s * 1e9, "%.2f ns" % (results["start plain"] * 1e9) if results["start plain"]
        else "none within %g ns, so the plant's core starts only on boost" % (START_PLAIN_STOP * 1e9)))

    params = {
        "dco_f_hz": base,
        "dco_ref_coarse": coarse,
        "dco_ref_medium": medium,
        "dco_coarse_rel": coarse_rel,
        "dco_medium_rel": medium_rel,
        "dco_prop_hz": frequency["prop"] - base,
        "dco_push_hz_per_v": (frequency["push"] - base) / PUSH_STEP,
        "dco_vdco_v": trimmed,
        "dco_temp_c": env["SIGNOFF_TEMP"],
        "dco_start_s": start_s,
        "dco_noboost_rate": noboost_rate,
    }
    failed = [value for name, value in results.items() if name.startswith("dco drift") and isinstance(value, str)]
    if failed:
        report("drift bench's runs failed, so the drift is not fitted: %s" % "; ".join(failed))
    else:
        low, high = results["dco drift %+d" % TEMP_LOW], results["dco drift %+d" % TEMP_HIGH]
        params["dco_drift_hz_per_k"] = (high - low) / (TEMP_HIGH - TEMP_LOW)
    for point, offset in enumerate(fine):
        params["dco_fine_hz_%d" % point] = offset
    if params["dco_prop_hz"] <= 0:
        raise FitError("prop = 1 did not raise the frequency (%.1f Hz)" % params["dco_prop_hz"])

    where = "band c%d m%d, VDCO %.4f V" % (coarse, medium, trimmed)
    settled = "%g to %g ns after a kick" % (dco.SETTLED.settle * 1e9, dco.SETTLED.stop * 1e9)
    sources = {"dco_f_hz": "%s, run base %s" % (where, settled),
               "dco_ref_coarse": "band nearest %.1f GHz from runs %s" % (TARGET_HZ / 1e9, ", ".join(BAND_RUNS)),
               "dco_ref_medium": "band nearest %.1f GHz from runs %s" % (TARGET_HZ / 1e9, ", ".join(BAND_RUNS)),
               "dco_coarse_rel": "%s, from runs %s" % (where, ", ".join(BAND_RUNS)),
               "dco_medium_rel": "%s, from runs %s" % (where, ", ".join(BAND_RUNS)),
               "dco_prop_hz": "%s, runs base and prop %s; a capacitance share" % (where, settled),
               "dco_push_hz_per_v": "%s, runs base and push (VDCO +%g V) %s; a capacitance share"
                                    % (where, PUSH_STEP, settled),
               "dco_vdco_v": "trim code's VDCO, run trim",
               "dco_start_s": "%s, run start_boost from thermal noise, 90 %% of the swing" % where,
               "dco_noboost_rate": "%s, runs start_boost and start_plain (%g ns) from thermal noise"
                                   % (where, START_PLAIN_STOP * 1e9),
               "dco_drift_hz_per_k": "drift bench's bias, regulator, DAC and core at coarse %d, medium %d, "
                                     "%g C and %g C, vtrim %d, %g to %g ns after a kick"
                                     % (drift.COARSE, drift.MEDIUM, TEMP_LOW, TEMP_HIGH, results["trim code"],
                                        drift.KICK_SETTLE * 1e9, drift.KICK_STOP * 1e9)}
    for point in range(FINE_POINTS):
        sources["dco_fine_hz_%d" % point] = "%s, fine ramp after a kick at vfine %d/8 VDCO" % (where, point)
    return params, sources


def drift_tasks(env, folder, trim_code):
    """The drift bench's own runs after its kick (bias, regulator, DAC and core) at
    -40 C and 125 C, at the trim code. The drift bench's trim search is left out,
    because a recovered singular-matrix warning in one of its operating points
    voids it at ss; the code comes from the fit's own trim run."""
    return {"dco drift %+d" % temperature: (lambda temperature=temperature:
                                            _drift_at(env, folder, temperature, trim_code))
            for temperature in (TEMP_LOW, TEMP_HIGH)}


def _drift_at(env, folder, temperature, vtrim):
    """Frequency in Hz from the drift bench's run, or its error as text."""
    try:
        return drift.run_at(env, Path(folder) / "drift", temperature, vtrim, kick=True)[0] * 1e9
    except spicerun.SpiceError as error:
        return str(error)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
def tank_phase(time, f_low=DIV_F_LOW, f_high=DIV_F_HIGH, switch=DIV_SWITCH):
    """Cycles of the ideal tank at TIME; its frequency steps at SWITCH."""
    time = np.asarray(time, dtype=float)
    return f_low * time + (f_high - f_low) * np.maximum(time - switch, 0.0)


def divider_delay(fb_edges, phase=tank_phase, ratio=DIV_RATIO):
    """Delay from the counted tank crossing to each fb edge, from fb's rising edges.

    The edges' crossings sit RATIO cycles apart, phase(t - delay) = ratio m + c. The
    tank's frequency step separates the delay from c, so the delay is the one that
    puts every edge's crossing on that grid.
    """
    edges = np.asarray(fb_edges, dtype=float)
    if edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("the divider delay needs four or more rising fb edges")
    counts = np.round((phase(edges) - phase(edges[0])) / ratio)
    if np.any(np.diff(counts) != 1):
        raise FitError("fb edges are not %d tank cycles apart" % ratio)

    def spread(delay):
        residual = phase(edges - delay) - ratio * counts
        return float(np.std(residual))

    period = 1.0 / max(DIV_F_LOW, DIV_F_HIGH)
    candidates = np.arange(0.0, 40 * period, period / 50)
    spreads = np.array([spread(delay) for delay in candidates])
    best = candidates[int(np.argmin(spreads))]
    fine = np.linspace(best - period / 50, best + period / 50, 201)
    best = fine[int(np.argmin([spread(delay) for delay in fine]))]
    if spread(best) > 0.02:
        raise FitError("no delay puts the fb edges on one crossing grid (spread %.3f cycles)" % spread(best))
    return float(best)


def tone_fit(times, values, frequency):
    """Amplitude and phase of VALUES = drift + amplitude sin(2 pi f t + phase) by least
    squares, with the rms residual and the drift's change over the span. The drift
    is a parabola, because the regulators still settle slowly during the run."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size != values.size or times.size < 8 or not np.all(np.isfinite(values)):
        raise FitError("the tone fit needs eight or more matching finite points")
    span = times[-1] - times[0]
    if span * frequency < 1.5:
        raise FitError("the points span %.2f periods of %.3g Hz, too few for its tone" % (span * frequency, frequency))
    angle = 2 * np.pi * frequency * times
    middle = (times - (times[0] + times[-1]) / 2) / span
    matrix = np.column_stack((np.ones_like(times), middle, middle ** 2, np.cos(angle), np.sin(angle)))
    solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.std(values - matrix @ solution))
    _, drift, _, cosine, sine = solution
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), residual, float(drift)


def supply_delay(fb_edges, tank_hz, frequency=RIPPLE_HZ, ratio=DIV_RATIO):
    """Amplitude (s) and phase (rad) at FREQUENCY of the delay of fb's rising edges
    from a steady tank at TANK_HZ, with the residual and drift of tone_fit.

    Each edge is read against its own tank crossing, RATIO cycles after the last,
    so only the delay's changes are found.
    """
    edges = np.asarray(fb_edges, dtype=float)
    if edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("the supply's delay needs eight or more rising fb edges")
    counts = np.round((edges - edges[0]) * tank_hz / ratio)
    if np.any(np.diff(counts) != 1):
        raise FitError("fb edges are not %d tank cycles apart" % ratio)
    return tone_fit(edges, edges - edges[0] - counts * ratio / tank_hz, frequency)


def _divider_lines(env, vdco, side_amplitude, phase, stop, step):
    """div2 and div16 on an ideal tank of PHASE cycles, loaded by the bbpd."""
    vdd = env["SIGNOFF_VDD"]
    return [
        "Btp tp 0 V = %g + %g * sin(2 * pi * %s)" % (vdco, side_amplitude, phase),
        "Btn tn 0 V = %g - %g * sin(2 * pi * %s)" % (vdco, side_amplitude, phase),
        "Vgate gate_in 0 %g" % vdd,
        "Vrst rst_in 0 PWL(0 %g %g %g %g 0)" % (vdd, DIV_RELEASE, vdd, DIV_RELEASE + DIV_RELEASE_EDGE),
        "Xb_gate gate gate_in vdd 0 sg13g2_buf_1",
        "Xb_rst rst rst_in vdd 0 sg13g2_buf_1",
        "Xdiv2 vdd vddc 0 tp tn ck ckb div2",
        "Xdiv16 vddc 0 ck ckb rst gate q3 q2 q1 q0 fb div16",
        "* the detector and the logic's inputs as loads",
        "Vref ref 0 0",
        "Xbbpd vddc 0 ref fb early bbpd",
        "Cw_fb fb 0 8f",
        "Cw_early early 0 10f",
        *["Cq%d q%d 0 3f" % (bit, bit) for bit in range(4)],
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "tran %g %g 0 %g" % (step, stop, step),
        "wrdata div.txt v(fb) v(vddc) i(vclock)",
        ".endc",
        ".end",
        "",
    ]


def _div_deck(env, vdco, side_amplitude):
    vdd = env["SIGNOFF_VDD"]
    phase = "(%g * time + %g * max(time - %g, 0))" % (DIV_F_LOW, DIV_F_HIGH - DIV_F_LOW, DIV_SWITCH)
    return "\n".join([
        "model fit : divider delay on an ideal tank at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "Vdd vdd 0 %g" % vdd,
        "* the clock rail at VDCO's level, as its own regulator gives it from the same vref",
        "Vclock vddc 0 %g" % vdco,
        "* tank at the fitted swing about VDCO, its frequency stepped at %g ns" % (DIV_SWITCH * 1e9),
        *_divider_lines(env, vdco, side_amplitude, phase, DIV_STOP, DIV_STEP)])


# Top-level nets of the clock path's regulator and this deck's names for them
CLOCK_RAIL_NETS = {"vdd": "vdd", "vddc": "vddl", "vss": "0", "vref": "vref", "en_b": "en", "vgoodc": "vgoodc"}


def clock_regulator_line(top_text):
    """The top level's instance of the clock path's regulator (Xldoc), on this deck's nets."""
    found = [line.split() for line in top_text.splitlines() if line.split()[:1] == ["Xldoc"]]
    if len(found) != 1:
        raise FitError("the top level holds %d instances Xldoc, one expected" % len(found))
    *nets, cell = found[0][1:]
    unknown = [net for net in nets if net.lower() not in CLOCK_RAIL_NETS]
    if unknown or "=" in cell:
        raise FitError("the top level's Xldoc uses nets or parameters this deck does not drive: %s"
                       % " ".join(unknown or [cell]))
    return "Xldoc %s %s" % (" ".join(CLOCK_RAIL_NETS[net.lower()] for net in nets), cell)


def _ripple_deck(env, vdco, side_amplitude, trim_code, load):
    """The divider deck on the bias block, the VDCO regulator under its load and
    the clock path's own instance as the top level places it (vddl, sensed into
    vddc), with VDD's ripple. LOAD (A) is the clock path's mean current."""
    vdd = env["SIGNOFF_VDD"]
    supply = "DC %g SIN(%g %g %g)" % (vdd, vdd, RIPPLE_PP / 2, RIPPLE_HZ)
    return "\n".join([
        "model fit : divider delay under supply ripple on an ideal tank at %s" % env["SIGNOFF_CORNER"],
        *_regulator_lines(env, trim_code, "%g" % vdd, False, supply),
        clock_regulator_line(TOP.read_text()),
        "Vclock vddc vddl 0",
        "* The clock rail's regulator takes a few hundred ns to answer a load step",
        "* at its light load, so the operating point carries the clock path's mean",
        "* current, which the dividers take over as they start.",
        "Iload vddl 0 PWL(0 %g %g 0)" % (load, DIV_RELEASE),
        "* From zero the operating point met a singular matrix at the clock rail's",
        "* regulator, so it starts at VDCO's level.",
        ".nodeset v(vddc)=%g" % vdco,
        "* tank at the fitted swing about VDCO, %g GHz" % (TARGET_HZ / 1e9),
        *_divider_lines(env, vdco, side_amplitude, "(%g * time)" % TARGET_HZ, RIPPLE_STOP, RIPPLE_STEP)])


def _div_waves(path):
    """fb's rising edges through half of the clock rail after the divider's release,
    and the time, the rail and the current it gives the clock path."""
    data = _table(path, 1000, 6)
    if data.shape[1] != 6:
        raise FitError("%s holds %d columns, 6 expected" % (path, data.shape[1]))
    time, fb, rail, current = data[:, 0], data[:, 1], data[:, 3], -data[:, 5]
    edges = _rising(time, fb - rail / 2, 0.0)
    return edges[edges > DIV_RELEASE], time, rail, current


def clock_load(time, current, switch=DIV_SWITCH, low=DIV_F_LOW, high=DIV_F_HIGH, target=TARGET_HZ):
    """The clock path's mean current at TARGET, from its means on the tank's two
    frequencies, after the release and after the step."""
    def mean(start, stop):
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 100:
            raise FitError("too few points from %g to %g s for the clock path's current" % (start, stop))
        return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    before = mean(DIV_RELEASE + 4e-9, switch)
    after = mean(switch + 2e-9, time[-1])
    load = before + (after - before) * (target - low) / (high - low)
    if not 0 < load < 0.1:
        raise FitError("the clock path draws %.3g A from its rail" % load)
    return load


def div_tasks(env, folder, trimmed, amplitude):
    def run():
        name = "div"
        spicerun.run(_div_deck(env, trimmed, amplitude / 2), Path(folder) / name, name)
        edges, time, _, current = _div_waves(Path(folder) / name / "div.txt")
        return edges, clock_load(time, current)
    return {"div": run}


def ripple_tasks(env, folder, trimmed, amplitude, trim_code, load):
    def run():
        name = "div_ripple"
        spicerun.run(_ripple_deck(env, trimmed, amplitude / 2, trim_code, load), Path(folder) / name, name)
        return _div_waves(Path(folder) / name / "div.txt")
    return {"div ripple": run}


def first_fb_time(edges, delay, release=DIV_RELEASE_PIN, switch=DIV_SWITCH, tank_hz=DIV_F_LOW, target=TARGET_HZ):
    """Release-to-first-fb time at TARGET from the first rising fb edge on a tank of TANK_HZ.
    The tank cycles from the release to the clock edge behind fb are kept, and the delay
    from that edge to fb is not scaled."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise FitError("no fb edge after the divider's release")
    first = float(edges[0])
    if not release < first - delay < switch:
        raise FitError("fb's first edge at %.4g s does not come between the release at %.4g s and the tank's "
                       "step at %.4g s" % (first, release, switch))
    return delay + (first - delay - release) * tank_hz / target


def fit_div(results, report, amplitude):
    edges, load = results["div"]
    delay = divider_delay(edges)
    first_fb = first_fb_time(edges, delay)
    report("div run: %d fb edges on an ideal tank of %.3f V pk a side stepped from %.2f to %.2f GHz, "
           "delay %.1f ps from the counted crossing, %.3f mA from the clock rail at %.1f GHz"
           % (edges.size, amplitude / 2, DIV_F_LOW / 1e9, DIV_F_HIGH / 1e9, delay * 1e12, load * 1e3,
              TARGET_HZ / 1e9))
    report("div run: fb's first rising edge %.1f ps after the release of rst at %.2f GHz, %.1f ps at %.1f GHz"
           % ((edges[0] - DIV_RELEASE_PIN) * 1e12, DIV_F_LOW / 1e9, first_fb * 1e12, TARGET_HZ / 1e9))

    edges, time, rail, current = results["div ripple"]
    edges = edges[edges > RIPPLE_FROM]
    moved, phase, residual, drift = supply_delay(edges, TARGET_HZ)
    slope = moved / (RIPPLE_PP / 2)
    late = time > RIPPLE_FROM
    rail_moved, rail_phase, _, rail_drift = tone_fit(time[late], rail[late], RIPPLE_HZ)
    report("div ripple run: %d fb edges from %.1f to %.1f ns on an ideal %.1f GHz tank with %g mV pp at %g MHz on "
           "VDD: the delay moves %.3f ps pk (%.3f ps pp, %.1f ps/V) at %+.1f degrees from VDD's ripple, drifts "
           "%+.3f ps over the run and leaves %.3f ps rms" % (
               edges.size, edges[0] * 1e9, edges[-1] * 1e9, TARGET_HZ / 1e9, RIPPLE_PP * 1e3, RIPPLE_HZ / 1e6,
               moved * 1e12, 2 * moved * 1e12, slope * 1e12, np.degrees(phase), drift * 1e12, residual * 1e12))
    report("div ripple run: the clock rail sits at %.4f V, drifts %+.3f mV, moves %.4f mV pk at %+.1f degrees and "
           "gives the clock path %.3f mA against %.3f mA carried at the operating point" % (
               float(np.mean(rail[late])), rail_drift * 1e3, rail_moved * 1e3, np.degrees(rail_phase),
               float(np.mean(current[late])) * 1e3, results["div"][1] * 1e3))
    rail_text = "on the bias block, the VDCO regulator under its load and the clock path's own instance"
    ripple_source = ("div2 and div16 on an ideal %.1f GHz tank, loaded by the bbpd, %s, %g mV pp at %g MHz on "
                     "VDD, fb's rising edges from %g ns" % (TARGET_HZ / 1e9, rail_text, RIPPLE_PP * 1e3,
                                                           RIPPLE_HZ / 1e6, RIPPLE_FROM * 1e9))
    div_source = ("div2 and div16 on an ideal tank at the base run's swing and the trimmed VDCO, "
                  "loaded by the bbpd, the clock rail held at the trimmed VDCO")
    return ({"div_delay_s": delay, "div_first_fb_s": first_fb, "div_supply_hz": RIPPLE_HZ,
             "div_supply_s_per_v": slope, "div_supply_phase_rad": phase},
            {"div_delay_s": div_source,
             "div_first_fb_s": div_source + ", rst released through a kit buffer, referred to %.1f GHz"
                               % (TARGET_HZ / 1e9),
             "div_supply_hz": ripple_source, "div_supply_s_per_v": ripple_source,
             "div_supply_phase_rad": ripple_source})


# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------
def varactor_load_line(env, name="XDCO", vfine="vfine"):
    """The DCO core as the DAC's load: its tank at the coil's DC level, vfine on the
    DAC and every other port at ground, so the pair, the tail and every bank are off."""
    ports, _ = dco.subckt_lines(Path(env["SIGNOFF_NETLIST"]).read_text(), "dco_core")
    nodes = {"tp": "vtank", "tn": "vtank", "vdco": "vtank", "vfine": vfine}
    return "%s %s dco_core" % (name, " ".join(nodes.get(port.lower(), "0") for port in ports))


def _dac_head(env, title):
    vdd = env["SIGNOFF_VDD"]
    vdco = env["SIGNOFF_VDCO"]
    return [
        "model fit : 9-bit DAC %s at %s" % (title, env["SIGNOFF_CORNER"]),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "* An LSB is under 2 mV, so the solver's tolerances are tightened",
        ".options reltol=1e-4 vntol=1e-9",
        "VVDCO vdco 0 %g ac 1" % vdco,
        "VTANK vtank 0 %g" % vdco,
        "VDRV vdrv 0 %g" % vdd,
    ]


def _dac_unit(env, suffix, code_lines):
    """Bit buffers, the DAC and its varactor load, with every node named by SUFFIX."""
    bits = " ".join("d%d%s" % (bit, suffix) for bit in range(8, -1, -1))
    return [*code_lines,
            *["Xb%d%s d%d%s b%d%s vdrv 0 sg13g2_buf_1" % (bit, suffix, bit, suffix, bit, suffix)
              for bit in range(8, -1, -1)],
            "XDUT%s vdco 0 %s vfine%s dac" % (suffix, bits, suffix),
            varactor_load_line(env, "XDCO" + suffix, "vfine" + suffix)]


def _dac_deck(env):
    vdd = env["SIGNOFF_VDD"]
    code = ["VCODE code 0 256"]
    for bit in range(8, -1, -1):
        code.append("Bd%d b%d 0 V = %g * (floor(v(code) / %d) - 2 * floor(v(code) / %d))"
                    % (bit, bit, vdd, 2 ** bit, 2 ** (bit + 1)))
    return "\n".join(_dac_head(env, "transfer and output pole") + ["* fine varactor of the DCO core as the load"]
                     + _dac_unit(env, "", code) + [
        ".control",
        "dc VCODE 0 511 1",
        "wrdata transfer.txt v(vfine)",
        "destroy all",
        "ac dec 50 10k 1g",
        "wrdata pole.txt mag(v(vfine))",
        ".endc",
        ".end",
        "",
    ])


def _dac_steps_deck(env):
    """One DAC, each with the core's varactor as its load, for every step of DAC_STEPS.
    The codes step on the bit lines themselves, so that no intermediate code appears."""
    vdd = env["SIGNOFF_VDD"]
    lines = _dac_head(env, "steps")
    for name, (before, after) in DAC_STEPS.items():
        code = []
        for bit in range(8, -1, -1):
            low, high = vdd * ((before >> bit) & 1), vdd * ((after >> bit) & 1)
            code.append("Vd%d_%s b%d_%s 0 PWL(0 %g %g %g %g %g)" % (bit, name, bit, name, low, DAC_STEP_AT, low,
                                                                  DAC_STEP_AT + 20e-12, high))
        lines += ["* step %s, code %d to %d" % (name, before, after)] + _dac_unit(env, "_" + name, code)
    return "\n".join(lines + [
        ".options method=trap",
        ".control",
        "tran 100p %g 0 100p" % DAC_STEP_STOP,
        "wrdata steps.txt %s" % " ".join("v(vfine_%s)" % name for name in DAC_STEPS),
        ".endc",
        ".end",
        "",
    ])


def _table(path, least, width=2):
    """Every column of a wrdata file of at least LEAST rows and WIDTH columns, all finite."""
    path = Path(path)
    if not path.is_file():
        raise FitError("simulation output missing: %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError("%s: %s" % (path, error)) from None
    if data.shape[0] < least or data.shape[1] < width or not np.all(np.isfinite(data)):
        raise FitError("%s holds %d rows of %d columns, %d of %d expected"
                       % (path, data.shape[0], data.shape[1], least, width))
    return data


def _columns(path, least):
    data = _table(path, least)
    return data[:, 0], data[:, 1]


def cycle_means(time, share, start, period, cycles):
    """Means of a sampled response over CYCLES periods from START, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    if time.size != share.size or time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(share)):
        raise FitError("the step response needs rising times and finite values")
    if time[0] > start or time[-1] < start + cycles * period:
        raise FitError("the step response does not cover %d cycles from %g s" % (cycles, start))
    means = []
    for cycle in range(cycles):
        low, high = start + cycle * period, start + (cycle + 1) * period
        inside = (time > low) & (time < high)
        points = np.concatenate(([low], time[inside], [high]))
        values = np.interp(points, time, share)
        means.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / period))
    return np.array(means)


def delay_and_pole(means, period):
    """Delay and pole frequency whose per-cycle step means come nearest MEANS.

    A coarse grid over 0 to two cycles of delay and 20 kHz to 200 MHz of pole is
    narrowed twice around its best point.
    """
    means = np.asarray(means, dtype=float)
    if means.size < 3 or not np.all(np.isfinite(means)):
        raise FitError("the DAC's step needs three or more finite cycle means")
    if means[-1] < 0.02 or means[-1] > 1.2:
        raise FitError("the DAC's step reached %.3f of its final value" % means[-1])
    delays = np.linspace(0.0, 2 * period, 161)
    poles = np.geomspace(20e3, 200e6, 241)
    for _ in range(3):
        grid_delay, grid_pole = np.meshgrid(delays, poles, indexing="ij")
        model = step_means(grid_delay, 1 / (2 * np.pi * grid_pole), period, means.size)
        error = np.sum((model - means) ** 2, axis=-1)
        row, column = np.unravel_index(int(np.argmin(error)), error.shape)
        delay, pole = delays[row], poles[column]
        delay_span = 3 * (delays[1] - delays[0])
        pole_span = (poles[1] / poles[0]) ** 3
        delays = np.linspace(max(0.0, delay - delay_span), delay + delay_span, 61)
        poles = np.geomspace(pole / pole_span, pole * pole_span, 61)
    if delay > 1.99 * period or not 20.5e3 < pole < 195e6:
        raise FitError("the DAC's step fit sits on the edge of its range (%.3g s, %.3g Hz)" % (delay, pole))
    return float(delay), float(pole)


def dac_tasks(env, folder):
    return {"dac": lambda: spicerun.run(_dac_deck(env), Path(folder) / "dac", "dac"),
            "dac steps": lambda: spicerun.run(_dac_steps_deck(env), Path(folder) / "dac_steps", "dac_steps")}


def _step_columns(path):
    data = _table(path, 200, 2 * len(DAC_STEPS))
    if data.shape[1] != 2 * len(DAC_STEPS):
        raise FitError("%s holds %d columns, %d expected" % (path, data.shape[1], 2 * len(DAC_STEPS)))
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(DAC_STEPS)}


def bit_paths(fitted):
    """Delay and pole of every bit from those of the bits stepped, by linear
    interpolation in the bit's place along the ladder."""
    places = sorted(fitted)
    if len(places) < 2:
        raise FitError("the DAC's bit paths need two stepped bits or more")
    delays = np.interp(range(DAC_BITS), places, [fitted[place][0] for place in places])
    poles = np.interp(range(DAC_BITS), places, [fitted[place][1] for place in places])
    return [(float(delay), float(pole)) for delay, pole in zip(delays, poles)]


def code_step_means(paths, before, after, cycles):
    """Per-cycle means of a code step through each bit's own delay and pole, as a share of the step."""
    moves = [((after >> bit) & 1) - ((before >> bit) & 1) for bit in range(DAC_BITS)]
    total = sum(move * 2 ** bit for bit, move in enumerate(moves))
    if total == 0:
        raise FitError("codes %d and %d are equal" % (before, after))
    return sum(move * 2 ** bit * step_means(delay, 1 / (2 * np.pi * pole), REF_PERIOD, cycles)
               for bit, (move, (delay, pole)) in enumerate(zip(moves, paths))) / total


def fit_dac(env, folder, report):
    folder = Path(folder)
    codes, vfine = _columns(folder / "dac" / "transfer.txt", DAC_CODES)
    gain, offset = dac_line(codes, vfine / env["SIGNOFF_VDCO"])
    frequencies, magnitudes = _columns(folder / "dac" / "pole.txt", 100)
    ac_pole = pole_frequency(frequencies, magnitudes)
    report("dac run: vfine %.4f V at code 0, %.4f V at 511, AC pole %.3f MHz from VDCO at code 256"
           % (vfine[0], vfine[-1], ac_pole / 1e6))

    time, steps = _step_columns(folder / "dac_steps" / "steps.txt")
    measured, fitted = {}, {}
    for name, (before, after) in DAC_STEPS.items():
        start = float(np.mean(steps[name][(time > DAC_STEP_AT - 1e-9) & (time < DAC_STEP_AT)]))
        move = float(vfine[after] - vfine[before])
        if abs(move) < 0.2 * vfine[-1] / DAC_CODES:
            raise FitError("the DAC's step %s from code %d to %d moved vfine by %.3g V" % (name, before, after, move))
        measured[name] = cycle_means(time, (steps[name] - start) / move, DAC_STEP_AT, REF_PERIOD, DAC_STEP_CYCLES)
        if name.startswith("bit"):
            fitted[int(name[3:])] = delay_and_pole(measured[name], REF_PERIOD)
            report("dac step %s (code %d to %d): %.2f ns of delay and a %.3f MHz pole, cycle means %s"
                   % (name, before, after, fitted[int(name[3:])][0] * 1e9, fitted[int(name[3:])][1] / 1e6,
                      " ".join("%.3f" % value for value in measured[name][:4])))
    paths = bit_paths(fitted)
    before, after = DAC_STEPS["middle"]
    model = code_step_means(paths, before, after, DAC_STEP_CYCLES)
    single = step_means(0.0, 1 / (2 * np.pi * ac_pole), REF_PERIOD, DAC_STEP_CYCLES)
    report("dac step %d to %d (bits 1 to 4): cycle means %s, the bits' paths give %s, the AC pole alone %s"
           % (before, after, " ".join("%.3f" % value for value in measured["middle"][:4]),
              " ".join("%.3f" % value for value in model[:4]), " ".join("%.3f" % value for value in single[:4])))

    source = "dac with the core's fine varactor as load, VDCO %.4f V" % env["SIGNOFF_VDCO"]
    params = {"dac_gain": gain, "dac_offset": offset}
    sources = {"dac_gain": source + ", DC sweep", "dac_offset": source + ", DC sweep"}
    for bit, (delay, pole) in enumerate(paths):
        params["dac_bit_delay_s_%d" % bit] = delay
        params["dac_bit_pole_hz_%d" % bit] = pole
        origin = ("%s, step of bit %d alone, %d cycle means" % (source, bit, DAC_STEP_CYCLES) if bit in fitted
                  else "%s, between the steps of bits %d and %d" % (source, bit - 1, bit + 1))
        sources["dac_bit_delay_s_%d" % bit] = sources["dac_bit_pole_hz_%d" % bit] = origin
    return params, sources


# ----------------------------------------------------------------------------
# BBPD
# ----------------------------------------------------------------------------
def _bbpd_deck(env, skews, step):
    vdd = env["SIGNOFF_VDD"]
    edge = 40e-12
    start = 1e-9
    points = ["0 %g" % VDDC]
    for cycle, skew in enumerate(skews):
        centre = start + cycle * REF_PERIOD + skew
        points += ["%.12g %g" % (centre - edge / 2, VDDC), "%.12g 0" % (centre + edge / 2),
                   "%.12g 0" % (centre + REF_PERIOD / 2 - edge / 2),
                   "%.12g %g" % (centre + REF_PERIOD / 2 + edge / 2, VDDC)]
    stop = start + len(skews) * REF_PERIOD
    return "\n".join([
        "model fit : BBPD decision threshold at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "Vdut vddc 0 %g" % VDDC,
        "Vdrv vdrv 0 %g" % vdd,
        "Vdrvc vdrvc 0 %g" % VDDC,
        "* ref and fb enter through kit inverters, so the sources are inverted. fb's",
        "* driver sits on the clock rail, as div16's output does. The",
        "* sources' 1 kohm and 20 fF round their corners, because close breakpoints of",
        "* the two sources stopped the run with a time step too small.",
        "Vref vref 0 PULSE(%g 0 %g %g %g %g %g)" % (vdd, start - edge / 2, edge, edge, REF_PERIOD / 2 - edge, REF_PERIOD),
        "Rref vref sref 1k",
        "Cref sref 0 20f",
        "Xiref ref sref vdrv 0 sg13g2_inv_1",
        "Vfb vfb 0 PWL(%s)" % " ".join(points),
        "Rfb vfb sfb 1k",
        "Cfb sfb 0 20f",
        "Xifb fb sfb vdrvc 0 sg13g2_inv_1",
        "Xdut vddc 0 ref fb early bbpd",
        "* the logic's input flop",
        "Xiclk clk sref vdrv 0 sg13g2_inv_1",
        "Xload q clk early vdrv vdrv 0 sg13g2_dfrbpq_1",
        "Cw_early early 0 10f",
        "* Gear, because trap at this step rang the drivers' supply into a time step",
        "* too small at some skews. No frequency is read from this run.",
        ".options method=gear",
        ".control",
        "tran 1p %g 0 %s" % (stop + 0.5e-9, step),
        "wrdata bbpd.txt v(ref) v(fb) v(early)",
        ".endc",
        ".end",
        "",
    ])


def _bbpd_decisions(env, folder, name, skews):
    folder = Path(folder) / name
    # Some maximum steps stop this deck with a time step too small at a
    # reference edge, and which ones differs by corner, so the next is tried.
    for step in BBPD_STEPS:
        try:
            spicerun.run(_bbpd_deck(env, skews, step), folder, name)
            break
        except spicerun.SpiceError:
            log = (folder / (name + ".log")).read_text(errors="replace")
            if "Timestep too small" not in log or step == BBPD_STEPS[-1]:
                raise
    path = folder / "bbpd.txt"
    if not path.is_file():
        raise FitError("simulation output missing: %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 1000:
        raise FitError("%s is garbled" % path)
    time, ref, fb, early = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = env["SIGNOFF_VDD"] / 2
    ref_edges = _rising(time, ref, half)
    fb_edges = _rising(time, fb, half)
    if ref_edges.size < len(skews) or fb_edges.size < len(skews):
        raise FitError("%s: %d ref and %d fb edges for %d cycles" % (name, ref_edges.size, fb_edges.size, len(skews)))
    measured, decisions = [], []
    for cycle in range(len(skews)):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[cycle]))]
        measured.append(nearest - ref_edges[cycle])
        sample = ref_edges[cycle] + REF_PERIOD - 50e-12
        decisions.append(int(np.interp(sample, time, early) > half))
    return np.array(measured), np.array(decisions)


def _rising(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def bbpd_tasks(env, folder):
    # alternate low and high skews, so that no run of equal decisions leads up to the threshold
    half = BBPD_CYCLES // 2
    order = np.ravel(np.column_stack((np.arange(half), np.arange(BBPD_CYCLES - 1, half - 1, -1))))
    return {"bbpd": lambda: _bbpd_decisions(env, folder, "bbpd", BBPD_SKEWS[order])}


def fit_bbpd(env, result, report):
    skews, decisions = result
    threshold = decision_threshold(skews, decisions)
    spacing = float(np.max(np.diff(np.sort(skews))))
    report("bbpd run: threshold %.2f ps within +-%.2f ps, from %d skews at the pins of %.1f to %.1f ps"
           % (threshold * 1e12, spacing / 2 * 1e12, len(skews), skews.min() * 1e12, skews.max() * 1e12))
    return ({"bbpd_threshold_s": threshold},
            {"bbpd_threshold_s": "bbpd with kit-inverter drivers, fb's on the clock rail, and its flop load, skews read at its pins"})


# ----------------------------------------------------------------------------
# Regulator and bias start
# ----------------------------------------------------------------------------
def _ldo_deck(env, trim_code, fast, stop):
    vdd = env["SIGNOFF_VDD"]
    enable = "PWL(0 0 %g 0 %g %g)" % (LDO_EN_TIME, LDO_EN_TIME + 40e-12, vdd)
    return "\n".join([
        "model fit : regulator and bias from enable at %s" % env["SIGNOFF_CORNER"],
        *_regulator_lines(env, trim_code, enable, fast),
        ".options method=trap",
        ".control",
        "tran 2n %g 0 5n" % stop,
        "wrdata ldo.txt v(vdco) v(vgood)",
        ".endc",
        ".end",
        "",
    ])


def _ldo_run(env, folder, trim_code, fast, stop):
    name = "ldo_fast" if fast else "ldo_slow"
    folder = Path(folder) / name
    spicerun.run(_ldo_deck(env, trim_code, fast, stop), folder, name)
    path = folder / "ldo.txt"
    if not path.is_file():
        raise FitError("simulation output missing: %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise FitError("%s is garbled" % path)
    return data[:, 0], data[:, 1], data[:, 3]


def ldo_tasks(env, folder, trim_code):
    return {"ldo fast": lambda: _ldo_run(env, folder, trim_code, True, LDO_FAST_STOP)}


def fit_ldo(env, results, report):
    time, vdco, vgood = results["ldo fast"]
    code, trimmed, step = trim_choice(results["trim"])
    report("trim run: VDCO %s V at codes 0 to 7, code %d nearest %.3f V, steps of %.2f %%"
           % (" ".join("%.4f" % value for value in results["trim"]), code, TRIM_TARGET, step * 100))
    final = float(np.mean(vdco[time > LDO_FAST_STOP - 0.3e-6]))
    good = np.nonzero(vgood > env["SIGNOFF_VDD"] / 2)[0]
    if good.size == 0:
        raise FitError("vgood never rose within %g us" % (LDO_FAST_STOP * 1e6))
    vgood_share = float(vdco[good[0]]) / final
    tau_fast = first_order_tau(time, vdco, LDO_EN_TIME, final)
    report("ldo run at vtrim %d: VDCO %.4f V, vgood at %.3f us (VDCO %.3f V), 63 %% at %.3f us with fast high"
           % (code, final, (time[good[0]] - LDO_EN_TIME) * 1e6, vdco[good[0]], tau_fast * 1e6))
    source = "ldo and bias from enable, vtrim %d, 3.2 mA load, fast high" % code
    trim_source = "ldo and bias operating points at the eight trim codes, 3.2 mA load"
    return ({"ldo_vdco_v": final, "ldo_vgood_share": vgood_share, "ldo_tau_s": LDO_LOOP_TAU,
             "vref_tau_fast_s": max(tau_fast - LDO_LOOP_TAU, LDO_LOOP_TAU), "vtrim_mid": code,
             "vtrim_step": step},
            {"ldo_vdco_v": source, "ldo_vgood_share": source, "vref_tau_fast_s": source + ", 63 % rise",
             "vtrim_mid": trim_source + ", the code nearest %.3f V" % TRIM_TARGET,
             "vtrim_step": trim_source + ", mean step"})


# ----------------------------------------------------------------------------
# DCO noise, from the phase-noise estimator
# ----------------------------------------------------------------------------
def noise_tasks(env, folder):
    """The phase-noise estimate.

    Its kicked run pauses after its start-up and schedules the kicks from its
    own crossings. Kicks scheduled from the base run's period instead landed at
    other phases, and the flicker corner then moved by 8 % at tt.
    """
    import pnoise
    return {"pn": lambda: pnoise.estimate(env, Path(folder) / "pn"),
            "pn ports": lambda: pnoise.port_sensitivities(env, Path(folder) / "pn", pnoise.SETTING)}


def fit_noise(env, folder, results, report):
    """White and flicker terms of the core and its ports' noise together.

    The slope of vfine is read from the fine ramp at mid-scale, so only ibias, VDCO
    and vb are stepped in a run of their own. The ramp runs in the lock band and
    the estimate at its own codes, so the slope is carried over as a fixed
    capacitance, which moves the frequency as f cubed.
    """
    import pnoise
    sensitivities, _ = results["pn ports"]
    _, _, (volts, mhz), _ = results["dco fine"]
    vfine = env["SIGNOFF_VDCO"] / 2
    ramp_hz = float(np.interp(vfine, volts, mhz)) * 1e6
    scale = (results["pn"]["f0_hz"] / ramp_hz) ** 3
    sensitivities = dict(sensitivities, vfine=pnoise.fine_sensitivity(volts, mhz, vfine) * scale)
    noise = pnoise.port_noise(env, Path(folder) / "pn", pnoise.SETTING, sensitivities)
    result = pnoise.with_ports(results["pn"], sensitivities, noise)
    f0 = result["f0_hz"]
    white = result["white_fm"] / f0 ** 2
    report("pn estimate: %.2f dBc/Hz at 1 MHz from %.4f GHz with the ports (core alone %.2f), 1/f^3 corner "
           "%.3g Hz (%s); vfine slope from the fine ramp at %.4f GHz, scaled by %.3f"
           % (result["pn_1mhz_dbc"], f0 / 1e9, result["core_pn_1mhz_dbc"], result["corner_hz"],
              result["view"], ramp_hz / 1e9, scale))
    for line in pnoise.port_lines(result):
        report("pn " + line)
    source = ("phase-noise estimate (impulse sensitivity and .noise, with the bias, DAC and regulator noise "
              "through the core's ports), an estimate, %s" % result["view"])
    return ({"dco_white_c_s": white, "dco_flicker_corner_hz": max(result["corner_hz"], 0.0)},
            {"dco_white_c_s": source, "dco_flicker_corner_hz": source})


# ----------------------------------------------------------------------------
# Every fit at the corner
# ----------------------------------------------------------------------------
# Longest first among the runs that are ready, so that no worker waits alone
# on a long run at the end
ORDER = ["div ripple", "trim", "pn", "pn ports", "dco band_c8_m8", "dco band_c12_m8", "dco band_c8_m15",
         "dco fine", "dac steps", "dco drift -40", "dco drift +125", "start plain", "div", "bbpd", "start boost",
         "dco base", "dco prop", "dco push"]


def fit_stages(env, folder, noise=True):
    """The fit's simulations in stages. Each stage takes the results so far and
    returns name -> callable for the runs that it makes ready."""
    first = {}
    for make in (bbpd_tasks, trim_tasks) + ((noise_tasks,) if noise else ()):
        first.update(make(env, folder))

    def after_trim(results):
        code, trimmed, _ = trim_choice(results["trim"])
        results["trim code"], results["trimmed"] = code, trimmed
        tasks = dict(band_tasks(env, folder, trimmed))
        tasks.update(dac_tasks(dco_env(env, trimmed), folder))
        tasks.update(drift_tasks(env, folder, code))
        tasks.update(ldo_tasks(env, folder, code))
        return tasks

    def after_band(results):
        points = [(codes[0], codes[1], results["dco " + name][0]) for name, codes in BAND_RUNS.items()]
        results["band"] = band_fit(points)
        return lock_point_tasks(env, folder, results["trimmed"], results["band"][:2])

    def after_base(results):
        return div_tasks(env, folder, results["trimmed"], results["dco base"][1])

    def after_div(results):
        return ripple_tasks(env, folder, results["trimmed"], results["dco base"][1], results["trim code"],
                            results["div"][1])

    return [((), lambda results: first), (("trim",), after_trim),
            (tuple("dco " + name for name in BAND_RUNS), after_band), (("dco base",), after_base),
            (("div",), after_div)]


def run_stages(stages, workers, report, extra=None):
    """Run the stages' simulations WORKERS at a time; returns every result by name.

    A stage opens once the runs it waits for are done. EXTRA holds further name ->
    callable jobs, taken first.
    """
    rank = {name: index for index, name in enumerate(ORDER)}
    results, waiting, running = {}, list(stages), {}
    ready = list((extra or {}).items())

    def timed(name, task):
        begin = time.monotonic()
        result = task()
        report("fit run %s took %.1f s" % (name, time.monotonic() - begin))
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        while True:
            for stage in [stage for stage in waiting if all(name in results for name in stage[0])]:
                waiting.remove(stage)
                opened = sorted(stage[1](results).items(), key=lambda item: rank.get(item[0], len(rank)))
                ready += opened
            if extra:
                ready.sort(key=lambda item: (item[0] not in extra, rank.get(item[0], len(rank))))
            else:
                ready.sort(key=lambda item: rank.get(item[0], len(rank)))
            while ready and len(running) < workers:
                name, task = ready.pop(0)
                running[pool.submit(timed, name, task)] = name
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                results[running.pop(future)] = future.result()
    if waiting:
        raise FitError("fit stages never opened: %s" % ", ".join(", ".join(stage[0]) for stage in waiting))
    return results


def fit_results(env, folder, results, report):
    """(params, sources) from the results of the fit's stages."""
    params, sources = {}, {}
    parts = [fit_dac(dco_env(env, results["trimmed"]), folder, report), fit_bbpd(env, results["bbpd"], report),
             fit_ldo(env, results, report),
             fit_dco(env, results, report, results["trimmed"], results["band"]),
             fit_div(results, report, results["dco base"][1])]
    if "pn" in results:
        parts.append(fit_noise(env, folder, results, report))
    for values, origins in parts:
        params.update(values)
        sources.update(origins)
    return params, sources


def fit_corner(env=None, folder=None, report=print, noise=True, workers=WORKERS, also=None):
    """Plant parameters from block simulations at signoff's corner.

    ENV is spicerun.corner_env() when None and FOLDER its SIGNOFF_DIR/fit. The DAC,
    BBPD, regulator, DCO, divider and (NOISE true) phase-noise simulations share
    WORKERS ngspice processes. ALSO holds further name -> callable jobs, which the
    workers take first and whose results are put back into it by name. Returns (params,
    sources): the values by plant parameter name and, for each, the simulation
    it came from. Parameters left out keep the plant's built-in values.
    """
    env = env or spicerun.corner_env()
    folder = Path(folder or Path(env["SIGNOFF_DIR"]) / "fit")
    extra = dict(also or {})
    results = run_stages(fit_stages(env, folder, noise), workers, report, extra)
    for name in extra:
        also[name] = results.pop(name)
    return fit_results(env, folder, results, report)


def write_corner_params(path, env=None, folder=None, noise=True):
    """Fit at signoff's corner and write the plant's params file to PATH; returns the params."""
    sys.path.insert(0, str(ROOT))
    from model import plant
    env = env or spicerun.corner_env()
    params, _ = fit_corner(env, folder, report=lambda text: None, noise=noise)
    plant.write_params(path, params, ["plant parameters fitted by model/fit.py at corner %s"
                                      % env["SIGNOFF_CORNER"], "netlist %s" % env["SIGNOFF_NETLIST"]])
    return params
