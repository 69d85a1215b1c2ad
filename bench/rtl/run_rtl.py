#!/usr/bin/env python3
# ============================================================================
# run_rtl.py : logic bench around the plant and reset test
# ============================================================================
"""Build the rtl bench in Verilator, run its cases and the Icarus reset test.

The plant runs on its built-in defaults, the tt fits named in the plant's
parameter package, and a case file in tests/cases/rtl only adds that case's
stimulus. Prints failures, cases and reset_unknown; exits non-zero when the
bench cannot run.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL_LIST = ROOT / "rtl" / "bc_files.f"
PLANT = [ROOT / "model" / "bc_plant_pkg.sv", ROOT / "model" / "bc_plant.sv"]
BENCH = ROOT / "bench" / "rtl" / "bc_rtl_tb.sv"
RESET_BENCH = ROOT / "bench" / "rtl" / "bc_reset_tb.sv"
CASE_FILES = ROOT / "tests" / "cases" / "rtl"

# name, seed
CASES = [
    ("cold_start", 1),
    ("no_target", 2),
    ("step_in_lock", 3),
    ("fb_jitter", 4),
    ("medium_high", 5),
    ("gain_ends", 6),
    ("registers", 7),
    ("preset_start", 8),
    ("long_lock", 9),
    ("rail_guard", 10),
    ("preset_range", 11),
    ("fast_held", 12),
    ("preset_boost", 13),
    ("relock_twice", 14),
    ("hold_in_lock", 15),
    ("stop_in_search", 16),
    ("gain_count_low", 17),
    ("gain_count_high", 18),
    ("slew_lock", 19),
]

JOBS = 2
CASE_TIMEOUT_S = 900
RESULT = re.compile(r"^result (\S+) checks=(\d+) failures=(\d+) cycles=(\d+)$", re.M)
RESULT_START = re.compile(r"^result ", re.M)
RESET_RESULT = re.compile(r"^reset_unknown = (\d+)$", re.M)
RESET_START = re.compile(r"^reset_unknown", re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the logs
# ----------------------------------------------------------------------------
def parse_case(text, name):
    """Checks, failures and cycles from the one result line of a case's log."""
    if len(RESULT_START.findall(text)) != 1:
        raise BenchError(f"case {name}: expected one result line")
    match = RESULT.search(text)
    if match is None:
        raise BenchError(f"case {name}: garbled result line")
    if match.group(1) != name:
        raise BenchError(f"case {name}: result line names case {match.group(1)}")
    return int(match.group(2)), int(match.group(3)), int(match.group(4))


def parse_reset(text):
    """Unknown output bits from the reset test's log."""
    if len(RESET_START.findall(text)) != 1:
        raise BenchError("reset test: expected one reset_unknown line")
    match = RESET_RESULT.search(text)
    if match is None:
        raise BenchError("reset test: garbled reset_unknown line")
    return int(match.group(1))


def total_failures(outcomes):
    """Failed checks over every case; a case that ran no check or did not run
    counts as one failure. Returns the total and the cases that did not run."""
    failures = 0
    missing = []
    for name, outcome in outcomes:
        if outcome is None:
            failures += 1
            missing.append(name)
            continue
        checks, failed, _ = outcome
        failures += failed if checks > 0 else max(failed, 1)
    return failures, missing


# ----------------------------------------------------------------------------
# Building and running
# ----------------------------------------------------------------------------
def rtl_sources():
    if not RTL_LIST.is_file():
        raise BenchError(f"{RTL_LIST} not found")
    sources = [ROOT / line.strip() for line in RTL_LIST.read_text().splitlines() if line.strip()]
    if not sources:
        raise BenchError(f"{RTL_LIST} lists no sources")
    for source in sources + PLANT + [BENCH, RESET_BENCH]:
        if not source.is_file():
            raise BenchError(f"{source} not found")
    return sources


def run(command, cwd, log, timeout=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                timeout=timeout)
    return result.returncode


def build(work, sources):
    obj = work / "obj"
    shutil.rmtree(obj, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--assert", "-j", str(JOBS),
               "--timescale", "1ps/1fs", "-Wno-fatal", "--top-module", "bc_rtl_tb",
               "-Mdir", str(obj), "-o", "bc_rtl_tb"]
    command += [str(path) for path in PLANT + sources + [BENCH]]
    log = work / "build.log"
    if run(command, work, log) != 0 or not (obj / "bc_rtl_tb").is_file():
        sys.stdout.write(log.read_text()[-4000:])
        raise BenchError("Verilator build failed")
    return obj / "bc_rtl_tb"


def run_case(binary, work, name, seed):
    command = [str(binary), f"+case={name}", f"+seed={seed}"]
    params = CASE_FILES / f"{name}.params"
    if params.is_file():
        command.append(f"+params={params}")
    log = work / f"{name}.log"
    try:
        code = run(command, work, log, timeout=CASE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return name, None, f"timed out after {CASE_TIMEOUT_S} s"
    text = log.read_text()
    if code != 0:
        return name, None, f"exit code {code}, see {log}"
    try:
        return name, parse_case(text, name), text
    except BenchError as error:
        return name, None, f"{error}, see {log}"


def reset_test(work, sources):
    image = work / "reset.vvp"
    log = work / "reset_build.log"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources + [RESET_BENCH]]
    if run(command, work, log) != 0:
        sys.stdout.write(log.read_text()[-4000:])
        raise BenchError("Icarus build of the reset test failed")
    log = work / "reset.log"
    if run(["vvp", "-n", str(image)], work, log) != 0:
        raise BenchError("Icarus reset test did not finish")
    text = log.read_text()
    for line in text.splitlines():
        if line.startswith(("register", "unknown")):
            print(f"reset test: {line}")
    return parse_reset(text)


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    print("logic rtl/bc_top.sv as RTL, around the behavioural plant model/bc_plant.sv on its built-in")
    print("tt defaults; no analog corner applies, so every figure is the same at every corner")
    sources = rtl_sources()
    binary = build(work, sources)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda case: run_case(binary, work, *case), CASES))
    for name, outcome, text in results:
        if outcome is None:
            print(f"case {name}: did not run: {text}")
            continue
        checks, failed, cycles = outcome
        for line in text.splitlines():
            if line.startswith(("FAIL ", f"{name}:")):
                print(f"  {line}")
        verdict = "pass" if failed == 0 and checks > 0 else "MISS"
        print(f"case {name}: {verdict}, {checks} checks, {failed} failed, {cycles} reference cycles")
    failures, missing = total_failures([(name, outcome) for name, outcome, _ in results])

    unknown = reset_test(work, sources)
    print(f"failures = {failures}")
    print(f"cases = {len(CASES) - len(missing)}")
    print(f"reset_unknown = {unknown}")
    if missing:
        raise BenchError("cases that did not run: " + ", ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"run_rtl: {error}", file=sys.stderr)
        sys.exit(1)
