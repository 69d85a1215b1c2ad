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
GATE_SHARE    = 0.1       # gate within this share of its step counts as settled


def step_deck(env, fast, save):
    """The dco bench's deck with a coarse step and a DAC step, and fast held at FAST."""
    setting = dco.Setting(COARSE, MEDIUM, fast=fast)
    lines = dco.dco_deck(setting, env, save, stop=STOP, kick=True).split("\n")
    vdco = env["SIGNOFF_VDCO"]
    vdd = env["SIGNOFF_VDD"]
    low = vdco / 2
    high = low + vdco * 128 / DAC_CODES
    edge = 40e-12
    replaced = {
        "Vfine vfine 0 %g" % low:
            "Vfine vfine 0 PWL(0 %g %g %g %g %g)" % (low, DAC_STEP, low, DAC_STEP + edge, high),
        # coarse2 rises at the band step, so its buffer input falls
        "Vcoarse2_in coarse2_in 0 %g" % vdd:
            "Vcoarse2_in coarse2_in 0 PWL(0 %g %g %g %g 0)" % (vdd, BAND_STEP, vdd, BAND_STEP + edge),
    }
    found = 0
    for index, line in enumerate(lines):
        if line in replaced:
            lines[index] = replaced[line]
            found += 1
    if found != len(replaced):
        raise spicerun.SpiceError("the dco deck's vfine or coarse2 source has changed")
    lines[0] = "tailstep bench : tail gate after band and DAC steps, fast %d, at %s" % (fast, env["SIGNOFF_CORNER"])
    return "\n".join(lines)


def run(env, folder, fast):
    save = ["tp", "tn", "ibias", "xdco.tg", "xdco.tail"]
    name = "fast%d" % fast
    spicerun.run(step_deck(env, fast, save), Path(folder) / name, name)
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


def main():
    started = monotonic()
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    print("tailstep bench at corner %s, %g C, schematic netlist %s"
          % (env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_NETLIST"]))
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip((1, 0), pool.map(lambda fast: run(env, folder, fast), (1, 0))))
    print("runs done at %.0f s" % (monotonic() - started))
    for fast, waves in runs.items():
        for label, step in (("band", BAND_STEP), ("dac", DAC_STEP)):
            found = figures(waves, step)
            for key, value in found.items():
                print("fast%d_%s_%s = %.4f" % (fast, label, key, value))
    # The sag is the fast-low gate against the bypassed one at the same time
    for label, step in (("band", BAND_STEP), ("dac", DAC_STEP)):
        settle = step + SETTLE_CYCLES * T_REF
        sag = gate_at(runs[0], settle) - gate_at(runs[1], settle)
        error = figures(runs[0], step)["freq_mhz"] - figures(runs[1], step)["freq_mhz"]
        print("%s_sag_mv = %.4f" % (label, sag * 1e3))
        print("%s_count_error_mhz = %.4f" % (label, error))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        print("tailstep bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
