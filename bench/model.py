# ============================================================================
# model.py : block fits at the corner, then the model around the logic
# ============================================================================
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import spicerun  # noqa: E402
from model import cases, fit, plant  # noqa: E402

START = time.monotonic()


def stage(text):
    """TEXT after the elapsed time and the CPU time of the bench and its simulators."""
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print("[%6.1f s, %6.1f CPU-s] %s" % (time.monotonic() - START, used, text), flush=True)


def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    view = "schematic" if "Cw_" in netlist else "extracted"
    stage("model bench at corner %s, netlist %s (%s)" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"], view))

    # Block fits
    stage("block simulations and fits, and the logic built with the plant")
    noise = (ROOT / "bench" / "pnoise.py").is_file()
    built = {"build": lambda: plant.build(folder / "build", jobs=1)}
    params, sources = fit.fit_corner(env, folder / "fit", report=stage, noise=noise, also=built)
    params["dco_temp_c"] = env["SIGNOFF_TEMP"]
    for name in plant.PARAMETERS:
        if name in params:
            print("  %-22s %-14.6g %s" % (name, params[name], sources.get(name, "corner settings")))
    if not noise:
        print("  dco_white_c_s and dco_flicker_corner_hz keep the plant's built-in values (the "
              "architecture's -112 dBc/Hz budget), because the phase-noise estimator is missing")
    header = ["plant parameters fitted by model/fit.py at corner %s" % env["SIGNOFF_CORNER"],
              "netlist %s (%s)" % (env["SIGNOFF_NETLIST"], view)]
    lock_point(params)
    params_file = folder / "model_params.txt"
    plant.write_params(params_file, params, header)
    stage("params written to %s" % params_file)

    model_figures(built["build"], params, header, folder, env["SIGNOFF_CORNER"], view)
    stage("done")


def lock_point(params):
    """The prop step and the pushing where the loop runs, at 4.0 GHz on the fitted curves."""
    base = params["dco_f_hz"]
    capacitance = (base / fit.TARGET_HZ) ** 2
    prop_share = (base / (base + params["dco_prop_hz"])) ** 2 - 1
    push_share = -2 * params["dco_push_hz_per_v"] / base
    prop = base / (capacitance + prop_share) ** 0.5 - fit.TARGET_HZ
    push = base / (capacitance + push_share * 0.001) ** 0.5 - fit.TARGET_HZ
    print("DCO fitted in band coarse %d, medium %d (%.4f GHz at mid-scale) at VDCO %.4f V (vtrim %d); at "
          "%.1f GHz the prop step is %.2f kHz between states at ptrim 1 and the pushing %.2f MHz/V"
          % (params["dco_ref_coarse"], params["dco_ref_medium"], base / 1e9, params["dco_vdco_v"],
             params["vtrim_mid"], fit.TARGET_HZ / 1e9, prop / 1e3, push * 1e3 / 1e6))


def model_figures(executable, params, header, folder, corner, view):
    """Model runs around the logic with fitted PARAMS, and the bench's figures."""
    # Model runs
    setup = cases.Setup(executable, folder / "runs", params, tuple(header))
    stage("cold-start lock runs")
    restarts = []
    worst, worst_case, lock_failures, unsettled = cases.lock_time(setup, stage, restarts)
    stage("long locked runs")
    locked = cases.locked_runs(setup, stage)
    stage("supply ripple run")
    ripple = cases.ripple_run(setup, stage)
    drift_held, drift_failures = None, 0
    if "dco_drift_hz_per_k" in params:
        stage("temperature drift runs")
        drift_held, drift_failures = cases.drift_run(setup, stage)
    stage("frequency step run")
    step_raised = cases.step_run(setup, stage)

    # Figures
    stage("figures from the model (real-number plant around the real logic), fitted at corner %s "
          "to the %s netlist" % (corner, view))
    print("rms jitter from 10 kHz to 62.5 MHz is an estimate from the blocks' simulated noise "
          "and 100 fs rms reference jitter, not a measured jitter")
    if locked["jitter_s"] is None:
        print("no long run held lock in tracking, so jitter_ps, lc_spur_dbc, jtf_bw_mhz and "
              "jtf_peaking_db are not measured")
    else:
        print("jitter_ps = %.4f" % (locked["jitter_s"] * 1e12))
        print("jtf_bw_mhz = %.3f" % (locked["bandwidth_hz"] / 1e6))
        print("jtf_peaking_db = %.2f" % locked["peaking_db"])
        linear = locked["linear"]
        print("jitter transfer, tones on the reference against the linearised loop (sigma %.1f fs at the BBPD, "
              "prop %.2f kHz, integral ratio %.1f, %d cycle of delay and the DAC's step): bandwidth %.3f "
              "against %.3f MHz, peaking %.2f against %.2f dB"
              % (linear["sigma_s"] * 1e15, linear["prop_hz"] / 1e3, linear["ratio"], cases.LOOP_DELAY,
                 locked["bandwidth_hz"] / 1e6, linear["bandwidth_hz"] / 1e6, locked["peaking_db"],
                 linear["peaking_db"]))
        if not locked["spur_found"]:
            print("no limit-cycle or modulator tone stands above the noise, so lc_spur_dbc is the detection limit")
        print("lc_spur_dbc = %.1f" % locked["spur_dbc"])
    if ripple is None or ripple["jitter_s"] is None:
        print("the ripple run was not %s, so jitter_ripple_ps is not measured"
              % ("run" if ripple is None else "locked in tracking"))
    else:
        print("rms jitter with %g mV pp at %g MHz on VDD is an estimate from the same noise, with the ripple "
              "acting on fb's delay through the divider's fitted supply slope (%.3f ps pp on fb); the DCO's own "
              "ripple through the regulator and its pushing is not in it" % (
                  cases.SUPPLY_RIPPLE_V * 1e3, cases.SUPPLY_RIPPLE_HZ / 1e6, ripple["swing_s"] * 1e12))
        print("jitter_ripple_ps = %.4f" % (ripple["jitter_s"] * 1e12))
    if not restarts:
        print("no cold start restarted the divider, so first_fb_error_ps is not measured")
    else:
        model_first = float(np.mean(restarts))
        print("fb's first rising edge after a divider restart: %.1f ps on average over the cold starts' %d restarts "
              "(%.1f to %.1f ps), the model; %.1f ps, the transistors (the div fit run referred to 4.0 GHz)"
              % (model_first * 1e12, len(restarts), min(restarts) * 1e12, max(restarts) * 1e12,
                 params["div_first_fb_s"] * 1e12))
        print("first_fb_error_ps = %.1f" % ((model_first - params["div_first_fb_s"]) * 1e12))
    print("worst cold-start lock is run %s" % worst_case)
    if unsettled:
        print("%d of %d cold starts did not settle and hold lock within %d cycles, so lock_time_us "
              "is the run's length" % (unsettled, len(cases.SEEDS) * cases.SWEEP_POINTS, cases.LOCK_RUN))
    print("lock_time_us = %.2f" % (worst * 1e6))
    if drift_held is None:
        print("the DCO drift was not fitted, so drift_lock_held is not measured")
    else:
        print("drift_lock_held = %d" % drift_held)
    if locked["locked_cycles"] == 0:
        print("no long run locked in %d cycles, so false_losses is not measured" % cases.LONG_RUN)
    else:
        print("false_losses = %d" % locked["losses"])
    if step_raised is None:
        print("the step run was not locked when the step came, so step_loss_raised is not measured")
    else:
        print("step_loss_raised = %d" % step_raised)
    ripple_failures = ripple["failures"] if ripple else 0
    print("assertion_failures = %d" % (lock_failures + locked["failures"] + drift_failures + ripple_failures))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, plant.PlantError, cases.CaseError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
