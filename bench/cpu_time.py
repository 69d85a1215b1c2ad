# ============================================================================
# cpu_time.py : CPU time of each bench and corner
# ============================================================================
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = "cpu_s"
LINE = re.compile(r"^\s*%s\s*=\s*(\S+)\s*$" % FIGURE, re.MULTILINE)
LOGS = ("command.log", "run.log")


class CpuTimeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Printed by the benches
# ----------------------------------------------------------------------------
def run(command):
    """Run a command bench and print its CPU time, its children's included, as it ends."""
    if not command:
        raise CpuTimeError("no command to run")
    code = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("%s = %.1f" % (FIGURE, usage.ru_utime + usage.ru_stime), flush=True)
    return code


def deck_seconds():
    """CPU seconds of the ngspice process that runs this script through its shell command."""
    tick = os.sysconf("SC_CLK_TCK")
    pid = os.getppid()
    while pid > 1:
        fields = Path("/proc/%d/stat" % pid).read_text()
        name = fields[fields.index("(") + 1:fields.rindex(")")]
        rest = fields[fields.rindex(")") + 2:].split()
        if name == "ngspice":
            # utime and stime are fields 14 and 15 of the stat line, 12 and 13 after the name
            return (int(rest[11]) + int(rest[12])) / tick
        pid = int(rest[1])
    raise CpuTimeError("not started by ngspice")


def deck():
    """Print the CPU time of the ngspice process that runs this script."""
    print("\n%s = %.2f" % (FIGURE, deck_seconds()), flush=True)
    return 0


def stage(name):
    """Print the name of a finished stage and the deck's CPU time so far."""
    print("\nstage %s done at %.1f CPU-seconds" % (" ".join(name), deck_seconds()), flush=True)
    return 0


# ----------------------------------------------------------------------------
# Read back by CI
# ----------------------------------------------------------------------------
def read_log(folder):
    """CPU seconds printed in the bench log of one run folder."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CpuTimeError("no bench log in %s" % folder)
    found = LINE.findall(logs[0].read_text(errors="replace"))
    if not found:
        raise CpuTimeError("no %s line in %s" % (FIGURE, logs[0]))
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CpuTimeError("%s reads %r in %s" % (FIGURE, found[-1], logs[0])) from None
    if not seconds > 0:
        raise CpuTimeError("%s reads %s in %s" % (FIGURE, found[-1], logs[0]))
    return seconds


def benches_and_rows(config):
    """Declared bench names, and the benches that a [[spec]] row of CONFIG or of a file that it
    includes (paths from the project's root) takes a figure from."""
    text = tomllib.loads(Path(config).read_text())
    benches = [bench["name"] for bench in text.get("bench", [])]
    rows = list(text.get("spec", []))
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        if not Path(include).is_file():
            raise CpuTimeError("%s includes a missing file: %s" % (config, include))
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    used = {row["figure"].split(".")[0] for row in rows if "figure" in row}
    return benches, used


def report(config, out):
    """Print every bench's CPU time at each of its run points, and each fault's. Returns the
    number of runs whose time could not be read. A bench that no row uses is not run by
    signoff, and is printed as such."""
    benches, used = benches_and_rows(config)
    spec = Path(out) / "spec"
    failures = 0
    for bench in benches:
        if bench not in used:
            print("ci: bench %s not run: no row uses it" % bench)
            continue
        points = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        if not points:
            print("ci: error: bench %s left no run folder under %s" % (bench, spec))
            failures += 1
            continue
        total, unread = 0.0, 0
        for point in points:
            try:
                seconds = read_log(point)
            except CpuTimeError as error:
                print("ci: error: bench %s at %s: %s" % (bench, point.name, error))
                unread += 1
                continue
            total += seconds
            print("ci: bench %-9s at %-12s %8.1f CPU-s %6.2f CPU-min" % (bench, point.name, seconds, seconds / 60))
        if unread:
            print("ci: error: bench %s has no total, %d of its runs unread" % (bench, unread))
        else:
            print("ci: bench %-9s all points   %8.1f CPU-s %6.2f CPU-min" % (bench, total, total / 60))
        failures += unread
    for fault in sorted(path for path in (Path(out) / "faults").glob("*") if path.is_dir()):
        for point in sorted(path for path in fault.glob("run/spec/*/*") if path.is_dir()):
            try:
                seconds = read_log(point)
            except CpuTimeError as error:
                print("ci: error: fault %s, bench %s at %s: %s" % (fault.name, point.parent.name, point.name, error))
                failures += 1
                continue
            print("ci: fault %s, bench %s at %s: %.1f CPU-s %.2f CPU-min"
                  % (fault.name, point.parent.name, point.name, seconds, seconds / 60))
    return failures


def main(arguments):
    if arguments[:1] == ["run"]:
        return run(arguments[1:])
    if arguments == ["deck"]:
        return deck()
    if len(arguments) > 1 and arguments[0] == "stage":
        return stage(arguments[1:])
    if len(arguments) == 3 and arguments[0] == "report":
        return 1 if report(arguments[1], arguments[2]) else 0
    raise CpuTimeError("usage: cpu_time.py run COMMAND... | deck | stage NAME... | report CONFIG FOLDER")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CpuTimeError, OSError, ValueError) as error:
        print("cpu_time: failed: %s" % error, file=sys.stderr)
        sys.exit(2)
