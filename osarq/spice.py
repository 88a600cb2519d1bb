# ------------------------------------------------------------------------------
# spice.py    Batch ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import time
from pathlib import Path

# A singular matrix that ngspice only warns of, in an operating point that
# gmin stepping then finds, is not a failure; one that stops a run is.
FATAL = re.compile(r"^(error|fatal)\b|simulation interrupted|no simulations run|"
                   r"timestep too small|^(?!warning).*singular matrix|could not find", re.IGNORECASE | re.MULTILINE)

# The Icarus shim of d_cosim cannot step back when ngspice rejects a time
# point just after a logic event; it says so and goes on with the logic a
# rejected step (a few ps) ahead. Such lines are counted, never passed over.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$", re.MULTILINE)


# A `stop when` breakpoint pauses the transient with a bare 'simulation
# interrupted' line. As many of those as breakpoints met are pauses; any more
# are failures.
BREAKPOINT = re.compile(r"^\s*\d+\s*: condition met: stop ", re.MULTILINE)
PAUSE = re.compile(r"^(tran )?simulation interrupted$", re.MULTILINE | re.IGNORECASE)


def failed(text):
    """True where a log shows an error, a time-step failure or an unexplained interruption."""
    text = SHIM_REVERSAL.sub("", text)
    if len(PAUSE.findall(text)) <= len(BREAKPOINT.findall(text)):
        text = PAUSE.sub("", text)
    return bool(FATAL.search(text))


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


CPU_LINE = "process CPU time (seconds) = "


def cpu_seconds(log):
    """User and system CPU of the ngspice process behind a log that `run` returned.

    ngspice's own 'Total analysis time' is wall clock, so it is never read here.
    """
    found = re.findall(rf"^{re.escape(CPU_LINE)}([0-9.eE+-]+)$", log, re.MULTILINE)
    if not found:
        raise SpiceError("the log gives no process CPU time")
    return float(found[-1])


def reap(process, timeout, what):
    """Wait for a child with wait4; return its status and resource usage, or kill it at the timeout."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            raise SpiceError(f"{what} ran past {timeout} s")
        time.sleep(0.2)


def run(deck, folder, name, timeout=3600):
    """Run one deck in batch mode; return its log text, or raise on any error.

    The process is reaped with wait4, so its own CPU time is known even while
    other runs of the same bench go on in other threads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        status, usage = reap(process, timeout, f"{name}: ngspice")
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace") + f"\n{CPU_LINE}{cpu:.2f}\n"
    log.write_text(text)
    if process.returncode != 0 or failed(text):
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
