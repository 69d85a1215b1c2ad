# ============================================================================
# plant.py : build and run the logic around the real-number plant
# ============================================================================
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL_FILES = ROOT / "rtl" / "bc_files.f"
PLANT_SOURCES = [MODEL / "bc_plant_pkg.sv", MODEL / "bc_plant.sv", MODEL / "bc_model_tb.sv"]

# Delays in the plant are computed at run time, so Verilator cannot prove
# them non-zero.
VERILATOR_FLAGS = ["--binary", "--timing", "--assert", "-Wall", "-Wno-ZERODLY",
                   "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "-O2"]

TRACE_COLUMNS = ["cycle", "ref_deviation_s", "output_error_s", "phase_error_s", "freq_error_hz",
                 "early", "prop", "dac", "coarse", "medium", "gear", "lock", "vgood", "status"]

# Parameter names of the plant, as its params file spells them
PARAMETERS = [
    "f_ref_hz", "ref_jitter_s",
    "dco_f_hz", "dco_ref_coarse", "dco_ref_medium", "dco_coarse_rel", "dco_medium_rel",
    *["dco_fine_hz_%d" % index for index in range(9)],
    "dco_prop_hz", "dco_push_hz_per_v", "dco_vdco_v", "dco_drift_hz_per_k", "dco_temp_c",
    "dco_white_c_s", "dco_flicker_corner_hz", "dco_min_vdco_share", "dco_start_s", "dco_noboost_rate",
    "dac_gain", "dac_offset",
    *["dac_bit_pole_hz_%d" % bit for bit in range(9)], *["dac_bit_delay_s_%d" % bit for bit in range(9)],
    "bbpd_threshold_s", "bbpd_noise_s", "bbpd_meta_s", "bbpd_delay_s",
    "div_delay_s", "div_first_fb_s", "div_supply_hz", "div_supply_s_per_v", "div_supply_phase_rad",
    "ldo_vdco_v", "ldo_tau_s", "ldo_droop_v_per_s", "ldo_vgood_share", "vref_tau_fast_s", "vref_tau_slow_s",
    "vtrim_step", "vtrim_mid",
    "fshift_hz", "step_hz", "step_cycle", "phase_step_s", "phase_step_cycle",
    "temp_low_c", "temp_high_c", "temp_ramp_start", "temp_ramp_cycles",
    "stimulus_amplitude_s", "stimulus_length", "stimulus_start",
    *["stimulus_bin_%d" % index for index in range(32)],
    "supply_ripple_v",
]


class PlantError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Params files
# ----------------------------------------------------------------------------
def write_params(path, values, header=()):
    """Write VALUES as 'name value' lines after '#' HEADER lines."""
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise PlantError("unknown plant parameters: %s" % ", ".join(unknown))
    lines = ["# %s" % line for line in header]
    for name in PARAMETERS:
        if name in values:
            value = float(values[name])
            if not np.isfinite(value):
                raise PlantError("parameter %s is not finite" % name)
            lines.append("%-22s %.9g" % (name, value))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Values of a params file; a garbled line or unknown name raises."""
    path = Path(path)
    if not path.is_file():
        raise PlantError("params file missing: %s" % path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise PlantError("%s line %d: garbled: %s" % (path, number, line))
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise PlantError("%s line %d: not a number: %s" % (path, number, fields[1])) from None
    return values


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def rtl_sources():
    if not RTL_FILES.is_file():
        raise PlantError("logic file list missing: %s" % RTL_FILES)
    sources = []
    for line in RTL_FILES.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith(("#", "//")):
            path = ROOT / line
            if not path.is_file():
                raise PlantError("%s names a missing file: %s" % (RTL_FILES, line))
            sources.append(path)
    return sources


def build(folder, jobs=2):
    """Verilate the logic with the plant and harness with JOBS compilers; returns the executable."""
    folder = Path(folder)
    if shutil.which("verilator") is None:
        raise PlantError("verilator not on PATH")
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    command = ["verilator", *VERILATOR_FLAGS, "--top-module", "bc_model_tb", "-Mdir", str(objects),
               "-o", "model_sim", *map(str, PLANT_SOURCES[:2]), *map(str, rtl_sources()),
               str(PLANT_SOURCES[2])]
    log = folder / "build.log"
    folder.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, MAKEFLAGS="-j%d" % jobs))
    executable = objects / "model_sim"
    if result.returncode != 0 or not executable.is_file():
        raise PlantError("Verilator build failed, see %s:\n%s" % (log, log.read_text()[-3000:]))
    return executable


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
@dataclass
class Run:
    cycles: int
    failures: int
    lock_events: list      # (cycle, level)
    assertions: list       # assertion messages
    trace: dict            # column name -> array
    log: str
    gains: dict            # loop gains at the end: tracking integral step, prop half step, DAC code step
    first_fb: list = field(default_factory=list)  # (phase, cycle, seconds), divider release to fb's first rise


def write_script(path, writes):
    """Bus writes as 'cycle address data' lines, in rising cycle order."""
    lines = []
    last = -1
    for cycle, address, data in writes:
        if cycle <= last or not 0 <= address <= 7 or not 0 <= data <= 0xFFFF:
            raise PlantError("bad bus write (%r, %r, %r)" % (cycle, address, data))
        lines.append("%d %d %d" % (cycle, address, data))
        last = cycle
    Path(path).write_text("\n".join(lines) + "\n")


def read_trace(path):
    """Columns of a harness trace; a short or garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise PlantError("trace missing: %s" % path)
    text = path.read_text()
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise PlantError("trace %s is empty" % path)
    if any(len(row) != len(TRACE_COLUMNS) for row in rows):
        raise PlantError("trace %s has a line without %d fields" % (path, len(TRACE_COLUMNS)))
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PlantError("trace %s holds a field that is not a number" % path) from None
    if not np.all(np.isfinite(data)):
        raise PlantError("trace %s holds a value that is not finite" % path)
    if np.any(np.diff(data[:, 0]) != 1):
        raise PlantError("trace %s skips or repeats a cycle" % path)
    return {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def run(executable, folder, name, params, cycles, seed=1, writes=(), trace_from=None, trace_to=None,
        header=()):
    """Run the harness once and return its Run; a crash or a missing summary raises."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "params.txt"
    write_params(params_file, params, header)
    script = folder / "script.txt"
    write_script(script, writes)
    trace_file = folder / "trace.txt"
    arguments = [str(Path(executable).resolve()), "+params=%s" % params_file.resolve(), "+seed=%d" % seed, "+cycles=%d" % cycles,
                 "+script=%s" % script.resolve()]
    if trace_from is not None:
        arguments += ["+trace=%s" % trace_file.resolve(), "+trace_from=%d" % trace_from,
                      "+trace_to=%d" % (cycles if trace_to is None else trace_to)]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise PlantError("%s exited %d:\n%s" % (name, result.returncode, log[-2000:]))
    finished = re.search(r"^cycles (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^assertion failures (\d+)$", log, re.MULTILINE)
    if not finished or not failures:
        raise PlantError("%s ended without its summary:\n%s" % (name, log[-2000:]))
    events = [(int(cycle), int(level)) for level, cycle in re.findall(r"^lock (\d) at cycle (\d+)$", log, re.MULTILINE)]
    assertions = re.findall(r"^assertion \w+ failed.*$", log, re.MULTILINE)
    trace = read_trace(trace_file) if trace_from is not None else {}
    return Run(int(finished.group(1)), int(failures.group(1)), events, assertions, trace, log, loop_gains(log),
               first_fb_delays(log))


def first_fb_delays(log):
    """(phase, cycle, seconds) of each 'first fb' line of a run log; a garbled one raises."""
    delays = []
    for line in re.findall(r"^first fb .*$", log, re.MULTILINE):
        found = re.fullmatch(r"first fb (\d+\.\d) ps after a release in phase (\d) at cycle (\d+)", line)
        if not found:
            raise PlantError("run log holds a garbled first fb line: %s" % line)
        delays.append((int(found.group(2)), int(found.group(3)), float(found.group(1)) * 1e-12))
    return delays


GAIN_LINES = {"tracking_integral": r"^tracking integral step (\d+)$",
              "prop_half_step_hz": r"^prop half step hz (\S+)$",
              "code_step_hz": r"^dac code step hz (\S+)$"}


def loop_gains(log):
    """The loop gains that the harness prints at the end of a run; a missing or garbled one raises."""
    gains = {}
    for name, pattern in GAIN_LINES.items():
        found = re.search(pattern, log, re.MULTILINE)
        try:
            gains[name] = float(found.group(1))
        except (AttributeError, ValueError):
            raise PlantError("run log lacks a readable %s line" % name.replace("_", " ")) from None
        if not np.isfinite(gains[name]):
            raise PlantError("run log gives %s as %s" % (name, found.group(1)))
    return gains
