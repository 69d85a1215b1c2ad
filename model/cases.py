# ============================================================================
# cases.py : model runs for the loop rows and the phase-step response
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import plant, spectrum

# ----------------------------------------------------------------------------
# Register map of the logic
# ----------------------------------------------------------------------------
ADDR_CONTROL = 0
ADDR_PRESET = 1
ADDR_INTEGRAL = 2
ADDR_DAC_GAIN = 5
CONTROL_START = 1 << 0
CONTROL_STOP = 1 << 1
CONTROL_PRESET_MODE = 1 << 2
CONTROL_HOLD = 1 << 3
CONTROL_GEAR_FIXED = 1 << 4
GEAR_SHIFT = 5
PTRIM_SHIFT = 8
VTRIM_SHIFT = 10
PTRIM_RESET = 1
VTRIM_RESET = 4
GEAR_TRACKING = 4
PHASE_RESTART = 3               # CONTROL's phase field in the divider restart

# ----------------------------------------------------------------------------
# Run lengths, in reference cycles
# ----------------------------------------------------------------------------
RATE = 125e6
RESET_CYCLES = 4
START_CYCLE = 8
LOCK_RUN = 4000                 # cold start, 32 us
LOCKED_FROM = 6000              # lock must be held from here in the long runs
PRESET_START_CYCLES = 64        # boost and class C before a preset start from idle restarts
RECORD = 2 ** 16                # jitter-transfer record
LONG_RUN = LOCKED_FROM + 2 * RECORD
JITTER_SEGMENT = 2 ** 15
JITTER_LOW = 10e3
JITTER_HIGH = 62.5e6
STIMULUS_TONES = 16
STIMULUS_LOW = 100e3
STIMULUS_HIGH = 20e6
STIMULUS_AMPLITUDE = 20e-15
TRANSFER_SEEDS = (1, 2)
DRIFT_LEG = 1_200_000         # 10 Hz a cycle, a fifth of the tracking slew
STEP_CYCLE = LOCKED_FROM + 2000
STEP_WATCH = 20_000
STEP_HZ = 1e6
SWEEP_POINTS = 4
SEEDS = (1, 2, 3, 4)
SUPPLY_RIPPLE_V = 0.02          # peak-to-peak on VDD
SUPPLY_RIPPLE_HZ = 10e6

# Settled: phase error within this of its final mean and frequency error, as a
# 32-cycle mean, within this of zero, from then to the end of the run
SETTLED_PHASE = 5e-12
SETTLED_FREQUENCY = 100e3
SETTLED_TAIL = 500

# Linearised loop: a decision at one edge moves prop and the DAC code at the
# next, so the phase answers one cycle later than the integration alone.
LOOP_DELAY = 1
DAC_PATH_CYCLES = 64
INTEGRAL_FRACTION = 2.0 ** -16

NOISELESS = {"ref_jitter_s": 0.0, "dco_white_c_s": 0.0, "dco_flicker_corner_hz": 0.0, "bbpd_noise_s": 0.0}


class CaseError(RuntimeError):
    pass


def control_word(start=False, preset_mode=False, hold=False, gear=None, ptrim=PTRIM_RESET, vtrim=VTRIM_RESET):
    word = (ptrim << PTRIM_SHIFT) | (vtrim << VTRIM_SHIFT)
    if start:
        word |= CONTROL_START
    if preset_mode:
        word |= CONTROL_PRESET_MODE
    if hold:
        word |= CONTROL_HOLD
    if gear is not None:
        word |= CONTROL_GEAR_FIXED | (gear << GEAR_SHIFT)
    return word


def trim_code(params):
    """vtrim code of the regulator's fit, which the model's runs write."""
    code = params.get("vtrim_mid", VTRIM_RESET)
    if code != int(code) or not 0 <= code <= 7:
        raise CaseError("vtrim_mid %r is not a vtrim code" % (code,))
    return int(code)


def cold_start(params):
    return [(START_CYCLE, ADDR_CONTROL, control_word(start=True, vtrim=trim_code(params)))]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settle_cycle(trace, tail=SETTLED_TAIL):
    """First traced cycle from which the true errors stay settled to the end, or None.

    The phase error must stay within SETTLED_PHASE of its mean over the last TAIL
    cycles, and the 32-cycle mean frequency error within SETTLED_FREQUENCY.
    """
    phase = np.asarray(trace["phase_error_s"], dtype=float)
    frequency = np.asarray(trace["freq_error_hz"], dtype=float)
    if phase.size < tail + 32 or phase.size != frequency.size:
        raise CaseError("settling needs at least %d traced cycles" % (tail + 32))
    final = phase[-tail:].mean()
    mean_frequency = np.convolve(frequency, np.ones(32) / 32, mode="full")[:frequency.size]
    good = (np.abs(phase - final) <= SETTLED_PHASE) & (np.abs(mean_frequency) <= SETTLED_FREQUENCY)
    good[:32] = False
    if not good[-tail:].all():
        return None
    bad = np.nonzero(~good)[0]
    index = bad[-1] + 1 if bad.size else 0
    return int(trace["cycle"][index])


def held_lock_cycle(run):
    """Cycle from which lock stays asserted to the end of the run, or None."""
    if not run.lock_events or run.lock_events[-1][1] != 1:
        return None
    return run.lock_events[-1][0]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@dataclass
class Setup:
    executable: Path
    folder: Path
    params: dict
    header: tuple


def _run(setup, name, cycles, seed=1, extra=None, writes=None, trace_from=None, trace_to=None):
    params = dict(setup.params)
    params.update(extra or {})
    writes = cold_start(params) if writes is None else writes
    return plant.run(setup.executable, setup.folder, name, params, cycles, seed, writes,
                     trace_from, trace_to, setup.header)


def medium_step_hz(params):
    """Medium step at the reference band, from 1/f^2 linear in capacitance."""
    return params["dco_f_hz"] * params["dco_medium_rel"] / 2


def lock_time(setup, report, restarts=None):
    """Worst cold-start lock time (s) over seeds and the DCO swept across one medium step.

    A run that does not settle within LOCK_RUN cycles counts as LOCK_RUN cycles.
    Returns the worst time, its run's name, the assertion failures and the
    number of runs that did not settle. RESTARTS, when given, is extended by the
    time from each divider restart's release to fb's first rising edge (s).
    """
    step = medium_step_hz(setup.params)
    worst, worst_case, failures, unsettled = 0.0, None, 0, 0
    for seed in SEEDS:
        for point in range(SWEEP_POINTS):
            shift = step * point / SWEEP_POINTS
            name = "lock_s%d_p%d" % (seed, point)
            run = _run(setup, name, LOCK_RUN, seed, {"fshift_hz": shift}, trace_from=0)
            failures += run.failures
            if restarts is not None:
                restarts.extend(delay for phase, _, delay in run.first_fb if phase == PHASE_RESTART)
            settled = settle_cycle(run.trace)
            locked = held_lock_cycle(run)
            if settled is None or locked is None:
                cycles = LOCK_RUN
                unsettled += 1
                verdict = "not settled and locked within %d cycles" % LOCK_RUN
            else:
                cycles = max(settled, locked) - RESET_CYCLES
                verdict = "settled at cycle %d, lock held from %d" % (settled, locked)
            seconds = cycles / RATE
            report("lock run seed %d, DCO shifted %+.3f MHz: %.2f us (%s), %d assertion failures"
                   % (seed, shift / 1e6, seconds * 1e6, verdict, run.failures))
            for message in run.assertions[:3]:
                report("  " + message)
            if seconds > worst:
                worst, worst_case = seconds, name
    return worst, worst_case, failures, unsettled


def _stimulus(bins):
    values = {"stimulus_amplitude_s": STIMULUS_AMPLITUDE, "stimulus_length": RECORD,
              "stimulus_start": LOCKED_FROM}
    values.update({"stimulus_bin_%d" % index: int(value) for index, value in enumerate(bins)})
    return values


def locked_runs(setup, report):
    """Jitter, limit-cycle spur, jitter transfer and false losses from long locked runs.

    Each seed of TRANSFER_SEEDS gives a quiet run and a run with tones on the
    reference. Both share every noise draw, so their difference is the loop's
    response to the tones alone, and the gains of the seeds are averaged. Only
    pairs that hold lock from LOCKED_FROM to the end are measured; the jitter,
    spur and transfer are None when no pair does. A seed that never locks adds
    no locked cycles, so the false losses count only over seeds that locked,
    and "never_locked" lists those seeds.
    """
    bins = spectrum.tone_bins(RECORD, STIMULUS_LOW, STIMULUS_HIGH, STIMULUS_TONES, RATE)
    window = slice(RECORD, 2 * RECORD)
    result = {"jitter_s": None, "spur_dbc": None, "spur_found": False, "bandwidth_hz": None,
              "peaking_db": None, "losses": 0, "locked_cycles": 0, "failures": 0, "never_locked": [],
              "linear": None}
    gains = []
    for seed in TRANSFER_SEEDS:
        quiet = _run(setup, "locked_s%d" % seed, LONG_RUN, seed, trace_from=LOCKED_FROM)
        driven = _run(setup, "transfer_s%d" % seed, LONG_RUN, seed, _stimulus(bins), trace_from=LOCKED_FROM)
        result["failures"] += quiet.failures + driven.failures
        first_lock = next((cycle for cycle, level in quiet.lock_events if level == 1), None)
        if first_lock is None:
            result["never_locked"].append(seed)
            report("seed %d: never locked in %d cycles, so it is not measured" % (seed, LONG_RUN))
            continue
        losses = [cycle for cycle, level in quiet.lock_events if level == 0 and cycle > first_lock]
        result["losses"] += len(losses)
        result["locked_cycles"] += LONG_RUN - first_lock
        report("seed %d: lock from cycle %d, losses of lock at %s" % (seed, first_lock, losses[:6] or "none"))

        held = all(held_lock_cycle(run) is not None and held_lock_cycle(run) <= LOCKED_FROM
                   and np.all(run.trace["gear"] == GEAR_TRACKING) for run in (quiet, driven))
        if not held:
            report("seed %d: not locked in tracking from cycle %d to the end, so it is not measured" % (seed, LOCKED_FROM))
            continue
        stimulus = driven.trace["ref_deviation_s"][window] - quiet.trace["ref_deviation_s"][window]
        response = driven.trace["output_error_s"][window] - quiet.trace["output_error_s"][window]
        gains.append(spectrum.transfer_at_bins(stimulus, response, bins))
        if result["jitter_s"] is None:
            output = quiet.trace["output_error_s"]
            result["jitter_s"] = spectrum.jitter_rms(output, RATE, JITTER_LOW, JITTER_HIGH, JITTER_SEGMENT)
            result["spur_dbc"], frequency, result["spur_found"] = spectrum.largest_spur_dbc(output, RATE, 32 * RATE)
            sigma = float(np.std(quiet.trace["phase_error_s"]))
            report("seed %d: output jitter %.1f fs rms over %d cycles, fb minus ref %.1f fs rms; %s" % (
                seed, result["jitter_s"] * 1e15, output.size, sigma * 1e15,
                "largest tone %.1f dBc at %.3f MHz" % (result["spur_dbc"], frequency / 1e6) if result["spur_found"]
                else "no tone found, detection limit %.1f dBc" % result["spur_dbc"]))
            result["linear"] = linear_transfer(setup.params, sigma, quiet.gains)
            report("seed %d: linearised loop from sigma %.1f fs at the BBPD, prop %.2f kHz and integral %.2f Hz a "
                   "decision (ratio %.1f), %d cycle of delay and the DAC's own step: bandwidth %.3f MHz, "
                   "peaking %.2f dB" % (seed, sigma * 1e15, result["linear"]["prop_hz"] / 1e3,
                                        result["linear"]["integral_hz"], result["linear"]["ratio"], LOOP_DELAY,
                                        result["linear"]["bandwidth_hz"] / 1e6, result["linear"]["peaking_db"]))
    report("long runs: %d locked cycles with noise, %d losses of lock" % (result["locked_cycles"], result["losses"]))

    if gains:
        gain = np.mean(gains, axis=0)
        frequencies = bins * RATE / RECORD
        result["bandwidth_hz"], result["peaking_db"] = spectrum.bandwidth_and_peaking(frequencies, gain)
        report("jitter transfer, %d tones of %.0f fs on the reference from %.1f to %.0f MHz, mean of %d seeds:"
               % (len(bins), STIMULUS_AMPLITUDE * 1e15, STIMULUS_LOW / 1e6, STIMULUS_HIGH / 1e6, len(gains)))
        report("  " + ", ".join("%.3g MHz %.2f dB" % (f / 1e6, 20 * np.log10(abs(g)))
                                for f, g in zip(frequencies, gain)))
    return result


def ripple_run(setup, report, seed=TRANSFER_SEEDS[0]):
    """Jitter of the locked loop with VDD's ripple on fb's delay alone.

    The run shares every noise draw with the first long locked run, so the two
    differ by the ripple's term only. Returns a dict with jitter_s (None when
    the run is not locked in tracking from LOCKED_FROM to the end), sigma_s at the
    BBPD, the delay's swing, the losses of lock after the first lock and the
    assertion failures; None when the divider's supply slope was not fitted.
    """
    params = setup.params
    if "div_supply_s_per_v" not in params:
        report("ripple run: the divider's supply slope was not fitted, so it is not run")
        return None
    if params.get("div_supply_hz") != SUPPLY_RIPPLE_HZ:
        raise CaseError("the divider's supply slope was fitted at %r Hz, not at the ripple's %g Hz"
                        % (params.get("div_supply_hz"), SUPPLY_RIPPLE_HZ))
    run = _run(setup, "ripple_s%d" % seed, LONG_RUN, seed, {"supply_ripple_v": SUPPLY_RIPPLE_V},
               trace_from=LOCKED_FROM)
    swing = 2 * abs(params["div_supply_s_per_v"]) * SUPPLY_RIPPLE_V / 2
    first_lock = next((cycle for cycle, level in run.lock_events if level == 1), None)
    losses = [cycle for cycle, level in run.lock_events if level == 0 and first_lock is not None and cycle > first_lock]
    result = {"jitter_s": None, "sigma_s": None, "swing_s": swing, "losses": len(losses),
              "failures": run.failures}
    held = held_lock_cycle(run)
    if held is None or held > LOCKED_FROM or np.any(run.trace["gear"] != GEAR_TRACKING):
        report("ripple run seed %d: not locked in tracking from cycle %d to the end (lock events %s), so it is "
               "not measured" % (seed, LOCKED_FROM, run.lock_events[:6]))
        return result
    output = run.trace["output_error_s"]
    result["jitter_s"] = spectrum.jitter_rms(output, RATE, JITTER_LOW, JITTER_HIGH, JITTER_SEGMENT)
    result["sigma_s"] = float(np.std(run.trace["phase_error_s"]))
    report("ripple run seed %d: %g mV pp at %g MHz on VDD moves fb by %.3f ps pp (%.1f ps/V at %+.1f degrees); "
           "output jitter %.1f fs rms over %d cycles, fb minus ref %.1f fs rms, losses of lock at %s, %d assertion "
           "failures" % (seed, SUPPLY_RIPPLE_V * 1e3, SUPPLY_RIPPLE_HZ / 1e6, swing * 1e12,
                         params["div_supply_s_per_v"] * 1e12, np.degrees(params.get("div_supply_phase_rad", 0.0)),
                         result["jitter_s"] * 1e15, output.size, result["sigma_s"] * 1e15, losses[:6] or "none",
                         run.failures))
    for message in run.assertions[:3]:
        report("  " + message)
    linear = linear_transfer(params, result["sigma_s"], run.gains)
    report("ripple run seed %d: linearised loop from sigma %.1f fs at the BBPD: bandwidth %.3f MHz, peaking %.2f dB"
           % (seed, result["sigma_s"] * 1e15, linear["bandwidth_hz"] / 1e6, linear["peaking_db"]))
    return result


def linear_transfer(params, sigma_s, gains):
    """Bandwidth and peaking of the linearised loop at the state where a run ended.

    SIGMA_S is fb minus ref at the BBPD, GAINS the run's loop gains: the prop
    varactor's half step, the tracking integral step in 2^-16 codes and one DAC
    code at the locked code, both through the plant's own curves. The modulator
    dithers the lowest bit, so the integral reaches the DCO through bit 0's path.
    """
    prop = gains["prop_half_step_hz"]
    integral = gains["tracking_integral"] * INTEGRAL_FRACTION * gains["code_step_hz"]
    if prop <= 0 or integral <= 0:
        raise CaseError("loop gains not positive: prop %.3g Hz, integral %.3g Hz" % (prop, integral))
    period = 1.0 / params.get("f_ref_hz", RATE)
    tau = 1.0 / (2 * np.pi * params["dac_bit_pole_hz_0"])
    means = spectrum.step_means(params["dac_bit_delay_s_0"], tau, period, DAC_PATH_CYCLES)
    bandwidth, peaking = spectrum.linear_bandwidth_and_peaking(
        sigma_s, prop, integral, LOOP_DELAY, 1 / period, 32 / period, spectrum.step_response_path(means))
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking, "prop_hz": prop, "integral_hz": integral,
            "ratio": prop / integral, "sigma_s": sigma_s}


def drift_run(setup, report, seed=1):
    """1 when lock holds while the DCO drifts from -40 C to 125 C and back, else 0.

    The ramp takes DRIFT_LEG cycles each way, far faster than a real part heats
    and still slow beside the tracking gear's slew.
    """
    extra = {"temp_low_c": -40.0, "temp_high_c": 125.0, "temp_ramp_start": LOCKED_FROM,
             "temp_ramp_cycles": DRIFT_LEG}
    cycles = LOCKED_FROM + 2 * DRIFT_LEG + 1000
    run = _run(setup, "drift", cycles, seed, extra)
    locked = held_lock_cycle(run)
    losses = [cycle for cycle, level in run.lock_events if level == 0 and cycle >= LOCKED_FROM]
    held = locked is not None and locked < LOCKED_FROM and not losses
    span = 165.0 * setup.params.get("dco_drift_hz_per_k", 0.0)
    report("drift run: lock at -40 C, ramp to 125 C from cycle %d and back over %d cycles (%.2f MHz of drift): "
           "%s, lock events %s, %d assertion failures"
           % (LOCKED_FROM, 2 * DRIFT_LEG, span / 1e6, "lock held" if held else "lock not held",
              run.lock_events[:8], run.failures))
    for message in run.assertions[:3]:
        report("  " + message)
    return int(held), run.failures


def step_run(setup, report, seed=1):
    """1 when a 1 MHz step of the free-running DCO in lock raises loss of lock, else 0.

    None when the loop was not locked as the step came.
    """
    cycles = STEP_CYCLE + STEP_WATCH
    run = _run(setup, "step", cycles, seed, {"step_hz": STEP_HZ, "step_cycle": STEP_CYCLE})
    before = [level for cycle, level in run.lock_events if cycle <= STEP_CYCLE]
    if not before or before[-1] != 1:
        report("step run: not locked when the step came at cycle %d (lock events %s), so it is not measured"
               % (STEP_CYCLE, run.lock_events[:6]))
        return None
    losses = [cycle for cycle, level in run.lock_events if level == 0 and cycle > STEP_CYCLE]
    report("step run: %.1f MHz step at cycle %d, %s" % (
        STEP_HZ / 1e6, STEP_CYCLE, "loss of lock at cycle %d" % losses[0] if losses
        else "no loss of lock within %d cycles" % STEP_WATCH))
    return 1 if losses else 0


# ----------------------------------------------------------------------------
# Phase-step response for the loop bench
# ----------------------------------------------------------------------------
def phase_step_response(params_file, state, step_s, cycles, folder, executable=None, seed=1, noise=False):
    """The model's response to a forced phase step from a given loop state.

    PARAMS_FILE is a plant params file (fit.write_corner_params writes one). STATE is a
    dict with coarse, medium (bank codes), integral (the 16-bit integral preset register:
    DAC code times 128 plus seven fraction bits), dac_gain (the DAC-gain register: codes
    per MHz with eight fraction bits), gear (0 acquisition to 4 tracking), ptrim and
    phase_s (fb minus ref time error to start from, s). The first edge of the response
    has fb at phase_s plus STEP_S (positive: fb later), and CYCLES is its length.
    FOLDER is a work folder; EXECUTABLE a harness built by plant.build (built into FOLDER
    when None). With noise False the reference jitter, DCO noise and BBPD noise are off,
    as in a transistor transient.

    The model first locks from a cold start, then loads the state through the register
    bus: it stops the logic for one cycle, so that the banks take their presets, and
    starts it in preset mode with the gear fixed, which restarts the divider. A second
    run with the same seed then moves the DCO's phase on the first edge after the
    restart, so that fb sits at phase_s plus step_s on the edge after it. Returns a dict
    of per-cycle arrays from that edge on:
      frequency_hz   DCO mean frequency over the reference cycle that ends at each edge, Hz
      phase_error_s  fb minus ref at each reference edge, s
      early, dac, prop, gear
    and restart_cycle, the harness cycle at which the response starts.
    """
    folder = Path(folder)
    executable = executable or plant.build(folder / "build")
    params = plant.read_params(params_file)
    if not noise:
        params.update(NOISELESS)
    for key in ("coarse", "medium", "integral", "dac_gain", "gear", "ptrim", "phase_s"):
        if key not in state:
            raise CaseError("state lacks %s" % key)
    if not (0 <= state["gear"] <= GEAR_TRACKING and 0 <= state["ptrim"] <= 3 and cycles >= 1):
        raise CaseError("gear, ptrim or cycles out of range")
    if not 1 <= state["dac_gain"] <= 0xFFFF:
        raise CaseError("DAC-gain register %r out of range" % (state["dac_gain"],))

    # The banks follow their presets only while the logic is idle, so it is
    # stopped for one cycle, in which the regulator barely droops.
    load = LOCKED_FROM
    vtrim = trim_code(params)
    writes = cold_start(params) + [
        (load, ADDR_PRESET, (state["medium"] << 4) | state["coarse"]),
        (load + 1, ADDR_INTEGRAL, state["integral"]),
        (load + 2, ADDR_DAC_GAIN, state["dac_gain"]),
        (load + 3, ADDR_CONTROL, control_word(ptrim=state["ptrim"], vtrim=vtrim) | CONTROL_STOP),
        (load + 4, ADDR_CONTROL, control_word(start=True, preset_mode=True, gear=state["gear"],
                                              ptrim=state["ptrim"], vtrim=vtrim)),
    ]
    # A preset start from idle runs boost and class C before the divider restarts
    total = load + 64 + PRESET_START_CYCLES + cycles
    setup = Setup(executable, folder, params, ("phase-step response",))
    first = _run(setup, "phase_probe", total, seed, writes=writes, trace_from=load)

    # The step moves the DCO on the first edge with a valid phase after the
    # restart. The fb edge of that cycle has already passed, so the step shows
    # on the next edge, where the response starts.
    phase = first.trace["phase_error_s"]
    restarted = np.nonzero((first.trace["cycle"][1:] > load + 4) & (phase[:-1] == 0) & (phase[1:] != 0))[0] + 1
    if restarted.size == 0:
        raise CaseError("the divider did not restart after the preset load")
    moved_at = int(first.trace["cycle"][restarted[0]])
    start = moved_at + 1
    move = state["phase_s"] + step_s - float(phase[restarted[0] + 1])
    run = _run(setup, "phase_step", start + cycles, seed,
               {"phase_step_s": move, "phase_step_cycle": moved_at}, writes=writes, trace_from=start)
    trace = run.trace
    landed = float(trace["phase_error_s"][0])
    if abs(landed - state["phase_s"] - step_s) > 1e-12:
        raise CaseError("the step put fb at %.2f ps on the first edge of the response, not %.2f ps"
                        % (landed * 1e12, (state["phase_s"] + step_s) * 1e12))
    if np.any(trace["gear"] != state["gear"]):
        raise CaseError("the gear left %d during the response" % state["gear"])
    frequency = trace["freq_error_hz"] + 32 * params.get("f_ref_hz", RATE)
    return {
        "frequency_hz": frequency,
        "phase_error_s": trace["phase_error_s"],
        "early": trace["early"].astype(int),
        "dac": trace["dac"].astype(int),
        "prop": trace["prop"].astype(int),
        "gear": trace["gear"].astype(int),
        "restart_cycle": start,
    }
