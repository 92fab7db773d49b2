#!/usr/bin/env python3
"""Transistor lane: PRBS7 words from the logic through every block, the pads and the channel."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lanedeck, modelflow  # noqa: E402
from tools import eye, prbs, spice, waves  # noqa: E402

UI = lanedeck.UI
BITS = 127


def measure(rundir, setup):
    t, columns = waves.load(rundir / "far.txt", ["far", "pad"])
    far = columns["far"]

    # bit phase and alignment
    start = setup.first_compared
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
    parser.add_argument("--bits", type=int, default=BITS, help="bits to compare")
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run it through signoff sim or signoff run")

    # codes that the logic finds on the model at this corner, and the model's eye
    before = spice.cpu_seconds()
    try:
        model = modelflow.flow(header, netlist, rundir / "model")
    except Exception as error:
        sys.exit(f"lane: the model flow failed: {error}")
    model_seconds = spice.cpu_seconds() - before
    duty = int(model["duty_code"])

    setup = lanedeck.Lane(bits=args.bits, vdd=vdd, vcc=vcc, duty=duty)
    deck = setup.deck(header, netlist)
    before = spice.cpu_seconds()
    spice.run(deck, rundir, name="lane")
    seconds = spice.cpu_seconds() - before

    figures = {"bits_simulated": setup.bits_simulated, "cpu_seconds": seconds,
               "cpu_seconds_per_bit": seconds / setup.bits_simulated,
               "model_cpu_seconds": model_seconds, "point_cpu_seconds": model_seconds + seconds,
               "duty_code": duty}
    figures.update(measure(rundir, setup))
    figures.update(energy(rundir, setup))
    # A model whose duty loop never finished sends no PRBS and prints no eye. The transistor
    # figures still stand, and the model agreement row then gets no value.
    if "eye_height_mv" in model:
        figures["model_eye_height_mv"] = model["eye_height_mv"]
        figures["model_eye_width_ui"] = model["eye_width_ui"]
        figures["model_error_pct"] = model_error_pct(model["eye_height_mv"], figures["eye_height_mv"])
    else:
        print(f"lane: the model printed no eye at duty code {duty} (its training did not finish), "
              "so model_error_pct is not printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_error_pct(model_mv, transistor_mv):
    """The model's eye height against the transistors', relative to the transistors', in %."""
    if not transistor_mv > 0:
        raise ValueError(f"the transistor eye is closed ({transistor_mv} mV), so no agreement can be given")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


if __name__ == "__main__":
    main()
