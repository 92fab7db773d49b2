#!/usr/bin/env python3
"""Even/odd mismatch of the duty deck over 25 ns, by 2 ns window, at one deck form and solver."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import duty, lanedeck  # noqa: E402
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
FORMS = ("bench", "lane")
TRAN = re.compile(r"^tran \S+ \S+ 0 \S+$", re.MULTILINE)
REFERENCE = re.compile(r"^i(ib_\w+) vdd \1 100u$", re.MULTILINE)


class ConvergenceError(RuntimeError):
    pass


def lane_clock():
    """c5g as the lane deck makes it: tanh of a sine, 25 ps edges, high for 45%."""
    clock = next(clock for clock in lanedeck.CLOCKS if clock.name == "c5g")
    lane = lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5, clocks=[clock])
    return [line for line in lane.clock_sources() if not line.startswith("*")]


def bias_lines():
    """The bias block in place of the bench's ideal 100 uA references, fed as in the lane."""
    outputs = [f"ib_ls{k}" for k in range(8)] + ["ib_mux4e", "ib_mux4o", "ib_mux2", "ib_ckbuf", "ib_drv", "ib_det"]
    return ["iiref vdd iref_src 100u", "riref iref_src iref 1k", "rirefpar vdd iref_src 1meg",
            "xbias iref bias_ok " + " ".join(outputs) + " vdd vcc 0 bias",
            ".nodeset " + " ".join(f"v({node})={lanedeck.NODESET[node]}" for node in ("iref", "xbias.pgate"))]


def make_deck(header, netlist, code, edge_code, form, solver):
    if form not in FORMS or solver not in SOLVERS:
        raise ConvergenceError(f"form {form!r} or solver {solver!r} is not known")
    clock = lane_clock if form == "lane" else None
    text = duty.deck(header, netlist, code, edge_code, True, stop=STOP, clock=clock)
    if form == "lane":
        text, count = REFERENCE.subn("", text)
        if count != 4:
            raise ConvergenceError(f"the duty deck holds {count} ideal references, not 4")
        text = text.replace(".control\n", "\n".join(bias_lines()) + "\n.control\n", 1)
    options, tran = SOLVERS[solver]
    text, count = TRAN.subn(tran.format(stop=duty.ps(STOP)), text)
    if count != 1:
        raise ConvergenceError("the duty deck has no transient line of the expected form")
    if options:
        text = text.replace(".control\n", options + "\n.control\n", 1)
    return text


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
    parser.add_argument("--form", choices=FORMS, default=os.environ.get("CONVERGENCE_FORM", "bench"))
    parser.add_argument("--solver", choices=sorted(SOLVERS), default=os.environ.get("CONVERGENCE_SOLVER"))
    args = parser.parse_args()
    solver = args.solver or args.form
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        sys.exit(f"convergence: {missing} is not set; run it through signoff sim")

    before = spice.cpu_seconds()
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
