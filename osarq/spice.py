# ------------------------------------------------------------------------------
# spice.py    Batch ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

FATAL = re.compile(r"^(error|fatal)\b|simulation interrupted|no simulations run|"
                   r"timestep too small|singular matrix|could not find", re.IGNORECASE | re.MULTILINE)

# The Icarus shim of d_cosim cannot step back when ngspice rejects a time
# point just after a logic event; it says so and goes on with the logic a
# rejected step (a few ps) ahead. Such lines are counted, never passed over.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$", re.MULTILINE)


class SpiceError(RuntimeError):
    pass


class Environment:
    """What signoff hands a command bench: models, cells, corner and run folder."""

    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environ.get(key)]
        if missing:
            raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.root = Path(__file__).resolve().parent.parent
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")

    def preamble(self, title):
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}", ""])


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds(log):
    """Analysis time that a deck ending in `rusage time` reported, one thread."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise SpiceError("the log gives no CPU time")
    return float(found[-1])


def run(deck, folder, name, timeout=3600):
    """Run one deck in batch mode; return its log text, or raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or FATAL.search(SHIM_REVERSAL.sub("", text)):
        raise SpiceError(f"{name}: ngspice failed, see {log}")
    return text


def shim_reversals(log):
    return len(SHIM_REVERSAL.findall(log))


def measures(text, names):
    """Values of `name = number` lines in a log; every name must be there once or more (last wins)."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SpiceError(f"measure {name} missing from the log")
        values[name] = float(found[-1])
    return values
