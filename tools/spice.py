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
# too small" or run into NaN. Such a deck is run again at a trtol of 3 first (xtrtol in a deck with
# XSPICE devices, the lane at ss, -20 C needed it; trtol in one without, where ngspice's default is
# 7), then at each finer optran step of this list (the driver bench at ss needed 0.25 ns, and the
# model's skew run at ff, -20 C 0.05 ns once cml_mux2 had its shorter loads).
OPTRAN = re.compile(r"^(optran 0 0 0 )(\S+)( .*)$", re.MULTILINE)
OPTRAN_FINER = (0.25e-9, 0.1e-9, 0.05e-9)
OPTRAN_FAILED = ("Transient op failed", "Transient solution failed")
XTRTOL = re.compile(r"^set xtrtol=(\d+)$", re.MULTILINE)
XTRTOL_RETRY = 3
CONTROL = re.compile(r"^\.control$", re.MULTILINE)


def optran_step(deck):
    """The pseudo-transient step of DECK's first optran line in s, or None when it has none. A
    retry at a finer step changes every optran line."""
    found = OPTRAN.search(deck)
    if not found:
        return None
    text = found.group(2).lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(text[-1:], 1.0)
    return float(text.rstrip("npu")) * scale


def retries(deck):
    """The decks to run, in order, after DECK's pseudo-transient operating point fails."""
    decks = []
    found = XTRTOL.search(deck)
    if found and int(found.group(1)) > XTRTOL_RETRY:
        deck = XTRTOL.sub(f"set xtrtol={XTRTOL_RETRY}", deck, count=1)
        decks.append(deck)
    elif not found and "trtol" not in deck.lower() and CONTROL.search(deck):
        deck = CONTROL.sub(f".options trtol={XTRTOL_RETRY}\n.control", deck, count=1)
        decks.append(deck)
    step = optran_step(deck)
    for value in OPTRAN_FINER:
        if step is not None and value < step * 0.99:
            decks.append(OPTRAN.sub(lambda line: f"{line.group(1)}{value * 1e9:g}n{line.group(3)}", deck))
    return decks


# The attempt that a deck's pseudo-transient last needed in this process, by the deck's name without
# its trailing code or number. The second code of a skew run or of a duty bench then starts where
# the first succeeded, since at ss, 105 C each coarser step fails again (about 45 CPU s each).
NEEDED = {}


def family(name):
    return re.sub(r"[_\d]+$", "", name) or name


def run(deck, rundir, name="run"):
    """Writes DECK to RUNDIR/NAME.sp, runs ngspice in batch and returns the log text.

    A non-zero exit, an error line or a measure that failed raises SimulationError, since a
    failed .meas keeps an old value and ngspice can exit 0 after a bad netlist line. A deck whose
    pseudo-transient operating point fails is run again as retries() gives it, from the attempt
    that the last deck of its family needed, and each failed attempt's log is kept as
    NAME.optran_N.log."""
    attempts = [deck] + retries(deck)
    first = min(NEEDED.get(family(name), 0), len(attempts) - 1)
    for attempt in range(first, len(attempts)):
        try:
            log = run_once(attempts[attempt], rundir, name)
            NEEDED[family(name)] = attempt
            return log
        except SimulationError:
            log = Path(rundir) / f"{name}.log"
            failed = log.is_file() and any(line in log.read_text() for line in OPTRAN_FAILED)
            if not failed or attempt == len(attempts) - 1:
                raise
            shutil.copy(log, Path(rundir) / f"{name}.optran_{attempt + 1}.log")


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
