"""Runs ngspice on a deck that a bench script wrote, with the kit's OSDI models loaded."""
import os
import resource
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s.*)?$")


class SimulationError(RuntimeError):
    pass


def spiceinit_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SimulationError(f"no .spiceinit at {path}")
    return path


def run(deck, rundir, name="run"):
    """Writes DECK to RUNDIR/NAME.sp, runs ngspice in batch and returns the log text.

    A non-zero exit, an error line or a measure that failed raises SimulationError, since a
    failed .meas keeps an old value and ngspice can exit 0 after a bad netlist line."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit_path(), rundir / ".spiceinit")
    (rundir / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if not line.lstrip().startswith("Warning") and re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|failed|Measure .*failed|"
                        r"Simulation interrupted|Timestep too small|singular matrix", line)]
    if done.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-15:])
        raise SimulationError(f"ngspice failed in {rundir}/{name}.sp (exit {done.returncode}):\n{tail}")
    return log


def figures(log):
    """The 'name = number' lines of a log, last value of each name (a measure's from= and to= are dropped)."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cpu_seconds():
    """CPU seconds of every finished child process so far, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
