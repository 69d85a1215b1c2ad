# ============================================================================
# spicerun.py : ngspice runs for the command benches
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# The kit's own sourcepath finds the cells by name under PDK_ROOT
STDCELL_INCLUDE = ".include sg13g2_stdcell.spice"

# ngspice prints these on a run that must not be trusted
FATAL_PATTERNS = [
    r"^Error",
    r"Timestep too small",
    r"singular matrix",
    r"simulation\(s\) aborted",
    r"fatal error",
    r"no simulations run",
    r"could not be loaded",
]


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
def kit_root():
    """PDK_ROOT, which must hold the IHP SG13G2 kit; there is no fallback path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT unset: the %s kit is reached only through it" % KIT)
    if not (Path(root) / KIT).is_dir():
        raise SpiceError("PDK_ROOT=%s holds no %s kit" % (root, KIT))
    return Path(root)


def kit_spiceinit():
    """The kit's .spiceinit with one ngspice thread, for a deck's own folder."""
    path = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError("kit .spiceinit missing: %s" % path)
    return path.read_text() + "\nset num_threads=1\n"


def kit_env():
    """Environment in which the kit's .spiceinit resolves its paths."""
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root()))


# ----------------------------------------------------------------------------
# Corner environment
# ----------------------------------------------------------------------------
def corner_env():
    """Corner, header and netlist that signoff hands to a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not started by signoff: %s unset" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDCO"]:
        if not os.environ.get(name):
            raise SpiceError("%s unset" % name)
        env[name] = float(os.environ[name])
    for path in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[path]).is_file():
            raise SpiceError("%s names a missing file: %s" % (path, env[path]))
    return env


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def run(deck_text, folder, name, extra_init=(), check=True):
    """Write DECK_TEXT as FOLDER/NAME.sp, run ngspice in batch and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_spiceinit() + "".join(line + "\n" for line in extra_init)
    (folder / ".spiceinit").write_text(init)

    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    env = kit_env()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not on PATH")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if check:
        if result.returncode != 0:
            raise SpiceError("ngspice exited %d on %s" % (result.returncode, deck))
        for pattern in FATAL_PATTERNS:
            match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
            if match:
                line = text[match.start():text.find("\n", match.start())]
                raise SpiceError("%s: %s" % (deck, line.strip()))
    return text


def measured(log_text, name):
    """Value of a .meas or print line 'name = value' in a log; a failed measure raises."""
    if re.search(r"^\s*%s\b.*failed" % re.escape(name), log_text, re.MULTILINE | re.IGNORECASE):
        raise SpiceError("measure %s failed" % name)
    matches = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log_text, re.MULTILINE)
    if not matches:
        raise SpiceError("measure %s not in log" % name)
    return float(matches[-1])
