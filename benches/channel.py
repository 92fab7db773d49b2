#!/usr/bin/env python3
"""Channel bench: differential insertion loss, and a one-UI pulse against an FFT of the AC S21."""
import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import pulse  # noqa: E402
from tools import spice, waves  # noqa: E402

UI = 100e-12
EDGE = 50e-12            # 0 to 100%, which is 30 ps from 20 to 80%
START = 100e-12
RECORD = 4e-9
STEP = 1e-12
SWEEP_STEP = 50e6
SWEEP_STOP = 50e9
LOSS_POINTS = {"loss_2g5_db": 2.5e9, "loss_5g_db": 5e9}

PORTS = [
    "rsp sp np 50",
    "rsn sn nn 50",
    "xchannel np nn fp fn channel",
    "xreceiver fp fn receiver",
]


class Result(NamedTuple):
    freq: np.ndarray
    sdd21: np.ndarray
    loss_db: dict
    comparison: pulse.Comparison
    delay: float


def ac_deck():
    points = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    return "\n".join([
        "channel differential insertion loss",
        f".include {ROOT}/channel/channel.sp",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        *PORTS,
        ".control",
        "set num_threads=1",
        f"ac lin {points} 0 {SWEEP_STOP:g}",
        "let far = v(fp) - v(fn)",
        "wrdata ac.txt far",
        ".endc",
        ".end",
    ]) + "\n"


def pulse_deck(edge=EDGE, stop=RECORD, data_file="tran.txt", title="channel one-UI pulse"):
    """One UI of 1 V differential behind 50 ohm a side, with linear edges of EDGE from 0 to 100%.
    DATA_FILE gets the source, the far end and the pads, each differential."""
    times = [0, START, START + edge, START + UI, START + UI + edge]
    levels = [0, 0, 1, 1, 0]

    def pwl(sign):
        return " ".join(f"{t * 1e12:.0f}p {sign * 0.5 * v + 0.0:g}" for t, v in zip(times, levels))

    return "\n".join([
        title,
        f".include {ROOT}/channel/channel.sp",
        f"vp sp 0 pwl({pwl(1)})",
        f"vn sn 0 pwl({pwl(-1)})",
        *PORTS,
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "let source = v(sp) - v(sn)",
        "let far = v(fp) - v(fn)",
        "let pad = v(np) - v(nn)",
        f"wrdata {data_file} source far pad",
        ".endc",
        ".end",
    ]) + "\n"


def read_ac(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise spice.SimulationError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure(rundir):
    rundir = Path(rundir)
    spice.run(ac_deck(), rundir, "ac")
    spice.run(pulse_deck(), rundir, "tran")

    # the sources are 1 V differential behind 100 ohm, so S21 is twice the far-end voltage
    freq, far = read_ac(rundir / "ac.txt")
    sdd21 = 2 * far
    loss = {}
    for name, point in LOSS_POINTS.items():
        index = int(np.argmin(np.abs(freq - point)))
        if abs(freq[index] - point) > 1e-6 * point:
            raise spice.SimulationError(f"the AC sweep has no point at {point:g} Hz")
        loss[name] = -20 * np.log10(abs(sdd21[index]))

    time, columns = waves.load(rundir / "tran.txt", ["source", "far", "pad"])
    comparison = pulse.compare(freq, far, time, columns["source"], columns["far"], STEP)
    peak = comparison.time[np.argmax(comparison.predicted)]
    return Result(freq, sdd21, loss, comparison, peak - (START + (EDGE + UI) / 2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR"),
                        help="where the decks run (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.rundir:
        parser.error("give --rundir or set SIGNOFF_DIR")

    try:
        result = measure(args.rundir)
    except (spice.SimulationError, waves.WaveError, ValueError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    for name, value in result.loss_db.items():
        print(f"{name} = {value:.4f}")
    print(f"pulse_error_pct = {result.comparison.error_pct:.4f}")
    print(f"pulse_peak_v = {result.comparison.predicted.max():.5f}")
    print(f"delay_ps = {result.delay * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
