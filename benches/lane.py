#!/usr/bin/env python3
"""Transistor lane: PRBS7 words from the logic through every block, the pads and the channel."""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lanedeck  # noqa: E402
from tools import eye, prbs, spice, waves  # noqa: E402

UI = 100e-12
WORDS = 3
SKIP_BITS = 10


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(rundir, setup):
    t, columns = waves.load(rundir / "far.txt", ["far", "pad"])
    far = columns["far"]

    # bit phase and alignment
    start = setup.first_bit_estimate + SKIP_BITS * UI
    stop = t[-1] - 2 * UI
    count = int((stop - start) / UI)
    if count < 16:
        raise RuntimeError(f"lane run too short: {count} bits after the pipeline filled")
    sent = prbs.prbs7(127)
    best = None
    for phase in np.arange(0.0, 1.0, 0.02):
        bits = prbs.sample(t, far, UI, start, phase, count)
        errors, offset = prbs.compare(bits, sent)
        if best is None or errors < best[0]:
            best = (errors, offset, phase, bits)
    errors, offset, phase, bits = best

    # eye over the compared bits, with the bits that were sent
    expected = np.array([sent[(offset + n) % 127] for n in range(count)])
    opening = eye.eye(t, far, UI, start, expected)
    return {
        "bit_errors": errors,
        "bits_checked": count,
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width_ui,
        "sample_phase_ui": phase,
        "first_compared_bit_ns": start * 1e9,
        "first_compared_bit_index": offset,
    }


def energy(rundir, setup):
    log = (rundir / "lane.log").read_text()
    found = spice.figures(log)
    figures = {}
    total = 0.0
    for block, rail, volts in setup.supplies:
        key = f"i_{block}_{rail}"
        if key not in found:
            raise RuntimeError(f"supply measure {key} missing from the lane log")
        amps = found[key]
        figures[f"{key}_ma"] = amps * 1e3
        total += amps * volts
    figures["power_mw"] = total * 1e3
    figures["energy_pj_per_bit"] = total / 10e9 * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--words", type=int, default=WORDS)
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run it through signoff sim or signoff run")

    setup = lanedeck.Lane(words=args.words, vdd=vdd, vcc=vcc)
    deck = setup.deck(header, netlist)
    before = cpu_seconds()
    spice.run(deck, rundir, name="lane")
    seconds = cpu_seconds() - before

    figures = {"bits_simulated": setup.bits_simulated, "cpu_seconds": seconds,
               "cpu_seconds_per_bit": seconds / setup.bits_simulated}
    figures.update(measure(rundir, setup))
    figures.update(energy(rundir, setup))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
