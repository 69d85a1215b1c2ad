# ============================================================================
# tailstep.py : tail gate after band and DAC steps, filter bypassed or not
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# The coarse search's second step adds four units with the DAC at mid-code,
# and the gain count moves the DAC by 128 codes. Both come after the tank has
# settled from its kick.
COARSE        = 8
MEDIUM        = 8
BAND_STEP     = 40e-9     # coarse 8 to 12
DAC_STEP      = 140e-9    # vfine up by 128 codes
STOP          = 240e-9
SETTLE_CYCLES = 8         # the search's settle, in reference cycles
T_REF         = 8e-9
WINDOW        = 24e-9     # frequency window that starts after the settle
DAC_CODES     = 512

# fast falls once the tank has settled, as after the last calibration count
RELEASE       = 60e-9
RELEASE_STOP  = 160e-9

# en rises with fast high, and the gate must settle before the DCO start.
# ibias follows vref, which starts about 0.3 us after en at ss and -40 C.
ENABLE        = 5e-9
ENABLE_STOP   = 800e-9
ENABLE_BAND   = 0.5e-3


def control_source(lines, name, level, when, edge=40e-12):
    """Replace control bit NAME's static source with a step from LEVEL to its other level at WHEN."""
    vdd = lines_vdd(lines)
    static = "V%s_in %s_in 0 %g" % (name, name, vdd * (1 - level))
    if static not in lines:
        raise spicerun.SpiceError("the dco deck has no static source for %s" % name)
    start, end = vdd * (1 - level), vdd * level
    lines[lines.index(static)] = "V%s_in %s_in 0 PWL(0 %g %g %g %g %g)" % (name, name, start, when, start,
                                                                        when + edge, end)


def lines_vdd(lines):
    found = [line.split()[-1] for line in lines if line.startswith("Vdrv vdrv 0 ")]
    if len(found) != 1:
        raise spicerun.SpiceError("the dco deck has no single Vdrv source")
    return float(found[0])


def step_deck(env, fast, save):
    """The dco bench's deck with a coarse step and a DAC step, and fast held at FAST."""
    setting = dco.Setting(COARSE, MEDIUM, fast=fast)
    lines = dco.dco_deck(setting, env, save, stop=STOP, kick=True).split("\n")
    vdco = env["SIGNOFF_VDCO"]
    low = vdco / 2
    high = low + vdco * 128 / DAC_CODES
    fine = "Vfine vfine 0 %g" % low
    if fine not in lines:
        raise spicerun.SpiceError("the dco deck's vfine source has changed")
    lines[lines.index(fine)] = "Vfine vfine 0 PWL(0 %g %g %g %g %g)" % (low, DAC_STEP, low, DAC_STEP + 40e-12, high)
    control_source(lines, "coarse2", 0, BAND_STEP)
    lines[0] = "tailstep bench : tail gate after band and DAC steps, fast %d, at %s" % (fast, env["SIGNOFF_CORNER"])
    return "\n".join(lines)


def release_deck(env, save):
    """fast falls at RELEASE, as at the end of calibration."""
    lines = dco.dco_deck(dco.Setting(COARSE, MEDIUM, fast=1), env, save, stop=RELEASE_STOP, kick=True).split("\n")
    control_source(lines, "fast", 1, RELEASE)
    lines[0] = "tailstep bench : tail filter released at %s" % env["SIGNOFF_CORNER"]
    return "\n".join(lines)


def enable_deck(env, save):
    """The bias block enabled at ENABLE with fast high, as at the regulator step."""
    lines = dco.dco_deck(dco.Setting(COARSE, MEDIUM, fast=1), env, save, stop=ENABLE_STOP).split("\n")
    bias = [index for index, line in enumerate(lines) if line.startswith("Xbias ")]
    if len(bias) != 1:
        raise spicerun.SpiceError("the dco deck has no single bias block")
    words = lines[bias[0]].split()
    # en is the bias block's fourth port and fast its fifth. The sequence
    # raises one fast for the core and the bias block, whose vref filter it
    # shorts, and ibias follows vref.
    if words[4] != dco.LEVEL_NODES[1]:
        raise spicerun.SpiceError("the bias block's en is not on the high level: %s" % lines[bias[0]])
    if words[5] != dco.LEVEL_NODES[0]:
        raise spicerun.SpiceError("the bias block's fast is not on the low level: %s" % lines[bias[0]])
    words[4] = "en"
    words[5] = dco.LEVEL_NODES[1]
    lines[bias[0]] = " ".join(words)
    vdd = lines_vdd(lines)
    lines[bias[0]:bias[0]] = dco.bit_driver("en", 0, vdd, "vdrv")
    control_source(lines, "en", 0, ENABLE)
    # With en low the diode, filter and tail gate have no DC path, so the
    # operating point needs the dco deck's 1 TOhm shunt, which draws under 1 pA
    if not any(line.startswith(".options") and "rshunt=" in line for line in lines):
        raise spicerun.SpiceError("the dco deck has no rshunt option")
    lines[0] = "tailstep bench : bias block enabled with the tail filter bypassed at %s" % env["SIGNOFF_CORNER"]
    return "\n".join(lines)


def filter_deck(env, fast):
    """AC transfer from the diode to the tail gate, with fast held at FAST and the tank at rest."""
    lines = dco.dco_deck(dco.Setting(COARSE, MEDIUM, fast=fast), env, []).split("\n")
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(tran) != 1 or ".end" not in lines:
        raise spicerun.SpiceError("the dco deck has no single .tran line or no .end")
    lines = lines[:tran[0]] + [
        "Iac 0 ibias dc 0 ac 1",
        ".control",
        "ac dec 40 10 1g",
        "let gain = mag(v(xdco.tg) / v(ibias))",
        "meas ac pole when gain=0.7071 fall=1",
        'echo "filter_pole_hz = $&pole"',
        ".endc",
        ".end",
        "",
    ]
    lines[0] = "tailstep bench : tail gate filter, fast %d, at %s" % (fast, env["SIGNOFF_CORNER"])
    return "\n".join(lines)


def filter_pole(env, folder, fast):
    name = "filter_fast%d" % fast
    log = spicerun.run(filter_deck(env, fast), Path(folder) / name, name)
    return spicerun.measured(log, "filter_pole_hz")


def run(env, folder, name, deck):
    spicerun.run(deck, Path(folder) / name, name)
    return dco.read_raw(Path(folder) / name / "dco.raw")


def gate_at(waves, when):
    return float(np.interp(when, waves["time"], waves["v(xdco.tg)"]))


def figures(waves, step):
    """Gate and frequency around one step, from the cycle before it to the end of the window."""
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    before = gate_at(waves, step - 2e-9)
    settle = step + SETTLE_CYCLES * T_REF
    after = gate_at(waves, settle)
    end = gate_at(waves, settle + WINDOW)
    inside = (time >= step) & (time <= settle)
    excursion = waves["v(xdco.tg)"][inside] - before
    peak = float(excursion[np.argmax(np.abs(excursion))])
    diode = float(np.interp(settle, time, waves["v(ibias)"]))
    return {
        "gate_before_mv": before * 1e3,
        "gate_peak_mv": peak * 1e3,
        "gate_settle_mv": (after - before) * 1e3,
        "gate_end_mv": (end - before) * 1e3,
        "gate_minus_diode_mv": (after - diode) * 1e3,
        "freq_mhz": dco.frequency(time, differential, settle, settle + WINDOW) / 1e6,
    }


def release_figures(waves):
    """Gate step at the release and the frequency before and after it."""
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    before = gate_at(waves, RELEASE - 2e-9)
    after = gate_at(waves, RELEASE_STOP)
    diode = float(np.interp(RELEASE_STOP, time, waves["v(ibias)"]))
    return {
        "gate_step_mv": (after - before) * 1e3,
        "gate_minus_diode_mv": (after - diode) * 1e3,
        "freq_before_mhz": dco.frequency(time, differential, RELEASE - 2e-9 - WINDOW, RELEASE - 2e-9) / 1e6,
        "freq_after_mhz": dco.frequency(time, differential, RELEASE_STOP - WINDOW, RELEASE_STOP) / 1e6,
    }


def enable_figures(waves):
    """Time from en to the tail gate within ENABLE_BAND of its final value."""
    time = waves["time"]
    gate = waves["v(xdco.tg)"]
    final = float(np.interp(time[-1], time, waves["v(ibias)"]))
    outside = np.nonzero(np.abs(gate - final) > ENABLE_BAND)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time):
        raise spicerun.SpiceError("the tail gate is not within %g mV of the diode by the end of the enable run"
                                  % (ENABLE_BAND * 1e3))
    return {
        "gate_final_mv": final * 1e3,
        "gate_settled_ns": (time[outside[-1] + 1] - ENABLE) * 1e9,
        "gate_end_minus_diode_mv": (gate[-1] - final) * 1e3,
    }


def main():
    started = monotonic()
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    print("tailstep bench at corner %s, %g C, schematic netlist %s"
          % (env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_NETLIST"]))
    save = ["tp", "tn", "ibias", "xdco.tg", "xdco.tail"]
    decks = {"fast1": step_deck(env, 1, save), "fast0": step_deck(env, 0, save),
             "release": release_deck(env, save), "enable": enable_deck(env, save)}

    def task(name):
        waves = run(env, folder, name, decks[name])
        print("stage %s done at %.0f s" % (name, monotonic() - started), flush=True)
        return waves

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(decks, pool.map(task, decks)))
    for fast in (1, 0):
        for label, step in (("band", BAND_STEP), ("dac", DAC_STEP)):
            for key, value in figures(runs["fast%d" % fast], step).items():
                print("fast%d_%s_%s = %.4f" % (fast, label, key, value))

    # The sag is the fast-low gate against the bypassed one at the same time
    errors = []
    for label, step in (("band", BAND_STEP), ("dac", DAC_STEP)):
        settle = step + SETTLE_CYCLES * T_REF
        sag = gate_at(runs["fast0"], settle) - gate_at(runs["fast1"], settle)
        error = figures(runs["fast0"], step)["freq_mhz"] - figures(runs["fast1"], step)["freq_mhz"]
        errors.append(abs(error))
        print("%s_sag_mv = %.4f" % (label, sag * 1e3))
        print("%s_count_error_mhz = %.4f" % (label, error))
    print("count_error_khz = %.3f" % (max(errors) * 1e3))
    for key, value in release_figures(runs["release"]).items():
        print("release_%s = %.4f" % (key, value))

    # A sag or a release step returns toward the diode with the filter's
    # time constant once fast is low
    for fast in (1, 0):
        pole = filter_pole(env, folder, fast)
        print("filter_fast%d_pole_khz = %.4g" % (fast, pole / 1e3))
        print("filter_fast%d_time_constant_us = %.4g" % (fast, 1e6 / (2 * np.pi * pole)))
    for key, value in enable_figures(runs["enable"]).items():
        print("enable_%s = %.4f" % (key, value))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        print("tailstep bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
