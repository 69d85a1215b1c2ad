# ============================================================================
# dco.py : DCO core and coil testbench, range, banks and steps
# ============================================================================
import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
STEP           = 5e-12   # fixed maximum step for every frequency run
T_STOP         = 35e-9   # thermal start, as in the other benches' runs
T_SETTLE       = 25e-9   # measurement window starts here
LOAD           = 43e-15  # div2 18 fF, outbuf 19 fF and 6 fF of wire, each tank side
LOAD_LENGTH    = 17.4e-6 # rppd of 1 um by this, 4.56 kOhm: div2's 105 uS and outbuf's 114 uS
IBIAS          = 130e-6
VB_RATIO       = 0.65    # class-C gate bias, share of vdco
VB_BOOST_RATIO = 0.80    # start-up gate bias, share of vdco
VTRIM_CODE     = 4       # mid-scale vref trim, vb does not depend on it
MIN_AMPLITUDE  = 0.1     # differential, below this the core has not started
F_UNIT         = 4e9     # unit capacitance and Q frequency
JOBS           = 2       # ngspice runs at once

# The window ends at 35 ns. The slowest settling, ss in the lowest band, still
# reads 0.35 MHz below a 30 to 50 ns window, the other bands 0.2 MHz or less,
# and the band steps, overlap and prop step agree within 0.1 %.

# The tank starts from its own thermal noise instead of a kick. Its kT/C
# charge, sqrt(kT C) = 67 aC for 1.1 pF, goes in as a 100 ps pulse.
THERMAL_PULSE = 0.67e-6

# The bench's own runs start from a 0.3 pC kick, which leaves about 0.45 V pk
# across the tank, so the swing is up 9 ns sooner than from thermal noise. The
# bias then settles with a time constant of about 5 ns in every band (the tail
# mirror's gate moves by 6 mV at tt) and moves the frequency by up to 1.5 MHz.
KICK_PULSE = 3e-3


@dataclass(frozen=True)
class Window:
    """Start, length and measured window of one frequency run."""
    kick: bool
    settle: float
    stop: float


# Band edges are read 6 to 12 ns after the kick, where the overlap and the
# coarse step agree with a 20 to 30 ns window within 0.05 %, but the swing
# still overshoots by up to 7 %. The prop step, fmin, fmax, the stress, the
# swing and the power wait until 15 ns, where the prop step reads 0.5 % and
# the stress 3 mV from settled.
THERMAL = Window(kick=False, settle=T_SETTLE, stop=T_STOP)
SETTLED = Window(kick=True, settle=15e-9, stop=25e-9)
EDGE    = Window(kick=True, settle=6e-9, stop=12e-9)

# Fine curve: vfine held low, ramped to vdco, held high
RAMP_LOW_START     = 20e-9
RAMP_LOW_END       = 35e-9
RAMP_HIGH_START    = 115e-9
RAMP_HIGH_END      = 120e-9
RAMP_STOP          = 130e-9
RAMP_WINDOW_CYCLES = 16
DAC_CODES          = 512
TARGET             = 4.0e9   # the band nearest this carries the fine curve


@dataclass(frozen=True)
class Ramp:
    """Times of a fine-curve run, and the cycles in each window of its track."""
    kick: bool
    low_start: float
    low_end: float
    high_start: float
    high_end: float
    stop: float
    cycles: int


# The bench's own ramp runs 1.33 times as fast after a kick, with 12 cycles
# a track window, so a window still spans 50 mV of vfine. A ramp twice as
# fast read the steepest step 2.4 kHz higher at ff.
SLOW_RAMP = Ramp(False, RAMP_LOW_START, RAMP_LOW_END, RAMP_HIGH_START, RAMP_HIGH_END, RAMP_STOP,
                 RAMP_WINDOW_CYCLES)
FAST_RAMP = Ramp(True, 12e-9, 20e-9, 80e-9, 84e-9, 92e-9, 12)

# Start-up run: the core starts on the boosted gate bias with the tail
# filter bypassed, as in the start sequence. Every corner starts within
# 14 ns, so the start is judged in the first 30 ns, and a slow start is run
# again with boost held for the whole 520 ns, past the 500 ns limit.
START_STOPS = (30e-9, 520e-9)
START_HOLD  = 15e-9  # settled swing after the start, else the run is too short
START_SHARE = 0.9    # of the final amplitude

# Hand-over: boost falls at the end of the start-up run, and the class-C
# swing is read from the envelope of the next 50 ns. vb settles with a time
# constant near 45 ns, so the slope is taken from 20 ns after the release.
HANDOVER_LENGTH = 50e-9
HANDOVER_SLOPE  = 20e-9  # slope fit from here after the release
HANDOVER_SWING  = 30e-9  # swing read from here after the release

# Swing of the lowest, middle and highest bands, from these runs
SWING_RUNS = {"low": "fmin", "mid": "prop_low", "high": "fmax"}


def swing_settings(vdco):
    """Settings of the three swing runs, the fine varactor at its own end of each band."""
    return {"fmin": Setting(15, 15, vfine=0.0), "prop_low": Setting(8, 8), "fmax": Setting(0, 0, vfine=vdco)}

BANK_BITS   = 4
LEVEL_NODES = {0: "bit_low", 1: "bit_high"}


def level_drivers(vdd, supply):
    """One driver for each logic level, shared by the static controls."""
    return ["Vhigh_in high_in 0 %g" % vdd,
            "Xdrv_high %s 0 %s 0 sg13g2_inv_1" % (LEVEL_NODES[1], supply),
            "Xdrv_low %s high_in %s 0 sg13g2_inv_1" % (LEVEL_NODES[0], supply)]


def bit_driver(name, level, vdd, supply):
    """Control bit NAME at LEVEL through the output stage of the logic's sg13g2_buf_1,
    an sg13g2_inv_1, so its input carries the inverted level."""
    return ["V%s_in %s_in 0 %g" % (name, name, vdd * (1 - level)),
            "Xdrv_%s %s %s_in %s 0 sg13g2_inv_1" % (name, name, name, supply)]


@dataclass(frozen=True)
class Setting:
    """Codes of one DCO run, with vfine in volts (None for mid-scale)."""
    coarse: int
    medium: int
    vfine: float = None
    prop: int = 0
    ptrim: int = 1
    fast: int = 0


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def subckt_lines(netlist_text, name):
    """Ports and element lines (continuations joined) of subcircuit NAME."""
    lines = []
    for raw in netlist_text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise spicerun.SpiceError("subcircuit %s not in netlist" % name)
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise spicerun.SpiceError("subcircuit %s has no .ends" % name)


def has_subckt(netlist_text, name):
    pattern = r"^\s*\.subckt\s+%s\s" % re.escape(name)
    return re.search(pattern, netlist_text, re.MULTILINE | re.IGNORECASE) is not None


def devices(body):
    """(instance, [terminal nodes]) for every element of a subcircuit body."""
    found = []
    for line in body:
        words = line.split()
        name = words[0]
        if name.startswith("."):
            continue
        if name[0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif name[0] in "rRcClL":
            nodes = words[1:3]
        else:
            raise spicerun.SpiceError("unexpected element in dco_core: %s" % name)
        found.append((name, nodes))
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def bits(value, prefix):
    return ["%s%d" % (prefix, bit) for bit in range(BANK_BITS - 1, -1, -1)], \
        [(value >> bit) & 1 for bit in range(BANK_BITS - 1, -1, -1)]


def core_bits(setting):
    """(port, level) of every control bit of the core, in port order."""
    found = [("prop", setting.prop), ("ptrim1", (setting.ptrim >> 1) & 1), ("ptrim0", setting.ptrim & 1)]
    for bank, value in [("coarse", setting.coarse), ("medium", setting.medium)]:
        found += list(zip(*bits(value, bank)))
    return found + [("fast", setting.fast)]


def core_nodes(setting):
    """Bench nodes on the core's ports, in port order."""
    return ["tp", "tn", "vdco", "0", "vb", "ibias", "vfine"] + [name for name, _ in core_bits(setting)]


def bias_lines(env, boost, release=None):
    """The bias block on its own supplies, its controls through kit buffers.

    With RELEASE, boost is high from the start and falls at RELEASE seconds.
    """
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    ports, _ = subckt_lines(netlist, "bias")
    vdd = env["SIGNOFF_VDD"]
    levels = {"en": 1, "fast": 0, "boost": int(boost)}
    for bit in range(3):
        levels["vtrim%d" % bit] = (VTRIM_CODE >> bit) & 1
    nodes = {"vdd": "vdd_bias", "vdco": "vdco_bias", "vss": "0",
             "vref": "vref", "vb": "vb", "ibias": "ibias"}
    unknown = [port for port in ports if port.lower() not in nodes and port.lower() not in levels]
    if unknown:
        raise spicerun.SpiceError("bias block has ports the dco bench cannot drive: %s"
                                  % ", ".join(unknown))
    # The static controls share one kit driver for each level
    lines = [
        "* Bias block: class-C gate bias and tail reference",
        "Vdd_bias vdd_bias 0 %g" % vdd,
        "Vdco_bias vdco_bias 0 %g" % env["SIGNOFF_VDCO"],
        *level_drivers(vdd, "vdrv"),
    ]
    nodes.update({name: LEVEL_NODES[level] for name, level in levels.items()})
    if release is not None:
        # The driver's input carries the inverted level, as in bit_driver
        lines += ["Vboost_in boost_in 0 PWL(0 0 %g 0 %g %g)" % (release, release + 40e-12, vdd),
                  "Xdrv_boost boost boost_in vdrv 0 sg13g2_inv_1"]
        nodes["boost"] = "boost"
    lines.append("Xbias %s bias" % " ".join(nodes[port.lower()] for port in ports))
    lines.append("Cw_vref vref 0 5f")
    return lines


def dco_deck(setting, env, save_nodes, ramp=False, boost=False, stop=None, kick=False, sweep=SLOW_RAMP,
             settle=None, release=None):
    """Deck of one DCO run, whose core starts from thermal noise unless KICK.

    The gate bias and tail reference come from the bias block when the
    netlist holds one, and from ideal sources otherwise. With RAMP, vfine is
    held at 0, ramped to vdco and held there at the times of SWEEP. With
    BOOST, the bias block holds its start-up gate bias for the whole run, or
    until RELEASE when that is given.
    With KICK, the tank starts from a set swing instead of thermal noise.
    The power is averaged from SETTLE, 10 ns before STOP when None.
    """
    # trtol 40 keeps every step at the 5 ps maximum. Steps cut by the error
    # estimate would change trap's 1300 ppm frequency error between runs (R7).
    # rshunt keeps the tail filter's 1 MOhm nodes from a singular first
    # operating-point iteration, which a tt run met.
    vdco = env["SIGNOFF_VDCO"]
    vdd = env["SIGNOFF_VDD"]
    # A missing netlist still fails, at ngspice's .include
    netlist = Path(env["SIGNOFF_NETLIST"])
    with_bias = netlist.is_file() and has_subckt(netlist.read_text(), "bias")
    stop = stop or (sweep.stop if ramp else T_STOP)
    settle = stop - (T_STOP - T_SETTLE) if settle is None else settle
    vfine = vdco / 2 if setting.vfine is None else setting.vfine
    lines = [
        "dco bench : one DCO core with coil at %s, %s" % (
            env["SIGNOFF_CORNER"], "bias block" if with_bias else "ideal gate bias"),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        ".options method=trap trtol=40 rshunt=1e12",
        "",
        "* Supplies",
        "Vdco vdco 0 %g" % vdco,
        "Vdrv vdrv 0 %g" % vdd,
        "",
    ]
    if with_bias:
        lines += bias_lines(env, boost, release)
    else:
        ratio = VB_BOOST_RATIO if boost else VB_RATIO
        lines += ["* Ideal gate bias and tail reference",
                  "Iref vdco ibias %g" % IBIAS,
                  "Vb vb 0 %g" % (ratio * vdco)]
    lines.append("")
    if ramp:
        lines.append("Vfine vfine 0 PWL(0 0 %g 0 %g %g)" % (sweep.low_end, sweep.high_start, vdco))
    else:
        lines.append("Vfine vfine 0 %g" % vfine)
    # Every core bit has its own driver as on the top level, because the bank
    # switches' gates carry the tank's ripple and would couple through a shared
    # one. The logic's static sg13g2_buf_1 drives through its output stage,
    # which is an sg13g2_inv_1, so an inverter on the inverted level stands in
    # with half the devices.
    lines += ["", "* Control bits through the buffers' output stage"]
    for name, level in core_bits(setting):
        lines += bit_driver(name, level, vdd, "vdrv")
    lines += [
        "",
        "* Core, coil and the div2 and outbuf inputs",
        "Xdco %s dco_core" % " ".join(core_nodes(setting)),
        "Xcoil tp tn vdco coil",
        "Cload_p tp 0 %g" % LOAD,
        "Cload_n tn 0 %g" % LOAD,
        "XRload_p tp vdco 0 rppd w=1u l=%g" % LOAD_LENGTH,
        "XRload_n tn vdco 0 rppd w=1u l=%g" % LOAD_LENGTH,
        "",
        *(["* Start from a set swing", "Ikick tn tp PULSE(0 %g 0 10p 10p 90p 1)" % KICK_PULSE] if kick else
          ["* Thermal start", "Ithermal tn tp PULSE(0 %g 0 10p 10p 90p 1)" % THERMAL_PULSE]),
        "",
        ".tran %g %g 0 %g" % (STEP, stop, STEP),
        ".control",
        "set filetype=binary",
        "run",
        "meas tran idco avg i(Vdco) from=%g to=%g" % (settle, stop),
        "write dco.raw time %s" % " ".join("v(%s)" % node for node in save_nodes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spicerun.SpiceError("no binary data in %s" % path)
    header = data[:marker].decode(errors="replace")
    count = int(re.search(r"No. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:")[-1], re.MULTILINE)
    if len(names) != count:
        raise spicerun.SpiceError("garbled variable list in %s" % path)
    values = np.frombuffer(data[marker + 8:], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def crossings(time, signal, start, stop):
    """Rising zero-crossing times of SIGNAL in [start, stop]."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = signal[inside]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    rising = rising[(rising >= 1) & (rising + 2 < len(v))]
    # Cubic inverse interpolation through four points, so the grid's phase
    # against the waveform leaves no beat in the crossing times.
    found = np.empty(len(rising))
    for number, index in enumerate(rising):
        volts = v[index - 1:index + 3]
        times = t[index - 1:index + 3]
        found[number] = sum(times[i] * np.prod([-volts[j] / (volts[i] - volts[j])
                                                for j in range(4) if j != i])
                            for i in range(4))
    return found


def frequency(time, signal, start, stop):
    """Frequency from a straight-line fit to rising zero crossings in [start, stop]."""
    found = crossings(time, signal, start, stop)
    if len(found) < 20:
        raise spicerun.SpiceError("only %d cycles between %g and %g s" % (len(found), start, stop))
    index = np.arange(len(found))
    period = np.polyfit(index, found, 1)[0]
    if period <= 0:
        raise spicerun.SpiceError("no period between %g and %g s" % (start, stop))
    return 1.0 / period


def frequency_track(time, signal, start, stop, cycles=RAMP_WINDOW_CYCLES):
    """Window centre times and frequencies, windows of CYCLES overlapping by half."""
    found = crossings(time, signal, start, stop)
    if len(found) < 4 * cycles:
        raise spicerun.SpiceError("only %d cycles between %g and %g s" % (len(found), start, stop))
    centres, values = [], []
    for first in range(0, len(found) - cycles, cycles // 2):
        window = found[first:first + cycles + 1]
        period = np.polyfit(np.arange(len(window)), window, 1)[0]
        if period <= 0:
            raise spicerun.SpiceError("no period near %g s" % window[0])
        centres.append(np.mean(window))
        values.append(1.0 / period)
    return np.array(centres), np.array(values)


def steepest_slope(volts, freqs):
    """Largest df/dv between neighbouring points of a curve, and where it is."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 3 or volts.size != freqs.size or not np.all(np.isfinite(freqs)):
        raise spicerun.SpiceError("fine curve needs three or more finite points")
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise spicerun.SpiceError("fine curve voltages do not rise")
    slopes = np.diff(freqs) / steps
    worst = int(np.argmax(slopes))
    return float(slopes[worst]), float((volts[worst] + volts[worst + 1]) / 2)


def start_time(time, signal, share=START_SHARE):
    """First time the cycle-peak envelope reaches SHARE of its final value."""
    found = crossings(time, signal, time[0], time[-1])
    if len(found) < 12:
        raise spicerun.SpiceError("no oscillation: %d cycles" % len(found))
    peaks = np.array([np.max(signal[(time >= first) & (time < second)])
                      for first, second in zip(found[:-1], found[1:])])
    final = np.mean(peaks[-5:])
    if final < MIN_AMPLITUDE:
        raise spicerun.SpiceError("no oscillation: %.3f V pk at the end" % final)
    reached = np.nonzero(peaks >= share * final)[0]
    return float(found[reached[0]]), float(final)


def stress(waves, device_nodes, start):
    """Largest voltage between any two terminals of any device after START."""
    time = waves["time"]
    keep = time >= start
    zero = np.zeros(np.count_nonzero(keep))
    worst, where = 0.0, None
    for name, nodes in device_nodes:
        traces = [zero if node == "0" else waves["v(%s)" % node][keep] for node in nodes]
        for first in range(len(traces)):
            for second in range(first + 1, len(traces)):
                value = float(np.max(np.abs(traces[first] - traces[second])))
                if value > worst:
                    worst, where = value, name
    return worst, where


def bench_nodes(ports, body, setting):
    """Core devices with their terminals named as bench nodes."""
    bench_ports = core_nodes(setting)
    if len(ports) != len(bench_ports):
        raise spicerun.SpiceError("dco_core has %d ports, expected %d" % (len(ports), len(bench_ports)))
    mapping = {port.lower(): node for port, node in zip(ports, bench_ports)}
    named = []
    for name, nodes in devices(body):
        named.append((name, [mapping.get(node.lower(), "xdco.%s" % node.lower()) for node in nodes]))
    return named


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_core(setting, env, folder, name, ramp=False, boost=False, stop=None, kick=False, settle=None,
             sweep=SLOW_RAMP, release=None):
    """One run, returning the waves, the core's devices and its power in mW."""
    ports, body = subckt_lines(Path(env["SIGNOFF_NETLIST"]).read_text(), "dco_core")
    device_nodes = bench_nodes(ports, body, setting)
    save = sorted({node for _, nodes in device_nodes for node in nodes if node != "0"})
    stop = stop or (sweep.stop if ramp else T_STOP)
    settle = stop - (T_STOP - T_SETTLE) if settle is None else settle
    deck = dco_deck(setting, env, save, ramp, boost, stop, kick, sweep, settle, release)
    log = spicerun.run(deck, Path(folder) / name, name)
    power = -spicerun.measured(log, "idco") * env["SIGNOFF_VDCO"] * 1e3
    waves = read_raw(Path(folder) / name / "dco.raw")
    # The ramp's corners are breakpoints, so its check starts after the last one
    window = waves["time"] >= (sweep.high_end if ramp else settle)
    if np.count_nonzero(np.diff(waves["time"][window]) < 0.999 * STEP) > 2:
        raise spicerun.SpiceError("%s: steps below %g s in the window" % (name, STEP))
    return waves, device_nodes, power


def simulate(setting, env=None, folder=None, name="dco", window=THERMAL):
    """Run one DCO setting; frequency in GHz, amplitude, stress and power."""
    env = env or spicerun.corner_env()
    folder = Path(folder or env["SIGNOFF_DIR"])
    waves, device_nodes, power = run_core(setting, env, folder, name, stop=window.stop, kick=window.kick,
                                          settle=window.settle)
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    result = {"power_mw": power}
    result["vstress_v"], result["vstress_device"] = stress(waves, device_nodes, window.settle)
    inside = time >= window.settle
    result["amplitude_v"] = float(np.max(differential[inside]) - np.min(differential[inside])) / 2
    if result["amplitude_v"] < MIN_AMPLITUDE:
        raise spicerun.SpiceError("%s: no oscillation, %.3f V pk" % (name, result["amplitude_v"]))
    result["freq_ghz"] = frequency(time, differential, window.settle, window.stop) / 1e9
    return result


def dco_frequency(coarse, medium, vfine=None, prop=0, ptrim=1, env=None, folder=None):
    """Frequency in GHz of the DCO at these codes (vfine in volts, None for mid-scale)."""
    setting = Setting(coarse=coarse, medium=medium, vfine=vfine, prop=prop, ptrim=ptrim)
    name = "dco_c%d_m%d" % (coarse, medium)
    return simulate(setting, env, folder, name)["freq_ghz"]


def fine_curve(coarse, medium, env, folder, name="fine_curve", sweep=SLOW_RAMP):
    """Frequency against vfine over the DAC's range, from one slow ramp.

    Returns the frequencies in MHz at vfine 0 and vdco, the curve as
    (volts, MHz) and the largest stress.
    """
    vdco = env["SIGNOFF_VDCO"]
    waves, device_nodes, _ = run_core(Setting(coarse, medium), env, folder, name, ramp=True, kick=sweep.kick,
                                      sweep=sweep)
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    low = frequency(time, differential, sweep.low_start, sweep.low_end) / 1e6
    high = frequency(time, differential, sweep.high_end, sweep.stop) / 1e6
    centres, values = frequency_track(time, differential, sweep.low_end, sweep.high_start, sweep.cycles)
    volts = vdco * (centres - sweep.low_end) / (sweep.high_start - sweep.low_end)
    worst, _ = stress(waves, device_nodes, sweep.low_start)
    return low, high, (volts, values / 1e6), worst


def envelope(time, signal, start, stop):
    """Cycle-peak times and values of SIGNAL between START and STOP."""
    found = crossings(time, signal, start, stop)
    if len(found) < 12:
        raise spicerun.SpiceError("only %d cycles between %g and %g s" % (len(found), start, stop))
    peaks = np.array([np.max(signal[(time >= first) & (time < second)])
                      for first, second in zip(found[:-1], found[1:])])
    return (found[:-1] + found[1:]) / 2, peaks


def handover(time, signal, release):
    """Swing a side and the envelope's slope in % a 10 ns after boost falls at RELEASE."""
    if time[-1] < release + HANDOVER_SWING + 10e-9:
        raise spicerun.SpiceError("hand-over run ends at %g s, too soon after %g s" % (time[-1], release))
    centres, peaks = envelope(time, signal, release + HANDOVER_SLOPE, time[-1])
    swing = float(np.mean(peaks[centres >= release + HANDOVER_SWING])) / 2
    if swing < MIN_AMPLITUDE / 2:
        raise spicerun.SpiceError("no class-C oscillation after the hand-over: %.3f V a side" % swing)
    slope = np.polyfit(centres, peaks, 1)[0]
    return swing, float(slope * 10e-9 / np.mean(peaks) * 100)


def start_up(env, folder, name="start"):
    """Time for the core to reach 90 % of its swing on the boosted gate bias,
    that swing, and the swing and slope after the hand-over to class C.

    Boost falls at the end of each start-up run, which goes on for the
    hand-over. A start too slow for the short run is run again for longer.
    """
    for stop in START_STOPS:
        waves, device_nodes, _ = run_core(Setting(8, 8, fast=1), env, folder, name, boost=True,
                                          stop=stop + HANDOVER_LENGTH, release=stop)
        differential = waves["v(tp)"] - waves["v(tn)"]
        before = waves["time"] <= stop
        try:
            when, amplitude = start_time(waves["time"][before], differential[before])
        except spicerun.SpiceError as error:
            if stop == START_STOPS[-1]:
                raise
            print("start-up run of %g ns too short: %s" % (stop * 1e9, error))
            continue
        if when <= stop - START_HOLD:
            return when, amplitude, handover(waves["time"], differential, stop)
        print("start-up run of %g ns too short: 90 %% at %.2f ns" % (stop * 1e9, when * 1e9))
    raise spicerun.SpiceError("no settled swing %g ns after the start within %g ns"
                              % (START_HOLD * 1e9, START_STOPS[-1] * 1e9))


# ----------------------------------------------------------------------------
# One medium unit, on and off
# ----------------------------------------------------------------------------
def unit_netlist(ports, body, bit_port="medium0"):
    """Devices of the bank unit switched by BIT_PORT, as a subcircuit."""
    port_set = {port.lower() for port in ports}
    elements = devices(body)
    internal = set()
    for name, nodes in elements:
        lowered = [node.lower() for node in nodes]
        if bit_port in lowered:
            internal |= {node for node in lowered if node not in port_set}
    chosen = []
    while True:
        grown = False
        for name, nodes in elements:
            lowered = [node.lower() for node in nodes]
            if name not in chosen and (bit_port in lowered or internal & set(lowered)):
                chosen.append(name)
                new = {node for node in lowered if node not in port_set} - internal
                internal |= new
                grown = True
        if not grown:
            break
    if not internal:
        raise spicerun.SpiceError("no bank unit on %s" % bit_port)
    lines = [line for line in body if line.split()[0] in chosen]
    used = sorted({node.lower() for name, nodes in elements if name in chosen for node in nodes} & port_set)
    return used, lines


def unit_deck(env, ports, body, on):
    vdco = env["SIGNOFF_VDCO"]
    used, lines = unit_netlist(ports, body)
    connect = {"tp": "tp", "tn": "tn", "vdco": "vdco", "vss": "0", "medium0": "bit"}
    missing = [port for port in used if port not in connect]
    if missing:
        raise spicerun.SpiceError("medium unit reaches ports %s" % ", ".join(missing))
    return "\n".join([
        "dco bench : one medium unit at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".subckt unit %s" % " ".join(used),
        *lines,
        ".ends unit",
        "Vdco vdco 0 %g" % vdco,
        "Vbit bit 0 %g" % (env["SIGNOFF_VDD"] if on else 0.0),
        "Vp tp 0 dc %g ac 0.5" % vdco,
        "Vn tn 0 dc %g ac 0.5 180" % vdco,
        "Xunit %s unit" % " ".join(connect[port] for port in used),
        ".control",
        "ac lin 1 %g %g" % (F_UNIT, F_UNIT),
        "let admittance = -i(Vp) / (v(tp) - v(tn))",
        "let cap = imag(admittance) / (2 * pi * %g) * 1e15" % F_UNIT,
        "let quality = imag(admittance) / real(admittance)",
        'echo "unit_cap_ff = $&cap"',
        'echo "unit_quality = $&quality"',
        ".endc",
        ".end",
        "",
    ])


def unit_figures(env, folder):
    ports, body = subckt_lines(Path(env["SIGNOFF_NETLIST"]).read_text(), "dco_core")
    figures = {}
    for on in (True, False):
        name = "unit_on" if on else "unit_off"
        log = spicerun.run(unit_deck(env, ports, body, on), Path(folder) / name, name)
        figures[on] = (spicerun.measured(log, "unit_cap_ff"), spicerun.measured(log, "unit_quality"))
    return figures


# ----------------------------------------------------------------------------
# Run queue
# ----------------------------------------------------------------------------
def run_queue(tasks, jobs, follow=None, log=print):
    """Run TASKS (name: callable) JOBS at a time in order, and return their results.

    FOLLOW is (names, make). Once every task in NAMES is done, make(results)
    returns (name, callable), which runs next, ahead of the tasks still queued.
    """
    started = monotonic()
    queue = list(tasks.items())
    results, running, followed = {}, {}, follow is None
    with ThreadPoolExecutor(jobs) as pool:
        while queue or running:
            while queue and len(running) < jobs:
                name, task = queue.pop(0)
                running[pool.submit(task)] = name
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in done:
                name = running.pop(job)
                results[name] = job.result()
                log("stage %s done at %.0f s" % (name, monotonic() - started), flush=True)
            if not followed and set(follow[0]) <= set(results):
                queue.insert(0, follow[1](results))
                followed = True
    return results


# ----------------------------------------------------------------------------
# Signoff runs
# ----------------------------------------------------------------------------
def nearest_band(points, target):
    """Coarse and medium codes whose frequency comes nearest TARGET.

    POINTS holds three (coarse, medium, frequency) runs at one vfine. 1/f^2
    is linear in the tank capacitance and both banks are binary, so three
    runs fix it.
    """
    if len(points) != 3:
        raise spicerun.SpiceError("band estimate needs three runs, got %d" % len(points))
    matrix = np.array([[1.0, coarse, medium] for coarse, medium, _ in points])
    inverse_square = np.array([1.0 / freq ** 2 for _, _, freq in points])
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise spicerun.SpiceError("band estimate runs do not fix both banks")
    base, per_coarse, per_medium = np.linalg.solve(matrix, inverse_square)
    if per_coarse <= 0 or per_medium <= 0:
        raise spicerun.SpiceError("bank codes do not lower the frequency")
    codes = [(coarse, medium) for coarse in range(2 ** BANK_BITS) for medium in range(2 ** BANK_BITS)]
    return min(codes, key=lambda code: abs((base + per_coarse * code[0] + per_medium * code[1]) ** -0.5
                                          - target))


def band_overlap(f):
    """Smallest overlap of adjacent bands, percent of a step, from the band-edge runs in MHz.

    Overlap is taken at the 0111 to 1000 transition of each bank. A coarse band spans its
    medium codes with vfine at mid-scale, and a medium band spans the fine varactor. Band A
    is code 0111 and band B is code 1000 (lower in frequency):
      overlap = f_top(B) - f_bottom(A)
      step    = f_top(A) - f_top(B)
    """
    coarse_step = f["coarse_high_top"] - f["coarse_low_top"]
    coarse_overlap = f["coarse_low_top"] - f["coarse_high_bottom"]
    medium_step = f["medium_high_top"] - f["medium_low_top"]
    medium_overlap = f["medium_low_top"] - f["medium_high_bottom"]
    if coarse_step <= 0 or medium_step <= 0:
        raise spicerun.SpiceError("bank steps not positive: coarse %g, medium %g MHz"
                                  % (coarse_step, medium_step))
    return min(coarse_overlap / coarse_step, medium_overlap / medium_step) * 100


def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdco = env["SIGNOFF_VDCO"]
    low, high = 0.0, vdco
    print("dco bench at corner %s, schematic netlist %s" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]))
    print("gate bias and tail reference from the bias block, tank started from a 0.3 pC kick")

    # Higher codes add capacitance, so code 0111 sits above 1000 in frequency.
    runs = {
        "coarse_low_top": Setting(8, 0),
        "coarse_high_bottom": Setting(7, 15),
        "coarse_high_top": Setting(7, 0),
        "fmin": swing_settings(vdco)["fmin"],
        "fmax": swing_settings(vdco)["fmax"],
        "medium_low_top": Setting(8, 8, vfine=high),
        "medium_high_bottom": Setting(8, 7, vfine=low),
        "medium_high_top": Setting(8, 7, vfine=high),
        "prop_low": Setting(8, 8, prop=0, ptrim=1),
        "prop_high": Setting(8, 8, prop=1, ptrim=1),
    }
    # A mismatch sample judges only the overlap, so it runs only the band-edge
    # runs, all in the short window. The coarse runs also pick the fine
    # curve's band, whose neighbour can lie within 0.2 MHz as near 4.0 GHz,
    # so outside a sample they wait for the long window as the prop step does.
    sample = os.environ.get("SIGNOFF_SEED", "")
    settled = ("coarse_low_top", "coarse_high_bottom", "coarse_high_top", "fmin", "fmax", "prop_low", "prop_high")
    windows = {key: SETTLED if key in settled and not sample else EDGE for key in runs}
    if sample:
        print("mismatch sample %s: band-edge runs only" % sample)
        runs = {key: setting for key, setting in runs.items() if key.startswith(("coarse", "medium"))}

    # The fine curve is the longest run, so it starts as soon as the coarse
    # band-edge runs have picked its band, ahead of the runs still queued.
    band_runs = ("coarse_low_top", "coarse_high_bottom", "coarse_high_top")

    def band_of(done):
        return nearest_band([(runs[key].coarse, runs[key].medium, done[key]["freq_ghz"] * 1e9)
                             for key in band_runs], TARGET)

    def curve_task(done):
        band = band_of(done)
        return "fine_curve", partial(fine_curve, band[0], band[1], env, folder, sweep=FAST_RAMP)

    tasks = {key: partial(simulate, setting, env, folder, key, windows[key]) for key, setting in runs.items()}
    if not sample:
        tasks["units"] = partial(unit_figures, env, folder)
    results = run_queue(tasks, JOBS, None if sample else (band_runs, curve_task))
    f = {key: results[key]["freq_ghz"] * 1e3 for key in runs}
    if sample:
        print("overlap_pct = %.1f" % band_overlap(f))
        return

    band = band_of(results)
    units = results["units"]
    fine_low, fine_high, (volts, freqs), curve_stress = results["fine_curve"]
    results = {key: results[key] for key in runs}

    coarse_step = f["coarse_high_top"] - f["coarse_low_top"]
    medium_step = f["medium_high_top"] - f["medium_low_top"]
    overlap = band_overlap(f)
    medium_fine_span = f["medium_high_top"] - f["medium_high_bottom"]
    fine_span = fine_high - fine_low
    slope, where = steepest_slope(volts, freqs)
    # The short runs' swing still overshoots, so their stress is printed but not judged
    stress_v = max([results[key]["vstress_v"] for key in runs if windows[key] is SETTLED] + [curve_stress])

    print("fmin_ghz = %.4f" % (f["fmin"] / 1e3))
    print("fmax_ghz = %.4f" % (f["fmax"] / 1e3))
    print("overlap_pct = %.1f" % overlap)
    print("vstress_v = %.3f" % stress_v)
    print("prop_step_khz = %.2f" % ((f["prop_high"] - f["prop_low"]) / 2 * 1e3))
    print("fine_span_mhz = %.2f" % fine_span)
    print("fine_lsb_khz = %.1f" % (slope * vdco / DAC_CODES * 1e3))
    print("fine_steepest_v = %.3f" % where)
    print("fine_centre_ghz = %.4f" % (np.interp(vdco / 2, volts, freqs) / 1e3))
    print("coarse_step_mhz = %.2f" % coarse_step)
    print("medium_step_mhz = %.3f" % medium_step)
    print("fine_span_steps = %.2f" % (medium_fine_span / medium_step))
    print("unit_con_ff = %.3f" % units[True][0])
    print("unit_coff_ff = %.3f" % units[False][0])
    print("unit_q = %.1f" % units[True][1])
    print("amplitude_v = %.3f" % results["prop_low"]["amplitude_v"])
    for name, key in SWING_RUNS.items():
        print("swing_%s_v = %.4f" % (name, results[key]["amplitude_v"] / 2))
    print("power_mw = %.3f" % results["prop_low"]["power_mw"])
    for key in runs:
        print("run %s, %g to %g ns: %.2f MHz, %.3f V pk, stress %.3f V on %s" % (
            key, windows[key].settle * 1e9, windows[key].stop * 1e9, f[key], results[key]["amplitude_v"],
            results[key]["vstress_v"], results[key]["vstress_device"]))
    print("run fine_curve at coarse %d, medium %d: %.2f to %.2f MHz, steepest %.1f MHz/V at %.3f V"
          % (band[0], band[1], fine_low, fine_high, slope, where))
    for volt, value in zip(volts[::4], freqs[::4]):
        print("  vfine %.3f V: %.3f MHz" % (volt, value))


def main_start():
    started = monotonic()
    env = spicerun.corner_env()
    print("dco start-up at corner %s, %g C, schematic netlist %s" % (
        env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_NETLIST"]))
    print("boosted gate bias from the bias block, tank started from thermal noise, no kick")
    when, amplitude, (swing, slope) = start_up(env, Path(env["SIGNOFF_DIR"]))
    print("start-up and hand-over run done at %.0f s" % (monotonic() - started))
    print("start_ns = %.2f" % (when * 1e9))
    print("start_amplitude_v = %.3f" % amplitude)
    print("handover_swing_v = %.4f" % swing)
    print("handover_slope_pct = %.2f" % slope)


def main_swing():
    started = monotonic()
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    print("dco swing at corner %s, %g C, VDD %g V, VDCO %g V, schematic netlist %s" % (
        env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env["SIGNOFF_VDCO"],
        env["SIGNOFF_NETLIST"]))
    print("gate bias and tail reference from the bias block, tank started from a 0.3 pC kick")
    settings = swing_settings(env["SIGNOFF_VDCO"])
    tasks = {key: partial(simulate, setting, env, folder, key, SETTLED) for key, setting in settings.items()}
    results = run_queue(tasks, JOBS)
    for band, key in SWING_RUNS.items():
        print("swing_%s_v = %.4f" % (band, results[key]["amplitude_v"] / 2))
    print("vstress_v = %.3f" % max(result["vstress_v"] for result in results.values()))
    for key, result in results.items():
        print("run %s: %.2f MHz, %.3f V pk, stress %.3f V on %s" % (
            key, result["freq_ghz"] * 1e3, result["amplitude_v"], result["vstress_v"], result["vstress_device"]))
    print("swing runs done at %.0f s" % (monotonic() - started))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["start"]:
            main_start()
        elif sys.argv[1:] == ["swing"]:
            main_swing()
        else:
            main()
    except spicerun.SpiceError as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
