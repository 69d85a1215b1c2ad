# ============================================================================
# drift.py : DCO drift over temperature behind the LDO and bias
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
TEMPS         = (-40.0, 125.0)
TRIM_TEMP     = 27.0
TRIM_TARGET   = 0.985           # VDCO that the trim aims at, as on the ldo bench
COARSE        = 8
MEDIUM        = 8
DAC_CODE      = 256
DAC_BITS      = 9
T_STOP        = 60e-9           # longer than the dco bench, so that VDCO settles
T_SETTLE      = 40e-9           # 0.03 MHz of drift from a 50 to 80 ns window at tt
MAX_VDCO_MOVE = 0.5e-3          # over the window, else the supply has not settled

# The bench's own runs start from the dco bench's kick, which brings the
# swing up about 6 ns sooner than thermal noise. At 125 C vfine and VDCO
# still settle with a time constant of about 20 ns, so the window keeps its
# place after the start and only its end moves in. That moves the drift by
# 0.003 MHz and the VDCO drift by 0.1 mV at tt.
KICK_STOP     = 45e-9
KICK_SETTLE   = 35e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def drift_deck(env, temperature, vtrim, save_nodes, trim_search=False, kick=False, stop=T_STOP):
    """Bias, LDO, DAC and core at fixed codes, with the coil and the tank's loads.

    With KICK the tank starts from the dco bench's set swing instead of
    thermal noise.
    """
    vdd = env["SIGNOFF_VDD"]
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    ports, _ = dco.subckt_lines(netlist, "bias")
    levels = {"en": 1, "fast": 0, "boost": 0}
    for bit in range(3):
        levels["vtrim%d" % bit] = (vtrim >> bit) & 1
    for bank, value in [("coarse", COARSE), ("medium", MEDIUM)]:
        names, values = dco.bits(value, bank)
        levels.update(zip(names, values))
    levels.update({"ptrim1": 0, "ptrim0": 1, "prop": 0})
    for bit in range(DAC_BITS):
        levels["d%d" % bit] = (DAC_CODE >> bit) & 1
    # The core's bits have their own drivers, as on the dco bench, and so does
    # vtrim, which the trim search alters. The other static controls share
    # one driver for each level, as on the dco bench's bias block.
    shared = {"en", "fast", "boost"} | {"d%d" % bit for bit in range(DAC_BITS)}
    node = {name: dco.LEVEL_NODES[level] if name in shared else name for name, level in levels.items()}
    bias_nodes = {"vdd": "vdd", "vdco": "vdco", "vss": "0", "vref": "vref", "vb": "vb", "ibias": "ibias"}
    bias_nodes.update(node)
    unknown = [port for port in ports if port.lower() not in bias_nodes]
    if unknown:
        raise spicerun.SpiceError("bias block has ports the drift bench cannot drive: %s"
                                  % ", ".join(unknown))
    lines = [
        "drift bench : bias, LDO, DAC and DCO core at %s, %g C" % (env["SIGNOFF_CORNER"], temperature),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        spicerun.STDCELL_INCLUDE,
        ".temp %g" % temperature,
        ".options method=trap trtol=40 rshunt=1e12",
        "",
        "* Supply, and control bits through the output stage of the logic's buffers",
        "Vdd vdd 0 %g" % vdd,
        *dco.level_drivers(vdd, "vdd"),
    ]
    for name, level in levels.items():
        if name not in shared:
            lines += dco.bit_driver(name, level, vdd, "vdd")
    dac_bits = " ".join(node["d%d" % bit] for bit in range(DAC_BITS - 1, -1, -1))
    lines += [
        "",
        "* Blocks",
        "Xbias %s bias" % " ".join(bias_nodes[port.lower()] for port in ports),
        "Xldo vdd vdco 0 vref %s vgood ldo" % node["en"],
        "Xdac vdco 0 %s vfine dac" % dac_bits,
        "Xdco tp tn vdco 0 vb ibias vfine prop ptrim1 ptrim0 coarse3 coarse2 coarse1 coarse0"
        " medium3 medium2 medium1 medium0 %s dco_core" % node["fast"],
        "Xcoil tp tn vdco coil",
        "",
        "* div2 and outbuf inputs, the logic's vgood input and top-level wires",
        "Cload_p tp 0 %g" % dco.LOAD,
        "Cload_n tn 0 %g" % dco.LOAD,
        "XRload_p tp vdco 0 rppd w=1u l=%g" % dco.LOAD_LENGTH,
        "XRload_n tn vdco 0 rppd w=1u l=%g" % dco.LOAD_LENGTH,
        "Cvgood vgood 0 3f",
        "Cw_vfine vfine 0 5f",
        "Cw_vb vb 0 5f",
        "Cw_vref vref 0 5f",
        "",
    ]
    if trim_search:
        lines += [".control", "set num_threads=1"]
        for code in range(8):
            for bit in range(3):
                lines.append("alter Vvtrim%d_in dc = %g" % (bit, vdd * (1 - ((code >> bit) & 1))))
            lines += ["op", 'echo "vdco_code%d = $&v(vdco)"' % code, "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        *(["* Start from a set swing", "Ikick tn tp PULSE(0 %g 0 10p 10p 90p 1)" % dco.KICK_PULSE] if kick else
          ["* Thermal start", "Ithermal tn tp PULSE(0 %g 0 10p 10p 90p 1)" % dco.THERMAL_PULSE]),
        ".tran %g %g 0 %g" % (dco.STEP, stop, dco.STEP),
        ".control",
        "set filetype=binary",
        "run",
        "write dco.raw time %s" % " ".join("v(%s)" % node for node in save_nodes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def trim_code(env, folder):
    """vtrim code whose operating point puts VDCO nearest the target at 27 C."""
    log = spicerun.run(drift_deck(env, TRIM_TEMP, 0, [], trim_search=True), Path(folder) / "trim", "trim")
    values = [spicerun.measured(log, "vdco_code%d" % code) for code in range(8)]
    best = int(np.argmin([abs(value - TRIM_TARGET) for value in values]))
    return best, values[best]


def run_at(env, folder, temperature, vtrim, kick=False):
    """Frequency in GHz and the mean VDCO at TEMPERATURE, after a kick with KICK."""
    name = "drift_%+d" % int(temperature)
    stop, settle = (KICK_STOP, KICK_SETTLE) if kick else (T_STOP, T_SETTLE)
    spicerun.run(drift_deck(env, temperature, vtrim, ["tp", "tn", "vdco", "vfine"], kick=kick, stop=stop),
                 Path(folder) / name, name)
    waves = dco.read_raw(Path(folder) / name / "dco.raw")
    time = waves["time"]
    window = time >= settle
    if np.count_nonzero(np.diff(time[window]) < 0.999 * dco.STEP) > 2:
        raise spicerun.SpiceError("%s: steps below %g s in the window" % (name, dco.STEP))
    supply = waves["v(vdco)"][window]
    half = len(supply) // 2
    move = abs(np.mean(supply[half:]) - np.mean(supply[:half]))
    if move > MAX_VDCO_MOVE:
        raise spicerun.SpiceError("%s: VDCO still moves by %.2f mV in the window" % (name, move * 1e3))
    differential = waves["v(tp)"] - waves["v(tn)"]
    amplitude = float(np.max(differential[window]) - np.min(differential[window])) / 2
    if amplitude < dco.MIN_AMPLITUDE:
        raise spicerun.SpiceError("%s: no oscillation, %.3f V pk" % (name, amplitude))
    freq = dco.frequency(time, differential, settle, stop) / 1e9
    return freq, float(np.mean(supply)), float(np.mean(waves["v(vfine)"][window])), amplitude


def main():
    env = spicerun.corner_env()
    folder = Path(env["SIGNOFF_DIR"])
    print("drift bench at corner %s, schematic netlist %s" % (env["SIGNOFF_CORNER"], env["SIGNOFF_NETLIST"]))
    print("bias, LDO, DAC and DCO core at coarse %d, medium %d, DAC code %d" % (COARSE, MEDIUM, DAC_CODE))
    print("tank started from the dco bench's kick, frequency from %g to %g ns" % (KICK_SETTLE * 1e9, KICK_STOP * 1e9))
    vtrim, trimmed = trim_code(env, folder)
    print("vtrim code %d, VDCO %.4f V at the %g C operating point" % (vtrim, trimmed, TRIM_TEMP))
    with ThreadPoolExecutor(len(TEMPS)) as pool:
        jobs = {temp: pool.submit(run_at, env, folder, temp, vtrim, True) for temp in TEMPS}
        results = {temp: job.result() for temp, job in jobs.items()}
    for temp in TEMPS:
        freq, supply, fine, amplitude = results[temp]
        print("run at %+g C: %.4f GHz, VDCO %.4f V, vfine %.4f V, %.3f V pk" % (
            temp, freq, supply, fine, amplitude))
    low, high = results[TEMPS[0]][0], results[TEMPS[1]][0]
    print("freq_cold_ghz = %.4f" % low)
    print("freq_hot_ghz = %.4f" % high)
    print("drift_mhz = %.2f" % ((high - low) * 1e3))
    print("vdco_drift_mv = %.2f" % ((results[TEMPS[1]][1] - results[TEMPS[0]][1]) * 1e3))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        print("drift bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
