#!/usr/bin/env python3
"""Draws the duty code against time for one cold start from the logic bench's training trace."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEPS = {1: "bias up", 2: "code load", 3: "duty loop"}


class TraceError(ValueError):
    pass


def load(path):
    """(time in us, duty code, sequencer step) from the trace, one word clock a line."""
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise TraceError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 3:
        raise TraceError(f"{path} needs lines of time, code and step")
    time, code, step = rows[:, 0], rows[:, 1], rows[:, 2].astype(int)
    if np.any(np.diff(time) <= 0):
        raise TraceError(f"{path}: times must rise")
    return time, code, step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=str(ROOT / "build/logic_bench/training_trace.txt"))
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc/training_trace.png"))
    args = parser.parse_args()
    try:
        time, code, step = load(args.trace)
    except TraceError as error:
        sys.exit(f"plot_training: {error}")

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.step(time, code, where="post", color="C0")
    for number, name in STEPS.items():
        inside = np.flatnonzero(step == number)
        if inside.size:
            axes.axvspan(time[inside[0]], time[inside[-1]] + time[1] - time[0], color=f"C{number}",
                         alpha=0.15, lw=0, label=name)
    axes.text(0.97, 0.5, f"ready at {time[-1]:.2f} us\ncode {int(code[-1])}", transform=axes.transAxes,
              ha="right", va="center", fontsize=8)
    axes.legend(loc="upper left" if code[-1] < 0 else "lower right", fontsize=8)
    axes.set_xlabel("time from start (us)")
    axes.set_ylabel("duty code")
    axes.set_title("Cold start at 10 Gb/s on the model, 45/55 clock", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
