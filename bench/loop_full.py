# ============================================================================
# loop_full.py : whole transistor deck settled from a phase error
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SETTLE_CYCLES = 48        # acquisition cycles before the forced edge
AFTER_CYCLES = 8          # cycles after it
START_ERROR = 20e-12      # fb late at the first realigned edge
WINDOW = 16               # cycles judged for settling, before the forced edge


def settle_figures(responses, timing, decisions):
    """Phase band, mean and decision signs over the cycles before the forced edge."""
    forced = timing["forced_at"]
    errors = responses["late"]["errors"][forced - WINDOW:forced]
    signs = decisions[forced - WINDOW:forced]
    return {"band_ps": float(np.ptp(errors)) * 1e12, "mean_ps": float(np.mean(errors)) * 1e12,
            "early": int(np.count_nonzero(signs == 1)), "late": int(np.count_nonzero(signs == 0))}


def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["SIGNOFF_VDD"]
    loop.log("whole-deck settle at corner %s, netlist %s (schematic), %d steps a DCO cycle"
             % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"], loop.STEPS_PER_CYCLE))

    library = loop.build_logic(folder / "cosim")
    fits = loop.fit_blocks(env, folder / "fits")
    state = {"coarse": fits["coarse"], "medium": fits["medium"],
             "code": loop.preset_code(fits, fits["vdco0"]), "gain": fits["gain"]}
    runs, timing = loop.transistor_runs(env, library, state, fits, START_ERROR, folder,
                                        cycles=SETTLE_CYCLES + AFTER_CYCLES, forced_at=SETTLE_CYCLES)
    figures, responses = loop.transistor_figures(runs, timing, vdd)

    waves = runs["late"]
    ref = responses["late"]["ref"]
    decisions = (np.interp(ref - loop.T_REF / 8, waves["time"], waves["v(early)"]) > vdd / 2).astype(int)
    codes = np.round(np.interp(ref + loop.T_REF / 2, waves["time"], waves["v(dcode)"]))
    settled = settle_figures(responses, timing, decisions)
    loop.log("DAC code by realigned edge: %s" % " ".join("%d" % code for code in codes))
    loop.log("decisions by realigned edge (1 early): %s" % "".join("%d" % value for value in decisions))

    loop.log("figures from the whole transistor deck at corner %s, netlist %s"
             % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]))
    print("settle_band_ps = %.2f" % settled["band_ps"])
    print("settle_mean_ps = %.2f" % settled["mean_ps"])
    print("settle_early_decisions = %d" % settled["early"])
    print("settle_late_decisions = %d" % settled["late"])
    print("divide_ratio = %d" % figures["divide_ratio"])
    print("correction_sign_ok = %d" % figures["correction_sign_ok"])
    print("power_mw = %.3f" % figures["power_mw"])
    print("late_shift_khz = %.1f" % figures["late_shift_khz"])
    print("early_shift_khz = %.1f" % figures["early_shift_khz"])
    print("clk_out_duty_pct = %.2f" % figures["clk_out_duty_pct"])
    print("clk_out_swing_v = %.3f" % figures["clk_out_swing_v"])


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, loop.LoopError) as error:
        print("loop_full: failed: %s" % error, file=sys.stderr)
        sys.exit(1)
