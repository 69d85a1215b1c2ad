# ============================================================================
# dco.py : DCO core and coil testbench, range, banks and steps
# ============================================================================
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
STEP = 5e-12            # fixed maximum step for every frequency run
T_STOP = 50e-9
T_SETTLE = 30e-9        # measurement window starts here
LOAD = 28e-15           # div2 and outbuf inputs and their wires, each tank side
IBIAS = 20e-6
VB_RATIO = 0.65         # class-C gate bias, share of vdco
VB_BOOST_RATIO = 0.80   # start-up gate bias, share of vdco
T_BOOST = 2e-9          # boost held
T_RAMP = 3e-9           # then ramped down to the class-C level
KICK = 1e-3             # differential start-up kick, 100 ps long
MIN_AMPLITUDE = 0.1     # differential, below this the core has not started
F_UNIT = 4e9            # unit capacitance and Q frequency

BANK_BITS = 4


@dataclass(frozen=True)
class Setting:
    """Codes of one DCO run, with vfine in volts (None for mid-scale)."""
    coarse: int
    medium: int
    vfine: float = None
    prop: int = 0
    ptrim: int = 1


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


def dco_deck(setting, env, save_nodes):
    # trtol 40 keeps every step at the 5 ps maximum. Steps cut by the error
    # estimate would change trap's 1300 ppm frequency error between runs (R7).
    vdco = env["SIGNOFF_VDCO"]
    vdd = env["SIGNOFF_VDD"]
    vfine = vdco / 2 if setting.vfine is None else setting.vfine
    vb_op = VB_RATIO * vdco
    vb_boost = VB_BOOST_RATIO * vdco
    lines = [
        "dco bench : one DCO core with coil at %s" % env["SIGNOFF_CORNER"],
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        ".include %s" % spicerun.STDCELL_SPICE,
        ".options method=trap trtol=40",
        "",
        "* Supplies and bias",
        "Vdco vdco 0 %g" % vdco,
        "Vdrv vdrv 0 %g" % vdd,
        "Iref vdco ibias %g" % IBIAS,
        "Vb vb 0 PWL(0 %g %g %g %g %g)" % (vb_boost, T_BOOST, vb_boost, T_BOOST + T_RAMP, vb_op),
        "Vfine vfine 0 %g" % vfine,
        "",
        "* Control bits, DC",
    ]
    ports = ["tp", "tn", "vdco", "0", "vb", "ibias", "vfine", "prop", "ptrim1", "ptrim0"]
    for bank, value in [("coarse", setting.coarse), ("medium", setting.medium)]:
        names, levels = bits(value, bank)
        for name, level in zip(names, levels):
            lines.append("V%s %s 0 %g" % (name, name, vdd * level))
        ports += names
    for bit in (1, 0):
        lines.append("Vptrim%d ptrim%d 0 %g" % (bit, bit, vdd * ((setting.ptrim >> bit) & 1)))
    lines.append("")
    lines.append("* prop through a kit buffer")
    lines.append("Vprop sprop 0 %g" % (vdd * setting.prop))
    lines += [
        "Xbuf prop sprop vdrv 0 sg13g2_buf_1",
        "",
        "* Core, coil and the div2 and outbuf inputs",
        "Xdco %s dco_core" % " ".join(ports),
        "Xcoil tp tn vdco coil",
        "Cload_p tp 0 %g" % LOAD,
        "Cload_n tn 0 %g" % LOAD,
        "",
        "* Start-up kick",
        "Ikick tp tn PULSE(0 %g 50p 10p 10p 100p 1)" % KICK,
        "",
        ".tran %g %g 0 %g" % (STEP, T_STOP, STEP),
        ".control",
        "set filetype=binary",
        "run",
        "meas tran idco avg i(Vdco) from=%g to=%g" % (T_SETTLE, T_STOP),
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
def frequency(time, signal, start, stop):
    """Frequency from a straight-line fit to rising zero crossings in [start, stop]."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = signal[inside]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    rising = rising[(rising >= 1) & (rising + 2 < len(v))]
    if len(rising) < 20:
        raise spicerun.SpiceError("only %d cycles between %g and %g s" % (len(rising), start, stop))
    # Cubic inverse interpolation through four points, so the grid's phase
    # against the waveform leaves no beat in the crossing times.
    crossings = np.empty(len(rising))
    for number, index in enumerate(rising):
        volts = v[index - 1:index + 3]
        times = t[index - 1:index + 3]
        crossings[number] = sum(times[i] * np.prod([-volts[j] / (volts[i] - volts[j])
                                                    for j in range(4) if j != i])
                                for i in range(4))
    index = np.arange(len(crossings))
    period = np.polyfit(index, crossings, 1)[0]
    if period <= 0:
        raise spicerun.SpiceError("no period between %g and %g s" % (start, stop))
    return 1.0 / period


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


def bench_nodes(ports, body):
    """Core devices with their terminals named as bench nodes."""
    bench_ports = ["tp", "tn", "vdco", "0", "vb", "ibias", "vfine", "prop", "ptrim1", "ptrim0",
                   "coarse3", "coarse2", "coarse1", "coarse0",
                   "medium3", "medium2", "medium1", "medium0"]
    if len(ports) != len(bench_ports):
        raise spicerun.SpiceError("dco_core has %d ports, expected %d" % (len(ports), len(bench_ports)))
    mapping = {port.lower(): node for port, node in zip(ports, bench_ports)}
    named = []
    for name, nodes in devices(body):
        named.append((name, [mapping.get(node.lower(), "xdco.%s" % node.lower()) for node in nodes]))
    return named


def simulate(setting, env=None, folder=None, name="dco"):
    """Run one DCO setting; frequency in GHz, amplitude, stress and power."""
    env = env or spicerun.corner_env()
    folder = Path(folder or env["SIGNOFF_DIR"])
    ports, body = subckt_lines(Path(env["SIGNOFF_NETLIST"]).read_text(), "dco_core")
    device_nodes = bench_nodes(ports, body)
    save = sorted({node for _, nodes in device_nodes for node in nodes if node != "0"})
    log = spicerun.run(dco_deck(setting, env, save), folder / name, name)
    power = -spicerun.measured(log, "idco") * env["SIGNOFF_VDCO"] * 1e3
    waves = read_raw(folder / name / "dco.raw")
    time = waves["time"]
    differential = waves["v(tp)"] - waves["v(tn)"]
    result = {"power_mw": power}
    result["vstress_v"], result["vstress_device"] = stress(waves, device_nodes, T_SETTLE)
    window = time >= T_SETTLE
    steps = np.diff(time[window])
    if np.count_nonzero(steps < 0.999 * STEP) > 2:
        raise spicerun.SpiceError("%s: steps below %g s in the window" % (name, STEP))
    result["amplitude_v"] = float(np.max(differential[window]) - np.min(differential[window])) / 2
    if result["amplitude_v"] < MIN_AMPLITUDE:
        raise spicerun.SpiceError("%s: no oscillation, %.3f V pk" % (name, result["amplitude_v"]))
    result["freq_ghz"] = frequency(time, differential, T_SETTLE, T_STOP) / 1e9
    return result


def dco_frequency(coarse, medium, vfine=None, prop=0, ptrim=1, env=None, folder=None):
    """Frequency in GHz of the DCO at these codes (vfine in volts, None for mid-scale)."""
    setting = Setting(coarse=coarse, medium=medium, vfine=vfine, prop=prop, ptrim=ptrim)
    name = "dco_c%d_m%d" % (coarse, medium)
    return simulate(setting, env, folder, name)["freq_ghz"]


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
# Signoff run
# ----------------------------------------------------------------------------
def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdco = env["SIGNOFF_VDCO"]
    low, high = 0.0, vdco
    print("dco bench at corner %s, netlist %s" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]))

    # Higher codes add capacitance, so code 0111 sits above 1000 in frequency.
    runs = {
        "fmin": Setting(15, 15, vfine=low),
        "fmax": Setting(0, 0, vfine=high),
        "coarse_low_top": Setting(8, 0),
        "coarse_high_bottom": Setting(7, 15),
        "coarse_high_top": Setting(7, 0),
        "medium_low_top": Setting(8, 8, vfine=high),
        "medium_high_bottom": Setting(8, 7, vfine=low),
        "medium_high_top": Setting(8, 7, vfine=high),
        "prop_low": Setting(8, 8, prop=0, ptrim=1),
        "prop_high": Setting(8, 8, prop=1, ptrim=1),
    }
    results = {key: simulate(setting, env, folder, key) for key, setting in runs.items()}
    f = {key: value["freq_ghz"] * 1e3 for key, value in results.items()}

    # Overlap of adjacent bands at the 0111 to 1000 transition of each bank. A
    # coarse band spans its medium codes with vfine at mid-scale, and a medium
    # band spans the fine varactor. Band A is code 0111 and band B is code 1000
    # (lower in frequency):
    #   overlap = f_top(B) - f_bottom(A)
    #   step    = f_top(A) - f_top(B)
    coarse_step = f["coarse_high_top"] - f["coarse_low_top"]
    coarse_overlap = f["coarse_low_top"] - f["coarse_high_bottom"]
    medium_step = f["medium_high_top"] - f["medium_low_top"]
    medium_overlap = f["medium_low_top"] - f["medium_high_bottom"]
    if coarse_step <= 0 or medium_step <= 0:
        raise spicerun.SpiceError("bank steps not positive: coarse %g, medium %g MHz"
                                  % (coarse_step, medium_step))
    overlap = min(coarse_overlap / coarse_step, medium_overlap / medium_step) * 100
    fine_span = f["medium_high_top"] - f["medium_high_bottom"]

    units = unit_figures(env, folder)
    stress_v = max(value["vstress_v"] for value in results.values())

    print("fmin_ghz = %.4f" % (f["fmin"] / 1e3))
    print("fmax_ghz = %.4f" % (f["fmax"] / 1e3))
    print("overlap_pct = %.1f" % overlap)
    print("vstress_v = %.3f" % stress_v)
    print("prop_step_khz = %.2f" % ((f["prop_high"] - f["prop_low"]) / 2 * 1e3))
    print("fine_span_mhz = %.2f" % fine_span)
    print("coarse_step_mhz = %.2f" % coarse_step)
    print("medium_step_mhz = %.3f" % medium_step)
    print("fine_span_steps = %.2f" % (fine_span / medium_step))
    print("unit_con_ff = %.3f" % units[True][0])
    print("unit_coff_ff = %.3f" % units[False][0])
    print("unit_q = %.1f" % units[True][1])
    print("amplitude_v = %.3f" % results["prop_low"]["amplitude_v"])
    print("power_mw = %.3f" % results["prop_low"]["power_mw"])
    for key in runs:
        print("run %s: %.2f MHz, %.3f V pk, stress %.3f V on %s" % (
            key, f[key], results[key]["amplitude_v"], results[key]["vstress_v"],
            results[key]["vstress_device"]))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
