# ============================================================================
# fit.py : plant parameters from block simulations at one corner
# ============================================================================
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import dco  # noqa: E402
import drift  # noqa: E402
import spicerun  # noqa: E402

FINE_POINTS = 9
PUSH_STEP = 0.02            # VDCO step of the pushing run, V
TEMP_LOW = -40.0
TEMP_HIGH = 125.0
DAC_CODES = 512
REF_PERIOD = 8e-9
BBPD_CYCLES = 8
BBPD_STEPS = ("4p", "3p", "1.5p")
# Source skews; the drivers' unequal loads and their RC move the pin skews
# about 26 ps earlier at tt, and the pins are what the fit reads.
BBPD_SKEWS = np.linspace(10e-12, 34e-12, BBPD_CYCLES)
LDO_FAST_STOP = 2.5e-6
LDO_EN_TIME = 10e-9
LDO_LOAD = 3.2e-3           # DCO core and DAC from VDCO, as on the ldo bench
LDO_LOOP_TAU = 20e-9        # the regulator's own response, far faster than vref's filter
VTRIM_RESET = 4             # the logic's reset code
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
# DCO
# ----------------------------------------------------------------------------
def _dco_runs(env):
    vdco = env["SIGNOFF_VDCO"]
    return {"base": (dco.Setting(8, 8), env),
            "coarse_12": (dco.Setting(12, 8), env),
            "medium_15": (dco.Setting(8, 15), env),
            "prop": (dco.Setting(8, 8, prop=1, ptrim=1), env),
            "push": (dco.Setting(8, 8), dict(env, SIGNOFF_VDCO=vdco + PUSH_STEP))}


def fine_table(vdco, low_mhz, high_mhz, volts, mhz):
    """Offsets in Hz at vfine = k/8 vdco, k = 0..8, from the mid-scale point of a
    ramped curve (volts, MHz) and its two held ends."""
    volts = np.concatenate(([0.0], np.asarray(volts, dtype=float), [vdco]))
    mhz = np.concatenate(([low_mhz], np.asarray(mhz, dtype=float), [high_mhz]))
    if volts.size < 5 or not np.all(np.isfinite(mhz)) or np.any(np.diff(volts) <= 0):
        raise FitError("the fine curve needs rising voltages and finite frequencies")
    points = np.interp(vdco * np.arange(FINE_POINTS) / (FINE_POINTS - 1), volts, mhz) * 1e6
    return points - points[FINE_POINTS // 2]


def dco_tasks(env, folder):
    """Simulations of the DCO fit, as name -> callable returning a frequency in Hz.

    The fine curve is the dco bench's own ramp after its kick. The drift runs
    are the drift bench's own runs after its kick (bias, regulator, DAC and
    core) at -40 C and 125 C, with vtrim at the logic's reset code as in the
    model's runs. The drift bench's trim search is left out, because a
    recovered singular-matrix warning in one of its operating points voids it at ss.
    """
    tasks = {}
    for name, (setting, run_env) in _dco_runs(env).items():
        tasks["dco " + name] = (lambda setting=setting, run_env=run_env, name=name:
                                dco.simulate(setting, run_env, folder, name)["freq_ghz"] * 1e9)
    tasks["dco fine"] = lambda: dco.fine_curve(8, 8, env, folder, sweep=dco.FAST_RAMP)
    for temperature in (TEMP_LOW, TEMP_HIGH):
        tasks["dco drift %+d" % temperature] = (lambda temperature=temperature:
                                                _drift_at(env, folder, temperature, VTRIM_RESET))
    return tasks


def _drift_at(env, folder, temperature, vtrim):
    """Frequency in Hz from the drift bench's run, or its error as text."""
    try:
        return drift.run_at(env, Path(folder) / "drift", temperature, vtrim, kick=True)[0] * 1e9
    except spicerun.SpiceError as error:
        return str(error)


def fit_dco(env, results, report):
    frequency = {name[4:]: value for name, value in results.items()
                 if name.startswith("dco ") and name != "dco fine" and not isinstance(value, str)}
    for name in sorted(frequency):
        report("dco run %s: %.4f MHz" % (name, frequency[name] / 1e6))
    base = frequency["base"]
    low_mhz, high_mhz, (volts, mhz), _ = results["dco fine"]
    report("dco fine ramp: %.4f MHz at vfine 0, %.4f MHz at vdco, %d points between"
           % (low_mhz, high_mhz, len(volts)))
    fine = fine_offsets(base, base + fine_table(env["SIGNOFF_VDCO"], low_mhz, high_mhz, volts, mhz))

    params = {
        "dco_f_hz": base,
        "dco_coarse_rel": bank_shares(base, base, frequency["coarse_12"], 4),
        "dco_medium_rel": bank_shares(base, base, frequency["medium_15"], 7),
        "dco_prop_hz": frequency["prop"] - base,
        "dco_push_hz_per_v": (frequency["push"] - base) / PUSH_STEP,
        "dco_vdco_v": env["SIGNOFF_VDCO"],
        "dco_temp_c": env["SIGNOFF_TEMP"],
    }
    failed = [value for name, value in results.items() if name.startswith("dco drift") and isinstance(value, str)]
    if failed:
        report("drift bench's runs failed, so the drift is not fitted: %s" % "; ".join(failed))
    else:
        low, high = frequency["drift %+d" % TEMP_LOW], frequency["drift %+d" % TEMP_HIGH]
        params["dco_drift_hz_per_k"] = (high - low) / (TEMP_HIGH - TEMP_LOW)
    for point, offset in enumerate(fine):
        params["dco_fine_hz_%d" % point] = offset
    if params["dco_prop_hz"] <= 0:
        raise FitError("prop = 1 did not raise the frequency (%.1f Hz)" % params["dco_prop_hz"])

    where = "dco core and coil at vdco %.3f V, coarse 8 medium 8 unless named" % env["SIGNOFF_VDCO"]
    sources = {"dco_f_hz": where + ", run base",
               "dco_coarse_rel": where + ", runs base and coarse_12",
               "dco_medium_rel": where + ", runs base and medium_15",
               "dco_prop_hz": where + ", runs base and prop",
               "dco_push_hz_per_v": where + ", runs base and push (vdco +%g V)" % PUSH_STEP,
               "dco_drift_hz_per_k": "drift bench's bias, regulator, DAC and core at %g C and %g C, vtrim %d, "
                                     "%g to %g ns after a kick" % (TEMP_LOW, TEMP_HIGH, VTRIM_RESET,
                                                                  drift.KICK_SETTLE * 1e9, drift.KICK_STOP * 1e9)}
    for point in range(FINE_POINTS):
        sources["dco_fine_hz_%d" % point] = where + ", fine ramp after a kick at vfine %d/8 vdco" % point
    return params, sources


# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------
def _dac_deck(env):
    vdd = env["SIGNOFF_VDD"]
    vdco = env["SIGNOFF_VDCO"]
    lines = [
        "model fit : 9-bit DAC transfer and output pole at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "VVDCO vdco 0 %g ac 1" % vdco,
        "VTANK vtank 0 %g" % vdco,
        "VDRV vdrv 0 %g" % vdd,
        "VCODE code 0 256",
    ]
    for bit in range(8, -1, -1):
        lines.append("Bd%d b%d 0 V = %g * (floor(v(code) / %d) - 2 * floor(v(code) / %d))"
                     % (bit, bit, vdd, 2 ** bit, 2 ** (bit + 1)))
        lines.append("Xb%d d%d b%d vdrv 0 sg13g2_buf_1" % (bit, bit, bit))
    lines += [
        "XDUT vdco 0 %s vfine dac" % " ".join("d%d" % bit for bit in range(8, -1, -1)),
        "* fine varactor of the DCO core as the load, tank at the coil's DC level",
        "XDCO vtank vtank vtank 0 0 0 vfine 0 0 0 0 0 0 0 0 0 0 0 0 dco_core",
        ".control",
        "dc VCODE 0 511 1",
        "wrdata transfer.txt v(vfine)",
        "destroy all",
        "ac dec 50 10k 1g",
        "wrdata pole.txt mag(v(vfine))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _columns(path, least):
    path = Path(path)
    if not path.is_file():
        raise FitError("simulation output missing: %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError("%s: %s" % (path, error)) from None
    if data.shape[0] < least or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise FitError("%s holds %d rows, %d expected" % (path, data.shape[0], least))
    return data[:, 0], data[:, 1]


def dac_tasks(env, folder):
    return {"dac": lambda: spicerun.run(_dac_deck(env), Path(folder) / "dac", "dac")}


def fit_dac(env, folder, report):
    folder = Path(folder) / "dac"
    codes, vfine = _columns(folder / "transfer.txt", DAC_CODES)
    gain, offset = dac_line(codes, vfine / env["SIGNOFF_VDCO"])
    frequencies, magnitudes = _columns(folder / "pole.txt", 100)
    pole = pole_frequency(frequencies, magnitudes)
    report("dac run: vfine %.4f V at code 0, %.4f V at 511, pole %.3f MHz at code 256"
           % (vfine[0], vfine[-1], pole / 1e6))
    source = "dac with the core's fine varactor as load, vdco %.3f V" % env["SIGNOFF_VDCO"]
    return ({"dac_gain": gain, "dac_offset": offset, "dac_pole_hz": pole},
            {"dac_gain": source + ", DC sweep", "dac_offset": source + ", DC sweep",
             "dac_pole_hz": source + ", AC from VDCO at code 256"})


# ----------------------------------------------------------------------------
# BBPD
# ----------------------------------------------------------------------------
def _bbpd_deck(env, skews, step):
    vdd = env["SIGNOFF_VDD"]
    edge = 40e-12
    start = 1e-9
    points = ["0 %g" % vdd]
    for cycle, skew in enumerate(skews):
        centre = start + cycle * REF_PERIOD + skew
        points += ["%.12g %g" % (centre - edge / 2, vdd), "%.12g 0" % (centre + edge / 2),
                   "%.12g 0" % (centre + REF_PERIOD / 2 - edge / 2),
                   "%.12g %g" % (centre + REF_PERIOD / 2 + edge / 2, vdd)]
    stop = start + len(skews) * REF_PERIOD
    return "\n".join([
        "model fit : BBPD decision threshold at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "Vdut vdd 0 %g" % vdd,
        "Vdrv vdrv 0 %g" % vdd,
        "* ref and fb enter through kit inverters, so the sources are inverted. The",
        "* sources' 1 kohm and 20 fF round their corners, because close breakpoints of",
        "* the two sources stopped the run with a time step too small.",
        "Vref vref 0 PULSE(%g 0 %g %g %g %g %g)" % (vdd, start - edge / 2, edge, edge, REF_PERIOD / 2 - edge, REF_PERIOD),
        "Rref vref sref 1k",
        "Cref sref 0 20f",
        "Xiref ref sref vdrv 0 sg13g2_inv_1",
        "Vfb vfb 0 PWL(%s)" % " ".join(points),
        "Rfb vfb sfb 1k",
        "Cfb sfb 0 20f",
        "Xifb fb sfb vdrv 0 sg13g2_inv_1",
        "Xdut vdd 0 ref fb early bbpd",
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
            {"bbpd_threshold_s": "bbpd with kit-inverter drivers and its flop load, skews read at its pins"})


# ----------------------------------------------------------------------------
# Regulator and bias start
# ----------------------------------------------------------------------------
def _ldo_deck(env, fast, stop):
    vdd = env["SIGNOFF_VDD"]
    trim = [(VTRIM_RESET >> bit) & 1 for bit in (2, 1, 0)]
    return "\n".join([
        "model fit : regulator and bias from enable at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "Vdd vdd 0 %g" % vdd,
        "Vdrv vdrv 0 %g" % vdd,
        "Ven en_in 0 PWL(0 0 %g 0 %g %g)" % (LDO_EN_TIME, LDO_EN_TIME + 40e-12, vdd),
        "Vfast fast_in 0 %g" % (vdd if fast else 0.0),
        "Vboost boost_in 0 %g" % vdd,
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
        ".options method=trap",
        ".control",
        "tran 2n %g 0 5n" % stop,
        "wrdata ldo.txt v(vdco) v(vgood)",
        ".endc",
        ".end",
        "",
    ])


def _ldo_run(env, folder, fast, stop):
    name = "ldo_fast" if fast else "ldo_slow"
    folder = Path(folder) / name
    spicerun.run(_ldo_deck(env, fast, stop), folder, name)
    path = folder / "ldo.txt"
    if not path.is_file():
        raise FitError("simulation output missing: %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise FitError("%s is garbled" % path)
    return data[:, 0], data[:, 1], data[:, 3]


def ldo_tasks(env, folder):
    return {"ldo fast": lambda: _ldo_run(env, folder, True, LDO_FAST_STOP)}


def fit_ldo(env, results, report):
    time, vdco, vgood = results["ldo fast"]
    final = float(np.mean(vdco[time > LDO_FAST_STOP - 0.3e-6]))
    good = np.nonzero(vgood > env["SIGNOFF_VDD"] / 2)[0]
    if good.size == 0:
        raise FitError("vgood never rose within %g us" % (LDO_FAST_STOP * 1e6))
    vgood_share = float(vdco[good[0]]) / final
    tau_fast = first_order_tau(time, vdco, LDO_EN_TIME, final)
    report("ldo run: VDCO %.4f V, vgood at %.3f us (VDCO %.3f V), 63 %% at %.3f us with fast high"
           % (final, (time[good[0]] - LDO_EN_TIME) * 1e6, vdco[good[0]], tau_fast * 1e6))
    source = "ldo and bias from enable, vtrim %d, 3.2 mA load, fast high" % VTRIM_RESET
    return ({"ldo_vdco_v": final, "ldo_vgood_share": vgood_share, "ldo_tau_s": LDO_LOOP_TAU,
             "vref_tau_fast_s": max(tau_fast - LDO_LOOP_TAU, LDO_LOOP_TAU), "vtrim_mid": VTRIM_RESET},
            {"ldo_vdco_v": source, "ldo_vgood_share": source, "vref_tau_fast_s": source + ", 63 % rise"})


# ----------------------------------------------------------------------------
# DCO noise, from the phase-noise estimator
# ----------------------------------------------------------------------------
def noise_tasks(env, folder):
    """The phase-noise estimate and the core's sensitivity to its ports.

    Its kicked run pauses after its start-up and schedules the kicks from its
    own crossings. Kicks scheduled from the base run's period instead landed at
    other phases, and the flicker corner then moved by 8 % at tt.
    """
    import pnoise
    return {"pn": lambda: pnoise.estimate(env, Path(folder) / "pn"),
            "pn ports": lambda: pnoise.port_sensitivities(env, Path(folder) / "pn", pnoise.SETTING)}


def fit_noise(env, folder, results, report):
    """White and flicker terms of the core and its ports' noise together.

    The slope of vfine is read from the fine ramp at mid-scale, at the same
    codes as the estimate, so only ibias, VDCO and vb are stepped in a run of
    their own.
    """
    import pnoise
    sensitivities, _ = results["pn ports"]
    _, _, (volts, mhz), _ = results["dco fine"]
    sensitivities = dict(sensitivities, vfine=pnoise.fine_sensitivity(volts, mhz, env["SIGNOFF_VDCO"] / 2))
    noise = pnoise.port_noise(env, Path(folder) / "pn", pnoise.SETTING, sensitivities)
    result = pnoise.with_ports(results["pn"], sensitivities, noise)
    f0 = result["f0_hz"]
    white = result["white_fm"] / f0 ** 2
    report("pn estimate: %.2f dBc/Hz at 1 MHz from %.4f GHz with the ports (core alone %.2f), 1/f^3 corner "
           "%.3g Hz (%s)" % (result["pn_1mhz_dbc"], f0 / 1e9, result["core_pn_1mhz_dbc"], result["corner_hz"],
                             result["view"]))
    for line in pnoise.port_lines(result):
        report("pn " + line)
    source = ("phase-noise estimate (impulse sensitivity and .noise, with the bias, DAC and regulator noise "
              "through the core's ports), an estimate, %s" % result["view"])
    return ({"dco_white_c_s": white, "dco_flicker_corner_hz": max(result["corner_hz"], 0.0)},
            {"dco_white_c_s": source, "dco_flicker_corner_hz": source})


# ----------------------------------------------------------------------------
# Every fit at the corner
# ----------------------------------------------------------------------------
# Longest first, so that no worker waits alone on a long run at the end
ORDER = ["pn", "dco fine", "dco drift -40", "dco drift +125"]


def fit_tasks(env, folder, noise=True):
    """Every simulation of the fit, as name -> callable, longest first."""
    tasks = {}
    makers = (dac_tasks, bbpd_tasks, ldo_tasks, dco_tasks) + ((noise_tasks,) if noise else ())
    for make in makers:
        tasks.update(make(env, folder))
    first = [name for name in ORDER if name in tasks]
    return {name: tasks[name] for name in first + [name for name in tasks if name not in first]}


def fit_results(env, folder, results, report):
    """(params, sources) from the results of fit_tasks."""
    params, sources = {}, {}
    parts = [fit_dac(env, folder, report), fit_bbpd(env, results["bbpd"], report),
             fit_ldo(env, results, report), fit_dco(env, results, report)]
    if "pn" in results:
        parts.append(fit_noise(env, folder, results, report))
    for values, origins in parts:
        params.update(values)
        sources.update(origins)
    return params, sources


def fit_corner(env=None, folder=None, report=print, noise=True, workers=WORKERS, also=None):
    """Plant parameters from block simulations at signoff's corner.

    ENV is spicerun.corner_env() when None and FOLDER its SIGNOFF_DIR/fit. The DAC,
    BBPD, regulator, DCO and (NOISE true) phase-noise simulations share WORKERS
    ngspice processes. ALSO holds further name -> callable jobs, which the
    workers take first and whose results are put back into it by name. Returns (params,
    sources): the values by plant parameter name and, for each, the simulation
    it came from. Parameters left out keep the plant's built-in values.
    """
    env = env or spicerun.corner_env()
    folder = Path(folder or Path(env["SIGNOFF_DIR"]) / "fit")
    tasks = fit_tasks(env, folder, noise)
    extra = dict(also or {})

    def timed(name, task):
        begin = time.monotonic()
        result = task()
        report("fit run %s took %.1f s" % (name, time.monotonic() - begin))
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        others = {name: pool.submit(timed, name, task) for name, task in extra.items()}
        futures = {name: pool.submit(timed, name, task) for name, task in tasks.items()}
        results = {name: future.result() for name, future in futures.items()}
        for name, future in others.items():
            also[name] = future.result()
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
