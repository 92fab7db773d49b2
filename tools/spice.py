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


# The pseudo-transient operating point of a deck with the npn13G2 self-heating can stop on "timestep
# too small" or run into NaN at one step size and converge at a finer one (the extracted driver did
# at ss and -20 C). A deck whose optran fails is run again at each finer step of this list.
OPTRAN = re.compile(r"^(optran 0 0 0 )(\S+)( .*)$", re.MULTILINE)
OPTRAN_FINER = (0.25e-9, 0.1e-9)
OPTRAN_FAILED = ("Transient op failed", "Transient solution failed")


def optran_step(deck):
    """The pseudo-transient step of DECK in s, or None when it has no optran line."""
    found = OPTRAN.search(deck)
    if not found:
        return None
    text = found.group(2).lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(text[-1:], 1.0)
    return float(text.rstrip("npu")) * scale


def run(deck, rundir, name="run"):
    """Writes DECK to RUNDIR/NAME.sp, runs ngspice in batch and returns the log text.

    A non-zero exit, an error line or a measure that failed raises SimulationError, since a
    failed .meas keeps an old value and ngspice can exit 0 after a bad netlist line. A deck whose
    pseudo-transient operating point fails is run again at finer optran steps, and the failed
    attempt's log is kept as NAME.optran_N.log."""
    step = optran_step(deck)
    finer = [value for value in OPTRAN_FINER if step is not None and value < step * 0.99]
    for attempt in range(len(finer) + 1):
        try:
            return run_once(deck, rundir, name)
        except SimulationError as error:
            log = Path(rundir) / f"{name}.log"
            failed = log.is_file() and any(text in log.read_text() for text in OPTRAN_FAILED)
            if not failed or attempt == len(finer):
                raise
            shutil.copy(log, Path(rundir) / f"{name}.optran_{attempt + 1}.log")
            deck = OPTRAN.sub(lambda found: f"{found.group(1)}{finer[attempt] * 1e9:g}n{found.group(3)}",
                              deck, count=1)


def run_once(deck, rundir, name="run"):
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
