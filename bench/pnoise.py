# ============================================================================
# pnoise.py : DCO phase-noise estimate from ISF and .noise
# ============================================================================
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Estimator settings
# ----------------------------------------------------------------------------
OFFSET = 1e6                 # offset of the reported figure
F_TARGET = 4.0e9             # carrier that the figure is referred to

# Kicks
KICKS = 20
KICK_CHARGE = 0.6e-15        # about 1e-3 of the tank charge at tt
LINEARITY_FACTOR = 2.0       # the extra kick carries this many charges
KICK_WIDTH = 5e-12           # Gaussian sigma, one time step
START = 39e-9                # amplitude within 0.2 % of its final value
PAUSE = 36e-9                # start-up read here, before the first kick's window
UNSET = 1.0                  # kick time held before the pause, far past the run
PERIOD_SPAN = 5e-9           # crossings that set the kicks' period
SETTLE = 3.0e-9              # phase step within 0.3 % of its final value
WINDOW = 2.5e-9              # crossings fitted on each side of a kick
# A 2 ns settle (4.8 ns spacing) kept the ISF's rms within 0.1 % but moved the
# flicker corner by 8 % at tt and 17 % at ss, so the spacing stays.
SPACING = 5.8e-9
GUARD = 4 * KICK_WIDTH       # crossings this close to a kick are skipped
MIN_SIDE_CROSSINGS = 6
HARMONICS = 5
LINEARITY_LIMIT = 5.0        # percent of the ISF's rms

# Frozen bias points
POINTS = 24
LOW_FREQUENCIES = (1e4, 1e5)
HOLD_INDUCTANCE = 1e6        # sets a node's DC value, open at the noise frequencies
SUM_TOLERANCE = 0.01
RESIDUAL_SHARE = 0.01        # unprobed flicker bounds, share of the white term
LOW_OFFSET = 1e4             # at the lowest offset of the jitter band

# Noise sources, by instance name of the core and the coil
SOURCES = [
    ("pair", r"^xm[12]$"),
    ("tail", r"^xm[td]$"),
    ("coil", r"^xcoil$"),
    ("bias_resistors", r"^xr"),
    ("varactor", r"^xv"),
    ("mim_capacitors", r"^xc"),
    ("banks_and_controls", r"^x[sip]|^xbuf$"),
]
OTHER = "other"

BENCH_PORTS = ["tp", "tn", "vdco", "0", "vb", "ibias", "vfine", "prop", "ptrim1", "ptrim0",
               "coarse3", "coarse2", "coarse1", "coarse0",
               "medium3", "medium2", "medium1", "medium0", "fast"]

# Ports whose source noise reaches the core, with the block that drives each
NOISE_PORTS = [
    ("ibias", "A", "bias"),
    ("vb",    "V", "bias"),
    ("vfine", "V", "dac"),
    ("vdco",  "V", "ldo"),
]
PORT_OFFSETS = (1e5, 1e6)    # offsets of the by-source figures
NOISE_OUTPUTS = [port for port, _, _ in NOISE_PORTS] + ["ibias_open", "sum"]
SETTING = dco.Setting(coarse=8, medium=8)

# Core's fast port. In lock it is low and the tail gate sits behind its RC
# filter, so the kicked run, the frozen points and the port noise decks hold it
# low. The port step run holds it high, because through the filter an ibias
# step would reach the tail gate with a time constant of 87 us at tt and
# 107 us at ss, and the bypass gives the same DC sensitivity.
LOCK_FAST = 0
STEP_FAST = 1

# Port steps, in the order taken, with the settle before each window. With
# fast high the tail gate follows an ibias step through the bypass switch
# and the diode, a pole at 9.1 MHz at tt and 6.0 MHz at ss (17 and 26 ns),
# so the ibias step gets 140 ns, 5.3 time constants at ss. A VDCO step dips
# the frequency by up to 4 MHz, 40 times its final step at ss, and recovers
# with a 4 ns time constant, so it needs 35 ns. A vb step has a tail of about
# 20 ns that would run on into a later window, so it comes last.
PORT_STEPS = [
    ("ibias", 1e-6, 140e-9),
    ("vdco",  0.05, 35e-9),
    ("vb",    0.02, 40e-9),
]
# The VDCO step nearly cancels at ss (about +0.1 MHz), so its settling is
# judged against 25 kHz, 0.5 MHz/V. That is under 2 % of the vb and vfine
# sensitivities through which the regulator's noise also reaches the core.
SETTLE_FLOORS = {"vdco": 25e3}
PORT_START = 30e-9           # kicked start settled within 1 % of the ibias step
PORT_WINDOW = 7e-9           # 26 cycles or more at every corner
# A window half a window earlier may read no more than this share of the
# step apart, so a response slower than the run (a filter inside the core,
# say) fails instead of giving a low sensitivity.
PORT_SETTLE_LIMIT = 0.05
PORT_EDGE = 100e-12
FINE_SPAN = 0.06             # V either side of mid-scale for the fine slope

# Port noise deck
DAC_MID_CODE = 256
VTRIM_CODE = 4               # the logic's reset code, as in the model's runs
NOISE_SCALE = 1e-6           # summing nodes in MHz, so their DC stays small

# Tail gate filter
TAIL_GATE = "tg"             # the core's filtered tail gate node
FILTER_REFERENCE = 1.0       # Hz, far below the filter's pole, read as DC
FILTER_PHASE_LIMIT = 0.01    # rad, largest phase of the transfer read as DC


class PhaseNoiseError(spicerun.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Crossings and kick responses
# ----------------------------------------------------------------------------
def rising_crossings(time, signal):
    """Rising zero crossings of SIGNAL, by cubic inverse interpolation through four samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise PhaseNoiseError("time and signal must be equal 1-D arrays of four samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise PhaseNoiseError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise PhaseNoiseError("time does not rise strictly")
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    rising = rising[(rising >= 1) & (rising + 2 < len(signal))]
    crossings = np.empty(len(rising))
    for number, index in enumerate(rising):
        volts = signal[index - 1:index + 3]
        times = time[index - 1:index + 3]
        crossings[number] = sum(times[i] * np.prod([-volts[j] / (volts[i] - volts[j])
                                                    for j in range(4) if j != i])
                                for i in range(4))
    return crossings


def kick_response(crossings, kick_time, settle=SETTLE, window=WINDOW, guard=GUARD):
    """Phase of a kick in the cycle and the phase step that it leaves, both in radians.

    The crossings before and after the kick are fitted together by one cubic in
    the cycle index, for the slow drift, plus a step after the kick. Phase zero is
    the rising zero crossing, and a positive step means earlier crossings.
    Returns (phase, step, period).
    """
    crossings = np.asarray(crossings, dtype=float)
    index = np.arange(len(crossings))
    before = (crossings >= kick_time - window) & (crossings < kick_time - guard)
    after = (crossings > kick_time + settle) & (crossings <= kick_time + settle + window)
    if np.count_nonzero(before) < MIN_SIDE_CROSSINGS or np.count_nonzero(after) < MIN_SIDE_CROSSINGS:
        raise PhaseNoiseError("kick at %.4g s: %d crossings before and %d after, %d needed on each side"
                              % (kick_time, np.count_nonzero(before), np.count_nonzero(after),
                                 MIN_SIDE_CROSSINGS))
    last = int(index[before][-1])
    used = before | after

    # Cycles counted in tens keep the cubic's columns of similar size
    cycles = (index[used] - last) / 10.0
    design = np.column_stack([np.ones_like(cycles), cycles, cycles ** 2, cycles ** 3,
                              after[used].astype(float)])
    fit = np.linalg.lstsq(design, crossings[used], rcond=None)[0]
    period = fit[1] / 10.0
    if not period > 0:
        raise PhaseNoiseError("kick at %.4g s: no period in the fit" % kick_time)
    phase = 2 * math.pi * ((kick_time - fit[0]) / period % 1.0)
    step = -2 * math.pi * fit[4] / period
    return phase, step, period


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------
def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients [c0, a1, b1, a2, b2, ...] of samples at PHASES."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise PhaseNoiseError("phases and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise PhaseNoiseError("ISF samples hold a value that is not finite")
    if len(phases) < 2 * harmonics + 3:
        raise PhaseNoiseError("%d ISF samples for %d harmonics" % (len(phases), harmonics))
    design = fourier_basis(phases, harmonics)
    return np.linalg.lstsq(design, values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.atleast_1d(phases), harmonics) @ np.asarray(coefficients)


def linearity_deviation(coefficients, rms, phase, sensitivity):
    """Departure of the double kick's SENSITIVITY from the fitted ISF at its own PHASE,
    in percent of the ISF's RMS.

    The double kick is read at its measured phase, because the period drifts
    between the scheduling run and the kicked one.
    """
    if not rms > 0:
        raise PhaseNoiseError("the ISF's rms must be positive")
    return 100 * abs(sensitivity - float(fourier_value(coefficients, phase)[0])) / rms


def deconvolve(coefficients, width):
    """Fourier coefficients of the ISF before smoothing by a Gaussian kick of WIDTH radians."""
    coefficients = np.array(coefficients, dtype=float)
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        coefficients[2 * order - 1:2 * order + 1] /= math.exp(-0.5 * (order * width) ** 2)
    return coefficients


def isf_from_kicks(crossings, kick_times, charges):
    """Sensitivity dphi/dq in rad/C at each kick, with the kicks' phases.

    Returns (phases, sensitivities, periods) as arrays in kick order.
    """
    if len(kick_times) != len(charges):
        raise PhaseNoiseError("%d kick times for %d charges" % (len(kick_times), len(charges)))
    phases, sensitivities, periods = [], [], []
    for kick_time, charge in zip(kick_times, charges):
        if not charge > 0:
            raise PhaseNoiseError("kick charge must be positive, got %r" % charge)
        phase, step, period = kick_response(crossings, kick_time)
        phases.append(phase)
        sensitivities.append(step / charge)
        periods.append(period)
    return np.array(phases), np.array(sensitivities), np.array(periods)


# ----------------------------------------------------------------------------
# Cyclostationary combination
# ----------------------------------------------------------------------------
def flicker_coefficient(frequencies, densities):
    """Flicker coefficient K (density K/f) from densities at two low frequencies.

    The white floor is the same at both and cancels. A slightly negative
    difference from rounding is clipped to zero.
    """
    low, high = frequencies
    if not 0 < low < high:
        raise PhaseNoiseError("low frequencies must rise: %r" % (frequencies,))
    first, second = (np.asarray(value, dtype=float) for value in densities)
    if np.any(first < 0) or np.any(second < 0):
        raise PhaseNoiseError("negative noise density")
    return np.maximum((first - second) / (1.0 / low - 1.0 / high), 0.0)


def combine(sensitivity, white, flicker):
    """White-FM and flicker coefficients of each device.

    SENSITIVITY is dphi/dq (rad/C) at the frozen points, spread evenly over one
    cycle. WHITE maps each device to its differential noise current density at
    the points (A^2/Hz, at the oscillation frequency). FLICKER maps each device
    to its signed flicker modulation at the points (A, so that the density is
    modulation^2 / f). Returns {device: (a, b)} with L(f) = a/f^2 + b/f^3,
    a in Hz and b in Hz^2.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size < 4:
        raise PhaseNoiseError("sensitivity needs four points or more")
    if set(white) != set(flicker):
        raise PhaseNoiseError("white and flicker name different devices")
    scale = 8 * math.pi ** 2
    result = {}
    for device in white:
        density = np.asarray(white[device], dtype=float)
        modulation = np.asarray(flicker[device], dtype=float)
        if density.shape != sensitivity.shape or modulation.shape != sensitivity.shape:
            raise PhaseNoiseError("device %s: %s white and %s flicker points for %d sensitivity points"
                                  % (device, density.shape, modulation.shape, sensitivity.size))
        if np.any(density < 0) or not np.all(np.isfinite(density)) or not np.all(np.isfinite(modulation)):
            raise PhaseNoiseError("device %s: negative or non-finite noise" % device)
        white_fm = float(np.mean(sensitivity ** 2 * density)) / scale
        flicker_fm = float(np.mean(sensitivity * modulation)) ** 2 / scale
        result[device] = (white_fm, flicker_fm)
    return result


def choose_probes(sensitivity, flicker, probes, white_fm):
    """Probes whose flicker sign is needed, largest bound first.

    A device's flicker term is at most (mean |s| |m|)^2 / (8 pi^2). Probes are
    taken until the bounds left add up to no more than RESIDUAL_SHARE of the
    white term at LOW_OFFSET.
    """
    scale = 8 * math.pi ** 2
    bounds = {device: float(np.mean(np.abs(sensitivity) * np.abs(modulation))) ** 2 / scale
              for device, modulation in flicker.items()}
    ranked = sorted(probes, key=lambda probe: -bounds.get(probe[0], 0.0))
    left = sum(bounds.get(probe[0], 0.0) for probe in ranked)
    chosen = []
    for probe in ranked:
        if left <= RESIDUAL_SHARE * white_fm * LOW_OFFSET:
            break
        chosen.append(probe)
        left -= bounds.get(probe[0], 0.0)
    return chosen


def level_dbc(white_fm, flicker_fm, offset=OFFSET):
    """Single-sideband phase noise in dBc/Hz at OFFSET from a/f^2 + b/f^3."""
    if white_fm < 0 or flicker_fm < 0 or white_fm + flicker_fm <= 0:
        raise PhaseNoiseError("phase-noise coefficients must be positive: %g, %g" % (white_fm, flicker_fm))
    return 10 * math.log10(white_fm / offset ** 2 + flicker_fm / offset ** 3)


def source_of(device):
    """Noise-source group of an instance name."""
    for name, pattern in SOURCES:
        if re.search(pattern, device, re.IGNORECASE):
            return name
    return OTHER


def by_source(coefficients):
    """Sum of (a, b) over the devices of each source group."""
    groups = {}
    for device, (white_fm, flicker_fm) in coefficients.items():
        total = groups.setdefault(source_of(device), [0.0, 0.0])
        total[0] += white_fm
        total[1] += flicker_fm
    return {name: tuple(total) for name, total in groups.items()}


def largest_source(levels):
    """Name of the source with the highest level in dBc/Hz."""
    if not levels:
        raise PhaseNoiseError("no noise sources")
    return max(levels, key=lambda name: levels[name])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def read_ascii_raw(path):
    """Names and values (points by variables) of an ascii ngspice raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError("raw file missing: %s" % path)
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PhaseNoiseError("%s is not an ascii raw file" % path) from None
    if "Flags: real" not in lines:
        raise PhaseNoiseError("%s does not hold a real plot" % path)
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise PhaseNoiseError("%s: garbled variable line %r" % (path, line))
        names.append(fields[2].lower())
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and len(numbers) % count == 0:
            fields = fields[1:]
        if len(fields) != 1:
            raise PhaseNoiseError("%s: garbled value line %r" % (path, line))
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise PhaseNoiseError("%s: not a number: %r" % (path, line)) from None
    if len(numbers) != count * points or points < 1:
        raise PhaseNoiseError("%s: %d values for %d variables at %d points" % (path, len(numbers), count, points))
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise PhaseNoiseError("%s holds a value that is not finite" % path)
    return names, data


def device_densities(names, data):
    """Noise density of each top-level instance, per frequency point.

    The sense output is 1 V per A of differential tank current, so its V^2/Hz
    are the A^2/Hz of that current.

    ngspice writes each noise generator's total as onoise_<type>.<instance>...
    and its parts as that name with a suffix, so a name that extends another
    by an underscore is a part and is left out.
    """
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in names or not vectors:
        raise PhaseNoiseError("no noise vectors in the noise plot")
    generators = [name for name in vectors
                  if not any(other != name and name.startswith(other + "_") for other in vectors)]
    densities = {}
    for name in generators:
        parts = name[len("onoise_"):].split(".")
        if len(parts) < 2:
            raise PhaseNoiseError("noise vector %s names no instance" % name)
        instance = parts[1]
        column = data[:, names.index(name)] ** 2
        densities[instance] = densities.get(instance, 0.0) + column
    total = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(densities.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise PhaseNoiseError("device noise sums to %s, the total is %s" % (summed, total))
    return densities


def transfers(log_text):
    """Signed low-frequency transfer of each probed instance, from the 'transfer NAME VALUE' lines."""
    found = {}
    for name, value in re.findall(r"^transfer (\S+) (\S+)\s*$", log_text, re.MULTILINE):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise PhaseNoiseError("transfer of %s is not a number: %r" % (name, value)) from None
    return found


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def parse_value(word):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise PhaseNoiseError("not a SPICE number: %r" % word)
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def coil_inductance(header_path):
    """Sum of the inductors of subcircuit coil, from the files that the header includes."""
    for line in Path(header_path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            if path.is_file() and re.search(r"^\.subckt\s+coil\b", path.read_text(), re.MULTILINE | re.IGNORECASE):
                _, body = dco.subckt_lines(path.read_text(), "coil")
                values = [parse_value(line.split()[3]) for line in body if line[0] in "lL"]
                if not values:
                    raise PhaseNoiseError("coil in %s has no inductor" % path)
                return sum(values)
    raise PhaseNoiseError("no coil subcircuit among the header's includes")


def flat_core(ports, body):
    """The core's element lines at the top level, named as bench nodes.

    Returns (lines, inner nodes, probes), where a probe is (instance, node a,
    node b) across a device channel or resistor that can carry flicker noise.
    """
    named_ports = ["0" if port.lower() == "vss" else port.lower() for port in ports]
    if named_ports != BENCH_PORTS:
        raise PhaseNoiseError("dco_core ports are %s, expected %s" % (" ".join(ports), " ".join(BENCH_PORTS)))
    mapping = {port.lower(): node for port, node in zip(ports, BENCH_PORTS)}
    lines, inner, probes = [], set(), []
    for line in body:
        words = line.split()
        name = words[0]
        if name[0] in "xX":
            count = len([word for word in words[1:] if "=" not in word]) - 1
            nodes, rest = words[1:1 + count], words[1 + count:]
        elif name[0] in "rRcClL":
            nodes, rest = words[1:3], words[3:]
        else:
            raise PhaseNoiseError("unexpected element in dco_core: %s" % name)
        named = [mapping.get(node.lower(), "xdco.%s" % node.lower()) for node in nodes]
        inner |= {node for node in named if node.startswith("xdco.")}
        lines.append(" ".join([name] + named + rest))
        model = rest[0].lower() if rest else ""
        if name[0] in "xX" and "mos" in model and named[0] != named[2]:
            probes.append((name.lower(), named[0], named[2]))
        elif name[0] in "xX" and model.startswith(("rppd", "rsil", "rhigh")):
            probes.append((name.lower(), named[0], named[1]))
    return lines, sorted(inner), probes


def is_schematic(body):
    """A schematic core carries its estimated wire loads (Cw_*), an extracted one has none."""
    return any(line.split()[0].lower().startswith("cw_") for line in body)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def kick_schedule(crossings, start=None):
    """Kick centre times and charges, at evenly spread phases of the cycle.

    CROSSINGS come from the kicked run's own start-up, so the kicks land at the
    phases asked for within the drift of the period. With START, the origin is
    the last crossing before START, counted on from the last one seen. The last
    kick doubles the charge at the first kick's phase and checks linearity.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < MIN_SIDE_CROSSINGS:
        raise PhaseNoiseError("start-up run shows %d crossings, so the DCO has not started" % crossings.size)
    recent = crossings[crossings >= crossings[-1] - PERIOD_SPAN]
    if len(recent) < MIN_SIDE_CROSSINGS:
        raise PhaseNoiseError("start-up run ends with %d crossings, %d needed" % (len(recent), MIN_SIDE_CROSSINGS))
    period = float(np.polyfit(np.arange(len(recent)), recent, 1)[0])
    origin = crossings[-1]
    if start is not None and period > 0:
        origin += math.floor((start - origin) / period) * period
    return kicks_from(origin, period)


def kicks_from(origin, period):
    """Kick times and charges from ORIGIN on, spread in phase by a known PERIOD.

    Any ORIGIN spreads the kicks evenly over the cycle; the phases themselves
    are read from the kicked run.
    """
    if not period > 0:
        raise PhaseNoiseError("no period for the kicks")
    cycles = math.ceil(SPACING / period)
    times, charges = [], []
    for number in range(KICKS + 1):
        fraction = (number % KICKS) / KICKS
        times.append(origin + (1 + number * cycles + fraction) * period)
        charges.append(KICK_CHARGE * (LINEARITY_FACTOR if number == KICKS else 1.0))
    return times, charges


def isf_deck(setting, env, charges, stop):
    """The dco bench's deck to STOP, with charge kicks timed by held node voltages.

    Source Vkick<n> holds kick n's time, far past the run until the pause sets
    it. The deck has no .control section, because the run is driven through a pipe.
    """
    lines = dco.dco_deck(setting, env, []).split("\n")
    tran = [index for index, line in enumerate(lines) if line.lower().startswith(".tran ")]
    control = [index for index, line in enumerate(lines) if line.lower() in (".control", ".endc")]
    if len(tran) != 1 or len(control) != 2 or control[0] < tran[0]:
        raise PhaseNoiseError("the dco deck has %d .tran lines and %d .control marks, expected one .tran "
                              "before one .control section" % (len(tran), len(control)))
    del lines[control[0]:control[1] + 1]

    # Gaussian kicks from behavioural sources set no breakpoints. A pulse's
    # breakpoints shorten the steps around it, and trap's phase error then
    # moves by a few fs, as much as the kick itself.
    kicks = ["* Charge kicks into tp, out of tn"]
    for number, charge in enumerate(charges):
        peak = charge / (KICK_WIDTH * math.sqrt(2 * math.pi))
        kicks.append("Vkick%d kick%d 0 %g" % (number, number, UNSET))
        kicks.append("Bpn%d tn tp I = %.9g * exp(-0.5 * ((time - v(kick%d)) / %g) * ((time - v(kick%d)) / %g))"
                     % (number, peak, number, KICK_WIDTH, number, KICK_WIDTH))
    lines[tran[0]:tran[0] + 1] = kicks + ["", ".tran %g %g 0 %g" % (dco.STEP, stop, dco.STEP)]
    return "\n".join(lines)


class Pipe:
    """ngspice in pipe mode, driven one command group at a time, its transcript as the log."""

    MARK = "@@pnoise-done"

    def __init__(self, deck_text, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spicerun.kit_spiceinit())
        self.deck = folder / (name + ".sp")
        self.deck.write_text(deck_text)
        self.log = open(folder / (name + ".log"), "w")
        environment = spicerun.kit_env()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            self.log.close()
            raise PhaseNoiseError("ngspice did not start: %s" % error) from None

    def send(self, *commands):
        """Run COMMANDS, returning their output; a fatal message or an early exit raises."""
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands) + "echo %s\n" % self.MARK)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise PhaseNoiseError("%s: ngspice has exited" % self.deck) from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        else:
            raise PhaseNoiseError("%s: ngspice exited during %s" % (self.deck, "; ".join(commands)))
        text = "".join(output)
        for pattern in spicerun.FATAL_PATTERNS:
            match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
            if match:
                line = text[match.start():text.find("\n", match.start())]
                raise PhaseNoiseError("%s: %s" % (self.deck, line.strip()))
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code


def frozen_deck(env, setting, states, core_lines, inner, f0=None, probes=()):
    """The frozen bias points in one deck: tank held at AC ground, every inner node
    held at DC only, the hold sources altered from point to point.

    With F0 each point runs .noise at the low frequencies and at F0, otherwise
    the AC transfer of every probe.
    """
    vdd = env["SIGNOFF_VDD"]
    values = states[0]
    lines = [
        "pn bench : %d frozen bias points at %s" % (len(states), env["SIGNOFF_CORNER"]),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "* KLU gives wrong .noise results",
        ".options sparse",
        "",
        "* Supplies and controls at their values in the transient",
        "Vdrv vdrv 0 %g" % vdd,
        "Iref vdco ibias %g" % dco.IBIAS,
        "Vsprop sprop 0 %g" % (vdd * setting.prop),
        "Xbuf prop sprop vdrv 0 sg13g2_buf_1",
    ]
    held = [node for node in BENCH_PORTS if node not in ("tp", "tn", "0", "ibias", "prop")]
    lines += ["V%s %s 0 %.9g" % (node, node, values[node]) for node in held]
    lines += ["", "* Coil and core", "Xcoil tp tn vdco coil"] + core_lines
    lines += [
        "",
        "* Tank held, differential current sensed",
        "Vtp tp 0 dc %.9g ac %d" % (values["tp"], 1 if f0 else 0),
        "Vtn tn 0 dc %.9g" % values["tn"],
        "Hsp sense mid Vtp 0.5",
        "Hsn mid 0 Vtn -0.5",
        "",
        "* Inner nodes held for the operating point only",
    ]
    for number, node in enumerate(inner):
        lines.append("Vhold%d hold%d 0 %.9g" % (number, number, values[node]))
        lines.append("Lhold%d hold%d %s %g" % (number, number, node, HOLD_INDUCTANCE))
    lines += ["", "* Flicker transfer probes"]
    for number, (_, first, second) in enumerate(probes):
        lines.append("Iprobe%d %s %s dc 0 ac 0" % (number, first, second))

    sources = [("v" + node, node) for node in held + ["tp", "tn"]]
    sources += [("vhold%d" % number, node) for number, node in enumerate(inner)]
    lines += ["", ".control", "set filetype=ascii"]
    for point, values in enumerate(states):
        lines.append('echo "frozen point %d"' % point)
        lines += ["alter %s dc = %.9g" % (source, values[node]) for source, node in sources]
        lines.append("op")
        if f0:
            # Plots are numbered afresh after destroy, so every point writes noise1 and noise3
            lines += [
                "noise v(sense) Vtp dec 1 %g %g 1" % LOW_FREQUENCIES,
                "setplot noise1",
                "write low%02d.raw" % point,
                "noise v(sense) Vtp lin 1 %.9g %.9g 1" % (f0, f0),
                "setplot noise3",
                "write high%02d.raw" % point,
            ]
        for number, (name, _, _) in enumerate(probes):
            lines += [
                "alter @iprobe%d[acmag]=1" % number,
                "ac lin 1 %g %g" % (LOW_FREQUENCIES[0], LOW_FREQUENCIES[0]),
                "let transfer = real(v(sense))",
                'echo "transfer %s $&transfer"' % name,
                "alter @iprobe%d[acmag]=0" % number,
            ]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def kicked_run(env, folder, setting, save):
    """One kicked run, paused after its start-up to schedule the kicks.

    Returns (waves, crossings, kick times, charges).
    """
    charges = [KICK_CHARGE] * KICKS + [KICK_CHARGE * LINEARITY_FACTOR]
    # The run's end is set at the pause, so the deck's own only bounds it
    bound = START + (KICKS + 2) * (SPACING + 1e-9) + SETTLE + WINDOW
    folder = Path(folder) / "isf"
    pipe = Pipe(isf_deck(setting, env, charges, bound), folder, "isf")
    try:
        pipe.send("set filetype=binary", "stop when time > %g" % PAUSE, "run", "delete all",
                  "write start.raw time v(tp) v(tn)")
        start = dco.read_raw(folder / "start.raw")
        if start["time"][-1] < PAUSE:
            raise PhaseNoiseError("the kicked run ended at %g s, before its pause" % start["time"][-1])
        times, _ = kick_schedule(rising_crossings(start["time"], start["v(tp)"] - start["v(tn)"]), START)
        stop = times[-1] + SETTLE + WINDOW + 0.5e-9
        if stop > bound:
            raise PhaseNoiseError("the kicks need %g s, the deck runs to %g s" % (stop, bound))
        pipe.send(*["alter vkick%d dc = %.15g" % (number, time) for number, time in enumerate(times)],
                  "stop when time > %.15g" % stop, "resume", "delete all",
                  "write dco.raw time %s" % " ".join("v(%s)" % node for node in save))
    finally:
        code = pipe.close()
    if code != 0:
        raise PhaseNoiseError("ngspice exited %d on %s" % (code, pipe.deck))
    waves = dco.read_raw(folder / "dco.raw")
    if waves["time"][-1] < stop:
        raise PhaseNoiseError("the kicked run ended at %g s, before its last kick settled" % waves["time"][-1])
    crossings = rising_crossings(waves["time"], waves["v(tp)"] - waves["v(tn)"])
    return waves, crossings, times, charges


def frozen_states(waves, crossings, first_kick, save):
    """Node voltages at POINTS even phases of the last whole cycle before the first kick."""
    ahead = crossings[crossings < first_kick - GUARD]
    if len(ahead) < 2:
        raise PhaseNoiseError("no whole cycle before the first kick")
    start, period = ahead[-2], ahead[-1] - ahead[-2]
    states = []
    for point in range(POINTS):
        instant = start + period * point / POINTS
        states.append({node: float(np.interp(instant, waves["time"], waves["v(%s)" % node])) for node in save})
    cycle = (waves["time"] >= start) & (waves["time"] <= start + period)
    differential = waves["v(tp)"][cycle] - waves["v(tn)"][cycle]
    amplitude = float(np.max(differential) - np.min(differential)) / 2
    if amplitude < dco.MIN_AMPLITUDE:
        raise PhaseNoiseError("no oscillation before the first kick, %.3f V pk" % amplitude)
    return states, amplitude


def frozen_runs(env, folder, setting, states, core_lines, inner, f0=None, probes=()):
    """Every frozen point in one run of frozen_deck.

    With F0 the (low, high) densities of every device are returned by point,
    otherwise the probes' transfers by point.
    """
    name = "noise" if f0 else "transfer"
    folder = Path(folder) / name
    log = spicerun.run(frozen_deck(env, setting, states, core_lines, inner, f0, probes), folder, name)
    chunks = re.split(r"^frozen point \d+\s*$", log, flags=re.MULTILINE)[1:]
    if len(chunks) != len(states):
        raise PhaseNoiseError("%s: %d of %d frozen points ran" % (folder, len(chunks), len(states)))
    if not f0:
        return [transfers(chunk) for chunk in chunks]
    return [(device_densities(*read_ascii_raw(folder / ("low%02d.raw" % point))),
             device_densities(*read_ascii_raw(folder / ("high%02d.raw" % point)))) for point in range(len(states))]


def device_noise(noise):
    """White density at f0 and flicker modulation of every device at every point,
    from the (low, high) densities of each point."""
    devices = sorted(noise[0][1])
    if any(sorted(low) != devices or sorted(high) != devices for low, high in noise):
        raise PhaseNoiseError("the frozen points name different devices")
    white, flicker = {}, {}
    for device in devices:
        white[device] = np.array([high[device][0] for _, high in noise])
        low = [np.array([densities[device][index] for densities, _ in noise]) for index in range(2)]
        flicker[device] = np.sqrt(flicker_coefficient(LOW_FREQUENCIES, low))
    return white, flicker


def modulation_signs(found, states, probes):
    """Sign of the low-frequency transfer into the tank times that of the device's current.

    FOUND holds each point's transfers by instance and STATES its node
    voltages. A device's current flows from its first probe node to its second
    when the voltage across them is positive.
    """
    if len(found) != len(states):
        raise PhaseNoiseError("%d points of transfers for %d states" % (len(found), len(states)))
    signs = {}
    for device, first, second in probes:
        missing = [point for point, values in enumerate(found) if device not in values]
        if missing:
            raise PhaseNoiseError("no transfer for %s at point %d" % (device, missing[0]))
        across = [state.get(first, 0.0) - state.get(second, 0.0) for state in states]
        signs[device] = np.sign([values[device] for values in found]) * np.sign(across)
    return signs


def estimate(env=None, folder=None, setting=None):
    """Phase-noise estimate of the DCO core and coil at one corner.

    ENV is the corner environment of spicerun.corner_env (read from signoff's
    variables when None), FOLDER the run folder (SIGNOFF_DIR/pn when None) and
    SETTING a dco.Setting (coarse 8, medium 8, vfine mid-scale when None). The
    kicked run and the frozen points run one after the other, one ngspice each.

    The core's fast port is held low, as in lock, whatever SETTING says, and
    the frozen points hold it at the kicked run's level.

    The ISF comes from differential charge kicks in one transient, the device
    noise from .noise at frozen bias points over one cycle, and only the
    differential part of each device's current into the tank is counted. The
    result is an estimate from simulated sensitivities and device noise, never
    a measured phase noise. Returns a dict:
      pn_1mhz_dbc       L(1 MHz) in dBc/Hz at the oscillation frequency f0
      pn_1mhz_4ghz_dbc  the same referred to 4.0 GHz by 20 log10(4.0 GHz / f0)
      by_source         {source: L(1 MHz) in dBc/Hz at f0} for each source group
      by_device         {instance: L(1 MHz) in dBc/Hz at f0}
      source_terms      {source: (a, b)} of each source group
      white_fm          a in Hz, with L(f) = a/f^2 + b/f^3 at f0
      flicker           b in Hz^2
      corner_hz         1/f^3 corner b/a in Hz
      f0_hz             oscillation frequency of the kicked run in Hz
      amplitude_v       differential peak amplitude in V
      isf_rms           rms of Gamma(x) = q_max dphi/dq
      isf               Fourier coefficients of Gamma [c0, a1, b1, ...], x = 0
                        at the rising zero crossing of v(tp) - v(tn)
      isf_fit_pct       rms residual of the kicks about the fit, % of isf_rms
      linearity_pct     deviation of the double kick from the fitted ISF at
                        its phase, % of isf_rms
      corner, netlist, view ("schematic" or "extracted"), setting
    """
    env = env or spicerun.corner_env()
    folder = Path(folder or Path(env["SIGNOFF_DIR"]) / "pn")
    setting = dataclasses.replace(setting or SETTING, fast=LOCK_FAST)
    ports, body = dco.subckt_lines(Path(env["SIGNOFF_NETLIST"]).read_text(), "dco_core")
    core_lines, inner, probes = flat_core(ports, body)
    save = sorted((set(BENCH_PORTS) - {"0"}) | set(inner))

    # Impulse sensitivity
    waves, crossings, times, charges = kicked_run(env, folder, setting, save)
    phases, sensitivities, periods = isf_from_kicks(crossings, times[:-1], charges[:-1])
    check_phase, check_step, _ = kick_response(crossings, times[-1])
    f0 = 1.0 / float(np.median(periods))
    smoothed = fourier_fit(phases, sensitivities)
    coefficients = deconvolve(smoothed, 2 * math.pi * f0 * KICK_WIDTH)
    rms = math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    fit_pct = 100 * float(np.sqrt(np.mean((sensitivities - fourier_value(smoothed, phases)) ** 2))) / rms
    linearity_pct = linearity_deviation(smoothed, rms, check_phase, check_step / charges[-1])
    if linearity_pct > LINEARITY_LIMIT:
        raise PhaseNoiseError("the double kick departs %.1f %% of the ISF's rms from the single one, "
                              "so the kicks are not small" % linearity_pct)

    # Device noise at the frozen points
    states, amplitude = frozen_states(waves, crossings, times[0], save)
    white, flicker = device_noise(frozen_runs(env, folder, setting, states, core_lines, inner, f0=f0))
    sensitivity = fourier_value(coefficients, 2 * math.pi * np.arange(POINTS) / POINTS)

    # Flicker signs, for the devices that can matter. The others take the
    # ISF's own sign, which gives their upper bound.
    white_only = combine(sensitivity, white, {device: np.zeros(POINTS) for device in white})
    chosen = choose_probes(sensitivity, flicker, probes, sum(value[0] for value in white_only.values()))
    found = frozen_runs(env, folder, setting, states, core_lines, inner, probes=chosen)
    signs = modulation_signs(found, states, chosen)
    for device in flicker:
        flicker[device] = signs.get(device, np.sign(sensitivity)) * flicker[device]

    # Combination
    per_device = combine(sensitivity, white, flicker)
    white_fm = sum(value[0] for value in per_device.values())
    flicker_fm = sum(value[1] for value in per_device.values())
    level = level_dbc(white_fm, flicker_fm)
    charge_max = amplitude / ((2 * math.pi * f0) ** 2 * coil_inductance(env["SIGNOFF_HEADER"]))
    return {
        "pn_1mhz_dbc": level,
        "pn_1mhz_4ghz_dbc": level + 20 * math.log10(F_TARGET / f0),
        "by_source": {name: level_dbc(*value) for name, value in by_source(per_device).items() if sum(value) > 0},
        "source_terms": {name: value for name, value in by_source(per_device).items() if sum(value) > 0},
        "by_device": {device: level_dbc(*value) for device, value in per_device.items() if sum(value) > 0},
        "white_fm": white_fm,
        "flicker": flicker_fm,
        "corner_hz": flicker_fm / white_fm,
        "f0_hz": f0,
        "amplitude_v": amplitude,
        "isf_rms": rms * charge_max,
        "isf": [float(value) * charge_max for value in coefficients],
        "isf_fit_pct": fit_pct,
        "linearity_pct": linearity_pct,
        "corner": env["SIGNOFF_CORNER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "view": "schematic" if is_schematic(body) else "extracted",
        "setting": setting,
    }


# ----------------------------------------------------------------------------
# Port sensitivities
# ----------------------------------------------------------------------------
def port_schedule():
    """Baseline window and, for each of PORT_STEPS, (port, step, step time, window).

    Windows are (start, stop) in seconds; each step is read against the
    window before it, so the steps add up.
    """
    baseline = (PORT_START - PORT_WINDOW, PORT_START)
    steps, time = [], PORT_START
    for port, step, settle in PORT_STEPS:
        if not PORT_WINDOW < settle:
            raise PhaseNoiseError("port %s: a %g s settle leaves no window" % (port, settle))
        steps.append((port, step, time, (time + settle - PORT_WINDOW, time + settle)))
        time += settle
    return baseline, steps


def step_sensitivities(baseline, frequencies, steps):
    """Hz per unit of each port from the frequency of the BASELINE window and
    the FREQUENCIES of the windows after each of STEPS, in order."""
    if len(frequencies) != len(steps):
        raise PhaseNoiseError("%d step frequencies for %d steps" % (len(frequencies), len(steps)))
    values = [baseline] + list(frequencies)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PhaseNoiseError("step frequencies must be positive: %s" % values)
    found = {}
    for index, (port, step) in enumerate(steps):
        if not step or not math.isfinite(step):
            raise PhaseNoiseError("port %s: step %r" % (port, step))
        if port in found:
            raise PhaseNoiseError("port %s is stepped twice" % port)
        found[port] = (values[index + 1] - values[index]) / step
    return found


def fine_sensitivity(volts, mhz, vfine):
    """Hz per V of vfine at VFINE, from the fine ramp's (volts, MHz) track.

    A straight line through the track within FINE_SPAN of VFINE gives the slope.
    """
    volts = np.asarray(volts, dtype=float)
    mhz = np.asarray(mhz, dtype=float)
    if volts.ndim != 1 or volts.shape != mhz.shape:
        raise PhaseNoiseError("the fine track needs equal 1-D voltage and frequency arrays")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(mhz))):
        raise PhaseNoiseError("the fine track holds a value that is not finite")
    near = np.abs(volts - vfine) <= FINE_SPAN
    if np.count_nonzero(near) < 3 or volts[near].min() > vfine or volts[near].max() < vfine:
        raise PhaseNoiseError("the fine track has %d points within %g V either side of %g V"
                              % (np.count_nonzero(near), FINE_SPAN, vfine))
    return float(np.polyfit(volts[near], mhz[near], 1)[0]) * 1e6


def sensitivity_deck(setting, env):
    """The core and coil on ideal ports, kicked into oscillation, with each of
    PORT_STEPS taken in turn after its own settle, and the core's fast port high."""
    setting = dataclasses.replace(setting, fast=STEP_FAST)
    vdco = env["SIGNOFF_VDCO"]
    vdd = env["SIGNOFF_VDD"]
    baseline, steps = port_schedule()
    stop = steps[-1][3][1]
    levels = {"ibias": dco.IBIAS, "vb": dco.VB_RATIO * vdco, "vdco": vdco}
    unknown = [port for port, _, _, _ in steps if port not in levels]
    if unknown:
        raise PhaseNoiseError("no ideal source for port %s" % ", ".join(unknown))
    sources = {}
    for port, step, time, _ in steps:
        level = levels[port]
        sources[port] = "PWL(0 %.9g %.9g %.9g %.9g %.9g)" % (level, time, level, time + PORT_EDGE, level + step)
    for port, level in levels.items():
        sources.setdefault(port, "%.9g" % level)
    vfine = vdco / 2 if setting.vfine is None else setting.vfine

    lines = [
        "pn bench : core sensitivity to its ports at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "* rshunt keeps the tail filter's nodes from a singular first iteration,",
        "* as on the dco bench",
        ".options method=trap trtol=40 rshunt=1e12",
        "",
        "* Ideal ports, stepped one after the other",
        "Vdco vdco 0 %s" % sources["vdco"],
        "Vdrv vdrv 0 %g" % vdd,
        "Iref vdco ibias %s" % sources["ibias"],
        "Vb vb 0 %s" % sources["vb"],
        "Vfine vfine 0 %.9g" % vfine,
        "",
        "* Control bits through the buffers' output stage",
    ]
    for name, level in dco.core_bits(setting):
        lines += dco.bit_driver(name, level, vdd, "vdrv")
    lines += [
        "",
        "* Core, coil and the div2 and outbuf inputs",
        "Xdco %s dco_core" % " ".join(dco.core_nodes(setting)),
        "Xcoil tp tn vdco coil",
        "Cload_p tp 0 %g" % dco.LOAD,
        "Cload_n tn 0 %g" % dco.LOAD,
        "Ikick tn tp PULSE(0 %g 0 10p 10p 90p 1)" % dco.KICK_PULSE,
        "",
        ".tran %g %.9g 0 %g" % (dco.STEP, stop, dco.STEP),
        ".control",
        "set filetype=binary",
        "run",
        "write ports.raw time v(tp) v(tn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def port_sensitivities(env, folder, setting):
    """Hz per A of ibias and Hz per V of vb and VDCO, at SETTING, from one run.

    Returns ({port: sensitivity}, frequency of the baseline window in Hz).
    """
    # The model bench's push run cannot stand in for VDCO, because the bias
    # block moves vb with it and vfine follows VDCO there, while the noise deck
    # counts those paths itself. The fine ramp already gives vfine.
    folder = Path(folder) / "ports"
    spicerun.run(sensitivity_deck(setting, env), folder, "ports")
    waves = dco.read_raw(folder / "ports.raw")
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    baseline, steps = port_schedule()
    for _, _, _, (start, stop) in steps:
        inside = (time >= start) & (time <= stop)
        if time[-1] < stop:
            raise PhaseNoiseError("the port run ended at %g s, before its window to %g s" % (time[-1], stop))
        if np.count_nonzero(np.diff(time[inside]) < 0.999 * dco.STEP) > 2:
            raise PhaseNoiseError("the port run cut its steps below %g s in %g to %g s" % (dco.STEP, start, stop))
    base = dco.frequency(time, differential, *baseline)
    frequencies = [dco.frequency(time, differential, *window) for _, _, _, window in steps]
    earlier = [dco.frequency(time, differential, start - PORT_WINDOW / 2, stop - PORT_WINDOW / 2)
               for _, _, _, (start, stop) in steps]
    check_settled([port for port, _, _, _ in steps], base, frequencies, earlier)
    return step_sensitivities(base, frequencies, [(port, step) for port, step, _, _ in steps]), base


def check_settled(ports, baseline, frequencies, earlier):
    """Fail on a step whose window still moves by more than PORT_SETTLE_LIMIT of
    its change and by more than the port's floor in SETTLE_FLOORS."""
    shares = settling_shares(baseline, frequencies, earlier)
    values = [baseline] + list(frequencies)
    for index, (port, share) in enumerate(zip(ports, shares)):
        moved = share * abs(values[index + 1] - values[index])
        if share > PORT_SETTLE_LIMIT and moved > SETTLE_FLOORS.get(port, 0.0):
            raise PhaseNoiseError("the core's response to the %s step still moved by %.1f %% of the step "
                                  "(%.1f kHz) in its window" % (port, 100 * share, moved / 1e3))


def settling_shares(baseline, frequencies, earlier):
    """How far each step's window is from one half a window EARLIER, as a share
    of the step's own frequency change."""
    if not len(frequencies) == len(earlier):
        raise PhaseNoiseError("%d windows and %d earlier windows" % (len(frequencies), len(earlier)))
    values = [baseline] + list(frequencies)
    shares = []
    for index, previous in enumerate(earlier):
        change = values[index + 1] - values[index]
        if not change or not math.isfinite(previous):
            raise PhaseNoiseError("step %d moved the frequency by %r" % (index, change))
        shares.append(abs(values[index + 1] - previous) / abs(change))
    return shares


# ----------------------------------------------------------------------------
# Port noise
# ----------------------------------------------------------------------------
def block_nodes(ports, levels, nodes, block):
    """Instance nodes of BLOCK's PORTS, from signal NODES and control LEVELS (0 or 1)."""
    named = []
    for port in ports:
        key = port.lower()
        if key in nodes:
            named.append(nodes[key])
        elif key in levels:
            named.append("high" if levels[key] else "0")
        else:
            raise PhaseNoiseError("the %s block has a port the pn bench cannot drive: %s" % (block, port))
    return named


def port_probe(port):
    """Expression of a port's value in the noise deck: ibias is the current into the core."""
    return "i(Vsense_ibias)" if port == "ibias" else "v(%s)" % port


def port_circuit(env, setting, title, supply_ac):
    """Lines of a deck with the bias, DAC and regulator wired as on the top level
    and the core and coil as their load, with the core's fast port low.

    Vdd carries an AC magnitude of 1 with SUPPLY_AC, as the noise analysis's input.
    """
    setting = dataclasses.replace(setting, fast=LOCK_FAST)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    vdd = env["SIGNOFF_VDD"]
    _, body = dco.subckt_lines(netlist, "dco_core")
    inner = {node.lower() for _, nodes in dco.devices(body) for node in nodes}
    if TAIL_GATE not in inner:
        raise PhaseNoiseError("dco_core has no tail gate node %s" % TAIL_GATE)
    controls = {"en": 1, "fast": 0, "boost": 0}
    controls.update({"vtrim%d" % bit: (VTRIM_CODE >> bit) & 1 for bit in range(3)})
    bits = {"d%d" % bit: (DAC_MID_CODE >> bit) & 1 for bit in range(9)}
    supplies = {"vdd": "vdd", "vdco": "vdco", "vss": "0"}
    instances = []
    for block, nodes, levels in [
            ("bias", dict(supplies, vref="vref", vb="vb", ibias="ibias_bias"), controls),
            ("ldo", dict(supplies, vref="vref", vgood="vgood"), {"en": 1}),
            ("dac", dict(supplies, vfine="vfine"), bits)]:
        ports, _ = dco.subckt_lines(netlist, block)
        instances.append("X%s %s %s" % (block, " ".join(block_nodes(ports, levels, nodes, block)), block))

    return [
        "%s at %s" % (title, env["SIGNOFF_CORNER"]),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        "* KLU gives wrong .noise results, and the noise analysis's own operating",
        "* point needs more than the default 100 iterations. rshunt keeps the DAC's",
        "* ladder nodes from a singular first iteration.",
        ".options sparse itl1=1000 rshunt=1e12",
        "",
        "* Supply and controls",
        "Vdd vdd 0 dc %g%s" % (vdd, " ac 1" if supply_ac else ""),
        "Vhigh high 0 %g" % vdd,
        "",
        "* Bias, regulator and DAC at mid-code",
        *instances,
        "Vsense_ibias ibias_bias ibias 0",
        "",
        "* Core and coil as the load, with the top level's wires, fast low as in lock",
        *["V%s %s 0 %g" % (name, name, vdd * level) for name, level in dco.core_bits(setting)],
        "Xdco %s dco_core" % " ".join(dco.core_nodes(setting)),
        "Xcoil tp tn vdco coil",
        "Cload_p tp 0 %g" % dco.LOAD,
        "Cload_n tn 0 %g" % dco.LOAD,
        "Cw_vfine vfine 0 5f",
        "Cw_vb vb 0 5f",
        "Cw_vref vref 0 5f",
    ]


def tail_filter_deck(env, setting):
    """The port circuit with a test current into the core's ibias port, and the
    tail gate and the port current written from DC to the highest offset."""
    gate = "v(xdco.%s)" % TAIL_GATE
    lines = port_circuit(env, setting, "pn bench : tail gate filter seen from the ibias port", False)
    lines += [
        "",
        "* Test current beside the bias block's output",
        "Itest 0 ibias_bias dc 0 ac 1",
        "",
        ".control",
        "op",
        "ac dec 1 %g %g" % (FILTER_REFERENCE, PORT_OFFSETS[-1]),
        "wrdata tail_filter.txt real(%s) imag(%s) real(i(vsense_ibias)) imag(i(vsense_ibias))" % (gate, gate),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tail_filter(frequencies, gate, current, offsets=PORT_OFFSETS, reference=FILTER_REFERENCE):
    """Transfer from the current into the core's ibias port to its tail gate,
    from complex AC values of the GATE voltage and the port CURRENT at FREQUENCIES.

    Returns (DC transfer in V/A, read at REFERENCE, and |H|^2 at OFFSETS
    relative to it).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gate = np.asarray(gate, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if frequencies.ndim != 1 or gate.shape != frequencies.shape or current.shape != frequencies.shape:
        raise PhaseNoiseError("the tail filter needs equal 1-D frequency, gate and current arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise PhaseNoiseError("the tail filter's AC values hold a value that is not finite")
    if frequencies.size < 2 or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise PhaseNoiseError("the tail filter's frequencies must be positive and rise")
    rows = []
    for frequency in (reference,) + tuple(offsets):
        found = np.nonzero(np.abs(frequencies - frequency) <= 1e-6 * frequency)[0]
        if found.size != 1:
            raise PhaseNoiseError("the tail filter has %d points at %g Hz" % (found.size, frequency))
        if current[found[0]] == 0:
            raise PhaseNoiseError("no port current at %g Hz in the tail filter's run" % frequency)
        rows.append(int(found[0]))
    transfer = gate[rows] / current[rows]
    phase = abs(float(np.angle(transfer[0])))
    if not transfer[0].real > 0 or phase > FILTER_PHASE_LIMIT:
        raise PhaseNoiseError("the tail gate's transfer at %g Hz is %.4g%+.4gj V/A, not a positive DC value"
                              % (reference, transfer[0].real, transfer[0].imag))
    return float(transfer[0].real), np.abs(transfer[1:] / transfer[0].real) ** 2


def read_tail_filter(path):
    """Frequencies, tail gate voltage and port current of tail_filter_deck's output."""
    try:
        waves = measure.read_wrdata(path, ["gate_re", "gate_im", "current_re", "current_im"])
    except measure.MeasureError as error:
        raise PhaseNoiseError(str(error)) from None
    return (waves["time"], waves["gate_re"] + 1j * waves["gate_im"],
            waves["current_re"] + 1j * waves["current_im"])


def port_noise_deck(env, setting, sensitivities, gate_transfer):
    """The port circuit with one noiseless summing node a port plus one for all of them.

    Each summing node is a port's value times its SENSITIVITY in MHz, so its
    noise is the core's frequency noise from that port. GATE_TRANSFER is the
    tail gate's DC transfer from the ibias port current, in V/A.
    """
    missing = [port for port, _, _ in NOISE_PORTS if port not in sensitivities]
    if missing:
        raise PhaseNoiseError("no sensitivity for port %s" % ", ".join(missing))
    for port, value in sensitivities.items():
        if not math.isfinite(value):
            raise PhaseNoiseError("port %s: sensitivity %r" % (port, value))
    if not gate_transfer > 0 or not math.isfinite(gate_transfer):
        raise PhaseNoiseError("tail gate transfer %r V/A" % gate_transfer)
    lines = port_circuit(env, setting, "pn bench : bias, DAC and regulator noise into the core's ports", True)

    # In lock the bias block's current reaches the tail only through the gate
    # filter, so the ibias node reads the core's tail gate, scaled by the
    # port's sensitivity over the gate's DC transfer. Its noise is then the
    # port current's times the filter's |H(f)|^2 relative to DC, with its
    # phase kept for the coherent sum. The diode's and the filter resistors'
    # own noise at the gate belongs to Xdco and stays out, because the frozen
    # points count it. The unfiltered node is kept for the record.
    terms = {port: "%.9g * %s" % (sensitivities[port] * NOISE_SCALE, port_probe(port))
             for port, _, _ in NOISE_PORTS}
    terms["ibias"] = "%.9g * v(xdco.%s)" % (sensitivities["ibias"] * NOISE_SCALE / gate_transfer, TAIL_GATE)
    lines += ["", "* Frequency noise in MHz, one node a port and their sum"]
    for port, _, _ in NOISE_PORTS:
        lines.append("Bf_%s f_%s 0 V = %s" % (port, port, terms[port]))
    lines.append("Bf_ibias_open f_ibias_open 0 V = %.9g * %s"
                 % (sensitivities["ibias"] * NOISE_SCALE, port_probe("ibias")))
    lines.append("Bf_sum f_sum 0 V = %s" % " + ".join("v(f_%s)" % port for port, _, _ in NOISE_PORTS))
    lines += ["", ".control", "set filetype=ascii", "op",
              "print v(vdco) v(vb) v(vfine) i(vsense_ibias)"]
    for output in NOISE_OUTPUTS:
        lines += ["noise v(f_%s) Vdd dec 1 %g %g 1" % (output, PORT_OFFSETS[0], PORT_OFFSETS[-1]),
                  "setplot noise1",
                  "write f_%s.raw" % output,
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def densities_at(names, data, offsets=PORT_OFFSETS):
    """Density of each instance at each of OFFSETS, in the summing node's units squared."""
    if "frequency" not in names:
        raise PhaseNoiseError("noise plot has no frequency")
    frequency = data[:, names.index("frequency")]
    rows = []
    for offset in offsets:
        found = np.nonzero(np.abs(frequency - offset) <= 1e-6 * offset)[0]
        if found.size != 1:
            raise PhaseNoiseError("noise plot has %d points at %g Hz" % (found.size, offset))
        rows.append(int(found[0]))
    return {instance: values[rows] for instance, values in device_densities(names, data).items()}


def port_noise(env, folder, setting, sensitivities):
    """Frequency noise of the core from the bias, DAC and regulator, in Hz^2/Hz
    at PORT_OFFSETS, with the core's fast port low.

    Returns {"ports": {port: {block: densities}}, "sum": {block: densities},
    "ibias_open": {block: densities} of the ibias port before the tail gate
    filter, "tail_filter": (DC transfer in V/A, |H|^2 at PORT_OFFSETS),
    "vdco_v": the regulator's output}. The sum is the coherent one, so a source
    that reaches the core through two ports is counted once, with its sign.
    The core's and coil's own noise in this deck is left out, because the
    impulse sensitivity estimate counts it.
    """
    # One deck for the three blocks, so that the regulator's and the tail
    # reference's noise add with their signs across the ports
    folder = Path(folder) / "port_noise"
    spicerun.run(tail_filter_deck(env, setting), folder, "tail_filter")
    gate_transfer, gains = tail_filter(*read_tail_filter(folder / "tail_filter.txt"))
    log = spicerun.run(port_noise_deck(env, setting, sensitivities, gate_transfer), folder, "port_noise")
    blocks = sorted({block for _, _, block in NOISE_PORTS})
    found = {}
    for output in NOISE_OUTPUTS:
        densities = densities_at(*read_ascii_raw(folder / ("f_%s.raw" % output)))
        unknown = [name for name in densities if name not in ["x" + block for block in blocks] + ["xdco", "xcoil"]]
        if unknown:
            raise PhaseNoiseError("noise from an instance the pn bench does not know: %s" % ", ".join(unknown))
        found[output] = {block: densities.get("x" + block, np.zeros(len(PORT_OFFSETS))) / NOISE_SCALE ** 2
                         for block in blocks}
    return {"ports": {port: found[port] for port, _, _ in NOISE_PORTS}, "sum": found["sum"],
            "ibias_open": found["ibias_open"], "tail_filter": (gate_transfer, gains),
            "vdco_v": spicerun.measured(log, "v(vdco)")}


# ----------------------------------------------------------------------------
# Sum with the core
# ----------------------------------------------------------------------------
def frequency_noise_level(density, offset):
    """L(OFFSET) in dBc/Hz from a frequency-noise DENSITY in Hz^2/Hz, S_f / (2 f^2)."""
    if not density > 0 or not math.isfinite(density) or not offset > 0:
        raise PhaseNoiseError("frequency noise %r Hz^2/Hz at %r Hz" % (density, offset))
    return 10 * math.log10(density / (2 * offset ** 2))


def white_and_flicker(densities, offsets=PORT_OFFSETS):
    """Coefficients (a, b) of L(f) = a/f^2 + b/f^3 from frequency-noise DENSITIES
    (Hz^2/Hz) at two OFFSETS, with S_f = 2a + 2b/f.

    The line through both points is taken when both terms come out positive.
    Otherwise a single term is taken that stays at or above both points.
    """
    low, high = offsets
    if not 0 < low < high:
        raise PhaseNoiseError("offsets must rise: %r" % (offsets,))
    first, second = (float(value) for value in densities)
    if not (math.isfinite(first) and math.isfinite(second)) or first < 0 or second < 0:
        raise PhaseNoiseError("frequency noise must be finite and positive: %r" % (densities,))
    flicker = (first - second) / (1 / low - 1 / high)
    white = second - flicker / high
    if flicker < 0:
        white, flicker = max(first, second), 0.0
    elif white < 0:
        white, flicker = 0.0, max(first * low, second * high)
    return white / 2, flicker / 2


def with_ports(core, sensitivities, noise, offsets=PORT_OFFSETS):
    """The core's estimate with the ports' frequency noise added.

    CORE is estimate()'s result, SENSITIVITIES the port sensitivities and NOISE
    port_noise()'s result. White and flicker terms, the level at 1 MHz and the
    corner become those of the sum; the core's own are kept under core_*.
    Returns a new dict with, at OFFSETS in dBc/Hz from f0:
      sources_at   {source: levels}, the core's groups, each port and the ports' sum
      blocks_at    {block: levels} in the ports' sum
      total_at     levels of the core and the ports together
      ibias_open_at  levels of the ibias port without the tail gate filter
    and tail_filter_gain, the filter's |H|^2 relative to DC at OFFSETS.
    """
    for key in ("white_fm", "flicker", "by_source", "f0_hz"):
        if key not in core:
            raise PhaseNoiseError("the core estimate has no %s" % key)
    sums = {block: np.asarray(values, dtype=float) for block, values in noise["sum"].items()}
    ports_sum = sum(sums.values())
    if np.shape(ports_sum) != (len(offsets),):
        raise PhaseNoiseError("port noise at %s offsets, expected %d" % (np.shape(ports_sum), len(offsets)))
    white, flicker = white_and_flicker(ports_sum, offsets)
    for key in ("ibias_open", "tail_filter"):
        if key not in noise:
            raise PhaseNoiseError("the port noise has no %s" % key)
    gate_transfer, gains = noise["tail_filter"]
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (len(offsets),) or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise PhaseNoiseError("tail filter gains %r at %d offsets" % (gains, len(offsets)))
    open_sum = sum(np.asarray(values, dtype=float) for values in noise["ibias_open"].values())

    result = dict(core)
    result.update({"core_white_fm": core["white_fm"], "core_flicker": core["flicker"],
                   "core_corner_hz": core["flicker"] / core["white_fm"],
                   "core_pn_1mhz_dbc": core["pn_1mhz_dbc"],
                   "port_sensitivities": dict(sensitivities), "port_white_fm": white, "port_flicker": flicker,
                   "ldo_vdco_v": noise["vdco_v"], "tail_gate_transfer": gate_transfer,
                   "tail_filter_gain": [float(gain) for gain in gains],
                   "ibias_open_at": [frequency_noise_level(value, offset) for value, offset in zip(open_sum, offsets)]})
    sources = {name: [level_dbc(*terms, offset) for offset in offsets]
               for name, terms in core.get("source_terms", {}).items()}
    for port, _, _ in NOISE_PORTS:
        total = sum(np.asarray(values, dtype=float) for values in noise["ports"][port].values())
        sources["port %s" % port] = [frequency_noise_level(value, offset) for value, offset in zip(total, offsets)]
    sources["ports together"] = [frequency_noise_level(value, offset) for value, offset in zip(ports_sum, offsets)]
    result["sources_at"] = sources
    result["blocks_at"] = {block: [frequency_noise_level(value, offset) if value > 0 else -math.inf
                                   for value, offset in zip(values, offsets)] for block, values in sums.items()}
    result["total_at"] = [10 * math.log10(core["white_fm"] / offset ** 2 + core["flicker"] / offset ** 3
                                          + value / (2 * offset ** 2)) for value, offset in zip(ports_sum, offsets)]
    result["white_fm"] = core["white_fm"] + white
    result["flicker"] = core["flicker"] + flicker
    result["corner_hz"] = result["flicker"] / result["white_fm"]
    level = level_dbc(result["white_fm"], result["flicker"])
    result["pn_1mhz_4ghz_dbc"] = core["pn_1mhz_4ghz_dbc"] - core["pn_1mhz_dbc"] + level
    result["pn_1mhz_dbc"] = level
    return result


def estimate_with_ports(env=None, folder=None, setting=None):
    """estimate() with the ports added, every run its own: the kicked and frozen
    runs, the port steps, the fine ramp and the port noise deck."""
    env = env or spicerun.corner_env()
    folder = Path(folder or Path(env["SIGNOFF_DIR"]) / "pn")
    setting = setting or SETTING
    core = estimate(env, folder, setting)
    sensitivities, _ = port_sensitivities(env, folder, setting)
    _, _, (volts, mhz), _ = dco.fine_curve(setting.coarse, setting.medium, env, folder, sweep=dco.FAST_RAMP)
    vfine = env["SIGNOFF_VDCO"] / 2 if setting.vfine is None else setting.vfine
    sensitivities["vfine"] = fine_sensitivity(volts, mhz, vfine)
    return with_ports(core, sensitivities, port_noise(env, folder, setting, sensitivities))


def offset_name(offset):
    return "%g MHz" % (offset / 1e6) if offset >= 1e6 else "%g kHz" % (offset / 1e3)


def port_lines(result):
    """Text lines of the port sensitivities and of the phase noise by source at PORT_OFFSETS."""
    units = {port: unit for port, unit, _ in NOISE_PORTS}
    offsets = " ".join("%8s" % offset_name(offset) for offset in PORT_OFFSETS)
    lines = ["sensitivity %-6s %12.5g Hz/%s" % (port, result["port_sensitivities"][port], units[port])
             for port in units]
    lines.append("regulator output in the port noise deck %.4f V" % result["ldo_vdco_v"])
    lines.append("tail gate %.4g kOhm from the ibias port at DC, filter %s dB at %s, fast low"
                 % (result["tail_gate_transfer"] / 1e3,
                    " and ".join("%.2f" % (10 * math.log10(gain)) for gain in result["tail_filter_gain"]),
                    " and ".join(offset_name(offset) for offset in PORT_OFFSETS)))
    lines.append("%-30s %s   dBc/Hz from f0, estimate" % ("source", offsets))
    for name, levels in sorted(result["sources_at"].items(), key=lambda item: -item[1][-1]):
        lines.append("%-30s %s" % (name, " ".join("%8.2f" % level for level in levels)))
    for block, levels in sorted(result["blocks_at"].items()):
        lines.append("%-30s %s" % ("ports' sum, %s block" % block, " ".join("%8.2f" % level for level in levels)))
    lines.append("%-30s %s" % ("port ibias without the filter", " ".join("%8.2f" % level
                                                                    for level in result["ibias_open_at"])))
    lines.append("%-30s %s" % ("core and ports", " ".join("%8.2f" % level for level in result["total_at"])))
    single = {name: levels[-1] for name, levels in result["sources_at"].items() if name != "ports together"}
    lines.append("largest source at %s: %s" % (offset_name(PORT_OFFSETS[-1]), largest_source(single)))
    lines.append("1/f^3 corner of the sum %.1f kHz (core alone %.1f kHz)"
                 % (result["corner_hz"] / 1e3, result["core_corner_hz"] / 1e3))
    return lines


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------
def main():
    result = estimate_with_ports()
    setting = result["setting"]
    print("pn bench at corner %s, netlist %s (%s), coarse %d, medium %d, vfine %s"
          % (result["corner"], result["netlist"], result["view"], setting.coarse, setting.medium,
             "mid-scale" if setting.vfine is None else "%g V" % setting.vfine))
    print("estimate from the impulse sensitivity of %d charge kicks and .noise at %d frozen bias points, "
          "with the bias, DAC and regulator noise through the core's ports, "
          "referred to 4.0 GHz from %.4f GHz" % (KICKS + 1, POINTS, result["f0_hz"] / 1e9))
    print("pn_1mhz_dbc = %.2f" % result["pn_1mhz_4ghz_dbc"])
    print("pn_f0_1mhz_dbc = %.2f" % result["pn_1mhz_dbc"])
    print("pn_core_f0_1mhz_dbc = %.2f" % result["core_pn_1mhz_dbc"])
    print("white_fm_hz = %.4g" % result["white_fm"])
    print("flicker_hz2 = %.4g" % result["flicker"])
    print("flicker_corner_khz = %.2f" % (result["corner_hz"] / 1e3))
    print("f0_ghz = %.4f" % (result["f0_hz"] / 1e9))
    print("amplitude_v = %.3f" % result["amplitude_v"])
    print("isf_rms = %.3f" % result["isf_rms"])
    print("isf_fit_pct = %.2f" % result["isf_fit_pct"])
    print("linearity_pct = %.2f" % result["linearity_pct"])
    for line in port_lines(result):
        print(line)
    for name, level in sorted(result["by_device"].items(), key=lambda item: -item[1])[:12]:
        print("device %-20s %8.2f dBc/Hz at 1 MHz from f0" % (name, level))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        print("pn bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
