#!/usr/bin/env python3
"""Even/odd mismatch of the duty deck over 25 ns, by 2 ns window, at one deck form and solver."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import duty, modelflow  # noqa: E402
from benches.driverdeck import BenchError  # noqa: E402
from tools import codes, evenodd, spice, waves  # noqa: E402

WINDOW = 2e-9
WINDOWS = 12
STOP = duty.SETTLE + WINDOWS * WINDOW

# Each solver is the options line and the transient line that it puts in the deck. The bench's own
# is the duty bench's and the lane's the lane deck's (lanedeck.Lane.deck), whose xtrtol of 3 is a
# trtol of 3 in a deck without XSPICE devices.
SOLVERS = {
    "bench": (None, "tran 2p {stop} 0 2p"),
    "lane": (".options method=gear reltol=1e-3 trtol=3", "tran 1p {stop} 0 5p"),
    "reference": (".options method=trap reltol=1e-4", "tran 0.5p {stop} 0 0.5p"),
}
# deck forms by (references, c5g): the duty bench's earlier ideal references and clock of linear ramps,
# the lane's, and each of the two changes alone
FORMS = {"bench": ("ideal", "ramps"), "lane": ("bias", "lane"), "bias": ("bias", "ramps"), "c5g": ("ideal", "lane")}
TRAN = re.compile(r"^tran \S+ \S+ 0 \S+$", re.MULTILINE)


class ConvergenceError(RuntimeError):
    pass


def make_deck(header, netlist, code, edge_code, form, solver):
    if form not in FORMS or solver not in SOLVERS:
        raise ConvergenceError(f"form {form!r} or solver {solver!r} is not known")
    references, clock = FORMS[form]
    text = duty.deck(header, netlist, code, edge_code, True, stop=STOP, clock=clock, references=references)
    return with_solver(text, solver, STOP)


def with_solver(text, solver, stop=None):
    """TEXT with the options and transient line of SOLVER, up to STOP or to the deck's own stop."""
    options, tran = SOLVERS[solver]
    found = TRAN.search(text)
    if not found:
        raise ConvergenceError("the deck has no transient line of the expected form")
    text = TRAN.sub(tran.format(stop=duty.ps(stop) if stop else found.group(0).split()[2]), text, count=1)
    if options:
        text = text.replace(".control\n", options + "\n.control\n", 1)
    return text


def skew_runs(header, netlist, vdd, edge_code, folder):
    """The model flow's skew runs at their own solver and at the reference: (solver, raw skew, step
    a code, clock to pad delay, edge into and out of a lone bit), all in s."""
    found = []
    for solver in ("skew", "reference"):
        raw, step, delay, (into, out_of) = modelflow.skew(
            header, netlist, vdd, edge_code, folder / solver,
            rewrite=None if solver == "skew" else lambda text: with_solver(text, "reference"))
        found.append((solver, raw, step, delay, into, out_of))
    return found


def windows(t, pad):
    """Even minus odd UI in each WINDOW from duty.SETTLE, in s."""
    found = []
    for index in range(WINDOWS):
        start = duty.SETTLE + index * WINDOW
        found.append(evenodd.even_odd(t, pad, start, start + WINDOW).mismatch)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=int(os.environ.get("CONVERGENCE_CODE", "47")))
    parser.add_argument("--form", choices=sorted(FORMS) + ["skew"], default=os.environ.get("CONVERGENCE_FORM", "bench"),
                        help="a form of the duty deck, or skew for the model flow's skew runs at both solvers")
    parser.add_argument("--solver", choices=sorted(SOLVERS), default=os.environ.get("CONVERGENCE_SOLVER"))
    args = parser.parse_args()
    solver = args.solver or ("lane" if args.form == "lane" else "bench")
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        sys.exit(f"convergence: {missing} is not set; run it through signoff sim")

    before = spice.cpu_seconds()
    if args.form == "skew":
        try:
            found = skew_runs(header, netlist, modelflow.header_value(header, "vdd"), codes.stored_codes()["10G"], folder)
        except (modelflow.FlowError, spice.SimulationError, waves.WaveError, codes.CodeError) as error:
            print(f"convergence: {error}", file=sys.stderr)
            return 1
        for solver, raw, step, delay, into, out_of in found:
            print(f"{solver}_raw_ps = {raw * 1e12:.3f}")
            print(f"{solver}_per_code_ps = {step * 1e12:.4f}")
            print(f"{solver}_clock_to_pad_ps = {delay * 1e12:.3f}")
            print(f"{solver}_into_lone_ps = {into * 1e12:.3f}")
            print(f"{solver}_out_of_lone_ps = {out_of * 1e12:.3f}")
        print(f"cpu_seconds = {spice.cpu_seconds() - before:.1f}")
        return 0
    try:
        text = make_deck(header, netlist, args.code, codes.stored_codes()["10G"], args.form, solver)
        spice.run(text, folder, "convergence")
        t, values = waves.load(folder / "pad.txt", "pad")
        if t[-1] < STOP - duty.PERIOD:
            raise ConvergenceError(f"pad.txt stops at {t[-1] * 1e9:.3f} ns")
        found = windows(t, values["pad"])
    except (ConvergenceError, BenchError, spice.SimulationError, waves.WaveError, codes.CodeError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    print(f"duty_code = {args.code}")
    for index, value in enumerate(found):
        start = duty.SETTLE + index * WINDOW
        print(f"window_{index}_start_ns = {start * 1e9:.1f}")
        print(f"window_{index}_ps = {value * 1e12:.3f}")
    print(f"time_points = {len(t)}")
    print(f"cpu_seconds = {spice.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
